* PGA in one conversion with the sequencer's timing, fed from site 0 through the mux, for the model's gain,
* injection and settling terms. The bench's own sources force the unit currents into the force line: all
* units in phase A, and fraction times unit 0 in phase B. The including deck sets mode, fraction,
* current_all and current_unit.
.include adc_load.inc

.param vref_level=0.35 t_edge=5n

xbias vdd 0 vref vbp vbc ibp vbp cistemp_bias
xmux vdd 0 sel0 sel1 sel2 sel3 force sense e0 e1 e2 e3 cistemp_mux
xpga vdd 0 vref ibp sense out rst off gain vg vg cistemp_pga
xsite0 e0 0 cistemp_site
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site
cforce_wire force 0 120f
csense_wire sense 0 120f
cvbp_wire vbp 0 150f
cvbc_wire vbc 0 150f

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 {vref_level}
rvref vref_s vref 1k

* UNIT CURRENTS
iunit vdd force {current_unit}
irest vdd force pwl(0 {current_all - current_unit} 10u {current_all - current_unit}
+ {10u + t_edge} {(fraction - 1) * current_unit})

* CONTROLS AS THE SEQUENCER DRIVES THEM
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vrst rst_s 0 pwl(0 {vdd} 4u {vdd} {4u + t_edge} 0)
rrst rst_s rst 1k
voff off_s 0 pwl(0 0 10u 0 {10u + t_edge} {mode * vdd})
roff off_s off 1k
vgain gain_s 0 {mode * vdd}
rgain gain_s gain 1k
vsample sample_s 0 pwl(0 {vdd} 9u {vdd} {9u + t_edge} 0 10u 0 {10u + t_edge} {vdd} 19.5u {vdd} {19.5u + t_edge} 0)
rsample sample_s sample 1k

* ADC LOAD
xadc out sample vdd adc adc_load

.control
save v(adc) v(sense) v(vref) v(xpga.offd)
tran 50n 20u
meas tran vout_a find v(adc) at=9.2u
meas tran vout_b find v(adc) at=19.7u
meas tran sense_a find v(sense) at=9u
meas tran sense_b find v(sense) at=19.5u
meas tran vref_b find v(vref) at=19.5u
meas tran offset_b find v(xpga.offd) at=19.5u
print vout_a vout_b sense_a sense_b vref_b offset_b
.endc
