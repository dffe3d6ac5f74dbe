# Model: 0.16 C high at ss, 1.6 V and 125 C

With model.agreement_c taken at -40 C, the corner's own temperature and 125 C, each temperature with the parameters of its own block benches, the model read 0.161 C above the transistors at 125 C with ss_cold's process and supply (ss, 1.6 V, res and cap high). That is the crossing where gain 12 settles short (crossing_settling_passives_high in signoff/pending).

Runs: `signoff sim signoff/cistemp.toml model --corner CORNER --out DIR` at each corner, on the working tree of commit 3f0bae2 at each step below (before it was committed), and one-off decks copied from those runs with one change each, run in their own folders with ngspice alone. The one-off decks are not kept.

## Attempts

Largest model-minus-transistor difference of the wide reading over the three temperatures, in C, with the temperature where it falls:

| Attempt | PGA bench | Model | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | the bench's own current sources on the force line, controls through 1 kOhm with 5 ns edges, default reltol (1e-3), as on commit e4c0c48 | as on e4c0c48 | 0.0267 (125 C) | 0.1607 (125 C) | -0.0537 (-40 C) |
| 1a | the analog core with its bias, DEM array and drive; controls as in attempt 0 | as on e4c0c48 | | 0.2001 (125 C) | |
| 1 | as 1a | the sense line's residue at the phase-B hold as a term, and the leakage fix below | -0.0306 (-40 C) | -0.0177 (-40 C) | -0.0607 (125 C) |
| 2 | as 1a, with the controls driven directly with 2 ns edges (the sequencer's output bridges) and reltol 1e-5 | as 1 | -0.0114 (-40 C) | -0.0118 (-40 C) | 0.0082 (125 C) |

Attempt 2 is what is committed. Its seven points are in doc/model.md.

## Causes

1. The model took the sense line at its settled level at the phase-B hold. It is not settled there at the hot end with slow passives. In the PGA bench of attempt 2 at ss, 1.6 V and 125 C, the sense line decays with 1.37 us once phase B starts. That figure comes from the one-unit wide run's waveform between 12 and 19.5 us, written out from a copy of its deck. At the hold, 9.5 us after the step, the line still lies 33.5 uV above its level at 40 us. That is 4.6e-4 of the 72.4 mV step, 0.40 mV at OUT or 0.19 C. The old bench measured its residue ε against the sense line's level at the hold, so no parameter carried this. With the bench's own current sources the line lay 11.6 uV above the units bench's settled emitter level at the hold, because the force line lacked the units' capacitance and steering edges. With the real units it lay 37.2 uV above its level at 40 us (attempt 1a, 5 ns edges).
   Fix: the PGA bench runs in cistemp_core with every unit on in phase A and unit 0 alone in phase B, as the sequencer drives them. Its one-unit wide run goes on to 40 us with the controls held, and the model takes sense_residue = (sense_b - sense_end) / (sense_a - sense_end). In phase B it multiplies the sensed step by (1 - sense_residue). The second step of each range still comes from a bench source, which takes (1 - fraction) units off the site in phase B.
2. The PGA bench at ngspice's default tolerance was off by more than the row can spare at ff. At ff, 2.0 V and 125 C, the measured conversion of a two-conversion copy read its one-unit step as 0.8746340 V at reltol 1e-3, 0.8746948 V at 1e-4 and 0.8747009 V at 1e-5. The 1e-3 figure is 61 uV low, 0.028 C. The whole channel, at its own default tolerance, read 0.87469 V (record.txt of attempt 2). The channel itself was checked against reltol 1e-4 runs when its clock was changed (doc/notes/channel_clock_breakpoints.md). The bench now runs at reltol 1e-5. The two-conversion copy, 60 us long, took 23.9 s of CPU at 1e-5 and 18.2 s at 1e-3.
3. The controls' edges. Controls driven directly with 2 ns edges, in place of 5 ns through 1 kOhm, moved that step by +74 uV at reltol 1e-3 (one-conversion decks). At 1e-5 the 5 ns deck read 32 uV above the 2 ns two-conversion copy. The bench now drives them as the sequencer's output bridges do.

With attempt 2's bench at reltol 1e-5, the one-unit wide step of the bench and of the whole channel (record.txt, six digits) compare as follows:

| Point | PGA bench (V) | Whole channel (V) | Channel minus bench |
|---|---|---|---|
| ss, 1.6 V, -40 C | 0.5079560 | 0.507967 | +11.0 uV |
| ss, 1.6 V, 125 C | 0.8720353 | 0.872034 | -1.3 uV |
| tt, 1.8 V, 27 C | 0.6560672 | 0.656070 | +2.8 uV |
| ff, 2.0 V, -40 C | 0.5086740 | 0.508669 | -5.0 uV |

The bench figures are from the first conversion of a two-conversion copy of the deck, below.

## Tried and dropped

- A lead-in conversion, so that OUT, the OTA and the sense line come out of a phase B as in a record. Against the first conversion, which starts from an operating point in phase A, it moved the step by -0.6, -0.5, +0.2 and -0.1 uV at the four points above. The bench runs one conversion.

## Also found

- The model charged the virtual ground's leakage over the interval before the reset opened. The interval since the last event was taken in the new state of RST and EN, not the one that held over it. At ss, 1.6 V and 125 C that put 47 uV more on both holds. Both holds carried it, so it cancelled in the reading. The model now integrates each interval in the reset and phase that held over it.
- With MLO shorted (review finding R23, netlist copy with XMLO replaced by 1 mOhm, ss, 1.6 V, -40 C), the PGA bench's one-unit step moved by -0.8 uV and the whole channel's by -10 uV, which is the record's resolution. The slope between the bench's two steps moved by 9e-5 of the gain, and Q_inj took the opposite part. MLO is ruled out as a cause of more than 0.005 C at ss_cold.
