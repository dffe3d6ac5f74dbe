# Noise margin at ff_hot

The noise bench (benches/noise.tcl) read 0.2893 C for one wide-range conversion at ff_hot on commit fe4c0a1, against the row's 0.3 C and our aim of 0.28 C. The ADC sample at the end of phase A carried 39.2 uV and the sample at the end of phase B 33.9 uV, input-referred. We split both samples by source, and found that the largest single group is not in the OTA but in the bias block's V-to-I amplifier, whose noise reaches the sense node through the DEM unit currents. Halving that amplifier's source degeneration RD (cistemp_miller, L 400 to L 200, W 0.35) brings the reading to 0.2758 C, with every other figure still met.

## Sources of the two samples

We reran copies of the ff_hot decks that `signoff sim` wrote for the noise bench, with two lines changed in each: the noise analysis gets a summary count (`noise v(adc) vref_source dec 40 0.1 1g 1`), so ngspice keeps a spectrum for every noise generator, and the whole spectrum plot is written out (`set filetype=ascii`, `write spectrum_all.raw all`). Each deck was run with signoff's start-up file, `SPICE_USERINIT_DIR=build/runs/before/spice ngspice -b deck.sp`. Every generator's spectrum was then weighted by the bench's CDS transfer, 2 sin^2(pi f 10.5 us), integrated, divided by the gain of 12 and summed by group. The per-device sums reproduce the bench's own figures to 0.01 uV. Every res_high_po in the decks shows thermal noise.

Input-referred noise of each group at ff_hot, commit fe4c0a1:

| Group | Phase-A sample | Share | Phase-B sample | Share |
|---|---|---|---|---|
| bias block (cistemp_bias) | 24.4 uV | 38.6% | 18.1 uV | 28.6% |
| fold sinks M13, M14 and R4, R5 | 19.6 uV | 25.0% | 16.2 uV | 22.7% |
| pfet mirror M19, M20 | 13.1 uV | 11.1% | 10.5 uV | 9.5% |
| OTA input pair M11, M12 | 12.0 uV | 9.3% | 9.6 uV | 8.0% |
| OTA bias lines (M0 to M8, R1 to R3) | 7.9 uV | 4.1% | 9.0 uV | 7.0% |
| boosters M30 to M44 | 7.9 uV | 4.1% | 6.8 uV | 4.0% |
| pnp site | 6.1 uV | 2.4% | 10.9 uV | 10.3% |
| bench reference resistor rvref (1 kOhm) | 5.2 uV | 1.7% | 4.0 uV | 1.4% |
| DEM units | 4.1 uV | 1.1% | 7.4 uV | 4.7% |
| nfet and pfet cascodes M15 to M18 | 3.8 uV | 0.9% | 4.2 uV | 1.5% |
| sense switch (cistemp_mux) | 3.2 uV | 0.6% | 2.0 uV | 0.3% |
| PGA switches, mostly the COFF drive RL and MOL | 3.1 uV | 0.6% | 3.8 uV | 1.3% |
| ADC gate | 1.9 uV | 0.2% | 2.3 uV | 0.5% |
| OTA tail M10 | 1.2 uV | 0.1% | 1.4 uV | 0.2% |
| total | 39.2 uV | | 33.9 uV | |

The reset switch (MR, MRD) is open in both decks and adds nothing. The OTA as a whole makes 55% of the variance of the two samples, and the bias block 34%.

Inside the bias block the largest devices are the amplifier's mirror loads M3 and M4 (about 10.8 uV each in phase A), the reference device MS0 (8.0 uV), the amplifier's bias copy MB1 (8.0 uV), the NB diode MN1 (7.3 uV) and RD (5.6 uV). The amplifier runs its pair at 0.5 uA a side behind RD, so its input noise is large, and the loop puts it on X with a bandwidth near 1 MHz. Every unit current then carries it as a relative error of v/VREF, which the pnp turns into (kT/q) v/VREF on the sense node. With the OTA's bias fed from an ideal 2 uA source in the same decks, the bias block fell from 24.4 to 21.3 uV in phase A and from 18.1 to 15.8 uV in phase B. So about three quarters of its variance comes through the unit currents and a quarter through IBP into the OTA.

## Why the phase-A sample is larger

The two samples are equal below about 100 kHz (136 and 153 nV/sqrt(Hz) at 1 kHz, 51 and 50 nV/sqrt(Hz) at 100 kHz), but the phase-A spectrum reaches further up: at 300 kHz it is 37 nV/sqrt(Hz) against 27 nV/sqrt(Hz), and at 1 MHz 17 against 11 nV/sqrt(Hz). The difference is the impedance of the sense node. In phase A all eight units (about 1 uA each) hold SENSE at the emitter resistance of r_e/8, about 4 kOhm, so C1 ties the virtual ground to a low impedance up to about 1.5 MHz and the OTA's noise gain stays near 16 over the whole closed-loop band. The bias block's current noise reaches SENSE over the same band. In phase B one unit leaves about 34 kOhm behind C1, and above about 200 kHz the sense node follows the virtual ground, so the noise gain falls and the current noise on SENSE is filtered. The pnp and the DEM units are larger in phase B (10.9 and 7.4 uV against 6.1 and 4.1 uV), because one unit's shot noise across its own r_e is larger than eight units' across r_e/8, but this does not make up for the wider OTA band in phase A.

## Candidates

Each candidate was first tried in the copied ff_hot decks, with phase B at the sense level of the baseline. These are screening figures from the same integration as above.

| Change | single_c at ff_hot |
|---|---|
| none | 0.2894 C |
| R4, R5 2.5 kOhm and R3 50 kOhm (same sink current, 100 mV of degeneration) | 0.2857 C |
| R4, R5 2.5 kOhm alone | 0.2765 C |
| M19, M20 L 2 | 0.2943 C |
| bias amplifier M3, M4 L 8 | 0.2841 C |
| bias amplifier CC 10 pF | 0.2794 C |
| bias amplifier RD L 200 | 0.2758 C |
| bias amplifier RD L 150 | 0.2726 C |

The sink degeneration alone does not reach 0.28 C. R4 and R5 at 2.5 kOhm without R3 only read lower because the sinks then carry about 35 uA, below the 36 uA tail, which the kick recovery of fc_sink_above_tail.md rules out. A larger degeneration also takes 20 mV from the fold node's headroom, and A0 at ff_hot has only 0.5 dB of margin. Longer mirror devices read worse.

RD at 200 squares halves the degeneration and, by our estimate, raises the amplifier's transconductance by about 1.5 times, so the noise of M3, M4, MT1, MT2 and RD itself falls when referred to X. The loop crosses higher, which lifts MS0's share a little (8.0 to 9.1 uV in phase A), but the bias block's variance falls by a quarter in phase A and by almost a third in phase B. It costs no current and makes RD shorter. RD carries only the offset current, so no operating point moves. RD at 150 squares reads lower still, but we kept the smaller step because the bias loop's margin falls with every step.

## Figures

Before is commit fe4c0a1, after is commit 45ce733 (RD L 200). Both are `signoff sim signoff/cistemp.toml noise settle fc_gain loops fc_kick current --corner tt,ss_cold,ff_hot -j 2`, run in the worktree after `make netlists cosim layout`, with `--out build/runs/before` and `--out build/runs/after`.

| Figure | Corner | Before | After |
|---|---|---|---|
| noise.single_c (C) | tt | 0.2219 | 0.2128 |
| noise.single_c (C) | ss_cold | 0.1730 | 0.1670 |
| noise.single_c (C) | ff_hot | 0.2893 | 0.2758 |
| noise.averaged_c (C) | tt | 0.0779 | 0.0747 |
| noise.averaged_c (C) | ss_cold | 0.0606 | 0.0585 |
| noise.averaged_c (C) | ff_hot | 0.1017 | 0.0969 |
| noise.adc_a_uv (uV) | tt | 29.77 | 28.51 |
| noise.adc_a_uv (uV) | ss_cold | 22.85 | 22.01 |
| noise.adc_a_uv (uV) | ff_hot | 39.22 | 37.34 |
| noise.phase_b_uv (uV) | tt | 26.34 | 25.33 |
| noise.phase_b_uv (uV) | ss_cold | 20.96 | 20.28 |
| noise.phase_b_uv (uV) | ff_hot | 33.91 | 32.38 |
| settle.error_c (C) | tt | 0.0045 | 0.0048 |
| settle.error_c (C) | ss_cold | 0.0268 | 0.0278 |
| settle.error_c (C) | ff_hot | 0.0029 | 0.0035 |
| fc_gain.a0_min_db (dB) | tt, 1.6 V | 102.69 | 102.68 |
| fc_gain.a0_min_db (dB) | tt, 2.0 V | 104.88 | 104.87 |
| fc_gain.a0_min_db (dB) | ss_cold, 1.6 V | 99.14 | 99.14 |
| fc_gain.a0_min_db (dB) | ss_cold, 2.0 V | 107.11 | 107.10 |
| fc_gain.a0_min_db (dB) | ff_hot, 1.6 V | 96.47 | 96.47 |
| fc_gain.a0_min_db (dB) | ff_hot, 2.0 V | 97.61 | 97.61 |
| loops.pga_pm_deg (deg) | tt | 71.32 | 71.32 |
| loops.pga_pm_deg (deg) | ss_cold | 74.87 | 74.87 |
| loops.pga_pm_deg (deg) | ff_hot | 68.91 | 68.91 |
| loops.bias_pm_deg (deg) | tt | 121.17 | 108.99 |
| loops.bias_pm_deg (deg) | ss_cold | 121.29 | 108.02 |
| loops.bias_pm_deg (deg) | ff_hot | 119.55 | 108.34 |
| loops.bias_ugf_khz (kHz) | tt | 937 | 1492 |
| loops.bias_ugf_khz (kHz) | ss_cold | 1158 | 1852 |
| loops.bias_ugf_khz (kHz) | ff_hot | 789 | 1219 |
| fc_kick.recovery_us (us) | tt | 6.70 | 6.70 |
| fc_kick.recovery_us (us) | ss_cold | 7.35 | 7.35 |
| fc_kick.recovery_us (us) | ff_hot | 6.10 | 6.10 |
| current.idd_ua (uA) | tt | 110.14 | 110.09 |
| current.idd_ua (uA) | ss_cold | 99.10 | 99.03 |
| current.idd_ua (uA) | ff_hot | 121.17 | 121.12 |

The PGA and booster loop margins, A0 and the kick recovery do not move, because the OTA is unchanged. The bias loop crosses 1.5 to 1.6 times higher and keeps 108 degrees or more. The settle error at ss_cold grows by 0.001 C. The supply current at ff_hot is over 120 uA in both runs only because `--corner` applies the tt-only row there.

Start-up was run on its own for both commits (`signoff sim signoff/cistemp.toml startup --corner tt,ss_cold,ff_hot -j 2`, the before run with the schematic of fe4c0a1 netlisted in place). The time to 0.1% of the unit current falls from 4.91, 7.31 and 5.14 us to 3.44, 5.60 and 3.61 us at tt, ss_cold and ff_hot (limit 20 us).
