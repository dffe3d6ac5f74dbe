* cistemp_bias V-to-I loop gain, broken at the amplifier output

* BIAS BLOCK WITH THE BREAK
* Same cells and nets as cistemp_bias, with a series voltage probe and a shunt current probe at VBP.
* The amplifier's own bias comes from VBP through NB, so every loop passes VBP and none passes X alone.
xamplifier vdd 0 x vref amplifier_out nb cistemp_miller
xcore vdd 0 vbp vbc nb x ibp cistemp_biascore
vprobe vbp amplifier_out dc 0 ac 1
iprobe 0 vbp dc 0 ac 0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 0.35
rvref vref_s vref 1k
cvref_wire vref 0 200f

* DEM LOAD
* Unit 0 forces the pnp site, units 1 to 7 the dump, and two dummies add gate load only.
xs0 c0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc0 force vbc c0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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

.control
save vbp vbc x ibp amplifier_out vprobe#branch
op
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let x_v = v(x)
let ibp_v = v(ibp)
print vbp_v vbc_v x_v ibp_v

* LOOP GAIN
* Voltage and current injection at the same point, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
ac dec 40 1 1g
let tv = -v(amplifier_out)/v(vbp)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let ia = i(vprobe)
let ti = ia/(1 - ia)
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
meas ac dc_gain_db find loop_db at=1
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf/1e3
print dc_gain_db ugf_khz pm_deg
.endc
.end
