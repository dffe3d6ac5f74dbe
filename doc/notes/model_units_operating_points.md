# Unit-current bench operating points

The model's unit-current bench (benches/model_units.inc) solves nine operating points, all units on and then each unit alone. ngspice starts each `op` afresh, and each fails direct Newton and dynamic gmin stepping and converges by true gmin stepping, as the loop bench's copies do (loops_operating_point.md). The nine took 78 s of one core at tt.

| Deck at tt | CPU | Figures |
|---|---|---|
| Sparse, nine `op` (b4334b5) | 78 s | reference |
| KLU, nine `op` | 56 s | equal to nine digits, some differing by one in the tenth |
| Sparse, itl1 = 400 | 88 s | still nine gmin-stepping runs |
| Sparse, one `dc` sweep of a pattern source driving EN through behavioural sources | 80 s | equal to nine digits, every point still by gmin stepping |

The bench now runs on KLU. Raising itl1 only adds failed Newton iterations, and a DC sweep does not carry the previous point's solution across a unit switching on or off, so neither was kept.

These were one-off copies of the deck from a `signoff sim signoff/cistemp.toml model --corner tt` run, run with `ngspice -b` on one thread while other simulations shared the machine.

## Noise decks

The noise decks (benches/noise.ctl, used by the noise bench and the model's noise runs) solve two operating points for OUT's level in the phase and a third inside the noise analysis, each by true gmin stepping. The first two now run on KLU, and the deck switches back to Sparse before the noise analysis, which ngspice does not run on KLU. A phase-A deck at tt took 23 s instead of 26 s, its spectrum file is equal to every digit, and `signoff sim signoff/cistemp.toml noise --corner tt` prints the same figures as the b4334b5 run to the digit.
