# Points side by side

The wide, zoom and supply benches ran their whole-channel points one after another in one job: eight runs for wide, so that job set the CI's critical path (821 to 857 s a corner at b4334b5). The settle bench ran its three points the same way. Each point is its own deck in its own folder, so benches/deck.tcl now starts all of a bench's decks together (run_decks), one ngspice on one thread each, waits for every one, and fails on the first failure it finds. The figures are read as before.

This changes the wall time of a job and not its CPU. At tt on a loaded machine, the wide bench took 266 s of wall time for 936 s of CPU, and the settle bench 108 s for 199 s. The decks are the same, and the settle figures at tt and ff_hot equal those of b4334b5 to the printed digit.
