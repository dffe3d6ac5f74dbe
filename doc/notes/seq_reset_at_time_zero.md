# Reset held low from t = 0 was missed

A run with RST_N low from t = 0 and released at 155 ns gave 67 mismatches in `seq_cosim`. The sequencer had never reset. It counted on from the all-zero state that Verilator gives every register, one cycle out of step and on site 0 until its first wrap.

Verilator is two-state and evaluates the model first with RST_N already low, so `negedge rst_n` never fires. An event-driven simulator sees the X to 0 change at time zero as an edge. The channel benches hold RST_N low through the supply ramp, so they would have run unreset.

The library is now built with `--x-initial-edge`, which makes Verilator trigger on those initial edges. The same deck then gives 0 mismatches, with RST_N low from t = 0 and with RST_N pulsed low after t = 0.

d_cosim prints one warning at the first step (`output scheduled with impossible delay (-2e-12) at 1.002e-09/0`). The reset outputs computed at t = 0 are posted 1 ps after the first time point at 1.002 ns rather than at 1 ns. This is harmless and is expected in every run that starts in reset.

The mismatch counts are from signoff sim runs of benches/seq_cosim.sp at tt on the first cut.
