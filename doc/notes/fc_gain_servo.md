# Open-loop gain read low through the bench servo

The first fc_gain deck returned OUT to INN through 1 GOhm and held INN with 1 F. The OTA's boosted output resistance is about 1.8 GOhm at the typical corner, so the servo resistor loaded OUT and the deck read 90 dB where the OTA gives 104 dB. An AC current injected into OUT showed 0.64 GOhm, which is the servo resistor in parallel with the output.

The servo now senses OUT through a unity buffer (a bench-only controlled source) before the 1 GOhm and 1 F, so nothing but the 2.5 pF load is on OUT. The loop bench uses the same buffer, and there it returns the DC through 1 TOhm.

The figures are from signoff sim runs of benches/fc_gain.sp at tt on the first cut. The CI run of commit d3fc83e reads 99.4 dB or more over the span.
