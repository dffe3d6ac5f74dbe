# OTA gain bench operating point

The fc_gain bench holds 11 copies of cistemp_fc, each with its own cistemp_bias and DEM gate load, 5,401 equations in all. It runs at tt, ss_cold and ff_hot at 1.6 and 2.0 V, six jobs. It used to solve four operating points per job, because ngspice solves a new one before every AC and noise analysis: `op` for the supply current and the output levels, `ac lin 1 0.1 0.1` for the open-loop gain, `ac dec 20 1k 1g` for the unity-gain frequency, and the noise analysis. Each of them fails direct Newton and dynamic gmin stepping and converges by true gmin stepping. In the runs with `rusage all` below, one operating point takes 2,141 to 2,426 iterations, depending on the corner, the supply and the solver.

In a run of the old deck at tt and 1.6 V with `rusage all` after each analysis, every operating point took 2,329 iterations and about 30 s on Sparse. The four of them took 125 of the job's 131.5 s of CPU time, with 72 s in device evaluation and 51 s in factor and solve. The AC solves took 1.4 s and netlist expansion and parsing about 7 s.

## Cure

The bench now solves two operating points instead of four.

- One AC analysis from 0.1 Hz to 1 GHz at 20 points a decade replaces the two. Its first point is the old 0.1 Hz point, and above 1 kHz its grid is the old sweep's, so the unity-gain crossing is interpolated between the same two points.
- `.option keepopinfo` makes the AC analysis keep its operating point as a plot of its own (op1). idd_ua, ib_headroom and the output levels are read from it, so they come from the same solution as the gains. The separate `op` is gone.
- The AC analysis runs on KLU. Its operating point takes 15.5 to 17.6 s of analysis time at the six corners and supplies, against 29.6 and 29.7 s on Sparse at ss_cold and tt (1.6 V). KLU needs as many iterations as Sparse at four of the six, 12 fewer at tt and 1.6 V and 148 more at ss_cold and 2.0 V.
- The noise analysis still solves its own operating point on Sparse. ngspice 45 stops a noise analysis under KLU with "Noise simulation is not (yet) supported with 'option KLU'", so the deck switches back to Sparse before it, as before.

In runs of the new deck with `rusage all` added, a job takes 45 to 54 s of CPU time (52.3 s at tt and 1.6 V, against 131.5 s). The noise analysis with its operating point on Sparse is now the larger part, 25 to 31 s of it.

## Figures

Before is benches/fc_gain.sp at commit b4334b5 (the same file as at 3bd756f) and after is the new bench, both on the same netlists in build/. The figures below are from run.log, rounded to seven significant digits. The signoff summary prints five.

At 1.6 V:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| idd_ua | 97.76456 | 97.76456 | 88.51641 | 88.51641 | 107.4594 | 107.4594 |
| ib_headroom | 0.9799763 | 0.9799763 | 0.9264205 | 0.9264205 | 1.045125 | 1.045125 |
| a0_min_db | 102.6839 | 102.6839 | 99.14040 | 99.14040 | 96.47249 | 96.47249 |
| a0_lo_db | 104.9125 | 104.9125 | 104.6138 | 104.6138 | 97.96346 | 97.96346 |
| a0_hi_db | 102.6839 | 102.6839 | 99.14040 | 99.14040 | 96.47249 | 96.47249 |
| out_lo | 0.3499899 | 0.3499899 | 0.3499904 | 0.3499904 | 0.3499747 | 0.3499747 |
| out_hi | 1.229986 | 1.229986 | 1.229985 | 1.229985 | 1.229968 | 1.229968 |
| gbw_hz | 20.64109e6 | 20.64109e6 | 21.44576e6 | 21.44576e6 | 19.19956e6 | 19.19956e6 |
| gbw_mhz | 20.64109 | 20.64109 | 21.44576 | 21.44576 | 19.19956 | 19.19956 |
| noise_1k_nv | 95.38262 | 95.38262 | 84.50342 | 84.50342 | 109.2088 | 109.2088 |
| noise_100k_nv | 21.71844 | 21.71844 | 18.31015 | 18.31015 | 26.57066 | 26.57066 |

At 2.0 V:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| idd_ua | 100.7765 | 100.7765 | 92.03442 | 92.03442 | 110.0988 | 110.0988 |
| ib_headroom | 1.379954 | 1.379954 | 1.326398 | 1.326398 | 1.445106 | 1.445106 |
| a0_min_db | 104.8747 | 104.8747 | 107.1047 | 107.1047 | 97.61322 | 97.61322 |
| a0_lo_db | 104.8747 | 104.8747 | 107.1047 | 107.1047 | 97.61322 | 97.61322 |
| a0_hi_db | 107.3793 | 107.3793 | 107.8220 | 107.8220 | 103.1167 | 103.1167 |
| out_lo | 0.3499901 | 0.3499901 | 0.3499926 | 0.3499926 | 0.3499761 | 0.3499761 |
| out_hi | 1.229986 | 1.229986 | 1.229989 | 1.229989 | 1.229970 | 1.229970 |
| gbw_hz | 21.22112e6 | 21.22112e6 | 22.41038e6 | 22.41038e6 | 19.63404e6 | 19.63404e6 |
| gbw_mhz | 21.22112 | 21.22112 | 22.41038 | 22.41038 | 19.63404 | 19.63404 |
| noise_1k_nv | 94.12560 | 94.12560 | 82.85164 | 82.85164 | 108.2447 | 108.2447 |
| noise_100k_nv | 21.36326 | 21.36326 | 17.91417 | 17.91417 | 26.20375 | 26.20375 |

Every figure is equal to seven significant digits. In the ten digits of run.log, gbw_hz, gbw_mhz, ib_headroom and both noise figures are equal to all digits. The named gains move by at most 1.1e-6 dB (a0_lo_db at ss_cold and 1.6 V) and the gains of all 11 copies in the printed table by at most 2.0e-6 dB. idd_ua moves by at most 5e-9 uA and every output level by at most 1e-10 V.

These moves come from KLU. The same one-sweep deck on Sparse reproduces every old figure to all ten digits at tt and at ss_cold, both at 1.6 V. At ss_cold and 1.6 V the 11 gain curves over the whole sweep agree between KLU and Sparse within 1.5e-6 dB at every point and within 1.2e-9 dB above 10 kHz, so neither solver loses precision in this bench's AC solves there.

CPU time is the user plus system time of the whole `signoff sim` command, which runs both supplies. Each set of three corners was run side by side, six ngspice jobs on eight cores. Other work may have shared the machine, so the times carry some spread.

| Corner | Before (s) | After (s) |
|---|---|---|
| tt | 293.5 | 105.7 |
| ss_cold | 298.8 | 109.6 |
| ff_hot | 273.9 | 102.0 |

## Runs

- `signoff sim signoff/cistemp.toml fc_gain --corner tt`, and the same at ss_cold and ff_hot with `--out` under /tmp, on the old bench and on the new one, three corners side by side.
- One-off decks built from those runs' run.sp and cells.spice and run with `ngspice -b` on one thread: the old deck at tt and 1.6 V with `rusage all`, the new deck with `rusage all` at all six corners and supplies, the new deck on Sparse at tt and ss_cold (1.6 V), the noise analysis on KLU, `.option noopiter` at tt and 1.6 V, and every copy's gain over the whole sweep on KLU and on Sparse at ss_cold and 1.6 V.
- `.option noopiter` skips direct Newton, about 100 iterations of each operating point. The KLU operating point took 101 fewer and the Sparse one 46 more, and the job was no faster, so the bench keeps ngspice's default sequence of aids.
- Not run: corners other than tt, ss_cold and ff_hot, `signoff run`, and the CI flow.
