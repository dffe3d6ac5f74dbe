# Gain-48 settling from the pnp

Settling is met from commit fe4c0a1 on. The gain-48 loop no longer carries the VG and OUT loads that only the gain-12 and reset loops need, and RO was shortened for the faster loop. The sections after "Before the fix" keep the history, including a cause that was later ruled out.

## Cause

The error at the phase-B hold is what is left of the slow phase-B mode after a fixed 9.5 us. The emitter recharges C1 through r_e and the sense gate into the virtual ground, and above the OTA's dominant pole the virtual ground looks like a resistance of about C_out C_tot / (C2 G_m) (C_tot all the capacitance on VG, C_out all of it on OUT). At gain 48 the feedback factor is C2 / C_tot, about 1/60, so that term is large, and the mode was about 2.3 us at ss_cold. COFF's charge, through RO, arrives with its own time constant and partly offsets the residue.

Every term scales with the passives. r_e follows the unit current VREF/R, RO follows R, G_m follows the OTA's bias (also VREF/R), and C1, COFF and the loads follow C. Five time constants at the hold turn a 1.6-fold spread in R·C into a 10- to 40-fold spread in the error.

The cause given before, that COFF's drive cannot follow r_e from 25 to 45 C, was ruled out by the crossings of commit b4e8a3e (doc/crossings.md as written then). At ss and 1.6 V the gain-48 spread between 25 and 45 C was 0.003 C with res and cap low (ss_cold_plow, +0.0005 and -0.0026 C) and 0.105 C with them high (ss_cold, +0.0535 and -0.0502 C), with the same RO and the same temperature behaviour of r_e and RO. That explanation cannot account for a 35-fold difference. A COFF drive that follows r_e would also remove the lag that offsets part of the residue, so the whole net step would settle through the slow mode. It was not built.

## Fix

- The VG load C4 (4 units, 2 pF) and the OUT load CL (2 units, 1 pF, formerly C3 inside the OTA) sit on their own bottom plates. MLV and MLO in cistemp_pgasw tie those plates to VSS at gain 12 and while the reset is closed, and at gain 48 they float from the reset's opening to the end of the conversion. Their charge injection at that instant is frozen before both ADC holds, so it cancels like the reset switch's own. The gain-48 loop keeps its margin without them (loops bench). A first version switched on GAIN alone and left the zoomed reset loop short of margin at one crossing (pga_reset_loads.md).
- RO went from L 157 (143 kOhm) to L 148 (135 kOhm), which balances ss with res and cap high against ff at 1.6 V with res and cap high.

Runs: `signoff sim signoff/dev_cross.toml settle --corner ss_cold,tt,ff_hot,ss_hot_phigh,ff_hot_phigh`, where signoff/dev_cross.toml (not committed) includes signoff/cistemp.toml and adds ss_hot_phigh and ff_hot_phigh (1.6 V, 125 C, res and cap high). The first run used netlists edited by hand to the circuit that commit 6f49587 then drew. The RO sweep used one-off copies of its gain-48 decks with RO's length edited, which were not kept. The last column is commit fe4c0a1. Gain 48 runs at 25 and 45 C whatever the corner's temperature, so ss_cold and ss_hot_phigh share their gain-48 figures.

| Figure | Before (CI of 44f451a, crossings of b4e8a3e) | Loads switched, RO L 157 | L 144 | L 148 (fe4c0a1) |
|---|---|---|---|---|
| ss_cold, gain 48 at 25 / 45 C | +0.0535 / -0.0502 C | +0.0250 / -0.0093 C | +0.0042 / -0.0339 C | +0.0101 / -0.0268 C |
| ff, 1.6 V, res and cap high, gain 48 at 25 / 45 C | +0.1139 / -0.0311 C | +0.0534 / +0.0051 C | +0.0212 / -0.0332 C | +0.0305 / -0.0222 C |
| tt, settle.error_c | 0.017 C | 0.0057 C | | 0.0045 C |
| ff_hot, settle.error_c | 0.003 C | 0.0039 C | | 0.0029 C |
| ss_cold, settle.error_c | 0.0535 C | 0.025 C | | 0.0268 C |

Gain 12 is unchanged by the fix (-0.0012 C at ss_cold). At 1.6 V and 125 C with res and cap high it is still -0.27 C (ss) and -0.39 C (ff), which pga_settling_hot_lowv.md explains.

## Before the fix

These sections are as they were written before the fix. The third point below, and "What would fix it", rest on the cause that was ruled out above.

### How the error arises

- At the start of phase B the emitter falls by ΔVBE. The pnp briefly carries more than 1 uA, so the fall is fast at first and then slows to r_e C1. COFF's charge arrives through a plain RC (RO with COFF). The two charges are large (48 ΔVBE and 7 VREF in units of Cu, 2.6 to 2.8 V at OUT) and cancel only in their final values. In the first microsecond their difference drives OUT 80 to 90 mV away from its final value.
- The gain-48 loop removes that excursion with a closed-loop time constant of about 2.0 us at tt and 2.3 us at ss_cold, read from the tail of OUT in phase B. The virtual ground is held through C2 = 0.5 pF, and the loop crosses at 0.15 MHz with the ADC gate closed (loops.ugf_g48_adc_mhz). After 9.5 us, 1 to 2% of the excursion is left.
- The sign of the excursion follows temperature. r_e goes as T R_ref, while RO follows R_ref's 0.05 %/K alone, and 48 ΔVBE grows against the fixed 7 VREF. Between 25 and 45 C the balance moves by about 13%.

RO therefore sets only where the zero falls. We moved RO from 178 to 171 kOhm (L 195 to 187) to balance the two temperatures at tt. Moving the discharge switch onto COFF (pga_coff_tail_phase_a.md) did not change phase B.

| RO length, tt | Residual at the B hold, 25 C | 45 C |
|---|---|---|
| L 175 | +0.29 mV | -1.34 mV |
| L 187 | +0.78 mV | -0.78 mV |
| L 195 (before) | +1.12 mV | -0.38 mV |
| L 215 | +2.09 mV | +0.71 mV |

The sweep was made with one-off copies of the tt zoom decks of the run at commit c37d7f0, with RO's length edited, which were not kept. Each 1 mV at the hold is 0.116 C at gain 48.

### Results

`signoff sim signoff/cistemp.toml settle noise -j 2` at commit bdca2c9. The errors are in C at the holds. Phase A is settled to within 0.006 mV at every corner.

| Corner | Gain 12 at the corner | Gain 48 at 25 C | Gain 48 at 45 C | Lowest zoomed OUT | settle.error_c |
|---|---|---|---|---|---|
| tt | -0.038 | +0.090 | -0.092 | 0.455 V | 0.092 |
| ss_cold | -0.035 | +0.202 | -0.254 | 0.424 V | 0.254 |
| ff_hot | -0.062 | +0.023 | -0.027 | 0.476 V | 0.062 |

The locked row `settling` (0.05 C at ss_cold) and the project row `settling_corners` (0.05 C at every corner) are both missed. Gain 12 meets 0.05 C at tt and ss_cold but not at ff_hot.

The error changes sign almost linearly between 25 and 45 C, so most of it falls into the zoomed two-point trim. `signoff sim signoff/cistemp.toml zoom --corner tt` at commit bdca2c9 gives a trim error of 0.0006 C. A reading at a single temperature still carries it.

### Crossing

At ff, 1.6 V and 125 C with res and cap high, gain 12 is 4.2 mV short at the hold (-1.96 C). This was the slow tail of the first-cut OTA at that crossing (see the section on the doubled-gm OTA below and pga_settling_hot_lowv.md for the figures after the rework). Gain 48 there reads +0.34 and -0.27 C at 25 and 45 C. The figures are from `signoff sim signoff/dev_pga.toml settle --corner ff_lowv_hot` at commit bdca2c9, where signoff/dev_pga.toml is a private configuration that includes signoff/cistemp.toml and adds that corner.

### What would fix it

- A gain-48 loop about twice as fast. A closed-loop time constant of 1.2 us at ss_cold leaves under a twentieth of today's residual. That needs the OTA's crossing with the ADC gate closed near 0.3 MHz at gain 48, which is a matter for the OTA.
- A COFF drive whose charge follows the emitter's fall, for example COFF's bottom plate driven through a pnp biased by a unit current. It was not tried.

### With the doubled-gm OTA

The OTA of doc/notes/fc_gm_doubled.md speeds the input's fall, so COFF's drive was left behind and both temperatures read high. `signoff sim signoff/cistemp.toml settle --corner ss_cold,tt,ff_hot -j 3` on commit e28fbbb (RO at L 187) read +1.68 and +0.96 mV at 25 and 45 C at ss_cold (0.195 C), 0.053 C at tt and 0.008 C at ff_hot. Gain 12 was settled to within 0.004 C at every corner. The same command on copies of that commit with RO's length edited (not kept):

| RO length | ss_cold, 25 C | ss_cold, 45 C | tt, 25 C | tt, 45 C | ff_hot, worst |
|---|---|---|---|---|---|
| L 120 | -0.069 C | -0.192 C | -0.014 C | -0.049 C | 0.008 C |
| L 150 | +0.027 C | -0.081 C | +0.010 C | -0.019 C | 0.004 C |
| L 155 | +0.046 C | -0.059 C | +0.015 C | -0.013 C | 0.004 C |
| L 160 | +0.066 C | -0.036 C | +0.020 C | -0.007 C | |
| L 168 | +0.100 C | +0.003 C | +0.029 C | +0.004 C | |
| L 187 | +0.195 C | +0.112 C | +0.053 C | +0.034 C | 0.008 C |

The spread between 25 and 45 C at ss_cold stays near 0.105 C whatever RO is, so the best balance leaves about 0.054 C there, just above the 0.05 C row. RO is now L 157 (143 kOhm), and the CI run of commit 4b1a0be reads +0.0535 C and -0.0502 C at 25 and 45 C at ss_cold, 0.017 C at tt and 0.003 C at ff_hot. The two fixes above still stand, and the OTA has little current left for the first (the channel draws 110.1 uA of the 120 uA allowed at tt in that run).

### A drive resistor that follows r_e, considered

The kit's isolated p-well resistor (res_iso_pw) has a first-order temperature coefficient of 0.353 %/K, close to the 0.38 %/K that RO would need to follow r_e (1/T plus res_high_po's 0.051 %/K), so COFF's time constant would follow the emitter's over 25 to 45 C. Its sheet resistance moves by +27 % and -27 % at the res high and low corners, where res_high_po, which sets r_e through the unit current, moves by about 14 %. At ss_cold (res high) RO would then run 12 % long against r_e, and the RO sweep above puts a 7 % change at 0.04 C at 25 C, so the balance would be lost at the very corner the row is judged at. It was not built.
