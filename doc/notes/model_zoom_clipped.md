# Model: zoomed PGA bench without a step

The PGA bench first took the injection from a conversion with no step at the sense line. In the zoomed range
that asks OUT for VREF - 7 VREF, about -2.1 V, so OUT sat at its lower rail (0.080 V at tt) and the
zoomed residue came out as -0.83.

Fix: each range runs two conversions with different phase-B currents. In the zoomed range they give steps
of 57 and 62 mV at any temperature, which keep OUT between 0.2 and 0.9 V. The slope between the two gives
the residue, and the intercept gives the injection. The zoomed residue is now 0.0035 at tt.

Run: benches/model.tcl by hand at tt, folder pga_m1_s0 of the first version.
