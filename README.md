# cistemp

cistemp is a temperature-sensing channel for a wearable vital-signs SoC on SKY130 (sky130A). A substrate pnp (four pnp_05v5_W3p40L3p40 in parallel at each of four sites) is biased in turn at 8 uA and 1 uA by eight matched pfet units, so its emitter steps by ΔVBE = (kT/q) ln 8, 53.8 mV at 27 C. Dynamic element matching moves the single phase-B unit on at every conversion. The emitter is read through a force/sense site mux by a correlated-double-sampling switched-capacitor PGA with two ranges:

| Range | Temperatures | Gain | Output above VREF |
|---|---|---|---|
| wide (MODE = 0) | -40 to 125 C | 12 | 0.50 to 0.86 V |
| zoomed (MODE = 1) | 25 to 45 C | 48, less 7 VREF | about 0.115 to 0.287 V |

The reading of one conversion is Vout(B) - Vout(A), and the temperature before trim is T = (Vout(B) - Vout(A) + MODE 7 VREF) / (G (k/q) ln 8) - 273.15. A two-point trim (0 and 85 C wide, 25 and 45 C zoomed) removes the pnp's own gain and offset.

## Block diagram

```
            VREF 0.35 V                      VDD 1.6-2.0 V
              |                                |
        +-----v------+  VBP, VBC    +----------v---------+  FORCE  +-----------+  E0..E3   4 sites,
        | bias       |------------->| dem                |-------->| mux       |---------> 4 x pnp_05v5
        | V-to-I     |              | 8 units, steering, |         | 4:1 force |<---------  W3p40L3p40
        | Miller OTA |--IBP------+  | dump, dummies      |         | 4:1 sense |   SENSE
        +------------+           |  +---------^----------+         +-----^-----+     |
                                 |            | EN[7:0]                  | SEL[3:0]  |
                                 |  +---------+--------------------------+---+      |
  CLK, RST_N, MODE,              |  | seq (SystemVerilog, d_cosim)            |      |
  SITE[1:0], HOLD -------------->|  | pointer per site and mode, CDS phases   |      |
                                 |  +---+------------------------+------------+      |
                                 |      | RST, OFF, GAIN         | SAMPLE            |
                                 |  +---v------------------------|-----------+       |
                                 +->| pga: C1 24 pF, C2 2/0.5 pF, COFF 3.5 pF <------+
                                    | gain-boosted folded-cascode OTA |------> OUT (2 pF ADC)
                                    +--------------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V | one supply for analog and drivers |
| VREF | input | 0.35 V | forced on the bias resistor; the PGA reference and offset step |
| CLK | input | 2 MHz | sequencer clock, 500 ns cycle |
| RST_N | input | digital | asynchronous reset, active low |
| MODE | input | digital | 0 wide (gain 12), 1 zoomed (gain 48 with offset) |
| SITE[1:0] | input | digital | pnp site, taken at the start of a conversion |
| HOLD | input | digital | 1 stops the DEM pointers |
| OUT | output | VREF + 0.50 to 0.86 V (wide) | PGA output into the 2 pF ADC load |
| SAMPLE | output | digital | the ADC holds OUT on its falling edges (end of cycles 17 and 38) |

A conversion is 40 cycles (20 us) and a DEM rotation is eight conversions of one site and mode (160 us). The sequencer's table is in doc/sequencer.md.

## Results

Only `SIGNOFF PASS` from `signoff run` is signed off. Every transistor figure of the channel below is simulated by signoff with the kit's models, from the extracted layouts of the two drawn blocks, the DEM unit array (cistemp_demarray) and the PGA capacitor array (cistemp_pgacap), and the schematic netlists of every other block. The model rows come from the real-number model with parameters from transistor benches at the same corner and temperature, and the agreement row compares it with the whole channel at -40 C, the corner's own temperature and 125 C; the sequencer rows come from Icarus, and the flow rows from the routed sequencer; doc/datasheet.md gives each row's source. Each drawn array is signed off on its own: signoff/cistemp_demarray.toml (DRC in Magic and KLayout, LVS in netgen, the dem_ratio row on the extracted netlist, -0.0055 % worst at ff_hot against ±0.1 %) and signoff/cistemp_pgacap.toml (the same checks, the pga_ratio row, 0.043 % worst at ff_hot against ±0.2 %, and a planted layout fault), both in the CI run of 019a0fb. signoff's status column says "on the schematic" for the channel rows because the other blocks are still schematics; each run's cells.spice holds the arrays' extracted netlists. Two more columns give the same row from the CI run before the PGA array was drawn (its schematic with wire estimates) and from a run with both arrays from their schematics, where neither carries its wiring; doc/datasheet.md discusses where they differ. Rows not met are listed in signoff/pending.

<!-- results begin -->
Copied by tools/readme_results.tcl from spec/table.md of the CI run of commit 019a0fb (.ci/run on a clean clone, 2026-12-22, SIGNOFF PASS; signoff/cistemp_demarray.toml and signoff/cistemp_pgacap.toml SIGNOFF PASS in the same run), with the column "PGA array from its schematic with its wire estimates" from the CI run of commit e32dcaf, with the DEM array extracted, and the column "Both arrays from their schematics" from `signoff sim signoff/cistemp.toml function spread wide zoom supply noise settle current loops fc_kick model --schematic` on commit 019a0fb, where neither array's schematic has a wire estimate.

| Row | Limit | Worst | PGA array from its schematic with its wire estimates | Both arrays from their schematics | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at the typical corner | at least -2, at most 2 | 1.6485 | 1.6508 | 1.6216 | % | tt | 1.6485 | 1.6485 | met on the schematic |
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at every corner | at least -3, at most 3 | 2.1634 | 2.166 | 2.1325 | % | ff_hot | 1.3188 | 2.1634 | met on the schematic |
| Wide range, largest error after two-point trim at 0 and 85 °C, from -40 to 125 °C (extracted DEM array once drawn) | at most 0.6 | 0.1903 | 0.193 | 0.2014 | °C | ff_hot | 0.1591 | 0.1903 | met on the schematic |
| Zoomed range, largest error after two-point trim at 25 and 45 °C, from 25 to 45 °C | at most 0.2 | 0.0118 | 0.0118 | 0.0114 | °C | ff_hot | 0.0037 | 0.0118 | met on the schematic |
| Zoomed range, largest error after two-point trim, stretch goal | at most 0.1 | 0.0118 | 0.0118 | 0.0114 | °C | ff_hot | 0.0037 | 0.0118 | met on the schematic (stretch) |
| Spread at 27 °C before trim, one DEM rotation averaged: sigma within 0.3333 °C (3 sigma within ±1.0 °C) | at most 0.3333 | 0.043766 | 0.063156 | 0.065246 | °C | tt, sigma of 30 samples | 0.043766 | 0.043766 | met on the schematic |
| Spread at 27 °C before trim, stretch goal: sigma within 0.1667 °C (3 sigma within ±0.5 °C) | at most 0.1667 | 0.043766 | 0.063156 | 0.065246 | °C | tt, sigma of 30 samples | 0.043766 | 0.043766 | met on the schematic (stretch) |
| Spread at 27 °C before trim with DEM stopped (one conversion at a fixed pointer), reported | no limit | 1.7892 | 1.7726 | 2.1358 | °C | tt, sigma of 30 samples | 1.7892 | 1.7892 | measured on the schematic (stretch) |
| Largest wide-range reading change from 1.6 to 2.0 V, at 27 and 125 °C | at most 0.2 | 0.1218 | 0.1204 | 0.1177 | °C | ff_hot | 0.0656 | 0.1218 | met on the schematic |
| Noise of a single conversion, rms, estimated from .noise with sampled kT/C | at most 0.3 | 0.2713 | 0.2758 | 0.276 | °C | ff_hot | 0.1645 | 0.2713 | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, estimated from .noise with sampled kT/C | at most 0.12 | 0.0953 | 0.0969 | 0.097 | °C | ff_hot | 0.0576 | 0.0953 | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, from the model's long record | at most 0.12 | 0.0949 | 0.0965 | 0.0966 | °C | ff_hot | 0.0575 | 0.0949 | met on the schematic |
| PGA output error at the end of each 10 us phase, as temperature, both gains | at most 0.05 | 0.0256 | 0.0273 | 0.1059 | °C | ss_cold | 0.0256 | 0.0256 | met on the schematic |
| Supply current, averaged over one conversion of a transient | at most 120 | 110.09 | 110.09 | 108.28 | uA | tt | 110.09 | 110.09 | met on the schematic |
| Phase margin of the V-to-I loop | at least 60 | 108.02 | 108.02 | 108.65 | deg | ss_cold | 108.02 | 108.99 | met on the schematic |
| Phase margin of the PGA loop, worst of reset and both gains, and of any local loop inside its OTA (cascode boosters) | at least 60 | 68.899 | 68.899 | 68.899 | deg | ff_hot | 68.899 | 74.849 | met on the schematic |
| Time from VDD at 90% of its ramp, from zero state, to unit current within 0.1% of final | at most 20 | 5.5956 | 5.5956 | — | us | ss_cold | 3.435 | 5.5956 | met on the schematic |
| Largest difference between the model's and the transistors' wide-range reading | at most 0.1 | 0.0117 | 0.0118 | 0.003 | °C | ss_cold | 0.0055 | 0.0117 | met on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 | 0 | — |  | tt | 0 | 0 | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | 0 | — |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 | 0 | 0 | — |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 396.95 | 396.95 | — | ns | tt | 396.95 | 396.95 | met |
| Worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.237 | 0.237 | — | ns | tt | 0.237 | 0.237 | met |
| Derate applied to cells and nets in the flow's timing | at least 5 | 5 | 5 | — | % | tt | 5 | 5 | met |
| PGA output error at the end of each 10 us phase, as temperature, gain 12 at the corner's temperature and gain 48 at 25 and 45 °C, at every corner | at most 0.05 | 0.0256 | 0.0273 | 0.1059 | °C | ss_cold | 0.0051 | 0.0256 | met on the schematic |
| Sense gate on-resistance with the emitter at 0.85 V | at most 30 | 3.1231 | 3.1231 | — | kOhm | ss_cold | 0.83607 | 3.1231 | met on the schematic |
| Force gate drop at 8 uA with the emitter at 0.85 V | at most 0.1 | 0.025185 | 0.025185 | — | V | ss_cold | 0.0066968 | 0.025185 | met on the schematic |
| Leakage of the off gates into the unselected sites | at most 0.3 | 0.15427 | 0.15427 | — | nA | ff_hot | 0.0025886 | 0.15427 | met on the schematic |
| PGA OTA open-loop gain, worst over OUT = VREF to VREF + 0.88 V | at least 96 | 96.472 | 96.472 | — | dB | ff_hot vdd=1.6 | 96.472 | 107.1 | met on the schematic |
| Time for OUT to come within 0.11 mV of its settled level after a kick of 60 mV or more on the virtual ground, either direction, within the ADC's phase-B hold | at most 9.5 | 7.6094 | 7.352 | 7.3708 | us | ss_cold | 6.3652 | 7.6094 | met on the schematic |
| Mismatches of the sequencer's outputs against its conversion table, through d_cosim and kit cells | at most 0 | 0 | 0 | — |  | tt | 0 | 0 | met on the schematic |
<!-- results end -->

## Open items

Every row of the specification is built and met with both drawn blocks extracted in the channel (CI run of commit 019a0fb, SIGNOFF PASS on all three configurations). The PGA capacitor array is drawn as a common centroid with a dummy ring (doc/notes/pgacap_layout.md); its three charge ratios are within 0.043 % of 12, 48 and 7 on the extracted layout against ±0.2 %, and a planted layout fault that runs OUT over the virtual ground's plates reads -0.77 to -0.98 % and is caught (both in the same CI run). With the array's wire estimates gone, the PGA loop at gain 48 with the ADC gate open fell to 57.6 deg at ff_hot (`signoff sim` of the loop bench before the fix), and a fixed 200 fF load on OUT in the array restores it (doc/notes/pga_out_fixed_load.md names the runs). Settling reads 0.026 C at ss, 1.6 V and -40 C against 0.05 C (CI run of 019a0fb).

Open items stand in signoff/pending, which `make check` prints:

- At 125 C, gain 12 settles short of 0.05 C at the phase-B hold at ss with res and cap high at every supply from 1.6 to 2.0 V, at ff with res and cap high at 1.6 V, and at tt with typical passives at every supply (the whole-channel runs of issue 24 for 1.8 V, 2.0 V and tt). None of these points is a locked corner, and the specification's settling row, at ss, 1.6 V and -40 C, is met. At 1.6 V with res and cap high, gain 12 is 0.72 mV (ss) and 1.02 mV (ff) short (-0.33 and -0.47 C, both arrays extracted, make crossings on dd7a8b4 in doc/crossings.md; -0.27 and -0.39 C before the PGA array was drawn, make crossings on 41baba5). The emitter's own pole at ff there was 1.19 us before the array was drawn, and the gain-12 loop adds the rest within the supply budget (doc/notes/pga_settling_hot_lowv.md).
- One drawing of the leaf schematics moved the loop bench's reset-point margin from 122.7 to 98.6 deg with the same devices and nets. The bench's copies were found coupled through a shared reference, which is now removed, but that does not explain the move (doc/notes/loops_reset_open_order.md). The bench now runs on KLU, because Sparse was found to lose precision in its AC solves (doc/notes/loops_operating_point.md); whether that was the cause of the recorded move was not checked.
- The CI run of commit 58ea415 took 10,720 s of CPU against the 9,000 s aim, and 25 min 44 s on 8 cores against 30 min. The CI run of commit 019a0fb, with the same benches and figures, took 43 min 38 s and 14,757 s at an hour when every bench ran 1.5 to 2 times as long, so the wall time stands in signoff/pending beside the CPU time (see Run time). Side by side with the commit before, a whole-channel run costs 7 % more with the extracted PGA array. Commit c975793 took 9,295 s.
- A whole-channel run takes 64 to 128 s of one core on this machine, depending on the hour, against its 60 s budget (85.5 s beside 80.1 s for commit 5e9108d in the same conditions; doc/notes/channel_clock_breakpoints.md).

The model's agreement row now compares the model with the whole channel at -40 C, at each corner's own temperature and at 125 C, each temperature with parameters from its own block benches (review finding R19). Its first run failed by 0.161 C at 125 C with ss_cold's process and supply, where gain 12 settles short. The PGA bench now runs in the real analog core with the sequencer's edges and a tight tolerance, and the model carries the sense line's residue at the phase-B hold, measured in that bench. The row reads 0.0109, 0.0117 and 0.0055 C at tt, ss_cold and ff_hot with both arrays extracted (CI run of 019a0fb; 0.0114, 0.0118 and 0.0082 C in the CI run of e32dcaf), and the model's records of commit 3f0bae2 lie within 0.018 C of the transistors' wide bench of the CI run of e32dcaf at its eight temperatures (doc/model.md, doc/notes/model_pga_bench.md). The records were not rerun with the PGA array extracted, and the wide bench of 019a0fb lies up to 0.075 C below them, at 125 C with ss_cold's process and supply. A second planted fault, fc_degeneration_half, moves the model's own averaged noise through its noise decks (R20). For the earlier rise of the agreement to 0.049 C, which had no cause (R23), two faults of the old PGA bench as large as the rise were found and fixed, and MLO was ruled out; the commits of the rise were not rerun.

## Run time

<!-- time begin -->
| Run | e32dcaf (before the PGA array was drawn) | This release | Aim |
|---|---|---|---|
| the whole CI, .ci/run on a clean clone, 8 cores | 26 min 39 s, 11,180 s of CPU | 25 min 44 s, 10,720 s of CPU (commit 58ea415); 43 min 38 s, 14,757 s (commit 019a0fb, the same benches, at a slower hour) | 30 min, 9,000 s |
| benches this release did not touch, in the CI runs (wall) | OTA gain 34 to 56 s a corner, flow 235 s | OTA gain 34 to 46 s and flow 254 s (58ea415); 57 to 87 s and 425 s (019a0fb) | |
| one whole-channel run (function deck at tt), side by side with the commit before on an otherwise idle machine | 80.1 s of one core (commit 5e9108d, the same benches as e32dcaf) | 85.5 s | 60 s |
| the OTA gain bench at tt, in the same side-by-side run | 80.2 s of CPU | 78.1 s | |
| faults of the CI run (wall) | 328 s, four faults on the channel | 291 s, four on the channel; 35 s for the PGA array's, beside the channel's run (58ea415) | |
| longest jobs of the CI run (wall) | wide 485 to 521 s a corner, model 257 to 405 s, zoom 342 to 374 s, supply 259 to 280 s, flow 235 s | wide 490 to 529 s, zoom 343 to 404 s, model 248 to 373 s, supply 245 to 255 s, flow 254 s (58ea415) | |

The drawn blocks' configurations run beside the channel's in `make check`, so the PGA array's DRC, LVS, row and fault (about 1 min 30 s in the run of 58ea415) add no wall time of their own. The CI run of 019a0fb came at an hour when every bench, touched or not, took 1.5 to 2 times as long as in the other runs, and its figures equal those of 58ea415, which changes only docs after it. Side by side, the extracted PGA array costs a whole-channel run 7 % (37 more MIM instances, the dummies and the fixed OUT load, and the array's parasitics). CPU time is not a steady unit on this machine: the same whole-channel deck took 64 s of CPU alone at one hour and 128 s alone at another, so builds are compared only side by side. The model bench runs the whole channel at three temperatures of each corner, seven runs in all, with the block benches at each (doc/model.md), and two planted faults rerun it at every corner (doc/notes/model_bench_cost.md). `make records` took 1 h 2 min 31 s of wall time and 16,431 s of CPU (commit 3f0bae2, 3 jobs of at most 2 decks each); it was not rerun for this release.
<!-- time end -->

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | drawn leaf schematics, one block a file |
| spice/ | hand-written levels above the leaves: cistemp_bias, cistemp_dem, cistemp_pga, cistemp_core, cistemp and the sequencer's d_cosim link |
| layout/ | Magic Tcl scripts of the drawn blocks, the DEM unit array and the PGA capacitor array (`make layout` writes build/layout/cistemp_demarray.gds and cistemp_pgacap.gds) |
| rtl/ | sequencer RTL and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the analog core (doc/model.md) |
| tb/ | SystemVerilog benches: the sequencer's self-checking bench and reset test, and the model's record writer |
| records/ | configuration of the model's long records, which `make records` runs outside CI |
| flow/ | the sequencer's OpenROAD-flow-scripts design folder (config.mk, constraint.sdc, post-CTS hook) |
| benches/ | ngspice decks and the Tcl drivers of the command benches; bias_loop.sp is a block-level loop bench used while designing, which loops.sp replaces in sign-off |
| tcl/ | record reading, rotation average and two-point trim (package cistemp::post) |
| tests/ | Tcl tests, with their records in tests/cases, and the planted faults in tests/faults |
| tools/ | README results copy, datasheet table and plots, records table, the layout picture and the crossings run |
| signoff/ | sign-off configurations (the channel and each drawn array), the locked limits and the pending list |
| doc/ | datasheet and its plots, model, sequencer table, design review table, crossings and model records, layout pictures and design notes |

## Tools

The project needs, on PATH: ngspice (45, with XSPICE d_cosim), xschem, Magic, Verilator, Icarus Verilog (iverilog and vvp), OpenROAD, Yosys, KLayout, python3 with yaml, tclsh 8.6 with tcltest, make, and `signoff`, the sign-off command, which judges every row of signoff/cistemp.limits.toml. `make plots` also needs python3 with matplotlib, which CI does not use. The sky130A kit is read from PDK_ROOT and OpenROAD-flow-scripts from FLOW_HOME. .ci/run installs the Debian packages it needs (tcl, tcllib, make, g++, rsync, time) and stops if a tool that no registry serves is missing.

## Use

```
make          # netlists, the sequencer library, and one DEM rotation of the whole channel at tt, with its reading in C
make check    # the Tcl tests, then signoff run on every configuration in signoff/, then the pending list
make layout   # the drawn DEM unit array and PGA capacitor array, from layout/*.tcl into build/layout
make flow     # the sequencer through the stock OpenROAD flow on sky130hd and its slow and fast timing, in build/flow
make crossings  # each block's shortest bench at the crossings of process, supply, temperature and passives, into doc/crossings.md
make records  # the model's long records (linearity in 5 C steps, DEM running and stopped, noise against rotations), into doc/records.md
make plots    # the datasheet's plots, from a sign-off run and a records run (needs python3 with matplotlib)
```

`signoff sim signoff/cistemp.toml BENCH --corner tt` runs one bench at one corner while designing.
