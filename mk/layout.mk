# DEM ARRAY LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
layout: build/layout/cistemp_demarray.gds

build: layout

build/layout/cistemp_demarray.gds: layout/cistemp_demarray.tcl mk/layout.mk
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/cistemp_demarray.tcl > cistemp_demarray.log 2>&1
	@test -f $@ || { cat $(@D)/cistemp_demarray.log; exit 1; }

# Picture for the layout note, committed; remade only on request
.PHONY: layout-png
layout-png: build/layout/cistemp_demarray.gds tools/layout_png.py
	klayout -zz -rd gds=$< -rd png=doc/cistemp_demarray.png -r tools/layout_png.py
