# Gain-12 settling at ss, 1.6 V and -40 C

In the first cut the settle bench read 0.064 C at the gain-12 hold against 0.05 C (OUT 0.138 mV short of its 40 us value, where 0.107 mV is allowed). Gain 48 read 0.008 C, from a stand-in step through 20 kOhm. The section at the end gives the state after the reset was moved to cycle 8.

One-off runs, not kept, of a copy of the settle deck with more nodes saved, and of the noise bench's phase-B deck with an AC current into the emitter, showed the following. The emitter, the sense node and the virtual ground all decay with one time constant of about 1.2 us, where r_e times C1 alone gives 0.5 to 0.6 us. A small-signal AC run at the emitter in the phase-B state puts its pole near 0.5 MHz, so the slow part comes from the large-signal transition. The virtual ground is pulled 6 mV off while OUT slews by 0.5 V into the ADC capacitor, and C1 then recharges through r_e. The loops bench's gain-12 margin in the signoff run of commit aaa7dd1 (110 to 118 degrees with the ADC gate closed) also points to a pole-zero pair below the crossing, formed by r_e and C1.

Attempts, each a `signoff sim signoff/cistemp.toml settle --corner ss_cold` run of that change (the last one also in the CI run of commit d3fc83e):

| Change | Gain 12 | Gain 48 |
|---|---|---|
| Regular-Vt ADC gate (first cut) | 0.60 C | 0.005 C |
| lvt ADC gate | 0.097 C | 0.012 C |
| Sense gate as wide as the force gate (3.1 kOhm), COFF drive 190 kOhm | 0.069 C | 0.117 C |
| Same, COFF drive 160 kOhm | 0.058 C | 0.170 C |
| Same, COFF drive 178 kOhm (kept) | 0.064 C | 0.008 C |

The gain-48 result depends strongly on how well COFF's drive matches the input's time constant, because its loop settles with a feedback factor of 1/63 (a closed-loop time constant near 1.2 us). A mismatch of 0.05 us leaves about 1 mV at the hold. In use, r_e at 25 to 45 C is 30% higher than at -40 C, so the zoomed range sees this too (pga_gain48_settling.md).

Candidate fixes, not yet tried:

- More OTA bandwidth or slew current, so the virtual ground leaves VREF less and the gain-48 loop closes faster.
- Less load on OUT while it slews, for example closing the ADC gate later in phase B.
- A COFF drive that follows r_e, for example a resistor made from a unit current and a pnp.

## With the reset opening in cycle 8

The settle bench is now a command bench (benches/settle.tcl). It drives the controls with the sequencer's timing, reset opening included, and reads gain 12 from the pnp at the corner's temperature and gain 48 from the pnp at 25 and 45 C. Two copies of the core run side by side, one held in phase A and one in phase B of the second conversion with SAMPLE high. Each is read at its hold instant and 20 and 40 us later. The later pair gives the leakage ramp, and the settled value is that ramp taken back to the hold, so leakage at 125 C is not counted as settling error.

The gain-12 error at the hold, in C:

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| New bench, COFF drive of the first cut | -0.049 | -0.053 | -0.072 |
| COFF held at VSS by its switch at gain 12, RO 171 kOhm | -0.038 | -0.035 | -0.062 |

The reset opening early costs gain 12 nothing, because C2 = 2 pF makes the loop four times faster than at gain 48 and the phase-A residual is under 0.001 mV. The gain-12 part now meets 0.05 C at tt and ss_cold but not the aim of 0.025 C. With the discharge switch on COFF (pga_coff_tail_phase_a.md), COFF sits on the virtual ground as a plain capacitor to VSS during gain 12 rather than through RO, which lowers the loop's crossing with the gate open from 5.5 to 3.1 MHz at tt, and the phase-B residual fell at every corner. At ff_hot the tail is still 0.134 mV, and at ff, 1.6 V and 125 C with res and cap high it is 4.2 mV (-1.96 C). That slow part belonged to the first-cut OTA (see the last section).

The first row is from `signoff sim signoff/cistemp.toml settle --corner tt` and `--corner ss_cold,ff_hot` on the bench of commit c37d7f0 with the COFF drive of commit e357d3d. The second is from `signoff sim signoff/cistemp.toml settle noise -j 2` at commit bdca2c9, and the crossing from `signoff sim signoff/dev_pga.toml settle --corner ff_lowv_hot` (a private configuration that adds that corner) at commit bdca2c9. The loop crossings are loops.ugf_g12_open_mhz from `signoff sim signoff/cistemp.toml loops --corner tt,ff_hot -j 2` with the first-cut drive and `signoff sim signoff/cistemp.toml loops -j 2` at commit bdca2c9, where every PGA loop keeps 101 degrees or more.

The function and zoom benches with the new timing, at commit bdca2c9:

| Run | Figure |
|---|---|
| `signoff sim signoff/cistemp.toml function --corner tt` | error_pct 1.610 % (1.639 % in the CI run of commit d3fc83e) |
| `signoff sim signoff/cistemp.toml zoom --corner tt` | trim_error_c 0.0006 C (0.001 to 0.014 C over the three corners in the CI run of commit d3fc83e) |

## With the doubled-gm OTA

With the doubled-gm OTA (doc/notes/fc_gm_doubled.md, doc/notes/fc_fold_level_res_corner.md), the CI run of commit 4b1a0be reads gain 12 at -0.0019 C (tt), -0.0014 C (ss_cold) and -0.0037 C (ff_hot). The slow part at ff, 1.6 V and 125 C with res and cap high is now 0.83 mV (-0.39 C) after the leakage ramp is removed (doc/crossings.md, make crossings at commit 29ef704). It stands in signoff/pending as crossing_settling_passives_high.
