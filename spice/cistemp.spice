* cistemp channel: bias, DEM unit array, site mux, four pnp sites, PGA and sequencer

.include cistemp_bias.spice
.include cistemp_pga.spice
.include cistemp_seq.spice

.subckt cistemp VDD VSS VREF CLK RST_N MODE SITE0 SITE1 HOLD OUT SAMPLE
xseq VDD VSS CLK RST_N MODE HOLD SITE0 SITE1 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 RST OFF GAIN SAMPLE SEL0 SEL1 SEL2 SEL3 cistemp_seq_io
xbias VDD VSS VREF VBP VBC IBP cistemp_bias
xdem VDD VSS VBP VBC EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FORCE cistemp_dem
xmux VDD VSS SEL0 SEL1 SEL2 SEL3 FORCE SENSE E0 E1 E2 E3 cistemp_mux
xsite0 E0 VSS cistemp_site
xsite1 E1 VSS cistemp_site
xsite2 E2 VSS cistemp_site
xsite3 E3 VSS cistemp_site
xpga VDD VSS VREF IBP SENSE OUT RST OFF GAIN cistemp_pga

* WIRE ESTIMATES
* Force and sense lines run about 500 um to the farthest site, each line in metal 2 beside its twin.
cforce_wire FORCE VSS 120f
csense_wire SENSE VSS 120f
ce0_wire E0 VSS 60f
ce1_wire E1 VSS 60f
ce2_wire E2 VSS 60f
ce3_wire E3 VSS 60f
cvref_wire VREF VSS 200f
cvbp_wire VBP VSS 150f
cvbc_wire VBC VSS 150f
.ends cistemp
