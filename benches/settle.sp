cistemp PGA settling at the ADC's hold instants, gain 12 from the pnp and gain 48 from a step through r_e

* Two channels run side by side. The gain-12 one reads its own pnp site, stepped from 8 uA to 1 uA by
* the DEM units. The gain-48 one has its units parked and reads a 57.1 mV step (45 C) through the pnp's
* r_e at 1 uA, because its own pnp at -40 C would clip the zoomed output. Each channel runs A, B, A, B.
* The second A and B are read at their hold instants and again after 40 us phases, and the difference
* of the two readings is the settling error.

.include ../spice/cistemp_core.spice
.include adc_load.inc

.param ta=10u tb=10u t_edge=5n
.param r_emitter=20k v_emitter=0.8 v_step=57.1m

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 0.35
rvref vref_s vref 1k

* CONTROLS
* Phase A: all units, reset closed until 0.5 us before its end. Phase B: unit 0.
* SAMPLE falls 1.0 us before the end of A and 0.5 us before the end of B.
vphase_a all_s 0 pwl(0 {vdd} {ta} {vdd} {ta + t_edge} 0 {ta + tb} 0 {ta + tb + t_edge} {vdd}
+ {2 * ta + tb} {vdd} {2 * ta + tb + t_edge} 0)
vrst rst_s 0 pwl(0 {vdd} {ta - 0.5u} {vdd} {ta - 0.5u + t_edge} 0 {ta + tb} 0 {ta + tb + t_edge} {vdd}
+ {2 * ta + tb - 0.5u} {vdd} {2 * ta + tb - 0.5u + t_edge} 0)
vsample sample_s 0 pwl(0 {vdd} {ta - 1u} {vdd} {ta - 1u + t_edge} 0 {ta} 0 {ta + t_edge} {vdd}
+ {ta + tb - 0.5u} {vdd} {ta + tb - 0.5u + t_edge} 0 {ta + tb} 0 {ta + tb + t_edge} {vdd}
+ {2 * ta + tb - 1u} {vdd} {2 * ta + tb - 1u + t_edge} 0 {2 * ta + tb} 0 {2 * ta + tb + t_edge} {vdd}
+ {2 * ta + 2 * tb - 0.5u} {vdd} {2 * ta + 2 * tb - 0.5u + t_edge} 0)
voff off_s 0 pwl(0 0 {ta} 0 {ta + t_edge} {vdd} {ta + tb} {vdd} {ta + tb + t_edge} 0
+ {2 * ta + tb} 0 {2 * ta + tb + t_edge} {vdd})
rall all_s all 1k
rrst rst_s rst 1k
rsample sample_s sample 1k
roff off_s off 1k
von on_s 0 {vdd}
ron on_s on 1k

* GAIN 12 FROM THE PNP
xwide vdd 0 vref on all all all all all all all on 0 0 0 rst 0 0 out12 vg12 vg12 vbp12 vbp12 e12 e12_1 e12_2 e12_3 cistemp_core
xsite12 e12 0 cistemp_site
xsite12_1 e12_1 0 cistemp_site
xsite12_2 e12_2 0 cistemp_site
xsite12_3 e12_3 0 cistemp_site

* GAIN 48 FROM A STEP THROUGH R_E
* The step source stands for the pnp: 57.1 mV is its ΔVBE at 45 C, and r_emitter is kT/q over 1 uA at -40 C.
vstep step 0 pwl(0 {v_emitter} {ta} {v_emitter} {ta + 0.2u} {v_emitter - v_step} {ta + tb} {v_emitter - v_step}
+ {ta + tb + 0.2u} {v_emitter} {2 * ta + tb} {v_emitter} {2 * ta + tb + 0.2u} {v_emitter - v_step})
rstep step e48 {r_emitter}
xzoom vdd 0 vref 0 0 0 0 0 0 0 0 on 0 0 0 rst off on out48 vg48 vg48 vbp48 vbp48 e48 e48_1 e48_2 e48_3 cistemp_core
xsite48_1 e48_1 0 cistemp_site
xsite48_2 e48_2 0 cistemp_site
xsite48_3 e48_3 0 cistemp_site

* ADC LOADS
xadc12 out12 sample vdd adc12 adc_load
xadc48 out48 sample vdd adc48 adc_load

.control
save v(adc12) v(adc48) v(out12) v(out48)

* HOLD INSTANTS
tran 50n 40u
meas tran a12 find v(adc12) at=29.2u
meas tran b12 find v(adc12) at=39.7u
meas tran a48 find v(adc48) at=29.2u
meas tran b48 find v(adc48) at=39.7u
meas tran out48_min_v min v(out48) from=30.2u to=39.5u

* SETTLED
alterparam ta=40u
alterparam tb=40u
reset
tran 50n 160u
meas tran a12_final find v(adc12) at=119.2u
meas tran b12_final find v(adc12) at=159.7u
meas tran a48_final find v(adc48) at=119.2u
meas tran b48_final find v(adc48) at=159.7u

* ERRORS
* 0.1792 mV/K is (k/q) ln 8.
let error12_c = ((tran1.b12 - tran1.a12) - (b12_final - a12_final)) / (12 * 0.1792e-3)
let error48_c = ((tran1.b48 - tran1.a48) - (b48_final - a48_final)) / (48 * 0.1792e-3)
let phase_a12_mv = (tran1.a12 - a12_final) * 1e3
let phase_b12_mv = (tran1.b12 - b12_final) * 1e3
let phase_a48_mv = (tran1.a48 - a48_final) * 1e3
let phase_b48_mv = (tran1.b48 - b48_final) * 1e3
let out48_min_v = tran1.out48_min_v
let error_c = abs(error12_c)
if abs(error48_c) > error_c
  let error_c = abs(error48_c)
end
print error12_c error48_c phase_a12_mv phase_b12_mv phase_a48_mv phase_b48_mv out48_min_v error_c
.endc
.end
