# Conversion noise at ff, 2.0 V and 125 C

This is not solved in the first cut. In the CI run of commit d3fc83e the noise bench gives 0.342 C for one conversion (limit 0.3 C) and 0.1202 C for a rotation average (limit 0.12 C) at ff_hot. The signoff run of commit aaa7dd1, with the same circuit, gives the same figures at ff_hot and 0.278 C and 0.098 C at tt.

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
