# Transient step and CPU time

The first `seq_cosim` deck used `tran 10n 45u` and took 4.8 s of CPU for 45 us. ngspice caps the largest internal step at the print step when none is given, so the run had 6234 time points, most of them on flat levels. Matrix load of the 17 kit-cell loads took 3.1 s of the 4.1 s analysis.

With `tran 100n 45u` the run has 2706 points and takes 1.6 to 3.2 s depending on the load on the machine, of which up to 0.9 s is loading the models. The checks read the linearized vectors at multiples of 100 ns in mid-cycle, where every level is flat, so the coarser grid loses nothing. In the whole-channel decks the print step caps the step in the same way, so it should be chosen with that in mind.

The CPU times are from signoff sim runs of benches/seq_cosim.sp at tt on the first cut.
