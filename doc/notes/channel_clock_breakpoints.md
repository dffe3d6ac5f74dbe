# Clock breakpoints in the whole-channel runs

A whole-channel run at tt took 14,238 accepted steps and 45,283 Newton iterations for its 206 us. In a cycle where no control moves, the solver took 28 steps, most of them within 30 ns after a clock edge, falling edges as many as rising ones. The clock was a pulse source, and ngspice sets a breakpoint at each of its four corners. After a breakpoint it cuts the step to a tenth of the step before it and then doubles it back, about eleven steps to return to 250 ns. Nothing analog loads CLK: only the sequencer's input bridge reads it, and the sequencer acts on rising edges alone.

## Cure

The clock keeps its waveform and its path: the same 5 ns trapezoid from 0 to VDD at 2 MHz, through 1 kOhm into CLK. It is written as a behavioural source of time, which sets no breakpoints, and a zero-valued PWL source (vclock_mark) repeats one breakpoint 3.5 ns into every rising edge. The bridge's threshold is mid-supply, 2.5 ns into the edge, so the sequencer takes each rising edge at the mark. The old runs took it at their first step past the threshold, and the SAMPLE edges fall at the same instants in both (14.00650 us for the first).

The record's longest step is 250 ns, so the point before each mark lies at least 253.5 ns after the previous rising edge, where the clock is at 0.3 VDD and the bridge reads low. No rising edge can be missed. A deck that raises the longest step past 250 ns would lose this.

A quiet cycle now takes five steps. The rest go to the cycles where EN, RST or SAMPLE move, where the kit cells and the PGA set the step as before.

| Run at tt, same machine, same load | Accepted steps | Rejected | Iterations | CPU |
|---|---|---|---|---|
| pulse clock (b4334b5) | 14,238 | 1,316 | 45,283 | 165 s |
| clock with one mark an edge | 5,782 | 1,427 | 30,474 | 110 s |

These were two one-off copies of the function deck of the runs below with `rusage all` added, run side by side with two other decks on an otherwise idle machine. Earlier, each alone, the pulse-clock deck took 123 s and a first version with the mark at 3.0 ns took 86 s, so the speed of the machine varies by about a third and only the ratio (0.67 to 0.70) carries over.

## Accuracy

The step history changes every reading a little. At ff_hot and -40 C (the first point of the wide bench) the rotation average was compared with runs of the same decks at reltol 1e-4:

| Deck | Rotation average | Spread of the eight conversions |
|---|---|---|
| pulse clock, reltol 1e-3 | 508.709 mV | 0.020 mV |
| mark an edge, reltol 1e-3 | 508.669 mV | 0.000 mV |
| pulse clock, reltol 1e-4 | 508.6748 mV | 0.0009 mV |
| mark an edge, reltol 1e-4 | 508.6740 mV | 0.0000 mV |

The new runs lie 0.005 mV from the tighter solution and the old ones 0.035 mV, so most of the change is the old runs' own error.

Row figures, before from `signoff run` on a clean clone of b4334b5 and after from `signoff sim signoff/cistemp.toml BENCH --corner CORNER` on the new benches, one bench and corner a call (settle is not fed by this change and was rerun as a check of its points running side by side):

| Row | Corner | b4334b5 | After | Change | Tenth of margin |
|---|---|---|---|---|---|
| function_tt | tt | 1.6517 % | 1.6508 % | -0.0009 | 0.035 |
| function_corners | ff_hot | 2.1656 % | 2.1660 % | +0.0004 | 0.083 |
| wide_trim_error | tt | 0.1878 C | 0.1871 C | -0.0007 | 0.041 |
| wide_trim_error | ff_hot | 0.2016 C | 0.1930 C | -0.0086 | 0.040 |
| zoom_trim_error | tt | 0.0101 C | 0.0075 C | -0.0026 | 0.019 |
| zoom_trim_error | ff_hot | 0.0140 C | 0.0118 C | -0.0022 | 0.019 |
| supply_shift | tt | 0.0970 C | 0.0944 C | -0.0026 | 0.010 |
| supply_shift | ff_hot | 0.1189 C | 0.1204 C | +0.0015 | 0.008 |
| spread_27c (sigma of 30) | tt | 0.06563 C | 0.06316 C | -0.0025 | 0.027 |
| supply_current | tt | 110.086 uA | 110.094 uA | +0.008 | 0.99 |
| model_agreement | tt | 0.0070 C | 0.0043 C | -0.0027 | 0.009 |
| model_agreement | ff_hot | 0.0489 C | 0.0509 C | +0.0020 | 0.005 |
| settling_corners | tt, ff_hot | 0.0045, 0.0039 C | 0.0045, 0.0039 C | 0 | 0.005 |

The spread with DEM stopped moved from 1.7734 to 1.7726 C. At ss_cold, and again at tt and ff_hot, the CI run of c975793 gives every row within a tenth of its margin of b4334b5's; its figures are in the README's table.

## Tried and dropped

- A zero-amplitude pulse source as the mark, with 1 ps edges. Its corners stayed four breakpoints 1 ps apart, and every cycle again took 36 steps.
- `.option bypass=1` on top of the mark: 59 s instead of 86 s, but the conversions of one run then spread by 0.7 mV (656.36, 656.24, 656.44, 655.96 ...). Dropped.
- itl4 at 20 and 40: the iterations were the same to the count, so the rejected steps are rejected for truncation error, not for Newton failing.
- The settle bench with a 250 ns longest step instead of 50 ns took half the time and moved its phase-A read by 0.44 mV. Its step stays.
