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

Only `SIGNOFF PASS` from `signoff run` is signed off. Every transistor figure of the channel below is simulated by signoff with the kit's models, from the extracted layout of the drawn DEM unit array (cistemp_demarray) and the schematic netlists of every other block. The model rows come from the real-number model with parameters from transistor benches at the same corner, the sequencer rows from Icarus, and the flow rows from the routed sequencer; doc/datasheet.md gives each row's source. The drawn array is signed off on its own by signoff/cistemp_demarray.toml (DRC in Magic and KLayout, LVS in netgen, the dem_ratio row on the extracted netlist, -0.0055 % worst at ff_hot against ±0.1 %). signoff's status column says "on the schematic" for the channel rows because the other blocks are still schematics; each run's cells.spice holds the array's extracted netlist. Rows not met are listed in signoff/pending.

<!-- results begin -->
Copied by tools/readme_results.tcl from spec/table.md of the CI run of commit 44f451a (.ci/run on a clean clone, 2026-12-21, SIGNOFF OPEN; signoff/cistemp_demarray.toml SIGNOFF PASS in the same run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at the typical corner | at least -2, at most 2 | 1.648 | % | tt | 1.648 | 1.648 | met on the schematic |
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at every corner | at least -3, at most 3 | 2.1596 | % | ff_hot | 1.3191 | 2.1596 | met on the schematic |
| Wide range, largest error after two-point trim at 0 and 85 °C, from -40 to 125 °C (extracted DEM array once drawn) | at most 0.6 | 0.1979 | °C | ff_hot | 0.1608 | 0.1979 | met on the schematic |
| Zoomed range, largest error after two-point trim at 25 and 45 °C, from 25 to 45 °C | at most 0.2 | 0.0138 | °C | ff_hot | 0.0007 | 0.0138 | met on the schematic |
| Zoomed range, largest error after two-point trim, stretch goal | at most 0.1 | 0.0138 | °C | ff_hot | 0.0007 | 0.0138 | met on the schematic (stretch) |
| Spread at 27 °C before trim, one DEM rotation averaged: sigma within 0.3333 °C (3 sigma within ±1.0 °C) | at most 0.3333 | 0.060822 | °C | tt, sigma of 30 samples | 0.060822 | 0.060822 | met on the schematic |
| Spread at 27 °C before trim, stretch goal: sigma within 0.1667 °C (3 sigma within ±0.5 °C) | at most 0.1667 | 0.060822 | °C | tt, sigma of 30 samples | 0.060822 | 0.060822 | met on the schematic (stretch) |
| Spread at 27 °C before trim with DEM stopped (one conversion at a fixed pointer), reported | no limit | 1.7808 | °C | tt, sigma of 30 samples | 1.7808 | 1.7808 | measured on the schematic (stretch) |
| Largest wide-range reading change from 1.6 to 2.0 V, at 27 and 125 °C | at most 0.2 | 0.1322 | °C | ff_hot | 0.085 | 0.1322 | met on the schematic |
| Noise of a single conversion, rms, estimated from .noise with sampled kT/C | at most 0.3 | 0.2895 | °C | ff_hot | 0.1734 | 0.2895 | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, estimated from .noise with sampled kT/C | at most 0.12 | 0.1018 | °C | ff_hot | 0.0608 | 0.1018 | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, from the model's long record | at most 0.12 | 0.1013 | °C | ff_hot | 0.0607 | 0.1013 | met on the schematic |
| PGA output error at the end of each 10 us phase, as temperature, both gains | at most 0.05 | 0.0535 | °C | ss_cold | 0.0535 | 0.0535 | missed on the schematic |
| Supply current, averaged over one conversion of a transient | at most 120 | 110.14 | uA | tt | 110.14 | 110.14 | met on the schematic |
| Phase margin of the V-to-I loop | at least 60 | 119.55 | deg | ff_hot | 119.55 | 121.29 | met on the schematic |
| Phase margin of the PGA loop, worst of reset and both gains, and of any local loop inside its OTA (cascode boosters) | at least 60 | 68.899 | deg | ff_hot | 68.899 | 74.849 | met on the schematic |
| Time from VDD at 90% of its ramp, from zero state, to unit current within 0.1% of final | at most 20 | 7.3068 | us | ss_cold | 4.905 | 7.3068 | met on the schematic |
| Largest difference between the model's and the transistors' wide-range reading | at most 0.1 | 0.007 | °C | ss_cold | 0.0041 | 0.007 | met on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 396.95 | ns | tt | 396.95 | 396.95 | met |
| Worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.237 | ns | tt | 0.237 | 0.237 | met |
| Derate applied to cells and nets in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| PGA output error at the end of each 10 us phase, as temperature, gain 12 at the corner's temperature and gain 48 at 25 and 45 °C, at every corner | at most 0.05 | 0.0535 | °C | ss_cold | 0.0041 | 0.0535 | missed on the schematic |
| Sense gate on-resistance with the emitter at 0.85 V | at most 30 | 3.1231 | kOhm | ss_cold | 0.83607 | 3.1231 | met on the schematic |
| Force gate drop at 8 uA with the emitter at 0.85 V | at most 0.1 | 0.025185 | V | ss_cold | 0.0066968 | 0.025185 | met on the schematic |
| Leakage of the off gates into the unselected sites | at most 0.3 | 0.15427 | nA | ff_hot | 0.0025886 | 0.15427 | met on the schematic |
| PGA OTA open-loop gain, worst over OUT = VREF to VREF + 0.88 V | at least 96 | 96.232 | dB | ff_hot vdd=1.6 | 96.232 | 107.42 | met on the schematic |
| Time for OUT to come within 0.11 mV of its settled level after a kick of 60 mV or more on the virtual ground, either direction, within the ADC's phase-B hold | at most 9.5 | 7.3693 | us | ss_cold | 6.1171 | 7.3693 | met on the schematic |
| Mismatches of the sequencer's outputs against its conversion table, through d_cosim and kit cells | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
<!-- results end -->

## Open items

Every row of the specification is built, and every row is met but one (CI run of commit 44f451a). Settling reads 0.0535 C at ss, 1.6 V and -40 C against 0.05 C. Gain 12 is settled to 0.002 C there, and the residue is gain 48 at 25 C, because the COFF drive's time constant cannot follow r_e from 25 to 45 C (doc/notes/pga_gain48_settling.md, which records the attempts). The project row settling_corners misses on the same figure.

The crossings run outside CI (doc/crossings.md) found two more cases at 125 C with res and cap high. The OTA's open-loop gain at OUT = VREF fell to 87 dB, and the OTA's fold level was mended (doc/notes/fc_fold_level_res_corner.md). Gain 12 still settles 0.6 to 0.8 mV short at 1.6 V there, which stands in signoff/pending with its figures.

One drawing of the leaf schematics moved the loop bench's reset-point margin from 122.7 to 98.6 deg with the same devices and nets, and the move could not be repeated (doc/notes/loops_reset_open_order.md). It stands in signoff/pending until its cause is found.

The model, the sequencer's bench, reset test and flow, and all four planted faults are in the sign-off run. The datasheet is doc/datasheet.md. All open items stand in signoff/pending, which `make check` prints.

## Run time

<!-- time begin -->
| Run | Measured | Budget |
|---|---|---|
| one whole-channel run (206 us, function deck at tt, `signoff sim` alone on a quiet machine, commit 89297d4) | 53.5 s of one core | 60 s |
| the whole CI (.ci/run on a clean clone of commit ea59804, 8 cores) | 19 min 36 s, 7087 s of CPU | 30 min |

The CI run fits its 30 minutes because signoff runs each corner, point set and mismatch sample as its own job. It now also runs the model bench at three corners (about 1.5 min of one core each, most of it the whole-channel run), the sequencer's benches, the OpenROAD flow (about 1.5 min) and four planted faults (240 s in all). `make records` took about 40 minutes of wall time on 3 cores (commit 64357f9).
<!-- time end -->

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | drawn leaf schematics, one block a file |
| spice/ | hand-written levels above the leaves: cistemp_bias, cistemp_dem, cistemp_pga, cistemp_core, cistemp and the sequencer's d_cosim link |
| layout/ | Magic Tcl script of the drawn DEM unit array (`make layout` writes build/layout/cistemp_demarray.gds) |
| rtl/ | sequencer RTL and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the analog core (doc/model.md) |
| tb/ | SystemVerilog benches: the sequencer's self-checking bench and reset test, and the model's record writer |
| records/ | configuration of the model's long records, which `make records` runs outside CI |
| flow/ | the sequencer's OpenROAD-flow-scripts design folder (config.mk, constraint.sdc, post-CTS hook) |
| benches/ | ngspice decks and the Tcl drivers of the command benches; bias_loop.sp is a block-level loop bench used while designing, which loops.sp replaces in sign-off |
| tcl/ | record reading, rotation average and two-point trim (package cistemp::post) |
| tests/ | Tcl tests, with their records in tests/cases, and the planted faults in tests/faults |
| tools/ | README results copy, datasheet table and plots, records table, the layout picture and the crossings run |
| signoff/ | sign-off configurations (the channel and the drawn array), the locked limits and the pending list |
| doc/ | datasheet and its plots, model, sequencer table, design review table, crossings and model records, layout picture and design notes |

## Tools

The project needs, on PATH: ngspice (45, with XSPICE d_cosim), xschem, Magic, Verilator, Icarus Verilog (iverilog and vvp), OpenROAD, Yosys, KLayout, python3 with yaml, tclsh 8.6 with tcltest, make, and `signoff`, the sign-off command, which judges every row of signoff/cistemp.limits.toml. `make plots` also needs python3 with matplotlib, which CI does not use. The sky130A kit is read from PDK_ROOT and OpenROAD-flow-scripts from FLOW_HOME. .ci/run installs the Debian packages it needs (tcl, tcllib, make, g++, rsync, time) and stops if a tool that no registry serves is missing.

## Use

```
make          # netlists, the sequencer library, and one DEM rotation of the whole channel at tt, with its reading in C
make check    # the Tcl tests, then signoff run on every configuration in signoff/, then the pending list
make layout   # the drawn DEM unit array, from layout/cistemp_demarray.tcl into build/layout
make flow     # the sequencer through the stock OpenROAD flow on sky130hd and its slow and fast timing, in build/flow
make crossings  # each block's shortest bench at the crossings of process, supply, temperature and passives, into doc/crossings.md
make records  # the model's long records (linearity in 5 C steps, DEM running and stopped, noise against rotations), into doc/records.md
make plots    # the datasheet's plots, from a sign-off run and a records run (needs python3 with matplotlib)
```

`signoff sim signoff/cistemp.toml BENCH --corner tt` runs one bench at one corner while designing.
