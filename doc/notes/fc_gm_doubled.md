# PGA OTA with twice the input transconductance

The PGA's phase-B settling at gain 12 is set by r_e and by the virtual ground's resistance above the OTA's dominant pole, about C_out/(C2 G_m), both in series with C1. We doubled the input pair's current and gave each fold sink more than the whole tail, so the OTA now lowers that resistance and no cascode branch starves on a kick.

## Sizing

The tail carries 36 uA (18 units of the 2 uA pfet bias diode) into a pfet_01v8_lvt pair of W 400, L 1 each. Each fold sink carries about 40 uA, so the branch current through the cascodes and the mirror is about 22 uA per side.

| Part | Devices | Size | Reason |
|---|---|---|---|
| input pair | M11, M12 pfet_01v8_lvt | W 400, L 1 | gm/Id near weak inversion, and A0 at the ends of the span |
| tail | M10 pfet_01v8 | W 36, L 2 | 18 units of M2 |
| sinks | M13, M14 nfet_01v8 | W 200, L 1, 20 fingers | 20 fingers of the reference M8 |
| sink degeneration | R4, R5 res_high_po | 2 kOhm | R3 (40 kOhm) divided by 20, 80 mV at 40 uA |
| sink reference | M7 (2 uA from VBP), M8, R3 | W 10, L 1 | tail and sinks both follow VBP |
| nfet cascodes | M15, M16 nfet_01v8_lvt | W 80, L 1 | weak inversion, saturated at OUT = VREF |
| nfet cascode bias | M3 (1 uA), M4 W 0.6, L 1, R1 60 kOhm | | FL and FR at 0.17 to 0.23 V |
| pfet cascodes | M17, M18 pfet_01v8_lvt, own well | W 240, L 1 | L 1 raises the source-gate voltage at ff and 125 C, see below |
| pfet cascode bias | M5 (1 uA), M6 W 10.8, L 1, own well, R2 150 kOhm | | mirror at 0.16 to 0.17 V |
| mirror | M19, M20 pfet_01v8 | W 240, L 1 | weak inversion in 0.16 V |
| nfet booster | M30 4 uA, M31/M32 W 16 L 4, M33/M34 W 4 L 8 | | gain 50 to 55 dB, small gate on the fold nodes |
| pfet booster | M40 1 uA, M41/M42 W 2 L 8, M43/M44 lvt W 12 L 6 | | loads saturated in the 0.35 V above BP at ff and 125 C |
| compensation | C1 0.5 pF on BN, C2 0.6 pF on BP, C3 1 pF on OUT | | see below |

The cascode bias lines use a diode on a res_high_po resistor of the bias block's segment. The pfet diode has the cascode's own current density, and the nfet diode about five times it, so that the gate step rather than R1 sets most of the fold level. The resistor's drop is a fixed fraction of VREF at every corner, because the 1 uA follows VREF over the 350 kOhm bias resistor. The pfet diode needs 15 to 25 mV more gate voltage than its wide cascode, which R2 allows for.

The sink degeneration is what keeps the noise down. The kit's nfet models give a sink that saturates within 0.2 V about 2.5 times 2qI of drain noise (see noise_ota_white.md). 80 mV across res_high_po gives 4kT/R, which is 0.85 times 2qI at 125 C, and it suppresses the transistor's own noise by (1 + g_m R) squared.

## Figures

The sinks, M4 and R1 were later changed for A0 at res high and 125 C (see fc_fold_level_res_corner.md). The tables below are for the commit 8490a48 circuit (later commits change only comments and notes). The commands were run from the worktree after `make build`.

`signoff sim signoff/cistemp.toml fc_gain --corner tt,ss_cold,ff_hot` (one copy, idd includes its own 2 uA bias source; from commit 83fe385 on the bench feeds each copy from a cistemp_bias, and idd includes that block):

| Corner, VDD | A0, worst over the span | GBW into 2.5 pF | White noise at 100 kHz | Supply current |
|---|---|---|---|---|
| tt, 1.6 V | 102.9 dB | 14.1 MHz | 20.0 nV/sqrt(Hz) | 88.2 uA |
| tt, 2.0 V | 104.4 dB | 18.6 MHz | 19.7 nV/sqrt(Hz) | 91.0 uA |
| ss_cold, 1.6 V | 98.6 dB | 13.1 MHz | 16.3 nV/sqrt(Hz) | 85.2 uA |
| ss_cold, 2.0 V | 106.6 dB | 13.9 MHz | 16.0 nV/sqrt(Hz) | 88.6 uA |
| ff_hot, 1.6 V | 96.1 dB | 15.8 MHz | 25.8 nV/sqrt(Hz) | 90.7 uA |
| ff_hot, 2.0 V | 96.6 dB | 16.2 MHz | 25.3 nV/sqrt(Hz) | 93.0 uA |

The previous OTA read 99.4 dB, 7.6 MHz and 41.4 nV/sqrt(Hz) at ff_hot and 1.6 V. Its white noise times its GBW was 13100 against 10400 now, so the noise per unit bandwidth fell. A0 at ff_hot has only 0.1 dB of margin, at the top of the span at 1.6 V (pfet booster and M18) and at the bottom at 2.0 V (nfet cascode).

`signoff sim signoff/cistemp.toml loops --corner tt,ss_cold,ff_hot` (PGA margins in degrees):

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset, ADC gate closed | 116.3 | 104.8 | 109.8 |
| reset, ADC gate open | 117.6 | 96.0 | 104.0 |
| gain 12, gate closed | 102.2 | 105.1 | 95.8 |
| gain 12, gate open | 76.5 | 77.5 | 69.0 |
| gain 48, gate closed | 119.6 | 118.0 | 124.6 |
| gain 48, gate open | 115.6 | 118.9 | 109.8 |
| nfet booster | 77.4 | 77.7 | 80.5 |
| pfet booster | 71.3 | 74.9 | 69.0 |
| crossing, gain 12, gate open | 7.5 MHz | 7.2 MHz | 7.7 MHz |

The whole channel, each a single `signoff sim signoff/cistemp.toml BENCH --corner NAME` run:

| Bench, corner | Figure | Now | Before |
|---|---|---|---|
| settle, ss_cold | gain-12 error | -0.012 C | 0.064 C |
| settle, ss_cold | gain-48 error (row figure) | 0.037 C | 0.008 C |
| noise, ff_hot | single_c | 0.3207 C | 0.342 C |
| noise, ff_hot | averaged_c | 0.113 C | 0.1202 C |
| fc_kick, ss_cold | recovery | 7.37 us | 8.79 us |
| fc_kick, ff_hot | recovery | 8.22 us | 9.16 us |
| current, tt | idd_ua | 110.6 uA | 51 uA |
| function, tt | error_pct | 1.66 % | 1.68 % |

The noise samples at ff_hot are 45.7 uV (reset), 10.9 uV (ADC, phase A) and 33.1 uV (ADC, phase B), against 49.3, 8.1 and 35.4 uV before. The phase-A ADC sample grew because the OTA's output current noise is larger and the reset loop lets more of it through. It falls out once the reset sample cancels.

The gain-48 settle error grew from 0.008 C to 0.037 C (OUT dips to 0.27 V early in phase B). Its loop now closes faster than COFF's drive follows the input, so the two charges no longer arrive together (see pga_settling_gain12.md). The row is still met, but the margin is smaller.

The hot crossing was run from a private configuration that includes signoff/cistemp.toml and adds ff_hot_lowv_rhi (ff, 1.6 V, 125 C, res and cap high), with `signoff sim signoff/dev_ota.toml settle --corner ff_hot_lowv_rhi`. It reads -0.63 C at gain 12 (OUT 1.35 mV short of its 40 us value) against -2.39 C before, and 0.22 C at gain 48. The near-ideal amplifier of pga_settling_hot_lowv.md read -0.27 C there, so about 0.35 C is still the OTA's. The rest is r_e with C1 and the leakage ramp in the final value.

## Failures met on the way

- **Fold nodes too high.** With a 200 kOhm resistor under the nfet cascode bias diode, FL sat at 0.27 to 0.30 V instead of 0.2 V, and M16 had 60 mV at OUT = VREF. A narrow diode of the cascode's density needs 70 to 95 mV more gate voltage than the wide cascode. R1 became 150 kOhm.
- **Sink in triode, booster noise.** With 0.1 V of degeneration and W 120 sinks, the sinks were in triode at ff_hot (Vds 88 mV against a saturation voltage of 113 mV). The fold node's conductance then turned the nfet booster's input noise into output current, and the nfet booster gave most of the 52 nV/sqrt(Hz). We cut the degeneration to 80 mV and widened the sinks to W 200, which gave 28 nV/sqrt(Hz).
- **pfet booster in its rail at ff and 125 C.** With pfet cascodes of L 0.5, an lvt pfet needs only 63 mV of source-gate voltage at ff and 125 C, so BP sat 0.23 V below VDD and the booster's load was in triode. The pfet booster gave 27 to 30 dB, and A0 was 84 to 88 dB there. Shorter and wider loads, more booster current and narrower cascodes each made it worse. L 1 cascodes (W 240) moved BP to 0.35 V below VDD and raised the cascodes' own gain. The pfet booster then runs at 0.5 uA a side with long loads.
- **pfet booster input too wide.** Its input pair at W 4, L 8 raised PT at ss_cold until M42 had 0.10 V, and the booster gave 23 dB at the top of the span (A0 91.7 dB). It went back to W 2, L 8, and the wider input pair took the lost A0 instead.
- **Margins after the gain fix.** Before compensation the gain-12 copy with the ADC gate open crossed at 13 MHz with 18 to 30 degrees. The nfet booster had 40 degrees and the pfet booster 54 degrees. The poles were the mirror's wide gates at X, the fold nodes loaded by a W 32, L 4 booster input, and booster mirror poles near their crossings. We added 1 pF on OUT (open-gate crossing 7.2 to 7.7 MHz), cut the nfet booster's input to W 16, and raised C1 to 0.5 pF and C2 to 0.6 pF. Every margin is then 69 degrees or more. GBW into 2.5 pF stays above 13 MHz.

The loops bench at ss_cold read -152 degrees for the reset copy with the ADC gate closed on the previous OTA. That copy's AC result in the full deck jumps by tens of dB between neighbouring points, and a reduced deck with only the reset copies gave a smooth curve with about 118 degrees. With the new OTA the full deck gives a smooth result (104.8 degrees). We did not find the cause.
