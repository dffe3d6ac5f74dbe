# Loop bench: reset-open figure moved with the netlist's device order

While the leaf schematics were redrawn, one drawing netlisted the same devices and connections in a
different order. The loop bench then gave the reset-open PGA loop a unity-gain frequency of 1.2131 MHz
and a margin of 98.58 deg, against 2.6411 MHz and 122.67 deg before. Every other figure of the bench was
unchanged. With the devices back in their old order the figure returned exactly.

The reset-open loop has no DC path at the virtual ground but the bench's own, so its operating point is
poorly conditioned, and the solver's pivot order can move it. The row pga_loop_margin takes the worst of
all the PGA's loops, which is a booster loop at 71.3 deg, so the row did not move.

The name is the bench's: reset_open is the reset copy with the ADC gate open, so the OTA is in unity
feedback through the reset switch with a light load.

A clone of commit 878a905 with the device order of eight leaves' netlists reversed (fc, biascore, miller,
pgasw, pgacap, mux, demdrive, site) gave 2.6411 MHz and 122.67 deg again, so the move was not reproduced,
and the drawing that caused it was not kept. The cause is not known. It stays an open item in
signoff/pending until the reset point is checked for a second operating point (the boosters' bias in a
unity-gain, lightly loaded loop is the first suspect).

Run: `signoff sim signoff/cistemp.toml loops --corner tt`, on both drawings of the leaves.
