# cistemp build and checks

PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all build netlists test check clean
.DELETE_ON_ERROR:

CONFIGS := $(filter-out signoff/dev_% %.limits.toml,$(wildcard signoff/*.toml))

# One DEM rotation of the whole channel at the typical corner, with its reading in C
all: build
	signoff sim signoff/cistemp.toml function --corner tt
	@grep -h "^reading_c\|^error_pct" build/signoff/cistemp.sim.function/spec/function/tt/post.log

build: netlists cosim

test:
	tclsh tests/run.tcl

# The drawn blocks' configurations run beside the channel's, and their logs are printed after it.
BLOCK_CONFIGS := $(filter-out signoff/cistemp.toml,$(CONFIGS))

check: build test
	@mkdir -p build/check
	@pids=""; for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run signoff/cistemp.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "signoff/pending:"; cat signoff/pending

netlists: $(sort $(NETLISTS))

# NETLISTS
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

-include mk/*.mk

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: build
	tclsh tools/crossings.tcl
