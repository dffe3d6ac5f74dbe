cistemp loop gains: the V-to-I bias loop, the PGA loop in reset at either gain, gain 12 and gain 48 with the ADC gate open and closed, and the cascode boosters

.include ../spice/cistemp_core.spice
.include adc_load.inc

* ONE CHANNEL WITH ITS PGA LOOP OPEN
* The PGA loop is opened at the OTA input: 1 GH from the virtual ground to INN and 1 F from the stimulus,
* so its loop gain is -v(vg)/v(inn). In the amplifying copies a bench-only 10 MOhm from a shifted copy of OUT
* gives the virtual ground its DC level and puts OUT at VREF + 0.6 V, mid-span. Every copy has its pnp
* sites, sense switch, DEM units, COFF drive and ADC gate. The bias amplifier output DRIVE and the unit
* gate line VBP are ports, joined outside by the bias loop's probes or by a wire.
.subckt channel_loop vdd stim vbp drive params: reset=1 gain=0 adc=1
xcore vdd 0 vref on enb enb enb enb enb enb enb on 0 0 0 rst 0 gain out vg inn vbp drive e0 e1 e2 e3 cistemp_core
xsite0 e0 0 cistemp_site
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site
von on 0 {vdd}
venb enb 0 {vdd * reset}
vrst rst 0 {vdd * reset}
vgain gain 0 {vdd * gain}

* Each copy has its own reference source. A VREF shared through 1 kOhm carries every copy's
* response into the other copies' loops and moves their margins.
vref_source vref_source 0 0.35
rvref vref_source vref 1k

* Loop break and servo
lbreak vg inn 1e9
cbreak inn stim 1
eservo sensed 0 out 0 1
vshift sensed shifted {0.6 * (1 - reset)}
rservo shifted vg 1e7 noisy=0

* ADC gate and capacitor
vsample sample 0 {vdd * adc}
xadc out sample vdd adc_node adc_load
.ends channel_loop

* SUPPLY AND STIMULI
vdd vdd 0 {vdd}
vstim stim 0 dc 0 ac 1

* PGA LOOP COPIES
xreset_adc vdd stim vbp_reset_adc vbp_reset_adc channel_loop reset=1 gain=0 adc=1
xreset_open vdd stim vbp_reset_open vbp_reset_open channel_loop reset=1 gain=0 adc=0
xg12_adc vdd stim vbp_g12_adc vbp_g12_adc channel_loop reset=0 gain=0 adc=1
xg12_open vdd stim vbp_g12_open vbp_g12_open channel_loop reset=0 gain=0 adc=0
xg48_adc vdd stim vbp_g48_adc vbp_g48_adc channel_loop reset=0 gain=1 adc=1
xg48_open vdd stim vbp_g48_open vbp_g48_open channel_loop reset=0 gain=1 adc=0
xreset48_adc vdd stim vbp_reset48_adc vbp_reset48_adc channel_loop reset=1 gain=1 adc=1
xreset48_open vdd stim vbp_reset48_open vbp_reset48_open channel_loop reset=1 gain=1 adc=0

* BIAS LOOP COPIES
* Each injection at VBP has a reset copy of its own, with the PGA stimulus at ground, so that one AC
* analysis and one operating point serve every loop. Newton does not converge from its default guess
* here, and the operating point takes 2,700 to 3,600 iterations of gmin stepping.
xbias_v vdd 0 vbp_bias_v drive_bias_v channel_loop reset=1 gain=0 adc=1
vprobe_v vbp_bias_v drive_bias_v dc 0 ac 1
xbias_i vdd 0 vbp_bias_i drive_bias_i channel_loop reset=1 gain=0 adc=1
vprobe_i vbp_bias_i drive_bias_i dc 0 ac 0
iprobe_i 0 vbp_bias_i dc 0 ac 1

* BOOSTER LOOPS
* The OTA's probe view brings each booster's input gate out beside its driver. Each booster loop is opened
* there with the main loop closed, at gain 12 with the ADC gate open and at gain 48 with the gate closed and
* open. The sense path (33 kOhm), COFF drive (190 kOhm) and bias current (2 uA) are bench stand-ins here,
* because only the OTA's inner loops are judged.
vemitter emitter_source 0 0.65
vref_boost ref_boost 0 0.35

* Gain 12
* C2 is four units, and the VG load (4 units) and OUT load (2 units) are tied to VSS.
ibias_boost_n vdd ib_boost_n 2u
xdut_boost_n vdd 0 ref_boost vg_boost_n out_boost_n ib_boost_n frg_boost_n pr_boost_n fr_boost_n pr_boost_n cistemp_fc_probe
xc1_boost_n emitter_boost_n vg_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_n emitter_source emitter_boost_n 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_n vg_boost_n offset_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_n offset_boost_n 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_n vg_boost_n out_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcvg_boost_n vg_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcout_boost_n out_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
eservo_boost_n sensed_boost_n 0 out_boost_n 0 1
vshift_boost_n sensed_boost_n shifted_boost_n 0.6
rservo_boost_n shifted_boost_n vg_boost_n 1e7 noisy=0
xcwire_boost_n out_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
lbreak_boost_n fr_boost_n frg_boost_n 1e9
cbreak_boost_n frg_boost_n stim 1
ibias_boost_p vdd ib_boost_p 2u
xdut_boost_p vdd 0 ref_boost vg_boost_p out_boost_p ib_boost_p fr_boost_p prg_boost_p fr_boost_p pr_boost_p cistemp_fc_probe
xc1_boost_p emitter_boost_p vg_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_p emitter_source emitter_boost_p 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_p vg_boost_p offset_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_p offset_boost_p 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_p vg_boost_p out_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcvg_boost_p vg_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcout_boost_p out_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
eservo_boost_p sensed_boost_p 0 out_boost_p 0 1
vshift_boost_p sensed_boost_p shifted_boost_p 0.6
rservo_boost_p shifted_boost_p vg_boost_p 1e7 noisy=0
xcwire_boost_p out_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
lbreak_boost_p pr_boost_p prg_boost_p 1e9
cbreak_boost_p prg_boost_p stim 1

* Gain 48
* C2 is one unit, the switched units are parked on VREF, and the VG and OUT loads float.
ibias_boost_n_g48_adc vdd ib_boost_n_g48_adc 2u
xdut_boost_n_g48_adc vdd 0 ref_boost vg_boost_n_g48_adc out_boost_n_g48_adc ib_boost_n_g48_adc frg_boost_n_g48_adc pr_boost_n_g48_adc fr_boost_n_g48_adc pr_boost_n_g48_adc cistemp_fc_probe
xc1_boost_n_g48_adc emitter_boost_n_g48_adc vg_boost_n_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_n_g48_adc emitter_source emitter_boost_n_g48_adc 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_n_g48_adc vg_boost_n_g48_adc offset_boost_n_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_n_g48_adc offset_boost_n_g48_adc 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_n_g48_adc vg_boost_n_g48_adc out_boost_n_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_boost_n_g48_adc vg_boost_n_g48_adc ref_boost sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_boost_n_g48_adc sensed_boost_n_g48_adc 0 out_boost_n_g48_adc 0 1
vshift_boost_n_g48_adc sensed_boost_n_g48_adc shifted_boost_n_g48_adc 0.6
rservo_boost_n_g48_adc shifted_boost_n_g48_adc vg_boost_n_g48_adc 1e7 noisy=0
xcwire_boost_n_g48_adc out_boost_n_g48_adc 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
vsample_boost_n_g48_adc sample_boost_n_g48_adc 0 {vdd}
xadc_boost_n_g48_adc out_boost_n_g48_adc sample_boost_n_g48_adc vdd adc_boost_n_g48_adc adc_load
lbreak_boost_n_g48_adc fr_boost_n_g48_adc frg_boost_n_g48_adc 1e9
cbreak_boost_n_g48_adc frg_boost_n_g48_adc stim 1
ibias_boost_n_g48_open vdd ib_boost_n_g48_open 2u
xdut_boost_n_g48_open vdd 0 ref_boost vg_boost_n_g48_open out_boost_n_g48_open ib_boost_n_g48_open frg_boost_n_g48_open pr_boost_n_g48_open fr_boost_n_g48_open pr_boost_n_g48_open cistemp_fc_probe
xc1_boost_n_g48_open emitter_boost_n_g48_open vg_boost_n_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_n_g48_open emitter_source emitter_boost_n_g48_open 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_n_g48_open vg_boost_n_g48_open offset_boost_n_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_n_g48_open offset_boost_n_g48_open 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_n_g48_open vg_boost_n_g48_open out_boost_n_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_boost_n_g48_open vg_boost_n_g48_open ref_boost sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_boost_n_g48_open sensed_boost_n_g48_open 0 out_boost_n_g48_open 0 1
vshift_boost_n_g48_open sensed_boost_n_g48_open shifted_boost_n_g48_open 0.6
rservo_boost_n_g48_open shifted_boost_n_g48_open vg_boost_n_g48_open 1e7 noisy=0
xcwire_boost_n_g48_open out_boost_n_g48_open 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
vsample_boost_n_g48_open sample_boost_n_g48_open 0 0
xadc_boost_n_g48_open out_boost_n_g48_open sample_boost_n_g48_open vdd adc_boost_n_g48_open adc_load
lbreak_boost_n_g48_open fr_boost_n_g48_open frg_boost_n_g48_open 1e9
cbreak_boost_n_g48_open frg_boost_n_g48_open stim 1
ibias_boost_p_g48_adc vdd ib_boost_p_g48_adc 2u
xdut_boost_p_g48_adc vdd 0 ref_boost vg_boost_p_g48_adc out_boost_p_g48_adc ib_boost_p_g48_adc fr_boost_p_g48_adc prg_boost_p_g48_adc fr_boost_p_g48_adc pr_boost_p_g48_adc cistemp_fc_probe
xc1_boost_p_g48_adc emitter_boost_p_g48_adc vg_boost_p_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_p_g48_adc emitter_source emitter_boost_p_g48_adc 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_p_g48_adc vg_boost_p_g48_adc offset_boost_p_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_p_g48_adc offset_boost_p_g48_adc 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_p_g48_adc vg_boost_p_g48_adc out_boost_p_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_boost_p_g48_adc vg_boost_p_g48_adc ref_boost sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_boost_p_g48_adc sensed_boost_p_g48_adc 0 out_boost_p_g48_adc 0 1
vshift_boost_p_g48_adc sensed_boost_p_g48_adc shifted_boost_p_g48_adc 0.6
rservo_boost_p_g48_adc shifted_boost_p_g48_adc vg_boost_p_g48_adc 1e7 noisy=0
xcwire_boost_p_g48_adc out_boost_p_g48_adc 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
vsample_boost_p_g48_adc sample_boost_p_g48_adc 0 {vdd}
xadc_boost_p_g48_adc out_boost_p_g48_adc sample_boost_p_g48_adc vdd adc_boost_p_g48_adc adc_load
lbreak_boost_p_g48_adc pr_boost_p_g48_adc prg_boost_p_g48_adc 1e9
cbreak_boost_p_g48_adc prg_boost_p_g48_adc stim 1
ibias_boost_p_g48_open vdd ib_boost_p_g48_open 2u
xdut_boost_p_g48_open vdd 0 ref_boost vg_boost_p_g48_open out_boost_p_g48_open ib_boost_p_g48_open fr_boost_p_g48_open prg_boost_p_g48_open fr_boost_p_g48_open pr_boost_p_g48_open cistemp_fc_probe
xc1_boost_p_g48_open emitter_boost_p_g48_open vg_boost_p_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_p_g48_open emitter_source emitter_boost_p_g48_open 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_p_g48_open vg_boost_p_g48_open offset_boost_p_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_p_g48_open offset_boost_p_g48_open 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_p_g48_open vg_boost_p_g48_open out_boost_p_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_boost_p_g48_open vg_boost_p_g48_open ref_boost sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_boost_p_g48_open sensed_boost_p_g48_open 0 out_boost_p_g48_open 0 1
vshift_boost_p_g48_open sensed_boost_p_g48_open shifted_boost_p_g48_open 0.6
rservo_boost_p_g48_open shifted_boost_p_g48_open vg_boost_p_g48_open 1e7 noisy=0
xcwire_boost_p_g48_open out_boost_p_g48_open 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
vsample_boost_p_g48_open sample_boost_p_g48_open 0 0
xadc_boost_p_g48_open out_boost_p_g48_open sample_boost_p_g48_open vdd adc_boost_p_g48_open adc_load
lbreak_boost_p_g48_open pr_boost_p_g48_open prg_boost_p_g48_open 1e9
cbreak_boost_p_g48_open prg_boost_p_g48_open stim 1

* KLU takes a third of Sparse's time over the gmin steps, and Sparse has lost precision in this
* bench's AC solves.
.option klu

.control
ac dec 20 1 1g

* PGA AND BOOSTER LOOPS
* Margins use the wrapped phase at the first crossing, taken into (-180, 180], so an unstable loop reads negative.
let loop_reset_adc = -v(xreset_adc.vg)/v(xreset_adc.inn)
let mag_reset_adc = mag(loop_reset_adc)
let phase_reset_adc = ph(loop_reset_adc) * 180 / pi
meas ac ugf_reset_adc when mag_reset_adc=1 fall=1
meas ac phase_at_reset_adc find phase_reset_adc when mag_reset_adc=1 fall=1
let pm_reset_adc = 180 + phase_at_reset_adc
if pm_reset_adc > 180
  let pm_reset_adc = pm_reset_adc - 360
end

let loop_reset_open = -v(xreset_open.vg)/v(xreset_open.inn)
let mag_reset_open = mag(loop_reset_open)
let phase_reset_open = ph(loop_reset_open) * 180 / pi
meas ac ugf_reset_open when mag_reset_open=1 fall=1
meas ac phase_at_reset_open find phase_reset_open when mag_reset_open=1 fall=1
let pm_reset_open = 180 + phase_at_reset_open
if pm_reset_open > 180
  let pm_reset_open = pm_reset_open - 360
end

let loop_g12_adc = -v(xg12_adc.vg)/v(xg12_adc.inn)
let mag_g12_adc = mag(loop_g12_adc)
let phase_g12_adc = ph(loop_g12_adc) * 180 / pi
meas ac ugf_g12_adc when mag_g12_adc=1 fall=1
meas ac phase_at_g12_adc find phase_g12_adc when mag_g12_adc=1 fall=1
let pm_g12_adc = 180 + phase_at_g12_adc
if pm_g12_adc > 180
  let pm_g12_adc = pm_g12_adc - 360
end

let loop_g12_open = -v(xg12_open.vg)/v(xg12_open.inn)
let mag_g12_open = mag(loop_g12_open)
let phase_g12_open = ph(loop_g12_open) * 180 / pi
meas ac ugf_g12_open when mag_g12_open=1 fall=1
meas ac phase_at_g12_open find phase_g12_open when mag_g12_open=1 fall=1
let pm_g12_open = 180 + phase_at_g12_open
if pm_g12_open > 180
  let pm_g12_open = pm_g12_open - 360
end

let loop_g48_adc = -v(xg48_adc.vg)/v(xg48_adc.inn)
let mag_g48_adc = mag(loop_g48_adc)
let phase_g48_adc = ph(loop_g48_adc) * 180 / pi
meas ac ugf_g48_adc when mag_g48_adc=1 fall=1
meas ac phase_at_g48_adc find phase_g48_adc when mag_g48_adc=1 fall=1
let pm_g48_adc = 180 + phase_at_g48_adc
if pm_g48_adc > 180
  let pm_g48_adc = pm_g48_adc - 360
end

let loop_g48_open = -v(xg48_open.vg)/v(xg48_open.inn)
let mag_g48_open = mag(loop_g48_open)
let phase_g48_open = ph(loop_g48_open) * 180 / pi
meas ac ugf_g48_open when mag_g48_open=1 fall=1
meas ac phase_at_g48_open find phase_g48_open when mag_g48_open=1 fall=1
let pm_g48_open = 180 + phase_at_g48_open
if pm_g48_open > 180
  let pm_g48_open = pm_g48_open - 360
end

let loop_reset48_adc = -v(xreset48_adc.vg)/v(xreset48_adc.inn)
let mag_reset48_adc = mag(loop_reset48_adc)
let phase_reset48_adc = ph(loop_reset48_adc) * 180 / pi
meas ac ugf_reset48_adc when mag_reset48_adc=1 fall=1
meas ac phase_at_reset48_adc find phase_reset48_adc when mag_reset48_adc=1 fall=1
let pm_reset48_adc = 180 + phase_at_reset48_adc
if pm_reset48_adc > 180
  let pm_reset48_adc = pm_reset48_adc - 360
end

let loop_reset48_open = -v(xreset48_open.vg)/v(xreset48_open.inn)
let mag_reset48_open = mag(loop_reset48_open)
let phase_reset48_open = ph(loop_reset48_open) * 180 / pi
meas ac ugf_reset48_open when mag_reset48_open=1 fall=1
meas ac phase_at_reset48_open find phase_reset48_open when mag_reset48_open=1 fall=1
let pm_reset48_open = 180 + phase_at_reset48_open
if pm_reset48_open > 180
  let pm_reset48_open = pm_reset48_open - 360
end

let loop_boost_n = -v(fr_boost_n)/v(frg_boost_n)
let mag_boost_n = mag(loop_boost_n)
let phase_boost_n = ph(loop_boost_n) * 180 / pi
meas ac ugf_boost_n when mag_boost_n=1 fall=1
meas ac phase_at_boost_n find phase_boost_n when mag_boost_n=1 fall=1
let pm_boost_n = 180 + phase_at_boost_n
if pm_boost_n > 180
  let pm_boost_n = pm_boost_n - 360
end

let loop_boost_p = -v(pr_boost_p)/v(prg_boost_p)
let mag_boost_p = mag(loop_boost_p)
let phase_boost_p = ph(loop_boost_p) * 180 / pi
meas ac ugf_boost_p when mag_boost_p=1 fall=1
meas ac phase_at_boost_p find phase_boost_p when mag_boost_p=1 fall=1
let pm_boost_p = 180 + phase_at_boost_p
if pm_boost_p > 180
  let pm_boost_p = pm_boost_p - 360
end

let loop_boost_n_g48_adc = -v(fr_boost_n_g48_adc)/v(frg_boost_n_g48_adc)
let mag_boost_n_g48_adc = mag(loop_boost_n_g48_adc)
let phase_boost_n_g48_adc = ph(loop_boost_n_g48_adc) * 180 / pi
meas ac ugf_boost_n_g48_adc when mag_boost_n_g48_adc=1 fall=1
meas ac phase_at_boost_n_g48_adc find phase_boost_n_g48_adc when mag_boost_n_g48_adc=1 fall=1
let pm_boost_n_g48_adc = 180 + phase_at_boost_n_g48_adc
if pm_boost_n_g48_adc > 180
  let pm_boost_n_g48_adc = pm_boost_n_g48_adc - 360
end

let loop_boost_n_g48_open = -v(fr_boost_n_g48_open)/v(frg_boost_n_g48_open)
let mag_boost_n_g48_open = mag(loop_boost_n_g48_open)
let phase_boost_n_g48_open = ph(loop_boost_n_g48_open) * 180 / pi
meas ac ugf_boost_n_g48_open when mag_boost_n_g48_open=1 fall=1
meas ac phase_at_boost_n_g48_open find phase_boost_n_g48_open when mag_boost_n_g48_open=1 fall=1
let pm_boost_n_g48_open = 180 + phase_at_boost_n_g48_open
if pm_boost_n_g48_open > 180
  let pm_boost_n_g48_open = pm_boost_n_g48_open - 360
end

let loop_boost_p_g48_adc = -v(pr_boost_p_g48_adc)/v(prg_boost_p_g48_adc)
let mag_boost_p_g48_adc = mag(loop_boost_p_g48_adc)
let phase_boost_p_g48_adc = ph(loop_boost_p_g48_adc) * 180 / pi
meas ac ugf_boost_p_g48_adc when mag_boost_p_g48_adc=1 fall=1
meas ac phase_at_boost_p_g48_adc find phase_boost_p_g48_adc when mag_boost_p_g48_adc=1 fall=1
let pm_boost_p_g48_adc = 180 + phase_at_boost_p_g48_adc
if pm_boost_p_g48_adc > 180
  let pm_boost_p_g48_adc = pm_boost_p_g48_adc - 360
end

let loop_boost_p_g48_open = -v(pr_boost_p_g48_open)/v(prg_boost_p_g48_open)
let mag_boost_p_g48_open = mag(loop_boost_p_g48_open)
let phase_boost_p_g48_open = ph(loop_boost_p_g48_open) * 180 / pi
meas ac ugf_boost_p_g48_open when mag_boost_p_g48_open=1 fall=1
meas ac phase_at_boost_p_g48_open find phase_boost_p_g48_open when mag_boost_p_g48_open=1 fall=1
let pm_boost_p_g48_open = 180 + phase_at_boost_p_g48_open
if pm_boost_p_g48_open > 180
  let pm_boost_p_g48_open = pm_boost_p_g48_open - 360
end

* BIAS LOOP
* Voltage and current injection at VBP, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
let tv = -v(drive_bias_v)/v(vbp_bias_v)
let ia = i(vprobe_i)
let ti = ia/(1 - ia)
let loop_bias = (tv*ti - 1)/(tv + ti + 2)
let mag_bias = mag(loop_bias)
let phase_bias = ph(loop_bias) * 180 / pi
meas ac ugf_bias when mag_bias=1 fall=1
meas ac phase_at_bias find phase_bias when mag_bias=1 fall=1

* FIGURES
let pm_reset_adc_deg = pm_reset_adc
let pm_reset_open_deg = pm_reset_open
let pm_reset48_adc_deg = pm_reset48_adc
let pm_reset48_open_deg = pm_reset48_open
let pm_g12_adc_deg = pm_g12_adc
let pm_g12_open_deg = pm_g12_open
let pm_g48_adc_deg = pm_g48_adc
let pm_g48_open_deg = pm_g48_open
let pm_boost_n_deg = pm_boost_n
let pm_boost_p_deg = pm_boost_p
let pm_boost_n_g48_adc_deg = pm_boost_n_g48_adc
let pm_boost_n_g48_open_deg = pm_boost_n_g48_open
let pm_boost_p_g48_adc_deg = pm_boost_p_g48_adc
let pm_boost_p_g48_open_deg = pm_boost_p_g48_open
let bias_pm_deg = 180 + phase_at_bias
if bias_pm_deg > 180
  let bias_pm_deg = bias_pm_deg - 360
end
let bias_ugf_khz = ugf_bias / 1e3
let pga_pm_deg = min(pm_reset_adc_deg, min(pm_reset_open_deg, min(pm_reset48_adc_deg, min(pm_reset48_open_deg, min(pm_g12_adc_deg, min(pm_g12_open_deg, min(pm_g48_adc_deg, min(pm_g48_open_deg, min(pm_boost_n_deg, min(pm_boost_p_deg, min(pm_boost_n_g48_adc_deg, min(pm_boost_n_g48_open_deg, min(pm_boost_p_g48_adc_deg, pm_boost_p_g48_open_deg)))))))))))))
let ugf_g12_open_mhz = ugf_g12_open / 1e6
let ugf_g48_adc_mhz = ugf_g48_adc / 1e6
print pm_reset_adc_deg pm_reset_open_deg pm_reset48_adc_deg pm_reset48_open_deg pm_g12_adc_deg pm_g12_open_deg pm_g48_adc_deg pm_g48_open_deg
print pm_boost_n_deg pm_boost_p_deg pm_boost_n_g48_adc_deg pm_boost_n_g48_open_deg pm_boost_p_g48_adc_deg pm_boost_p_g48_open_deg
print ugf_g12_open_mhz ugf_g48_adc_mhz bias_ugf_khz bias_pm_deg pga_pm_deg
.endc
.end
