# Settle bench reference at 125 C

The settle bench compares OUT at the ADC's hold instants with OUT after 40 us phases, and takes the difference as the settling error. At 125 C that reference is wrong, because junction leakage into the virtual ground keeps charging C2 for as long as the reset is open. OUT then ramps linearly, and the 40 us run reads the ramp of 30 us more as if it were settling.

## What showed it

We replaced the OTA by a near-ideal amplifier (a 1 mS transconductance into 10 MOhm and 1.6 pF, buffered) in a copy of commit 63eff1f, with C1 and every other PGA capacitor at half size (Cu of 250 fF, COFF drive 356 kOhm). The settle deck at ff, 1.6 V, 125 C with res and cap high still read -0.32 C at gain 12. A probe of the same deck showed the emitter settled to 10 uV by 35 us, and OUT rising by 23 uV/us in both the short and the long run (0.68 mV from 130 us to 159.7 us). The long run's phase-B hold is 30 us later, so the reference sits 0.69 mV higher, which is exactly the -0.32 C.

With C2 at 2 pF the ramp is about 11.5 uV/us at that corner, so 0.35 mV of the 5.1 mV that the first cut reads there (-2.39 C) is this artifact and the rest is real. At -40 C the leakage is negligible and ss_cold's figure is not affected.

The leakage itself is real and enters the reading over the 10.5 us between the two holds (about 0.06 C at 125 C with C2 at 2 pF). It is budgeted apart from settling.

## Fix

The reference must be the settled value at the hold instant, not the value 30 us later. The bench reads OUT at two late instants of the long phase, where the exponential has died, takes the slope between them as the leakage ramp, and carries the later value back to the hold instant along that slope.

## One-off runs behind the settling plan

Each was a copy of commit 63eff1f with `signoff sim` of the settle deck, at ff, 1.6 V, 125 C with res and cap high (hot) and at ss_cold. None was kept. The hot figures include the artifact above.

| Change | Hot, gain 12 | Of which artifact | ss_cold, gain 12 |
|---|---|---|---|
| first cut | -2.39 C (-5.13 mV) | -0.35 mV | -0.064 C |
| C1 and all PGA capacitors halved | -0.43 C (-0.93 mV) | -0.69 mV | -0.017 C |
| halved, and OTA tail and sinks doubled (naive, A0 broken) | -0.34 C (-0.74 mV) | -0.69 mV | -0.013 C |
| halved, near-ideal amplifier | -0.32 C (-0.70 mV) | -0.69 mV | -0.013 C |
| full size, OTA tail and sinks doubled (naive, A0 broken) | -0.69 C (-1.49 mV) | -0.35 mV | -0.011 C |

The OTA's transconductance and C1 both set the phase-B time constant, through (r_e + C_out/(C2 G_m)) C1. Doubling the OTA's transconductance alone meets the settling row at ss_cold with margin but leaves about -1.1 mV (-0.5 C) of real error at the hot crossing. Halving C1 as well removes it. The naive resize broke the OTA's gain (A0 49 to 67 dB) and is only a bound.
