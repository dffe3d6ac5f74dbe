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

Only `SIGNOFF PASS` from `signoff run` is signed off. Every figure below is from the schematic netlists (no block is drawn yet), simulated with the kit's models by signoff. Rows not met, and parts not built, are listed in signoff/pending.

<!-- results begin -->
<!-- results end -->

## Open items

The first cut meets every transistor row but three. Settling at ss, 1.6 V and -40 C reads 0.064 C against 0.05 C, and the noise of one conversion and of a rotation average reads 0.342 C and 0.1202 C at ff, 2.0 V and 125 C against 0.3 C and 0.12 C. doc/notes/pga_settling_gain12.md and doc/notes/noise_ota_white.md give the causes and the attempts. The drawn DEM array, the real-number model, the sequencer's own bench, reset test and flow, the planted faults and the datasheet are not built yet. All of these stand in signoff/pending, which `make check` prints.

## Run time

<!-- time begin -->
<!-- time end -->

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, generated from xschem/src/CELL.net by tools/sch_from_net.tcl |
| spice/ | hand-written levels above the leaves: cistemp_bias, cistemp_pga, cistemp_core, cistemp and the sequencer's d_cosim link |
| rtl/ | sequencer RTL and its d_cosim wrapper |
| benches/ | ngspice decks and the Tcl drivers of the command benches |
| tcl/ | record reading, rotation average and two-point trim (package cistemp::post) |
| tests/ | Tcl tests, with their records in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | sequencer table, design review table and design notes |

## Tools

The project needs, on PATH: ngspice (45, with XSPICE d_cosim), xschem, Verilator, tclsh 8.6 with tcltest, make, and `signoff`, the sign-off command, which judges every row of signoff/cistemp.limits.toml. The sky130A kit is read from PDK_ROOT. .ci/run installs the Debian packages it needs (tcl, tcllib, make, g++, rsync) and stops if a tool that no registry serves is missing.

## Use

```
make          # netlists, the sequencer library, and one DEM rotation of the whole channel at tt, with its reading in C
make check    # the Tcl tests, then signoff run on every configuration in signoff/, then the pending list
```

`signoff sim signoff/cistemp.toml BENCH --corner tt` runs one bench at one corner while designing.
