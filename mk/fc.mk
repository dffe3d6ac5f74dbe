# FOLDED-CASCODE OTA PROBE VIEW
# The loop bench opens each booster loop at its input gate, which the cell does not bring out.
# This view is the netlisted cell with those two gates moved to ports FRG and PRG, and their
# drivers FR and PR brought out.
build/netlist/cistemp_fc_probe.spice: build/netlist/cistemp_fc.spice mk/fc.mk
	sed -e 's/^\.subckt cistemp_fc VDD VSS INP INN OUT IB$$/.subckt cistemp_fc_probe VDD VSS INP INN OUT IB FRG PRG FR PR/' \
	    -e 's/^XM32 BN FR NT NT /XM32 BN FRG NT NT /' \
	    -e 's/^XM42 BP PR PT VSS /XM42 BP PRG PT VSS /' $< > $@
	@grep -q '^\.subckt cistemp_fc_probe ' $@ && grep -q '^XM32 BN FRG ' $@ && grep -q '^XM42 BP PRG ' $@ \
	    || { echo "$@: booster gates not found in $<"; rm -f $@; exit 1; }

netlists: build/netlist/cistemp_fc_probe.spice
