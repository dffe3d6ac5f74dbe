# Sequencer

The sequencer (`rtl/cistemp_seq.sv`) runs the conversion from one 2 MHz clock. A conversion is 40 cycles of 500 ns, numbered 0 to 39, and every output is a register, so each output moves only on a rising clock edge. MODE and SITE are taken on the edge that starts cycle 0 and hold for the whole conversion. GAIN follows the taken MODE and SEL is the one-hot code of the taken SITE.

| Cycle | EN[7:0] | RST | OFF | SAMPLE |
|---|---|---|---|---|
| 0 to 7 (phase A) | all ones | 1 | 0 | 1 |
| 8 to 17 | all ones | 0 | 0 | 1 |
| 18 to 19 | all ones | 0 | 0 | 0 |
| 20 to 38 (phase B) | one-hot at the pointer | 0 | MODE | 1 |
| 39 | one-hot at the pointer | 0 | MODE | 0 |

SAMPLE is high from the start of each phase, so the ADC capacitor stays on OUT and the PGA recharges it during the whole phase. The ADC holds OUT on the falling edges of SAMPLE, at the ends of cycles 17 and 38. No analog control (EN, RST, OFF, GAIN, SEL) moves in the cycle after either edge.

RST opens on the edge that starts cycle 8, 4.0 us into phase A and 5.0 us before the phase-A hold. Both ADC samples are therefore taken with the reset open. The charge that the reset freezes on the virtual ground, with its kT/C noise, the switch's injection and the OTA offset, is in both samples and cancels in the difference. The PGA must settle from the reset opening by the phase-A hold, and the leakage of the virtual ground acts over the 10.5 us from one hold to the other.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 2 MHz clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| mode | input | 1 | 0 wide range (gain 12), 1 zoomed range (gain 48 with offset) |
| hold | input | 1 | 1 stops the DEM pointers |
| site | input | 2 | pnp site |
| en | output | 8 | DEM unit enables |
| rst | output | 1 | PGA reset switch |
| off | output | 1 | offset capacitor drive |
| gain | output | 1 | PGA gain switch |
| sample | output | 1 | ADC sampling, held on the falling edge |
| sel | output | 4 | site select, one-hot |

## DEM pointers

There is one 3-bit pointer for each combination of site and mode, eight in all. The pointer of the running combination moves on by one on the edge that ends cycle 39, unless HOLD is high on that edge. Eight conversions of one site and mode therefore use all eight units, even when sites are scanned or modes alternate in between.

## Reset

While RST_N is low the outputs are those of phase A with the ADC idle:

| Output | Value in reset |
|---|---|
| EN[7:0] | 1111_1111 |
| RST | 1 |
| OFF | 0 |
| GAIN | 0 |
| SAMPLE | 0 |
| SEL[3:0] | 0001 (site 0) |

Every pointer returns to 0. The first rising clock edge after RST_N rises starts cycle 0 and takes MODE and SITE, so the first conversion after reset is a full one. RST_N is released asynchronously, so it must rise away from a rising clock edge. In the SoC it comes from a reset already synchronised to this clock.

## Co-simulation link

In ngspice the RTL runs inside d_cosim, compiled by Verilator through `ngspice vlnggen` (`make cosim` writes `build/cosim/cistemp_seq.so`). Verilator reorders the ports of the top module, so `rtl/cistemp_seq_cosim.sv` wraps the sequencer with one input vector and one output vector:

| Bit | in[5:0] | out[15:0] |
|---|---|---|
| 0 | clk | en[0] |
| 1 | rst_n | en[1] |
| 2 | mode | en[2] |
| 3 | site[0] | en[3] |
| 4 | site[1] | en[4] |
| 5 | hold | en[5] |
| 6 | | en[6] |
| 7 | | en[7] |
| 8 | | sel[0] |
| 9 | | sel[1] |
| 10 | | sel[2] |
| 11 | | sel[3] |
| 12 | | rst |
| 13 | | off |
| 14 | | gain |
| 15 | | sample |

The d_cosim instance lists each vector MSB first, so its input list starts with hold and its output list with sample.

`spice/cistemp_seq.spice` holds the subcircuit that the channel instantiates:

```
.subckt cistemp_seq_io VDD VSS CLK RST_N MODE HOLD SITE0 SITE1 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 RST OFF GAIN SAMPLE SEL0 SEL1 SEL2 SEL3
```

- The inputs enter through adc_bridge with one threshold at half of `{vdd}`, measured from VSS.
- The outputs leave through dac_bridge from VSS to `{vdd}` with 2 ns rise and fall times. The kit standard cells in each block are the real interface and regenerate the edge.
- The model path is `$ROOT/build/cosim/cistemp_seq.so`, which signoff resolves to the project root.

Note that the dac_bridge levels follow the `{vdd}` parameter and not the VDD node. During a supply ramp the outputs can sit above VDD, which only the gates of the receiving cells see.

## Testbench

`benches/seq_cosim.sp` drives CLK, RST_N, MODE, SITE and HOLD from sources through 1 kΩ with 5 ns edges and loads every output with a sky130_fd_sc_hd__inv_2 (SAMPLE also with a buf_2). RST_N is low from t = 0, as in the channel benches. The run is 45 us: two zoomed-range conversions of site 2, a reset during the third conversion, and the first cycles of a wide-range conversion of site 1 after it. The deck compares the analog level of all 16 outputs mid-cycle at 21 instants with the table above, a one as at least 90% of VDD and a zero as at most 10%. It prints the number of mismatches as `errors` and the CPU time of the ngspice process as `cpu_s`.

The instants cover cycles 0, 7, 8, 17, 18, 19, 20, 38 and 39 of both conversions, so the reset opening, the quiet cycles and the pointer moving from unit 0 to unit 1 are seen. Per-combination pointers and HOLD are not exercised by this deck.

Run with:

```
make cosim
signoff sim signoff/CONFIG.toml seq_cosim --corner tt
```

Results with the reset opening in cycle 8, from `signoff sim signoff/cistemp.toml seq_cosim --corner tt,ss_cold,ff_hot -j 2` at commit 4d40e0f (ngspice-45, kit cells as schematics). CPU time moves with the load on the machine.

| Corner | errors | cpu_s |
|---|---|---|
| tt, 1.8 V, 27 °C | 0 | 2.4 |
| ss, 1.6 V, −40 °C | 0 | 1.5 |
| ff, 2.0 V, 125 °C | 0 | 2.1 |

Part of each run (about 0.9 s on a loaded machine) is spent loading the models. In the first cut, a copy of the deck with two expected levels changed reported 4 mismatches, and a build without `--x-initial-edge`, whose registers miss the reset that is low from t = 0, reported 67. A build of the earlier RTL, whose reset stayed closed to cycle 18, reports 6 mismatches at commit bdca2c9 against this table (RST in cycles 8, 17 and 18 of both conversions).

## Self-checking bench and reset test

`tb/cistemp_seq_tb.sv` runs the RTL in Icarus with the real-number model (`model/cistemp_model.sv`) on its outputs and the ideal parameters of `tests/cases/model_ideal_27c.params`. It keeps its own copy of the table above, with a cycle count, the taken MODE and SITE and one pointer for each site and mode, and checks:

- every output in the middle of every cycle, and 1 ns after RST_N falls, against that table;
- that no analog control moves on the edge where SAMPLE falls, and that no output moves away from a rising clock edge while RST_N is high;
- that eight conversions of each site and mode use all eight units, with the site and mode changed at every conversion (64 conversions, inputs changed in mid-conversion);
- that HOLD keeps the unit of a site and mode for three conversions;
- that a reset in mid-conversion, 130 ns after a clock edge, returns the outputs to their reset values at once and the pointers to unit 0;
- that every conversion of the model reads 27.00 °C within 0.01 °C in both ranges.

It prints `failures = N`. `tb/cistemp_seq_reset_tb.sv` starts with every input and RST_N unknown, asserts RST_N between clock edges, and looks at every output bit 1 ns after every clock edge from then on, through a conversion of every site and mode, a second reset and every combination again. It prints `unknown_outputs = N`. `benches/sequencer.tcl` compiles and runs both (the signoff bench `sequencer`).

One-off runs of iverilog and vvp on copies of the RTL of commit 22c3662 with a slip, edited with sed and not kept, were caught by the bench: the pointer of the next site and mode moved on (the planted fault `seq_pointer_next_combination`), the reset opened one cycle late, OFF rose one cycle early, and HOLD ignored. A copy whose reset left pointer 7 unset was caught by the reset test (648 unknown output samples).

## Physical implementation

The sequencer goes through the stock OpenROAD-flow-scripts flow on sky130hd. `flow/cistemp_seq/` holds its `config.mk`, `constraint.sdc` and a post-CTS hook, and `benches/flow.tcl` runs the flow and then times the routed block. `make flow` runs it in `build/flow`, and the signoff bench `flow` runs the same script in its own run folder.

Flow settings:

- Synthesis reads the RTL through slang and maps for area, because the 500 ns period does not constrain the logic.
- The flow repairs against two corners, slow (`sky130_fd_sc_hd__ss_n40C_1v60`) and fast (`sky130_fd_sc_hd__ff_n40C_1v95`), the ends of the 1.6 to 2.0 V supply. At 1.6 V the cells are slower at -40 °C than at 100 °C, and at 1.95 V they are faster at -40 °C.
- Hold is repaired with a margin of 0.1 ns (`HOLD_SLACK_MARGIN`).
- The core is square at 40 % utilization with a 2 µm margin, and the placement density is 0.6.
- `sky130_fd_sc_hd__clkdlybuf4s15_1` and `clkdlybuf4s18_1` are not used, because Magic finds licon.8a inside both (see `doc/notes/flow_clkdlybuf_licon.md`).
- Timing repair waits for the clock tree (`SKIP_CTS_REPAIR_TIMING = 1`). The post-CTS hook reads the SDC again with `clock_tree_built` set, so the port delays count from the registers' mean clock arrival, then repairs setup and hold and legalizes.
- The flow runs on 2 cores. No seed is set, and two runs at the same settings gave the same figures.

| Constraint | Value |
|---|---|
| clk | 500 ns period, propagated once the tree is built |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| Input delay (mode, hold, site, rst_n) | 0 to 100 ns from the mean clock arrival |
| Output delay | 0 to 100 ns from the mean clock arrival |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 20 fF |

The I/O delays are 20 % of the period. RST_N is released by a synchroniser on this clock in the SoC, so it takes the same budget as the data inputs and is checked for recovery and removal at the registers' asynchronous pins.

After the flow, the script opens `6_final.odb` with the flow's SPEF (OpenRCX, the platform's nominal rules) in two OpenROAD sessions, one with the slow corner's Liberty alone and one with the fast corner's. Each session reads `constraint.sdc`, stops if `check_setup` finds an unconstrained path, and reports the worst setup slack (recovery included) and the worst hold slack (removal included). The derate is read back from the session with `write_sdc`, so `derate_pct` is the one that was timed. `violations` is the detailed router's count after its last pass plus the antenna nets of the check that follows it, both from `5_2_route.log`. A failed flow step, a missing result or report, or a line that does not parse ends the script with a non-zero status.

Results from `signoff sim signoff/cistemp.toml flow --corner tt` at commit 8550e7e:

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| setup_slack_ns | 396.952 | 398.876 | 396.952 |
| hold_slack_ns | 0.434 | 0.237 | 0.237 |
| derate_pct | 5 | 5 | 5 |
| violations | | | 0 |

The block is 84.4 µm by 84.4 µm. Its 354 cells and 77 tap cells cover 3023 µm², 48 % of the 6314 µm² core:

| Cells | Count | Area (µm²) |
|---|---|---|
| Registers | 49 | 1243.7 |
| Multi-input gates | 229 | 1148.6 |
| Inverters | 44 | 165.2 |
| Timing repair buffers | 24 | 232.7 |
| Clock buffers and inverter | 8 | 136.4 |
| Tap cells | 77 | 96.3 |

The flow's steps took 71 s and the whole bench 1 min 43 s of wall time on the shared machine. The worst hold path at the fast corner is the removal check of RST_N at a register of the cycle count, behind a delay gate that hold repair added. Its clock arrives 28 ps after that of the register that the port delays count from. The GDS of this run is clean in Magic's full DRC and in the platform's KLayout deck with the front-end rules enabled.
