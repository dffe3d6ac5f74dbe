# PGA loop at gain 48 with the ADC gate open, and the fixed OUT load

With the PGA capacitor array extracted into the channel and its three wire estimates gone, the loop bench at ff_hot read pga_loop_margin = 57.6 deg against 60 (`signoff sim signoff/cistemp.toml loops --corner ff_hot` on the working tree that became commit f9c1109, before CM was added). The copy that failed is gain 48 with the ADC gate open: its crossing moved from 7.07 MHz at -74.8 deg (CI run of e32dcaf) to 16.4 MHz at -122.4 deg. At tt and ss_cold the same copy kept 93.5 and 95.6 deg, and the row stayed at 71.3 and 74.8 deg.

## Cause

In that state OUT carries no ADC capacitor and, at gain 48, no CL either, so the OTA's output pole is set by the feedback network and OUT's own stray. The estimate had put 200 fF on OUT, and the drawn array has 14 fF. The estimates on SENSE (350 fF) and VG (150 fF) also pulled the crossing down, as the runs below show. Which of the two does it, and by what path, was not split. The runs below, each at ff_hot on a copy of the tree with one change in spice/cistemp_pga.spice, split it:

| Change | Crossing of the gain-48, gate-open loop | Phase there |
|---|---|---|
| none (array extracted, no estimates) | 16.4 MHz | -122.4 deg |
| all three estimates back | 5.66 MHz | -73.9 deg |
| OUT 200 fF alone | 6.64 MHz | -74.1 deg |
| SENSE 350 fF and VG 150 fF alone | 9.48 MHz | -87.0 deg |
| OUT 50 fF | 9.87 MHz | -84.7 deg |
| OUT 100 fF | 8.56 MHz | -80.7 deg |

The phase falls steeply between 10 and 16 MHz at ff_hot, so with OUT's stray alone the loop's margin rested on wiring that nothing draws or guarantees.

## Fix

A fixed 200 fF MIM capacitor from OUT to VSS, CM (W = L = 9.8 um), was added to the array beside the switched OUT load, with its top plate on OUT. It does not depend on the gain or the ADC gate. The loop's margin then no longer rests on an estimate, and the designed load equals the one the estimate had put there, so the other rows go back near their earlier figures.

- Loop bench at ff_hot: the gain-48, gate-open copy crosses at 7.02 MHz with -75.4 deg (104.6 deg of margin), and the row reads 68.9 deg, as before, from the pfet booster loop.
- Settle bench at ss_cold: 0.0256 °C, against 0.0202 °C with no load on OUT, 0.0248 °C with a bench-only 200 fF and 0.0334 °C with a 500 fF unit, so a whole unit was not used.
- Function deck at tt: error_pct 1.6485 %, against 1.6508 % before the array was drawn (CI run of e32dcaf).

Each figure without a run named is from `signoff sim signoff/cistemp.toml BENCH --corner CORNER` on the working tree that became commit f9c1109, before or after CM was added, or on copies of it with one change in spice/cistemp_pga.spice. The array's own row and its DRC and LVS include CM (doc/notes/pgacap_layout.md).
