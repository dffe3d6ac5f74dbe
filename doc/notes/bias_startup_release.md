# Start-up released too early

The first start-up pulled VBP down through an nfet whose gate ST was held up by a weak pfet and pulled down by an nfet on NB. Two things were wrong with it:

- With its gate at VSS (W 0.42, L 20) the pull-up drew 0.86 uA at ff, 2.0 V and 125 °C, where it only had to hold a gate. Moving its gate to NB, with two such devices in series, brought that down to 0.13 uA.
- NB is a diode voltage, so it reached the release level with only a few percent of the unit current. A run that held VBP at VDD for 5 us and then let go (a one-off bench, not kept) did not reach the unit current within 55 us at ss, 1.6 V and -40 °C, and ST fired and released over and over. The amplifier was left with tens of nanoamperes of bias, and VBC was still high, so the cascodes did not conduct.

The ramp benches never showed this, because VBP starts at 0 V when the supply ramps from zero state, and the loop starts without any help. The same held run without any start-up branch stayed at zero current at tt, ss_cold and ff_hot, so that state is a real solution and the branch is needed.

The start-up now uses a node K, which is a unit copy into 1 MOhm of res_high_po (four pieces of L 250). K reads 20/7 of VREF (1.0 V) once the loop runs, whatever the corner, and 0 V at zero current. ST is pulled up by a weak pfet on K (W 0.42, L 20) and pulled down by an nfet on K, so the start lets go at roughly half the unit current. While ST is high it pulls both VBP and VBC down. The static cost is the 1 uA in K plus the pull-up's 39 nA at ff, 2.0 V and 125 °C (under 3 nA at the other corners).

From the held zero-current state, the loop now reaches its final current at tt, ss_cold, ff_hot, ss_hot and ff_cold. It goes through two or three cycles of overshoot (peaks of 1.9 to 6.7 uA) and release first. It is within 0.1% of its final value 10 to 19 us after the hold is let go, against 3.4 to 7.4 us for the ramp start-up. Some hysteresis on ST, or a softer pull, should remove the cycles. The held run uses a bench pfet on VBP. Its operating point did not converge at the ss corners when the start nfets were made weaker (L 20), so they were kept at L 4.

Note that the kit's continuous models used by signoff bin pfet_01v8 only up to L = 20 um. The first pull-up tried at L = 50 failed with "could not find a valid modelname".

The figures are from signoff sim runs of benches/startup.sp and of the held-start deck on the first cut. The CI run of commit d3fc83e reads 4.9 to 7.3 us from the ramp.
