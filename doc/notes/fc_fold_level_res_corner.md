# OTA fold level at res high and 125 C

At OUT = VREF the nfet side of the OTA has little room: the fold node must sit above the sink's source (40 uA through R4 or R5) plus the sink's saturation voltage, and below OUT less the saturation voltage of M16. The crossings run found A0 at the bottom of the span at 87.4 to 96.2 dB at 125 C with res and cap high. The culprit is M16, which left saturation at ff, 2.0 V and 125 C with res high (Vds 87 mV against a saturation voltage of 88 mV, FR at 0.264 V). No booster ran out of range.

## Cause

The fc_gain bench feeds each copy a fixed 2 uA, so every res_high_po drop in the bias scales with the res corner. The fold level was almost entirely R1's drop (1 uA into 150 kOhm, about 0.19 V at res low and 0.25 V at res high, at 125 C), while the sink source moves only 26 mV over the same spread. FR therefore rose 60 mV from res low to res high against an upper bound that does not move. On the chip the bias current follows VREF over a res_high_po resistor, so these drops are a fixed fraction of VREF there.

Operating point of the copy at OUT = VREF, from an .op of the fc_gain deck (margin is Vds less the saturation voltage). Over all 18 runs FR now lies between 0.17 and 0.23 V, and neither margin falls below 37 mV.

| Corner, VDD | FR before | M16 margin before | M14 margin before | FR now | M16 margin now | M14 margin now |
|---|---|---|---|---|---|---|
| ff_hot, 2.0 V | 0.204 V | 63 mV | 37 mV | 0.195 V | 73 mV | 42 mV |
| ff_hot_phigh, 2.0 V | 0.264 V | -1 mV | 71 mV | 0.219 V | 48 mV | 40 mV |
| ss_hot_lowv, 2.0 V | 0.244 V | 23 mV | 56 mV | 0.229 V | 39 mV | 55 mV |
| ss_hot_plow, 1.6 V | 0.183 V | 87 mV | 22 mV | 0.201 V | 68 mV | 54 mV |

A plain cut of R1 does not help. At ff_hot the sinks then approach triode, and A0, GBW and noise all fall (R1 at 130 kOhm gave 94.4 dB at ff_hot_phigh and 95.5 dB at ff_hot). The best fold level alone gave 95.1 dB at ff_hot_phigh, so the window itself had to grow.

## Change

- M4 went from W 3.6 to W 0.6 (about five times the cascodes' current density) and R1 from 150 kOhm to about 60 kOhm (L 60). The gate step now sets most of the fold level, so FR moves 24 mV over the res spread at ff and 125 C instead of 60 mV, and stays near its old value at res low.
- The sinks M13 and M14 and their reference M8 went from L 2 to L 1 at the same widths and current. This lowers the sinks' saturation voltage and widens the window. Wider sinks at L 2 (W 300 and W 400) gave the same A0 but raised single_c to 0.2927 and 0.2963 C, because the larger fold-node capacitance turns more cascode and booster noise into output current.

## Figures

All from the worktree after `make build`, with the change in this commit. The crossing corners are those of doc/crossings.md, run from a private configuration (signoff/dev_cross.toml, not committed) that includes signoff/cistemp.toml and adds them.

`signoff sim signoff/dev_cross.toml fc_gain --corner tt,ss_cold,ff_hot,ss_cold_plow,ss_hot_lowv,ss_hot_plow,ff_hot_lowv,ff_hot_phigh,ff_cold_phigh -j 2`:

| Corner | a0_lo_db 1.6 V | a0_lo_db 2.0 V | a0_min_db, worst | GBW 1.6 V |
|---|---|---|---|---|
| tt | 104.95 | 104.91 | 102.72 | 18.8 MHz |
| ss_cold | 104.79 | 107.42 | 98.62 | 13.4 MHz |
| ff_hot (= ff_hot_lowv) | 98.02 | 97.74 | 96.23 | 16.6 MHz |
| ss_cold_plow | 102.18 | 105.11 | 96.91 | 21.9 MHz |
| ss_hot_lowv | 98.54 | 97.69 | 97.69 | 16.0 MHz |
| ss_hot_plow | 99.15 | 98.79 | 97.83 | 16.3 MHz |
| ff_hot_phigh | 97.32 | 96.61 | 96.61 | 10.6 MHz |
| ff_cold_phigh | 107.67 | 107.76 | 105.25 | 13.1 MHz |

The worst A0 over all 18 runs is 96.23 dB, at the top of the span at ff_hot and 1.6 V (96.09 dB before). The lowest a0_lo_db is 96.61 dB at ff_hot_phigh and 2.0 V.

| Check | Command | Before | Now |
|---|---|---|---|
| pga_loop_margin, worst | `signoff sim signoff/cistemp.toml loops --corner tt,ss_cold,ff_hot -j 2` | 68.96 deg | 68.90 deg |
| single_c | `signoff sim signoff/cistemp.toml noise --corner ff_hot` | 0.2865 C | 0.2895 C |
| averaged_c | same run | 0.1009 C | 0.1018 C |
| gain-12 error_wide_c | `signoff sim signoff/cistemp.toml settle --corner ss_cold` | -0.0016 C | -0.0014 C |

The gain-48 settling residue at ss_cold reads 0.0535 C, against 0.0534 C in signoff/pending. GBW at tt rose from 14.1 to 18.8 MHz, and the gain-12 loop with the ADC gate open kept 100 degrees or more at all three corners.

## Later

From commit 83fe385 on, benches/fc_gain.sp feeds each copy from its own cistemp_bias, so the bias follows VREF/R there as on the chip. At ff_hot that bias is 2.11 uA, and the worst gain is 96.47 dB (1.6 V, OUT at the top of the span) against 96.23 dB with the fixed 2 uA. In the same .op, M30 (the nfet booster's tail) sits 7 mV out of saturation at ss_cold and 1.6 V (Vds 0.178 V against 0.185 V), and the row still reads 99.1 dB there. Runs: `signoff sim signoff/cistemp.toml fc_gain --corner tt,ss_cold,ff_hot -j 2` on commits f3176e1 and 83fe385.
