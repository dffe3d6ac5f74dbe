* PGA in the analog core with its bias, DEM unit array and drive, fed from site 0 through the mux, for the
* model's gain, injection and settling terms: one conversion with the sequencer's timing and its 2 ns
* output edges, from an operating point in phase A. Every unit is on in phase A and unit 0 alone in
* phase B, so the force line carries the units' own capacitance and steering edges. A bench source takes
* (1 - fraction) units off site 0 in phase B, for a second step (none at fraction 1). The including deck
* sets mode, fraction, current_unit and t_stop, the run's end: past the phase-B hold the controls stay,
* so a long run settles the sense line.
.include adc_load.inc

.param vref_level=0.35 t_edge=2n
.csparam t_stop={t_stop}
* At the default reltol of 1e-3 the step read 61 uV from its value at 1e-4 (ff, 2.0 V, 125 C), and 1e-5
* moved it 6 uV more (doc/notes/model_pga_bench.md).
.option reltol=1e-5

xdut vdd 0 vref en0 en1 en2 en3 en4 en5 en6 en7 sel0 sel1 sel2 sel3 rst off gain out vg vg vbp vbp e0 e1 e2 e3 cistemp_core
xsite0 e0 0 cistemp_site
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 {vref_level}
rvref vref_s vref 1k

* SECOND STEP
istep e0 0 pwl(0 0 10u 0 {10u + t_edge} {(1 - fraction) * current_unit})

* CONTROLS AS THE SEQUENCER'S OUTPUT BRIDGES DRIVE THEM
* The controls have no source resistance, because the channel's d_cosim output bridges that this bench
* must match have none. Through 1 kOhm with 5 ns edges the one-unit step read 32 uV higher at ff, 2.0 V,
* 125 C (doc/notes/model_pga_bench.md). VREF keeps its 1 kOhm, as in the channel.
* Phase A: every unit, the reset open at 4 us, SAMPLE falling at 9 us. Phase B from 10 us: unit 0 alone,
* OFF at MODE, SAMPLE falling at 19.5 us.
vunits en_rest 0 pwl(0 {vdd} 10u {vdd} {10u + t_edge} 0)
ven0 en0 0 {vdd}
een1 en1 0 en_rest 0 1
een2 en2 0 en_rest 0 1
een3 en3 0 en_rest 0 1
een4 en4 0 en_rest 0 1
een5 en5 0 en_rest 0 1
een6 en6 0 en_rest 0 1
een7 en7 0 en_rest 0 1
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vrst rst 0 pwl(0 {vdd} 4u {vdd} {4u + t_edge} 0)
voff off 0 pwl(0 0 10u 0 {10u + t_edge} {mode * vdd})
vgain gain 0 {mode * vdd}
vsample sample 0 pwl(0 {vdd} 9u {vdd} {9u + t_edge} 0 10u 0 {10u + t_edge} {vdd} 19.5u {vdd} {19.5u + t_edge} 0)

* ADC LOAD
xadc out sample vdd adc adc_load

.control
save v(adc) v(xdut.sense) v(vref) v(xdut.xpga.offd)
tran 50n $&t_stop
meas tran vout_a find v(adc) at=9.2u
meas tran vout_b find v(adc) at=19.7u
meas tran sense_a find v(xdut.sense) at=9u
meas tran sense_b find v(xdut.sense) at=19.5u
meas tran sense_end find v(xdut.sense) at=$&t_stop
meas tran vref_b find v(vref) at=19.5u
meas tran offset_b find v(xdut.xpga.offd) at=19.5u
print vout_a vout_b sense_a sense_b sense_end vref_b offset_b
.endc
