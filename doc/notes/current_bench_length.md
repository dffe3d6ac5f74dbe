# Current bench length

The supply-current row is judged at tt alone, and its bench ran the function deck: a whole DEM rotation after the lead-in, 206 us, to average one conversion. benches/current.sp now runs the same channel and bench, from the same supply ramp with the same two-conversion lead-in, to 66 us, and averages the supply current from the phase-B hold of the second conversion to that of the third. The window has the same form as the record's, which took conversions four to five.

| Run at tt | Length | CPU | idd_ua |
|---|---|---|---|
| function deck, clock with one mark an edge | 206 us | 80 s | 110.10 uA |
| current deck | 66 us | 32 s | 110.094 uA |

Both are `signoff sim signoff/cistemp.toml BENCH --corner tt` runs with other simulations on the machine. The b4334b5 run gave 110.0857 uA from the function deck with the old clock.

The current cannot be taken from the function bench's own run, because benches share no results and the row names the current bench.
