# Conversion noise at ff, 2.0 V and 125 C

This is not solved in the first cut. In the CI run of commit d3fc83e the noise bench gives 0.342 C for one conversion (limit 0.3 C) and 0.1202 C for a rotation average (limit 0.12 C) at ff_hot. The signoff run of commit aaa7dd1, with the same circuit, gives the same figures at ff_hot and 0.278 C and 0.098 C at tt.

The three samples of a reading contribute, input-referred, at ff_hot (signoff run of commit aaa7dd1):

| Sample | Noise |
|---|---|
| charge frozen on the virtual ground when the reset opens | 49.3 uV |
| ADC sample at the end of phase A | 8.1 uV |
| ADC sample at the end of phase B | 35.4 uV |

The plan allowed about 30 uV and 22 uV for the first and last. The OTA's white input noise is 35 to 41 nV/sqrt(Hz), 2.7 times its input pair's own, and most of the excess comes from the 12 uA fold sinks, whose transconductance is close to the pair's. The reset sample carries it at about kT/C of the 30 pF on the virtual ground, and the phase-B sample through the noise gain of 16.

Candidate fixes, not yet tried: sinks with a larger overdrive (which needs a higher nfet cascode bias to keep their headroom), a larger input pair current against the same sink current, or a longer reset time constant so that the reset switch, and not the OTA, sets the frozen noise.
