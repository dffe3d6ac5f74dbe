# Fold sinks above the whole tail

This is not solved in the committed OTA. Its tail is 18 uA and each fold sink 12 uA, so an input difference of about 23 mV at -40 C, or 31 mV at 125 C, cuts a cascode branch off. The plan asks for each sink to carry more than the whole tail.

## Kick recovery

benches/fc_kick.sp puts 0.35 pC on the virtual ground of the channel's PGA in gain 12 through one 500 fF unit with a 5 ns edge, first down and then up. The fast edge pulls VG 69 to 76 mV off VREF, because C1 sits in series with the small sense-node capacitance at that speed. The committed OTA recovers as follows (`signoff sim signoff/cistemp.toml fc_kick --corner NAME`, with the OTA of commit e357d3d and the bench as committed with this note):

| Corner | Kick down | Kick up | Recovery, down | Recovery, up | Residue 5 us after |
|---|---|---|---|---|---|
| tt | 72.2 mV | 72.0 mV | 8.01 us | 8.05 us | 1.13 mV, 1.23 mV |
| ss_cold | 75.0 mV | 75.5 mV | 8.69 us | 8.79 us | 1.49 mV, 1.68 mV |
| ff_hot | 69.0 mV | 68.9 mV | 9.16 us | 6.51 us | 1.01 mV, 0.72 mV |

Recovery is the time until OUT stays within 0.11 mV of its settled level. Row ota_kick_recovery holds it within 9.5 us, the phase-B hold. Note that the recovery is dominated by r_e and C1 (see pga_settling_hot_lowv.md), so the bench shows that the OTA comes back, but a starved branch costs only part of the time.

## Redesign attempt

A sizing with a 22 uA tail and 27 uA sinks (ratio 1.25 at ff, 1.6 V and 125 C) was tried and not kept. Its figures, from `signoff sim signoff/cistemp.toml fc_gain` and `loops` at ff_hot and ss_cold with the candidate in the build tree:

| Figure | ff_hot | ss_cold |
|---|---|---|
| A0, worst over the span at 1.6 V | 96.6 dB | 97.3 dB |
| GBW into 2.5 pF | 6.1 MHz | 6.1 MHz |
| white input noise at 100 kHz, 2.0 V | 40.4 nV/sqrt(Hz) | 25.9 nV/sqrt(Hz) |
| pfet booster margin | 46 degrees | |
| gain-12 loop margin, ADC gate open | 70 degrees | |
| supply current of one copy | 63 uA | 61 uA |

Its settle reading at ff_hot_lowv_rhi was -1.59 C against -2.39 C. The main changes were:

- Sinks nfet_01v8_lvt W 128, L 8 (16 units of the IB diode, W 8, L 8), because they must saturate with about 0.18 V at 125 C.
- The nfet cascode bias diode becomes nfet_01v8 (W 2, L 4), so FL sits near 0.18 V.
- Mirror pfet_01v8 W 240, L 4, so its gate leaves the left pfet cascode in saturation. The pfet cascodes are lvt W 480, L 1.5, and the nfet cascodes lvt W 80, L 2, for A0.

The branch current is now 1.5 times the pair's current where it was a third, so the output resistance falls against the pair's gm by about 13 dB. Long cascodes win it back, but their gate capacitance slows the boosters to about 2 MHz, below the main loop's crossing with the ADC gate open. That booster doublet and the 46-degree pfet booster margin are what remain. The next attempt should give the boosters more current and shorter load mirrors before it widens the cascodes further.
