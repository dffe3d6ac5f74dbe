# Booster output range in the folded-cascode OTA

The first cut used plain five-transistor boosters. At ss, 1.6 V and -40 °C the pfet booster sat at its lower rail (BP 0.36 V) and PR settled 0.1 V below PL, so the pfet cascode was not boosted at all. Two things caused it:

- The pfet cascodes had their body on VDD, and body effect raised their source-gate voltage to 0.84 V. The booster output must reach PR minus that voltage, which was below the booster's own tail node.
- The booster's pfet_01v8 mirror load needed 1.25 V at that corner, which pushed its diode node below the input pair's common source and left the input device in triode.

We fixed it as follows:

- Both pfet cascodes are pfet_01v8_lvt in their own well (body on the source), so their source-gate voltage is 0.66 V at ss and -40 °C.
- The pfet booster's input pair is a dense nfet_01v8 (W 1, L 8) with its body on VSS, so its gate-source voltage is large and the output reaches well below PR.
- The pfet booster's mirror is pfet_01v8_lvt, which keeps its diode node about 0.3 V above the input pair's source.
- The nfet booster uses a pfet_01v8 input pair with the body on the common source. Its high threshold lifts the output range above the nfet_01v8_lvt cascode gate at ff, 2.0 V and 125 °C, and the tail still has 0.25 V at ss, 1.6 V and -40 °C.

The same search set the cascode bias diodes. A diode five to ten times denser than its cascode leaves the sinks 0.14 to 0.20 V and the mirror pfets 0.14 to 0.20 V at tt, ss (1.6 V, -40 °C) and ff (2.0 V, 125 °C). A denser diode gave the mirror 0.46 V at ff and 125 °C, which cost output swing.

The figures are from signoff sim runs of benches/fc_gain.sp and benches/fc_loop.sp on the first cut.
