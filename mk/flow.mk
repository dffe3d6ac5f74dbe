# SEQUENCER FLOW
# The stock OpenROAD flow and its corner timing, in build/flow
.PHONY: flow
flow:
	tclsh benches/flow.tcl
