# DRAWN BLOCKS
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout
layout: $(LAYOUTS)

build: layout

build/layout/%.gds: layout/%.tcl mk/layout.mk
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@test -f $@ || { cat $(@D)/$*.log; exit 1; }

# Pictures for the layout notes, committed; remade only on request
.PHONY: layout-png
layout-png: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r tools/layout_png.py
