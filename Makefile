# cistemp build and checks

PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SOURCES := $(wildcard xschem/src/*.net)
SCHEMATICS := $(patsubst xschem/src/%.net,xschem/%.sch,$(SOURCES))
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch) $(SCHEMATICS))

.PHONY: all netlists schematics check clean
.DELETE_ON_ERROR:

all: netlists cosim

schematics: $(SCHEMATICS)

netlists: $(sort $(NETLISTS))

# SCHEMATICS
xschem/%.sch: xschem/src/%.net tools/sch_from_net.tcl
	tclsh tools/sch_from_net.tcl $< $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

-include mk/*.mk

clean:
	rm -rf build
