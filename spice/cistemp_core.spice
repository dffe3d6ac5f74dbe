* cistemp analog core: bias, DEM unit array, site mux and PGA, with the force/sense lines to the sites

.include cistemp_bias.spice
.include cistemp_dem.spice
.include cistemp_pga.spice

.subckt cistemp_core VDD VSS VREF EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 SEL0 SEL1 SEL2 SEL3 RST OFF GAIN OUT VG INN VBP DRIVE E0 E1 E2 E3
xbias VDD VSS VREF VBP VBC IBP DRIVE cistemp_bias
xdem VDD VSS VBP VBC EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FORCE cistemp_dem
xmux VDD VSS SEL0 SEL1 SEL2 SEL3 FORCE SENSE E0 E1 E2 E3 cistemp_mux
xpga VDD VSS VREF IBP SENSE OUT RST OFF GAIN VG INN cistemp_pga

* WIRE ESTIMATES
* Force and sense lines run about 500 um to the farthest site, each in metal 2 beside its twin.
cforce_wire FORCE VSS 120f
csense_wire SENSE VSS 120f
ce0_wire E0 VSS 60f
ce1_wire E1 VSS 60f
ce2_wire E2 VSS 60f
ce3_wire E3 VSS 60f
cvref_wire VREF VSS 200f
cvbp_wire VBP VSS 150f
cvbc_wire VBC VSS 150f
.ends cistemp_core
