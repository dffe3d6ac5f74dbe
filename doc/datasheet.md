# cistemp datasheet

cistemp is a temperature-sensing channel for a wearable vital-signs SoC on SKY130 (sky130A). A substrate pnp is biased in turn at 8 uA and 1 uA by a dynamic-element-matched array of eight pfet units, and its emitter step, ΔV_BE = (kT/q) ln 8, is amplified by a correlated-double-sampling switched-capacitor PGA into the SoC's ADC. The channel has a wide range for die and battery monitoring and a zoomed range for skin temperature, four pnp sites behind a force/sense mux, and its own sequencer. The SoC supplies the reference voltage, the clock and the ADC.

| Range | MODE | Temperatures | Gain | OUT above VREF | Trim points |
|---|---|---|---|---|---|
| Wide | 0 | -40 to 125 °C | 12 | 0.50 to 0.86 V | 0 and 85 °C |
| Zoomed | 1 | 25 to 45 °C | 48, less 7 VREF | about 0.12 to 0.29 V | 25 and 45 °C |

## Block diagram

```
            VREF 0.35 V                      VDD 1.6-2.0 V
              |                                |
        +-----v------+  VBP, VBC    +----------v---------+  FORCE  +-----------+  E0..E3   4 sites,
        | bias       |------------->| DEM unit array     |-------->| mux       |---------> 4 x pnp_05v5
        | V-to-I     |              | 8 units, steering, |         | 4:1 force |<---------  W3p40L3p40
        | Miller OTA |--IBP------+  | dump, dummies      |         | 4:1 sense |   SENSE
        +------------+           |  +---------^----------+         +-----^-----+     |
                                 |            | EN[7:0]                  | SEL[3:0]  |
                                 |  +---------+--------------------------+---+      |
  CLK, RST_N, MODE,              |  | sequencer (SystemVerilog)               |      |
  SITE[1:0], HOLD -------------->|  | pointer per site and mode, CDS phases   |      |
                                 |  +---+------------------------+------------+      |
                                 |      | RST, OFF, GAIN         | SAMPLE            |
                                 |  +---v------------------------|-----------+       |
                                 +->| PGA: C1 24 pF, C2 2/0.5 pF, COFF 3.5 pF <------+
                                    | gain-boosted folded-cascode OTA |------> OUT (2 pF ADC)
                                    +--------------------------------+
```

The bias forces VREF onto a res_high_po resistor and mirrors 1 uA into each unit through a cascoded pfet mirror. In phase A all eight units drive the selected site. In phase B one unit drives it and the other seven go to a dump site, and the sequencer moves that unit on at every conversion of each site and mode. The mux carries the current through its force gates, and the PGA samples the emitter through separate sense gates that carry no current. The PGA's reset opens in phase A before the ADC's first sample, so its frozen charge, injection and offset are in both samples and cancel. In the zoomed range COFF is driven from 0 to VREF in phase B and takes 7 VREF off the output.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V | one supply for the analog blocks and their drivers |
| VREF | input | 0.35 V | forced on the bias resistor; the PGA's reference and the zoom offset |
| CLK | input | 2 MHz | sequencer clock |
| RST_N | input | digital | asynchronous reset, active low, released by a synchroniser on CLK |
| MODE | input | digital | 0 wide range, 1 zoomed range, taken at the start of a conversion |
| SITE[1:0] | input | digital | pnp site, taken at the start of a conversion |
| HOLD | input | digital | 1 stops the DEM pointers |
| OUT | output | analog | PGA output, into the ADC's 2 pF sampling capacitor |
| SAMPLE | output | digital | the ADC tracks OUT while SAMPLE is high and holds it on each falling edge |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.6 to 2.0 V |
| Temperature | -40 to 125 °C |
| VREF | 0.35 V, from a source of 1 kΩ or less |
| Clock | 2 MHz, 500 ns cycle |
| ADC load | 2 pF of MIM behind its own sampling gate |
| Conversion | 40 cycles, 20 us |
| DEM rotation | eight conversions of one site and mode, 160 us |

## Conversion and reading

A conversion is two phases of 10 us. Phase A drives all units into the site and phase B one unit. The ADC holds OUT at the ends of cycles 17 and 38, and the reading is the difference of the two held samples:

R = Vout(B) - Vout(A) = G (k/q) ln 8 · T - MODE · 7 VREF

with G = 12 in the wide range and 48 in the zoomed range. Before trim the temperature is T = (R + MODE · 7 VREF) / (G (k/q) ln 8) - 273.15. The average of one DEM rotation cancels the units' mismatch. A two-point trim removes the pnp's own gain and offset, which before trim put the wide reading about 1.7 % high. The sequencer's table, cycle by cycle, is in doc/sequencer.md. The post-processing of records, rotation averages and the trim are in tcl/cistemp/post.tcl, with tcl/bin/trim.tcl as the command.

## What the channel asks of the SoC

- VREF sets the zoomed reading's offset. The zoomed reading moves by 7 / (48 (k/q) ln 8) = 0.81 °C for each mV of VREF, so VREF's drift from 25 to 45 °C and its noise within a conversion set a floor under the zoomed accuracy. A drift of 0.1 mV over the zoomed range already takes 0.08 °C of the ±0.2 °C, and the trim cannot remove a drift that is not linear in temperature. The wide reading does not depend on VREF's value, which sets only the unit current and the PGA's common mode.
- RST_N must rise away from a rising edge of CLK. In the SoC it comes from a reset already synchronised to CLK.
- The ADC must hold OUT on the falling edge of SAMPLE and present no more than its 2 pF capacitor and gate to OUT. No analog control of the channel moves in the cycle after either falling edge.
- MODE, SITE and HOLD may change at any time. They act from the next conversion.

## Specification

The figures below are from the sign-off run named in the table's first line. Every transistor figure is a simulation of the kit's models with junction areas and estimated wire loads. "Both arrays extracted" means that the two drawn blocks, the DEM unit array and the PGA capacitor array, are simulated from their extracted layouts (capacitance only) and every other block from its schematic. signoff's own status column says "on the schematic" for these rows, because the other blocks are schematics. The column "Both arrays from their schematics" gives the same row with the two arrays' schematics in place of their layouts, from a second run, where one was made. The PGA array's schematic carries no wire estimate any more, so that column shows the array without its wiring. Rows of the model come from the real-number model with its parameters taken from transistor benches at the same corner. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, res and cap high) and ff_hot (ff, 2.0 V, 125 °C, res and cap low).

<!-- spec begin -->
Written by tools/datasheet_table.tcl from spec/table.md of the CI run of commit 019a0fb (.ci/run on a clean clone, 2026-12-22, SIGNOFF PASS; signoff/cistemp_demarray.toml and signoff/cistemp_pgacap.toml SIGNOFF PASS in the same run), with the column "PGA array from its schematic with its wire estimates" from the CI run of commit e32dcaf, with the DEM array extracted, and the column "Both arrays from their schematics" from `signoff sim signoff/cistemp.toml function spread wide zoom supply noise settle current loops fc_kick model --schematic` on commit 019a0fb, where neither array's schematic has a wire estimate.

| Row | Limit | Worst, sign-off run | PGA array from its schematic with its wire estimates | Both arrays from their schematics | Unit | Where | From | Status |
|---|---|---|---|---|---|---|---|---|
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at the typical corner | at least -2, at most 2 | 1.6485 | 1.6508 | 1.6216 | % | tt | transistors, both arrays extracted | met on the schematic |
| Wide-range output step against 12 (kT/q) ln 8 at the corner's temperature, untrimmed, at every corner | at least -3, at most 3 | 2.1634 | 2.166 | 2.1325 | % | ff_hot | transistors, both arrays extracted | met on the schematic |
| Wide range, largest error after two-point trim at 0 and 85 °C, from -40 to 125 °C (extracted DEM array once drawn) | at most 0.6 | 0.1903 | 0.193 | 0.2014 | °C | ff_hot | transistors, both arrays extracted | met on the schematic |
| Zoomed range, largest error after two-point trim at 25 and 45 °C, from 25 to 45 °C | at most 0.2 | 0.0118 | 0.0118 | 0.0114 | °C | ff_hot | transistors, both arrays extracted | met on the schematic |
| Zoomed range, largest error after two-point trim, stretch goal | at most 0.1 | 0.0118 | 0.0118 | 0.0114 | °C | ff_hot | transistors, both arrays extracted | met on the schematic (stretch) |
| Spread at 27 °C before trim, one DEM rotation averaged: sigma within 0.3333 °C (3 sigma within ±1.0 °C) | at most 0.3333 | 0.043766 | 0.063156 | 0.065246 | °C | tt, sigma of 30 samples | transistors, both arrays extracted | met on the schematic |
| Spread at 27 °C before trim, stretch goal: sigma within 0.1667 °C (3 sigma within ±0.5 °C) | at most 0.1667 | 0.043766 | 0.063156 | 0.065246 | °C | tt, sigma of 30 samples | transistors, both arrays extracted | met on the schematic (stretch) |
| Spread at 27 °C before trim with DEM stopped (one conversion at a fixed pointer), reported | no limit | 1.7892 | 1.7726 | 2.1358 | °C | tt, sigma of 30 samples | transistors, both arrays extracted | measured on the schematic (stretch) |
| Largest wide-range reading change from 1.6 to 2.0 V, at 27 and 125 °C | at most 0.2 | 0.1218 | 0.1204 | 0.1177 | °C | ff_hot | transistors, both arrays extracted | met on the schematic |
| Noise of a single conversion, rms, estimated from .noise with sampled kT/C | at most 0.3 | 0.2713 | 0.2758 | 0.276 | °C | ff_hot | transistors, both arrays extracted | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, estimated from .noise with sampled kT/C | at most 0.12 | 0.0953 | 0.0969 | 0.097 | °C | ff_hot | transistors, both arrays extracted | met on the schematic |
| Noise of a reading averaged over one DEM rotation, rms, from the model's long record | at most 0.12 | 0.0949 | 0.0965 | 0.0966 | °C | ff_hot | model, parameters from transistors | met on the schematic |
| PGA output error at the end of each 10 us phase, as temperature, both gains | at most 0.05 | 0.0256 | 0.0273 | 0.1059 | °C | ss_cold | transistors, both arrays extracted | met on the schematic |
| Supply current, averaged over one conversion of a transient | at most 120 | 110.09 | 110.09 | 108.28 | uA | tt | transistors, both arrays extracted | met on the schematic |
| Phase margin of the V-to-I loop | at least 60 | 108.02 | 108.02 | 108.65 | deg | ss_cold | transistors, both arrays extracted | met on the schematic |
| Phase margin of the PGA loop, worst of reset and both gains, and of any local loop inside its OTA (cascode boosters) | at least 60 | 68.899 | 68.899 | 68.899 | deg | ff_hot | transistors, both arrays extracted | met on the schematic |
| Time from VDD at 90% of its ramp, from zero state, to unit current within 0.1% of final | at most 20 | 5.5956 | 5.5956 | — | us | ss_cold | transistors, block alone | met on the schematic |
| Largest difference between the model's and the transistors' wide-range reading | at most 0.1 | 0.0117 | 0.0118 | 0.003 | °C | ss_cold | model, parameters from transistors | met on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 | 0 | — |  | tt | RTL in Icarus | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | 0 | — |  | tt | RTL in Icarus | met |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 | 0 | 0 | — |  | tt | routed sequencer, OpenSTA | met |
| Worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 396.95 | 396.95 | — | ns | tt | routed sequencer, OpenSTA | met |
| Worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.237 | 0.237 | — | ns | tt | routed sequencer, OpenSTA | met |
| Derate applied to cells and nets in the flow's timing | at least 5 | 5 | 5 | — | % | tt | routed sequencer, OpenSTA | met |
| PGA output error at the end of each 10 us phase, as temperature, gain 12 at the corner's temperature and gain 48 at 25 and 45 °C, at every corner | at most 0.05 | 0.0256 | 0.0273 | 0.1059 | °C | ss_cold | transistors, both arrays extracted | met on the schematic |
| Sense gate on-resistance with the emitter at 0.85 V | at most 30 | 3.1231 | 3.1231 | — | kOhm | ss_cold | transistors, block alone | met on the schematic |
| Force gate drop at 8 uA with the emitter at 0.85 V | at most 0.1 | 0.025185 | 0.025185 | — | V | ss_cold | transistors, block alone | met on the schematic |
| Leakage of the off gates into the unselected sites | at most 0.3 | 0.15427 | 0.15427 | — | nA | ff_hot | transistors, block alone | met on the schematic |
| PGA OTA open-loop gain, worst over OUT = VREF to VREF + 0.88 V | at least 96 | 96.472 | 96.472 | — | dB | ff_hot vdd=1.6 | transistors, block alone | met on the schematic |
| Time for OUT to come within 0.11 mV of its settled level after a kick of 60 mV or more on the virtual ground, either direction, within the ADC's phase-B hold | at most 9.5 | 7.6094 | 7.352 | 7.3708 | us | ss_cold | transistors, both arrays extracted | met on the schematic |
| Mismatches of the sequencer's outputs against its conversion table, through d_cosim and kit cells | at most 0 | 0 | 0 | — |  | tt | RTL in ngspice through d_cosim, kit cells | met on the schematic |
<!-- spec end -->

Against the CI run of commit e32dcaf, where the PGA array was its schematic with wire estimates of 350 fF on SENSE, 150 fF on VG and 200 fF on OUT, every row is within a tenth of its margin except three. The spread moved from 0.063 to 0.044 °C: the extracted array carries 37 more MIM instances (the dummies and the fixed OUT load), so each mismatch sample's draws fall on other devices, and how much of the move that accounts for was not separated. The kick recovery at ss_cold rose by 0.26 us, 0.18 us of it with the extracted array alone (a one-off run before the fixed OUT load was added) and the rest with that load. The single-conversion noise at ff_hot fell by 0.0045 °C. With both arrays from their schematics, and so without either array's wiring, settling at ss_cold reads 0.106 °C against 0.05 °C. That run's gain-48 error comes from the DEM array's schematic: with the DEM array extracted and the PGA array from its schematic the settle bench reads 0.024 °C, and with both from their schematics and 324 fF put back on SENSE it reads 0.113 °C (one-off `signoff sim` runs at ss_cold on copies of commit 019a0fb). Zoomed settling thus depends on the capacitance that the DEM array's layout puts on the force line, which its schematic does not carry.

The DEM array's own row is the ratio of the eight units together to eight times one unit, with FORCE and DUMP loaded by pnp sites. signoff/cistemp_demarray.toml signs it off on the extracted layout, after DRC in Magic and KLayout and LVS in netgen. The run has no mismatch, so the row sees the units' output resistance, leakage and the extracted capacitance on the steering edges, and never mismatch. That a linear gradient along the row cancels in each unit is a property of the mirrored placement (doc/notes/dem_layout.md), not a simulated figure.

| Row | Limit | Extracted (CI run of 35be418) | Schematic (`signoff sim signoff/cistemp_demarray.toml demarray --schematic --corner tt,ss_cold,ff_hot`, commit 35be418) | Where |
|---|---|---|---|---|
| dem_ratio | ±0.1 % | -0.0055 % | -0.0045 % | ff_hot |

The PGA capacitor array's own row is the largest error of its three charge ratios, C1 over C2 at each gain and COFF over C2 in the zoomed range, against 12, 48 and 7, with the drive nodes stepped through the PGA's own switch block and the virtual ground held by an ideal charge amplifier. signoff/cistemp_pgacap.toml signs it off on the extracted layout, after DRC in Magic and KLayout and LVS in netgen. The run has no mismatch and the kit's models carry no gradient, so the row sees the extracted wiring's couplings alone. That a gradient linear in either direction cancels in every ratio is a property of the common-centroid placement (doc/notes/pgacap_layout.md), not a simulated figure. The array also holds a fixed 200 fF load on OUT, which keeps the PGA loop's margin at gain 48 with the ADC gate open (doc/notes/pga_out_fixed_load.md).

| Row | Limit | Extracted (`signoff run signoff/cistemp_pgacap.toml`, commit f9c1109) | Schematic (`signoff sim signoff/cistemp_pgacap.toml pgacap --schematic --corner tt,ss_cold,ff_hot`, commit f9c1109) | Where |
|---|---|---|---|---|
| pga_ratio | ±0.2 % | 0.0430 % | 0.0019 % (tt; -0.0006 % at ff_hot) | ff_hot |

## Plots

Reading against temperature in both ranges, from the model's records at every corner (lines) and the transistors' wide and zoom benches (points):

![Reading against temperature](datasheet_reading.png)

Error after the two-point trim, at each corner:

![Error after trim](datasheet_trim_error.png)

Noise of the reading against the number of DEM rotations averaged, from the model's long records at 27 °C on five mismatch samples at each corner's process and supply, with the DEM running and stopped:

![Noise against rotations](datasheet_noise.png)

OUT in phase B at the worst corner for settling (ss_cold, gain 48, at 45 °C, the worse of its two points), from the settle bench's deck of the sign-off run, rerun with its waveform written:

![Settling of OUT](datasheet_settling.png)

The drawn DEM unit array (layout/cistemp_demarray.tcl), with its dummies and tap ring:

![DEM unit array](cistemp_demarray.png)

The drawn PGA capacitor array (layout/cistemp_pgacap.tcl): the common-centroid core inside its dummy ring, the drive buses below it, and the OUT loads at the bottom:

![PGA capacitor array](cistemp_pgacap.png)

The plots are made by `make plots` (tools/datasheet_plots.py) from a sign-off run and the records run of doc/records.md. The settling plot is from the CI run of commit 019a0fb, with both arrays extracted. The reading, trim and noise plots are from the CI run of commit e32dcaf and the records of commit 3f0bae2, before the PGA array was drawn, and were not remade, because the records were not rerun. Against the CI run of 019a0fb the transistors' untrimmed wide readings moved by -0.005 to -0.075 °C, the most at 125 °C with ss_cold's process and supply, where gain 12 settles slightly short, and the model with that netlist's parameters follows them to 0.0117 °C (row model_agreement).

The model's lines and the transistors' points differ by at most 0.0124 °C (tt), 0.0175 °C (ss_cold) and 0.0082 °C (ff_hot) at the transistors' eight temperatures of the wide range, before trim (records of commit 3f0bae2 against the wide bench of the CI run of commit e32dcaf; doc/model.md gives every point). After the two-point trim the model's records give 0.178 to 0.200 °C in 5 °C steps, and the transistors 0.170 to 0.193 °C at their eight temperatures.

## Not met

Every row of the specification is met in the sign-off run above. Open items stand in signoff/pending:

- At 125 °C, gain 12 settles short of 0.05 °C at the phase-B hold at ss with res and cap high at every supply from 1.6 to 2.0 V, at ff with res and cap high at 1.6 V, and at tt with typical passives at every supply (the whole-channel runs of issue 24 for 1.8 V, 2.0 V and tt). None of these points is a corner of the sign-off, and the specification's settling row, at ss, 1.6 V and -40 °C, is met. At 1.6 V with res and cap high, gain 12 is 0.72 mV (ss) and 1.02 mV (ff) short at the hold (-0.33 and -0.47 °C) with both arrays extracted (make crossings on dd7a8b4, doc/crossings.md). Before the PGA array was drawn it read -0.27 and -0.39 °C (make crossings on 41baba5). The emitter's own pole at ff there was 1.19 us, which leaves 0.06 to 0.11 °C even behind an ideal amplifier, and the gain-12 loop adds the rest (doc/notes/pga_settling_hot_lowv.md). Gain 48 is settled to 0.046 °C there.
- The loop bench's reset-point margin moved once with a redrawn leaf and could not be repeated (doc/notes/loops_reset_open_order.md). A coupling between the bench's copies through a shared reference was found and removed, but it does not explain the move. The row takes the booster loop, 68.9 deg worst.

## Compared with the reference designs

The first reference is "In-Pixel Temperature Sensors with an Accuracy of ±0.25 °C, a 3σ Variation of ±0.7 °C in the Spatial Domain and a 3σ Variation of ±1 °C in the Temporal Domain" (A. Abarca and A. Theuwissen), section 5.1. The second is "A CMOS-Imager-Pixel-Based Temperature Sensor for Dark Current Compensation" (S. Xie, A. Abarca Prouza and A. Theuwissen), Table I, cited by the title under which the first reference lists it, because the text that was read carries no title line. Both are substrate-pnp sensors read through a PGA, with DEM and CDS in the first, built and measured in image-sensor processes. Their figures are measured on silicon, while every cistemp figure is simulated: transistor figures from the CI run of commit 019a0fb, with both drawn arrays extracted, the energy from its supply current, and the resolution from its noise rows.

| | cistemp, wide range (simulated) | First reference, BJT sensors (measured) | Second reference, BJT sensor (measured) |
|---|---|---|---|
| Range | -40 to 125 °C | -40 to 100 °C | -20 to 80 °C |
| Accuracy | ±0.19 °C after a two-point trim, worst corner, at eight temperatures (±0.20 °C in the model's 5 °C steps of commit 3f0bae2, doc/records.md) | ±0.25 °C after a second-order fit | ±0.75 °C (3σ) after a second-order master curve |
| Spread before trim, 3σ | ±0.13 °C, one rotation averaged (σ 0.044 °C of 30 mismatch samples); ±5.4 °C with the DEM stopped | ±0.7 °C in the spatial domain | — |
| Noise | 0.27 °C rms a conversion, 0.095 °C rms a rotation, worst corner | ±1 °C (3σ) in the temporal domain | 0.04 °C resolution |
| Energy | 4.0 nJ a conversion, 32 nJ a rotation (110.1 uA at 1.8 V, 20 us and 160 us), without the ADC | — | 8.3 uW for 400 ms, without the ADC |
| Resolution figure of merit | 0.29 nJ K² (a rotation, 0.0953 °C) | — | 5.3 nJ K² |

The references trim or fit with a second-order curve where cistemp uses a straight line through two points, and the second reference averages over a 400 ms conversion. The specification's spread is before trim, and the references' spatial spread is after their own calibration, so the rows compare only roughly.
