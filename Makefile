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

check: build test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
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
