# Points side by side

The wide, zoom and supply benches ran their whole-channel points one after another in one job: eight runs for wide, so that job set the CI's critical path (821 to 857 s a corner at b4334b5). The settle bench ran its three points the same way. Each point is its own deck in its own folder, so benches/deck.tcl now starts a bench's decks side by side (run_decks), one ngspice on one thread each, waits for every one, and fails on the first failure it finds.

A first version started every point at once. In the CI run of commit 291b112 on 8 cores, signoff's eight jobs then carried up to eight runs each, and the single-run jobs starved: the function job took 502 s of wall time against its 10-minute time-out, for one whole-channel run, which takes 64 to 128 s of CPU on this machine depending on the hour. A bench now takes at most a quarter of the cores for its own runs (two on 8 cores, one on 2), which bounds that crowding at twice. The number of cores is read with getconf, because signoff sets OMP_NUM_THREADS to 1 and nproc follows it.

This changes the wall time of a job and not its CPU. With every point at once, at tt on a loaded machine, the wide bench took 266 s of wall time for 936 s of CPU, and the settle bench 108 s for 199 s. The decks are the same as when they ran one after another, and the settle figures at tt and ff_hot equal those of b4334b5 to the printed digit.
