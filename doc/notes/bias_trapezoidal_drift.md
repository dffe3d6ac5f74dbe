# Drift of the unit current under trapezoidal integration

In the start-up deck the current into the pnp site (through vunit) kept moving after the loop had settled. The unit's own drain current and every node voltage were constant to five digits. At ss, 1.6 V and -40 °C the branch current drifted by 0.02% over the last 10 us of the ramp run, so the deck reported the run as unsettled. In the held start it drifted by several percent. The drift changed with the print step (10 ns against 100 ns) and with reltol, abstol and chgtol, and it disappeared with `method=gear`. It is an integration artifact, not a circuit effect.

startup.sp therefore integrates with Gear. The settled unit current then equals the device current of the unit to five digits at every corner, and the 50 us and 60 us values agree to better than 0.01%.

Any transient deck that reads a pnp branch current over tens of microseconds (whole-channel runs included) should check this before it trusts a small difference between phases.

The figures are from signoff sim runs of benches/startup.sp on the first cut.
