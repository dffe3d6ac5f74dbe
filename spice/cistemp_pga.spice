* cistemp PGA: CDS switched-capacitor amplifier, gain 12 or 48 with offset

* INN is the OTA input. The level above joins it to the virtual ground VG; a loop bench opens it there.
.subckt cistemp_pga VDD VSS VREF IB SENSE OUT RST OFF GAIN VG INN
xota VDD VSS VREF INN OUT IB cistemp_fc
xcap SENSE VG OUT G12 OFFD VGL OUTL VSS cistemp_pgacap
xsw VDD VSS VREF RST OFF GAIN VG OUT G12 OFFD VGL OUTL cistemp_pgasw
.ends cistemp_pga
