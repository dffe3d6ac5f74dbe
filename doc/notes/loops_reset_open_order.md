# Loop bench: reset-open figure moved with the netlist's device order

While the leaf schematics were redrawn, one drawing netlisted the same devices and connections in a
different order. The loop bench then gave the reset-open PGA loop a unity-gain frequency of 1.2131 MHz
and a margin of 98.58 deg, against 2.6411 MHz and 122.67 deg before. Every other figure of the bench was
unchanged. With the devices back in their old order the figure returned exactly. The drawing that gave
the move was not kept, and the move has not been seen again.

## What we found

The PGA copies of the bench took VREF from one 0.35 V source through one 1 kOhm. The loop stimulus drives
every copy at once, and each copy's response reaches VREF (through the input pair's gate capacitance,
and at gain 48 through the three switched units parked on VREF). VREF carried 2.9% of the stimulus at
1 MHz, so each PGA figure also held the response of the other five copies.

| tt, commit 6f49587, six PGA copies | shared VREF | VREF held at 0.35 V |
|---|---|---|
| reset, ADC gate open | 2.82 MHz, 124.27 deg | 2.51 MHz, 124.73 deg |
| gain 12, ADC gate open | 105.26 deg | 111.19 deg |
| gain 48, ADC gate open | 98.91 deg | 109.33 deg |

The reset-open loop also crosses unity on a shelf. Its gain falls only from 1.11 at 2.0 MHz to 0.88 at
3.5 MHz, so a 10% change of loop gain moves the crossing by about 25%. Any path that couples the copies
moves this figure first.

We looked for a second operating point of the reset-open copy, alone in a deck, on the present circuit
and on the circuit of commit 878a905. None was found.

- Nodesets of OUT and VG at 0 and 1.8 V, of either booster output (BN, BP) at either rail, of the mirror
  gate X at either rail, and of the ADC's floating plate at either rail all gave the same point
  (BN 0.7008 V, FR 0.1904 V) and the same figure. On commit 878a905 the nodesets of OUT, BN, BP and the
  ADC's plate gave one figure too (2.528 MHz, 124.14 deg).
- Sparse and KLU gave the same figure. Every solve goes through true gmin stepping.
- Device lines shuffled inside every leaf subcircuit gave figures equal to 8 digits, with seed 1 for
  the copy alone and seeds 7 and 11 for all six copies.
- In the reset copies the 10 MOhm servo is in parallel with the closed reset switch. Neither the servo
  nor the loop break was varied.

The 1.21 MHz figure needs about 0.65 of the loop gain and 15 deg more phase lag at 1.2 MHz than either
circuit shows. The shared VREF can change a figure in this way, but it would have moved the other copies'
figures too, and they did not move. The cause of the recorded move is therefore not known.

## Fix

Each PGA copy now has its own reference source, 0.35 V through its own 1 kOhm, as the settle bench's
copies have (settle_bench_shared_reference.md). The copies share only the ideal supply and the stimulus,
so no copy's state can reach another copy's figure. The full bench now gives the reset-open loop exactly
the figure of the copy simulated alone (2.5117 MHz, 124.32 deg at tt).

The eight PGA copies of commit 0f32f2d gave these margins at tt with the device lines as netlisted and
shuffled with seeds 7, 11 and 23, equal to 8 digits in all four orders.

| Copy | Margin |
|---|---|
| reset, gain 12, ADC gate closed | 116.99 deg |
| reset, gain 12, ADC gate open | 124.32 deg |
| reset, gain 48, ADC gate closed | 122.51 deg |
| reset, gain 48, ADC gate open | 132.66 deg |
| gain 12, ADC gate closed | 117.80 deg |
| gain 12, ADC gate open | 110.42 deg |
| gain 48, ADC gate closed | 127.61 deg |
| gain 48, ADC gate open | 107.05 deg |

The design-time bench benches/fc_loop.sp was removed in the same change. Its PGA copies had no VG load and a 1 TOhm servo, and read -5.7 to 15.7 deg at tt, margins that the channel does not have. loops.sp judges every PGA loop on the real channel. Neither bench judges the boosters with the reset closed.

Note that the order is not fixed even without a redraw. In two signoff runs of one tree on the
branch of commit 0f32f2d, the standard-cell subcircuits stood at different places in cells.spice.

The row stays open in signoff/pending until a device order that moves the figure is found or the
figure is seen to hold through the next redraws.

## Runs

- `signoff sim signoff/cistemp.toml loops --corner tt` at commit 6f49587 (2.819 MHz, 124.27 deg).
- One-off decks built from that run's run.sp and cells.spice: the reset-open copy alone, the six PGA
  copies with VREF shared and held, the nodesets and solvers above, and the device lines of cells.spice
  shuffled with Python's `random.Random(seed)`. The same decks with the leaves of commit 878a905
  reproduce its figure (2.63 MHz, 122.70 deg).
- `signoff sim signoff/dev_cross.toml loops --corner tt,ss_cold,ff_hot,ss_hot_phigh,ff_hot_phigh -j 2`
  at commit 0f32f2d, and the shuffled decks of its PGA copies.
