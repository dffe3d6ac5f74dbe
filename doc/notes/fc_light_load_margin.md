# Phase margin with the ADC gate open

This problem is not solved in the first cut.

C1 reaches the virtual ground through the sense switch and the pnp's r_e, which the loop bench models as 33 kOhm, and COFF through 190 kOhm. Above about 3 MHz both branches look resistive, so the feedback factor through C2 rises towards 1 and the loop gain flattens at gm times 28 kOhm (about 11 dB). With the ADC gate closed, OUT carries 2.3 pF and the loop crosses 0 dB near 8 MHz with more than 80 degrees of margin at the typical corner. With the gate open, OUT carries only the 0.3 pF of wiring and C2, and the crossing moves to 17 to 24 MHz. That is where the mirror pole, the fold poles and the boosters' doublets add their phase, and the margin falls to 35 to 60 degrees in reset and in gain 12.

The gain-48 configuration is not affected, because its extra 1.5 pF to VREF holds the feedback factor down.

We tried two changes:

- A 1 pF capacitor from OUT to VSS inside the OTA. The open-gate margin barely moved, because the boosters' local loops were then crossing near 20 MHz, and the GBW into 2.5 pF fell to 5.9 MHz. It was removed.
- Capacitors of 200 fF on BN and 100 fF on BP. They bring the boosters' own margin to 61 to 78 degrees and remove the resonance near 20 MHz, and they are kept. The boosters' unity-gain frequencies (3 to 8 MHz) are then below the main loop's crossing with the gate open, so a slow doublet may show in settling.

The OTA can't hold 60 degrees with a 0.3 pF load and a feedback factor near 1 while it also gives 8 MHz into 2.5 pF within 40 uA, because its non-dominant poles sit at 15 to 30 MHz. The fix belongs in the PGA. Either a fixed load of about 2 pF stays on OUT, or the virtual ground gets capacitance to ground (for example C1's bottom plate) so that the feedback factor stays small at high frequency. Either one should be checked with benches/fc_loop.sp once the PGA's switch sizes are known.

## Fix in the PGA

The virtual ground now carries four Cu (2 pF) to VSS in cistemp_pgacap, so the feedback factor through C2 stays near one half at high frequency. benches/loops.sp measures the loop with the transistor sense path, the pnp site, the COFF drive and the ADC gate open and closed. In the CI run of commit d3fc83e the worst PGA margin is the pfet booster's own loop, 62.0 degrees at ff_hot, after its compensation was raised to about 115 fF. The gain-12 copy with the gate open reads 75 to 80 degrees. The figures before that are from signoff sim runs of benches/fc_loop.sp on the first cut.
