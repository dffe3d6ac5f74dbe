cistemp DEM array, all-unit force current over the rotation average of the single-unit current

.include ../spice/cistemp_bias.spice
.include ../build/netlist/cistemp_miller.spice
.include ../build/netlist/cistemp_biascore.spice
.include ../build/netlist/cistemp_demdrive.spice
.include ../build/netlist/cistemp_site.spice

.param vref_level=0.35 t_ramp=4u t_edge=5n t_all=40u t_unit=10u

* ARRAY, DRIVE AND BIAS
xarray vdd vbp vbc gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 force dump cistemp_demarray
xdrive vdd 0 en0 en1 en2 en3 en4 en5 en6 en7 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 cistemp_demdrive
xbias vdd 0 vref vbp vbc ibp vbp cistemp_bias

* LOADS
* FORCE reaches its site through a current meter; IBP feeds the PGA OTA's bias diode.
vforce force force_site 0
xforce force_site 0 cistemp_site
xdump dump 0 cistemp_site
xibp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cvbp_wire vbp 0 150f
cvbc_wire vbc 0 150f
cforce_wire force 0 120f

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_source vref_s 0 pwl(0 0 {t_ramp} {vref_level})
rvref vref_s vref 1k

* ENABLES
* All units on the force site until t_all, then each unit alone for t_unit, in order.
ven0 en0_s 0 pwl(0 0 {t_ramp} {vdd} {t_all + t_unit} {vdd} {t_all + t_unit + t_edge} 0)
ven1 en1_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 1 * t_unit} 0 {t_all + 1 * t_unit + t_edge} {vdd} {t_all + 2 * t_unit} {vdd} {t_all + 2 * t_unit + t_edge} 0)
ven2 en2_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 2 * t_unit} 0 {t_all + 2 * t_unit + t_edge} {vdd} {t_all + 3 * t_unit} {vdd} {t_all + 3 * t_unit + t_edge} 0)
ven3 en3_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 3 * t_unit} 0 {t_all + 3 * t_unit + t_edge} {vdd} {t_all + 4 * t_unit} {vdd} {t_all + 4 * t_unit + t_edge} 0)
ven4 en4_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 4 * t_unit} 0 {t_all + 4 * t_unit + t_edge} {vdd} {t_all + 5 * t_unit} {vdd} {t_all + 5 * t_unit + t_edge} 0)
ven5 en5_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 5 * t_unit} 0 {t_all + 5 * t_unit + t_edge} {vdd} {t_all + 6 * t_unit} {vdd} {t_all + 6 * t_unit + t_edge} 0)
ven6 en6_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 6 * t_unit} 0 {t_all + 6 * t_unit + t_edge} {vdd} {t_all + 7 * t_unit} {vdd} {t_all + 7 * t_unit + t_edge} 0)
ven7 en7_s 0 pwl(0 0 {t_ramp} {vdd} {t_all} {vdd} {t_all + t_edge} 0 {t_all + 7 * t_unit} 0 {t_all + 7 * t_unit + t_edge} {vdd} {t_all + 8 * t_unit} {vdd} {t_all + 8 * t_unit + t_edge} 0)
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
ren3 en3_s en3 1k
ren4 en4_s en4 1k
ren5 en5_s en5 1k
ren6 en6_s en6 1k
ren7 en7_s en7 1k

.option method=gear

.control
save i(vforce)
tran 10n 120u
meas tran i_all avg i(vforce) from=32u to=40u
meas tran i_unit0 avg i(vforce) from=45u to=50u
meas tran i_unit1 avg i(vforce) from=55u to=60u
meas tran i_unit2 avg i(vforce) from=65u to=70u
meas tran i_unit3 avg i(vforce) from=75u to=80u
meas tran i_unit4 avg i(vforce) from=85u to=90u
meas tran i_unit5 avg i(vforce) from=95u to=100u
meas tran i_unit6 avg i(vforce) from=105u to=110u
meas tran i_unit7 avg i(vforce) from=115u to=120u
let i_sum = i_unit0 + i_unit1 + i_unit2 + i_unit3 + i_unit4 + i_unit5 + i_unit6 + i_unit7
let i_all_ua = i_all * 1e6
let i_unit_ua = i_sum / 8 * 1e6
let ratio_error_pct = (i_all / i_sum - 1) * 100
print i_all_ua i_unit_ua ratio_error_pct
.endc
.end
