* cistemp channel: analog core, four pnp sites and the sequencer

.include cistemp_core.spice
.include cistemp_seq.spice

.subckt cistemp VDD VSS VREF CLK RST_N MODE SITE0 SITE1 HOLD OUT SAMPLE
xseq VDD VSS CLK RST_N MODE HOLD SITE0 SITE1 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 RST OFF GAIN SAMPLE SEL0 SEL1 SEL2 SEL3 cistemp_seq_io
xcore VDD VSS VREF EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 SEL0 SEL1 SEL2 SEL3 RST OFF GAIN OUT VG VG VBP VBP E0 E1 E2 E3 cistemp_core
xsite0 E0 VSS cistemp_site
xsite1 E1 VSS cistemp_site
xsite2 E2 VSS cistemp_site
xsite3 E3 VSS cistemp_site
.ends cistemp
