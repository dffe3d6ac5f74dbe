# Model: pnp fit over a wide current sweep

The first model fitted V_BE = n V_t ln(I/I_S) + I r_E to the site at twelve currents from 0.35 to 16 uA.
The fit missed by up to 13.4 uV, with a bow across the sweep that the law has no term for (the base's
recombination current at the low end). The model then read 32.036 C at tt where the transistors read
31.947 C, an agreement of 0.089 C against the 0.1 C row, most of it from that bow at the two working
currents.

A five-parameter fit with a recombination term (Ise, ne) did not converge in the bench's own
Levenberg-Marquardt loop from a plain starting point.

Fix: the sweep is now 0.8 to 1.25 times each phase's own current, taken from the unit-current bench in the
same run, and the law keeps its three terms and the high-injection knee. The worst fit error fell to
1.8 to 2.8 uV and the agreement to 0.004 to 0.007 C at the three corners (doc/model.md).

Runs: benches/model.tcl by hand on the tt header of `signoff sim signoff/dev_model.toml devhdr --corner tt`,
before and after the change.
