# Model bench: the CI over its 30 minutes

The first CI run with the three-temperature model bench (.ci/run on a clean clone of commit 552fff7) was green but took 31 min 44 s and 13,363 s of CPU. The CI run of commit c975793 had taken 24 min 47 s and 9,295 s.

## Cause

- The model bench runs the whole channel and the block benches at -40 C, the corner's own temperature and 125 C: seven whole-channel runs and seven sets of block benches over the three corners, against three of each before. In that run it took 379 to 541 s a corner (wall), against 212 to 232 s in the run of c975793.
- Two planted faults now rerun it at every corner: mux_sense_on_force on model_agreement, and the new fc_degeneration_half on noise_averaged_model. The faults took 443 s, against 287 s.
- The unchanged wide bench took 609 to 628 s a corner in the run of 552fff7 and 507 to 539 s in the run of c975793, so part of the difference is the machine's hour. It was not separated further.

## Fix

The bench measures only what the model uses (commit e32dcaf):

- The zoomed range's PGA runs are left out, because the bench runs the model in the wide range alone. Those terms are written as unmeasured, and the model stops with an error if the zoomed range is asked of it without them. `make records` measures them for its zoomed records.
- The noise decks make their spectra only at the corner's own temperature. At the other two they give the levels and the leakage alone.
- Without a mismatch sample the units bench solves all units on and unit 0 alone, and unit 0 stands for every unit. The units are the same devices, and the array's extraction adds only capacitance. On a mismatch sample it still solves each unit.

`signoff sim` of the bench at the three corners side by side, on an otherwise idle machine, took 986 s of CPU after the fix against 1,100 s before it, with the same figures to the printed digits. The whole-channel runs are most of what is left: about 90 s each of the 398 s at tt. The CI run of e32dcaf took 26 min 39 s and 11,180 s of CPU, green, with the wide bench at 485 to 521 s a corner. A later CI run of the same benches (commit fb474b0, only comments and docs changed) took 30 min 35 s and 11,917 s, green with the same figures, with the wide bench at 523 to 587 s and the faults at 478 s. So the cut does not keep the CI under 30 minutes at every hour of this machine. The CPU time and the wall time stand in signoff/pending (ci_cpu_time, ci_wall_time).

## Not done

- A shorter whole-channel record for the model bench (one conversion in place of a rotation) would have cut the most. Without mismatch, the eight conversions of a record read the same to its six digits. It was not done, because the row compares rotation averages.
- More runs side by side inside the bench would shorten its wall time but not its CPU.
