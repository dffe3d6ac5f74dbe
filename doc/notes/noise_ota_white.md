# Conversion noise at ff, 2.0 V and 125 C

In the CI run of commit d3fc83e the noise bench gives 0.342 C for one conversion (limit 0.3 C) and 0.1202 C for a rotation average (limit 0.12 C) at ff_hot. The signoff run of commit aaa7dd1, with the same circuit, gives the same figures at ff_hot and 0.278 C and 0.098 C at tt.

The three samples of a reading contribute, input-referred, at ff_hot (signoff run of commit aaa7dd1):

| Sample | Noise |
|---|---|
| charge frozen on the virtual ground when the reset opens | 49.3 uV |
| ADC sample at the end of phase A | 8.1 uV |
| ADC sample at the end of phase B | 35.4 uV |

The plan allowed about 30 uV and 22 uV for the first and last. The OTA's white input noise is 35 to 41 nV/sqrt(Hz), 2.7 times its input pair's own, and most of the excess comes from the 12 uA fold sinks, whose transconductance is close to the pair's. The reset sample carries it at about kT/C of the 30 pF on the virtual ground, and the phase-B sample through the noise gain of 16.

## Where the OTA noise comes from

A `.noise` of one OTA copy at mid-span with per-device contributions (a copy of the fc_gain deck, `signoff sim` at ff_hot on commit e357d3d) gives, input-referred at 100 kHz:

| Device | Noise | Thermal part |
|---|---|---|
| each fold sink (M13, M14) | 24.5 nV/sqrt(Hz) | 21.2 nV/sqrt(Hz) |
| each input device (M11, M12) | 12.2 nV/sqrt(Hz) | 11.2 nV/sqrt(Hz) |
| each mirror pfet (M19, M20) | 5.7 nV/sqrt(Hz) | 5.5 nV/sqrt(Hz) |
| each nfet booster load (M33, M34) | 4.7 nV/sqrt(Hz) | 4.0 nV/sqrt(Hz) |
| total | 40.6 nV/sqrt(Hz) | |

The sinks carry only 1.3 times the pair's current but make four times its noise power. The kit's nfet models use the holistic thermal noise model, and a bench of single devices at their bias (drain current noise against 2qI, at 100 kHz and ff_hot) shows why:

| Device | Current | Noise against 2qI |
|---|---|---|
| pfet_01v8_lvt W 100, L 1 (the input device) | 9.6 uA | 0.81 |
| nfet_01v8 W 48, L 4 (the sink) | 11.5 uA | 2.54 |
| nfet_01v8 W 24, L 4 | 28 uA | 1.81 |
| nfet_01v8_lvt W 120, L 8 | 29 uA | 1.37 |
| nfet_01v8_lvt W 80, L 16 | 27 uA | 0.79 |
| nfet_01v8 W 16, L 1 | 28 uA | 13.6 |

The noise falls with overdrive, and every sink that saturates within the 0.18 to 0.2 V left below the nfet cascode reads 1.3 or more. With each sink above the whole tail (see fc_sink_above_tail.md), a sink carries at least 2.5 times the pair's current, so the OTA's white noise stays near twice its pair's even with the best of these sinks. Within 1.5 times is not reachable with this headroom. The redesign tried there read 40.4 nV/sqrt(Hz) at ff_hot, no better than the first cut, because its larger pair current was spent on sinks of the same noise per current.

The plan's remaining lever is the conversion timing. Once the reset opens early in phase A and the frozen sample cancels, the phase-B sample alone (35.4 uV at ff_hot) sets the noise.

## With the reset opening in cycle 8

Both ADC samples are now taken with the reset open, so the charge frozen on the virtual ground is common to them and cancels. The noise bench (benches/noise.tcl) has no frozen-charge term any more. It holds the core in each phase with the reset open and reads the ADC sample's spectrum with OUT at its own level. In phase A, OUT sits at the virtual ground. In phase B the bench's DC path is shifted by 12 times the sense step from phase A's operating point, which puts OUT at VREF + 12 ΔVBE (1.003 V at tt, 0.857 V at ss_cold, 1.221 V at ff_hot).

Input-referred noise of the two samples and the readings:

| Corner | Phase-A sample | Phase-B sample | Single conversion | Rotation average |
|---|---|---|---|---|
| tt | 34.1 uV | 29.8 uV | 0.253 C | 0.0885 C |
| ss_cold | 27.7 uV | 25.0 uV | 0.209 C | 0.0727 C |
| ff_hot | 41.9 uV | 35.9 uV | 0.308 C | 0.108 C |

The figures are from `signoff sim signoff/cistemp.toml settle noise -j 2` at commit bdca2c9. At ff_hot the first cut gave 0.342 and 0.1202 C. With the new timing and the first-cut COFF drive (`signoff sim signoff/cistemp.toml noise -j 2` on the tree of commit c37d7f0 with the drive of commit e357d3d) it gave 0.304 and 0.1066 C, so the final COFF drive adds 0.004 C.

The rotation average now meets 0.12 C at every corner but not the aim of 0.09 C at ff_hot. The single conversion misses 0.3 C at ff_hot by 0.008 C.

The phase-A sample is the larger one, 41.9 uV at ff_hot, where an estimate of the closed-loop OTA noise gave about 23 uV. It now carries the OTA at the noise gain of 63/4 instead of the follower in reset, and with OUT at VREF. A one-off `.noise` run of the ff_hot decks of that run with a per-device summary (1 kHz to 100 MHz, not kept) put 426 uV at OUT on the PGA's own devices in phase A and 356 uV in phase B. The OTA is noisier with its output at 0.35 V, where the nfet output stack has the least headroom. The bias block, the pnps, the DEM units and the bench's 1 kOhm reference resistor come next, each 40 to 230 uV at OUT. Every res_high_po in the core (bias, Miller compensation and RO) shows thermal noise in that summary.

The PGA's devices make about 70% of the variance in that summary, so the single-conversion figure needs the OTA's noise lowered by about 4%, most usefully with its output at the bottom of the span. That is in the OTA's redesign.

## With the doubled-gm OTA

The OTA of fc_gm_doubled.md and fc_fold_level_res_corner.md lowers the OTA's white input noise at ff_hot from 41 to about 25 nV/sqrt(Hz). In the CI run of commit 89297d4 the noise bench reads:

| Corner | Single conversion | Rotation average |
|---|---|---|
| tt | 0.2221 C | 0.0779 C |
| ss_cold | 0.1734 C | 0.0608 C |
| ff_hot | 0.2895 C | 0.1018 C |

Both rows are met at every corner. The aims of 0.25 C and 0.09 C are met at tt and ss_cold but not at ff_hot.
