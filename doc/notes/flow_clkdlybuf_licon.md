# Kit delay buffers with licon.8a in Magic

The first routed sequencer had no router or antenna violation, but Magic's full DRC of its GDS gave 40 licon.8a errors (poly overlap of poly contact). All of them were inside the 20 instances of `sky130_fd_sc_hd__clkdlybuf4s15_1` that the flow had placed as input and hold buffers. Checked one cell at a time from the platform's GDS, Magic also flags `clkdlybuf4s18_1`. The `_2` sizes, the s25 and s50 variants and the `dlygate` cells are clean. The platform's KLayout deck does not flag either cell, even with its front-end rules enabled.

Both cells are now in `DONT_USE_CELLS` in `flow/cistemp_seq/config.mk`. The flow picks `clkdlybuf4s25_1` instead, and the GDS of the run at commit 8550e7e is clean in Magic. The first layout came from `make flow` before the change, and its router and antenna counts were 0, as they are in `signoff sim signoff/cistemp.toml flow --corner tt` at 8550e7e.

The Magic checks were run by hand on the flow's `6_final.gds` (`drc style drc(full)`, `drc check`) and are not part of the bench.
