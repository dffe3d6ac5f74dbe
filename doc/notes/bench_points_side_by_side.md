# Points side by side

The wide, zoom and supply benches ran their whole-channel points one after another in one job: eight runs for wide, so that job set the CI's critical path (821 to 857 s a corner at b4334b5). The settle bench ran its three points the same way. Each point is its own deck in its own folder, so benches/deck.tcl now starts a bench's decks together (run_decks), one ngspice on one thread each and no more at once than the machine has cores, waits for every one, and fails on the first failure it finds. The limit keeps a job on a 2-core machine from crowding out the single runs of other jobs, each of which has its own time-out. It is read with getconf, because signoff sets OMP_NUM_THREADS to 1 and nproc follows it. The figures are read as before.

This changes the wall time of a job and not its CPU. At tt on a loaded machine, the wide bench took 266 s of wall time for 936 s of CPU, and the settle bench 108 s for 199 s. The decks are the same, and the settle figures at tt and ff_hot equal those of b4334b5 to the printed digit.
