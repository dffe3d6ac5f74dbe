* cistemp_bias start-up from zero state on a supply ramp

.include ../spice/cistemp_bias.spice
.param t_start=1u t_ramp=5u t_stop=60u
.csparam t_start={t_start} t_ramp={t_ramp} t_stop={t_stop}

xbias vdd_bias 0 vref vbp vbc ibp vbp cistemp_bias
vbias_supply vdd vdd_bias 0

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vdd})
vref_source vref_s 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} 0.35)
rvref vref_s vref 1k
cvref_wire vref 0 200f

* DEM LOAD
* Unit 0 forces the pnp site, units 1 to 7 the dump, and two dummies add gate load only.
xs0 c0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc0 d0 vbc c0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vunit d0 force 0
xs1 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 dump vbc c1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 c2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 dump vbc c2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 c3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3 dump vbc c3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 c4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc4 dump vbc c4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 c5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc5 dump vbc c5 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 c6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc6 dump vbc c6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7 c7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc7 dump vbc c7 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc8 vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc9 vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqf0 0 0 force sky130_fd_pr__pnp_05v5_W3p40L3p40
xqf1 0 0 force sky130_fd_pr__pnp_05v5_W3p40L3p40
xqf2 0 0 force sky130_fd_pr__pnp_05v5_W3p40L3p40
xqf3 0 0 force sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd0 0 0 dump sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd1 0 0 dump sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2 0 0 dump sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3 0 0 dump sky130_fd_pr__pnp_05v5_W3p40L3p40
cvbp_wire vbp 0 300f
cvbc_wire vbc 0 300f

* PGA BIAS PIN
xpga_diode ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Trapezoidal integration leaves a slow drift of a few 0.01% in the pnp branch current after the start,
* enough to fail the settled check below, so this deck integrates with Gear.
.option method=gear

.control
save vunit#branch vbias_supply#branch vdd vbp vbc
tran 10n $&t_stop uic
* SETTLING
* The last point is the final value, trusted only if the current 10 us earlier agrees within 0.02%.
let unit = i(vunit)
let last = length(unit) - 1
let unit_final = unit[last]
let t_check = t_stop - 10e-6
meas tran unit_early find i(vunit) at=$&t_check
let drift = abs(unit_early/unit_final - 1)
let outside = abs(unit/unit_final - 1) gt 1e-3
let t90 = t_start + 0.9*t_ramp
let t_last = vecmax(time*outside)
let time_us = (t_last - t90)*1e6
if unit_final < 0.1e-6
  echo "unit current never came up, start-up reported as the whole run"
  let time_us = (t_stop - t90)*1e6
end
if drift > 2e-4
  echo "unit current still moving at the end of the run, start-up reported as the whole run"
  let time_us = (t_stop - t90)*1e6
end
let unit_ua = unit_final*1e6
let idd_ua = i(vbias_supply)[last]*1e6
let vbp_v = v(vbp)[last]
let vbc_v = v(vbc)[last]
print time_us unit_ua idd_ua vbp_v vbc_v
.endc
.end
