cistemp_fc open-loop DC gain across the output span

.include ../spice/cistemp_bias.spice

* SUPPLY
* The copy at 0.79 V and its bias block both draw through vmeasure, so idd_ua includes the
* bias block's own 12 to 14 uA, IB among it.
vdd vdd 0 {vdd}
vmeasure vdd vdd_mid 0

* REFERENCE THROUGH 1 KOHM
vref ref_source 0 0.35 ac 1
xrref ref_source inp 0 sky130_fd_pr__res_high_po W=0.69 L=2.2 mult=1

* BIAS REFERENCE
* The bias blocks take VREF from a source of their own with no AC, so the AC figures are the
* OTA's open-loop response alone. Their noise still reaches the OTA through IB, as on the chip.
vbias_ref bias_source 0 0.35

* DEM GATE LOAD ON VBP AND VBC
* Unit 0 forces the pnp site, units 1 to 7 the dump, and two dummies add gate load only.
.subckt dem_load vdd vbp vbc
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
cvbp_wire vbp 0 150f
cvbc_wire vbc 0 150f
.ends dem_load

* ONE COPY PER OUTPUT LEVEL
* Each copy has its own cistemp_bias, joined as in the channel (DRIVE on VBP, IBP into IB), with
* the DEM gate load and the wire estimates of cistemp_core.
* Bench-only loop break: 1 GOhm and 1 F hold INN at DC so that OUT sits at its level, and ground
* INN for AC, so v(out)/v(inp) is the open-loop gain. A unity buffer senses OUT, because even
* 1 GOhm on OUT would take several dB off a boosted output resistance.
rbias_ref0 bias_source biasref0 1k
cbias_ref0 biasref0 0 200f
xbias0 vdd 0 biasref0 vbp0 vbc0 ib0 vbp0 cistemp_bias
xload0 vdd vbp0 vbc0 dem_load
eservo0 sensed0 0 out0 0 1
vshift0 sensed0 shifted0 0.000
rservo0 shifted0 inn0 1e9
cservo0 inn0 0 1
xcload0 out0 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut0 vdd 0 inp inn0 out0 ib0 cistemp_fc
rbias_ref1 bias_source biasref1 1k
cbias_ref1 biasref1 0 200f
xbias1 vdd 0 biasref1 vbp1 vbc1 ib1 vbp1 cistemp_bias
xload1 vdd vbp1 vbc1 dem_load
eservo1 sensed1 0 out1 0 1
vshift1 sensed1 shifted1 0.088
rservo1 shifted1 inn1 1e9
cservo1 inn1 0 1
xcload1 out1 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut1 vdd 0 inp inn1 out1 ib1 cistemp_fc
rbias_ref2 bias_source biasref2 1k
cbias_ref2 biasref2 0 200f
xbias2 vdd 0 biasref2 vbp2 vbc2 ib2 vbp2 cistemp_bias
xload2 vdd vbp2 vbc2 dem_load
eservo2 sensed2 0 out2 0 1
vshift2 sensed2 shifted2 0.176
rservo2 shifted2 inn2 1e9
cservo2 inn2 0 1
xcload2 out2 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut2 vdd 0 inp inn2 out2 ib2 cistemp_fc
rbias_ref3 bias_source biasref3 1k
cbias_ref3 biasref3 0 200f
xbias3 vdd 0 biasref3 vbp3 vbc3 ib3 vbp3 cistemp_bias
xload3 vdd vbp3 vbc3 dem_load
eservo3 sensed3 0 out3 0 1
vshift3 sensed3 shifted3 0.264
rservo3 shifted3 inn3 1e9
cservo3 inn3 0 1
xcload3 out3 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut3 vdd 0 inp inn3 out3 ib3 cistemp_fc
rbias_ref4 bias_source biasref4 1k
cbias_ref4 biasref4 0 200f
xbias4 vdd 0 biasref4 vbp4 vbc4 ib4 vbp4 cistemp_bias
xload4 vdd vbp4 vbc4 dem_load
eservo4 sensed4 0 out4 0 1
vshift4 sensed4 shifted4 0.352
rservo4 shifted4 inn4 1e9
cservo4 inn4 0 1
xcload4 out4 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut4 vdd 0 inp inn4 out4 ib4 cistemp_fc
rbias_ref5 bias_source biasref5 1k
cbias_ref5 biasref5 0 200f
xbias5 vdd_mid 0 biasref5 vbp5 vbc5 ib5 vbp5 cistemp_bias
xload5 vdd vbp5 vbc5 dem_load
eservo5 sensed5 0 out5 0 1
vshift5 sensed5 shifted5 0.440
rservo5 shifted5 inn5 1e9
cservo5 inn5 0 1
xcload5 out5 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut5 vdd_mid 0 inp inn5 out5 ib5 cistemp_fc
rbias_ref6 bias_source biasref6 1k
cbias_ref6 biasref6 0 200f
xbias6 vdd 0 biasref6 vbp6 vbc6 ib6 vbp6 cistemp_bias
xload6 vdd vbp6 vbc6 dem_load
eservo6 sensed6 0 out6 0 1
vshift6 sensed6 shifted6 0.528
rservo6 shifted6 inn6 1e9
cservo6 inn6 0 1
xcload6 out6 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut6 vdd 0 inp inn6 out6 ib6 cistemp_fc
rbias_ref7 bias_source biasref7 1k
cbias_ref7 biasref7 0 200f
xbias7 vdd 0 biasref7 vbp7 vbc7 ib7 vbp7 cistemp_bias
xload7 vdd vbp7 vbc7 dem_load
eservo7 sensed7 0 out7 0 1
vshift7 sensed7 shifted7 0.616
rservo7 shifted7 inn7 1e9
cservo7 inn7 0 1
xcload7 out7 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut7 vdd 0 inp inn7 out7 ib7 cistemp_fc
rbias_ref8 bias_source biasref8 1k
cbias_ref8 biasref8 0 200f
xbias8 vdd 0 biasref8 vbp8 vbc8 ib8 vbp8 cistemp_bias
xload8 vdd vbp8 vbc8 dem_load
eservo8 sensed8 0 out8 0 1
vshift8 sensed8 shifted8 0.704
rservo8 shifted8 inn8 1e9
cservo8 inn8 0 1
xcload8 out8 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut8 vdd 0 inp inn8 out8 ib8 cistemp_fc
rbias_ref9 bias_source biasref9 1k
cbias_ref9 biasref9 0 200f
xbias9 vdd 0 biasref9 vbp9 vbc9 ib9 vbp9 cistemp_bias
xload9 vdd vbp9 vbc9 dem_load
eservo9 sensed9 0 out9 0 1
vshift9 sensed9 shifted9 0.792
rservo9 shifted9 inn9 1e9
cservo9 inn9 0 1
xcload9 out9 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut9 vdd 0 inp inn9 out9 ib9 cistemp_fc
rbias_ref10 bias_source biasref10 1k
cbias_ref10 biasref10 0 200f
xbias10 vdd 0 biasref10 vbp10 vbc10 ib10 vbp10 cistemp_bias
xload10 vdd vbp10 vbc10 dem_load
eservo10 sensed10 0 out10 0 1
vshift10 sensed10 shifted10 0.880
rservo10 shifted10 inn10 1e9
cservo10 inn10 0 1
xcload10 out10 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut10 vdd 0 inp inn10 out10 ib10 cistemp_fc

* The DC figures are read from the AC analysis's own operating point, because each operating
* point here takes over 2,000 iterations of gmin stepping. Noise is not supported on KLU, so the
* noise analysis solves its own on Sparse.
.option klu
.option keepopinfo

.control
ac dec 20 0.1 1g

* SUPPLY AND LEVELS
setplot op1
let idd_ua = i(vmeasure) * 1e6
let ib_headroom = vdd - v(ib5)
print idd_ua ib_headroom

* OPEN-LOOP GAIN AT 0.1 HZ
let gains = vector(11)
let outs = vector(11)
let gains[0] = db(ac1.out0[0]) - db(ac1.inp[0])
let outs[0] = v(out0)
let gains[1] = db(ac1.out1[0]) - db(ac1.inp[0])
let outs[1] = v(out1)
let gains[2] = db(ac1.out2[0]) - db(ac1.inp[0])
let outs[2] = v(out2)
let gains[3] = db(ac1.out3[0]) - db(ac1.inp[0])
let outs[3] = v(out3)
let gains[4] = db(ac1.out4[0]) - db(ac1.inp[0])
let outs[4] = v(out4)
let gains[5] = db(ac1.out5[0]) - db(ac1.inp[0])
let outs[5] = v(out5)
let gains[6] = db(ac1.out6[0]) - db(ac1.inp[0])
let outs[6] = v(out6)
let gains[7] = db(ac1.out7[0]) - db(ac1.inp[0])
let outs[7] = v(out7)
let gains[8] = db(ac1.out8[0]) - db(ac1.inp[0])
let outs[8] = v(out8)
let gains[9] = db(ac1.out9[0]) - db(ac1.inp[0])
let outs[9] = v(out9)
let gains[10] = db(ac1.out10[0]) - db(ac1.inp[0])
let outs[10] = v(out10)
let a0_min_db = minimum(gains)
let a0_lo_db = gains[0]
let a0_hi_db = gains[10]
let out_lo = outs[0]
let out_hi = outs[10]
print gains outs
print a0_min_db a0_lo_db a0_hi_db out_lo out_hi

* UNITY-GAIN FREQUENCY INTO 2.5 PF AT MID SPAN
setplot ac1
let gain_mid = db(out5) - db(inp)
meas ac gbw_hz when gain_mid=0 fall=1
let gbw_mhz = gbw_hz / 1e6
print gbw_mhz

* INPUT-REFERRED NOISE AT MID SPAN
option sparse
noise v(out5) vref dec 10 10 1meg
echo $plots
setplot previous
let noise_1k_nv = inoise_spectrum[20] * 1e9
let noise_100k_nv = inoise_spectrum[40] * 1e9
print frequency[20] frequency[40]
print noise_1k_nv noise_100k_nv
.endc
.end
