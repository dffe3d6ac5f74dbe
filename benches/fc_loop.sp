cistemp_fc loop gain in the PGA's reset, gain-12 and gain-48 configurations

* SUPPLY, REFERENCE AND STIMULUS
* Each copy gets its 2 uA from a plain source, the bench's own stimulus.
vdd vdd 0 {vdd}
vref ref_source 0 0.35
xrref ref_source inp 0 sky130_fd_pr__res_high_po W=0.69 L=2.2 mult=1
vemitter emitter_source 0 0.65
vstim stim 0 0 ac 1

* The PGA capacitors are 500 fF units (C1 48, C2 4 or 1, COFF 7, ADC 4, and the OUT load 2
* in reset and at gain 12, none at gain 48). The sense path is 33 kOhm (switch and r_e), the
* COFF drive 190 kOhm, the reset switch 40 kOhm, the ADC gate a kit transmission gate that is
* on in the _adc copies and off in the _open copies.
*
* Bench-only loop break: 1 GH from the virtual ground VG to INN and 1 F from the stimulus
* to INN, so the loop gain is -v(vg)/v(inn). With no DC path through the capacitors, a unity
* buffer on OUT returns the DC to VG through 1 TOhm and sets the output level.

* RESET, ADC CONNECTED
ibias_reset_adc vdd ib_reset_adc 2u
xdut_reset_adc vdd 0 inp inn_reset_adc out_reset_adc ib_reset_adc cistemp_fc
xc1_reset_adc emitter_reset_adc vg_reset_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_reset_adc emitter_source emitter_reset_adc 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_reset_adc vg_reset_adc offset_reset_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_reset_adc offset_reset_adc 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_reset_adc vg_reset_adc out_reset_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xrreset_reset_adc out_reset_adc vg_reset_adc 0 sky130_fd_pr__res_high_po W=0.69 L=85 mult=1
xmadcn_reset_adc out_reset_adc vdd adc_reset_adc 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_reset_adc out_reset_adc 0 adc_reset_adc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_reset_adc adc_reset_adc 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_reset_adc out_reset_adc 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_reset_adc out_reset_adc 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_reset_adc vg_reset_adc inn_reset_adc 1e9
cbreak_reset_adc inn_reset_adc stim 1

* RESET, ADC OPEN
ibias_reset_open vdd ib_reset_open 2u
xdut_reset_open vdd 0 inp inn_reset_open out_reset_open ib_reset_open cistemp_fc
xc1_reset_open emitter_reset_open vg_reset_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_reset_open emitter_source emitter_reset_open 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_reset_open vg_reset_open offset_reset_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_reset_open offset_reset_open 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_reset_open vg_reset_open out_reset_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xrreset_reset_open out_reset_open vg_reset_open 0 sky130_fd_pr__res_high_po W=0.69 L=85 mult=1
xmadcn_reset_open out_reset_open 0 adc_reset_open 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_reset_open out_reset_open vdd adc_reset_open vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_reset_open adc_reset_open 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_reset_open out_reset_open 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_reset_open out_reset_open 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_reset_open vg_reset_open inn_reset_open 1e9
cbreak_reset_open inn_reset_open stim 1

* GAIN 12, ADC CONNECTED
ibias_g12_adc vdd ib_g12_adc 2u
xdut_g12_adc vdd 0 inp inn_g12_adc out_g12_adc ib_g12_adc cistemp_fc
xc1_g12_adc emitter_g12_adc vg_g12_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_g12_adc emitter_source emitter_g12_adc 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_g12_adc vg_g12_adc offset_g12_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_g12_adc offset_g12_adc 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_g12_adc vg_g12_adc out_g12_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
eservo_g12_adc sensed_g12_adc 0 out_g12_adc 0 1
vshift_g12_adc sensed_g12_adc shifted_g12_adc 0.85
rservo_g12_adc shifted_g12_adc vg_g12_adc 1e12
xmadcn_g12_adc out_g12_adc vdd adc_g12_adc 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_g12_adc out_g12_adc 0 adc_g12_adc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_g12_adc adc_g12_adc 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_g12_adc out_g12_adc 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_g12_adc out_g12_adc 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_g12_adc vg_g12_adc inn_g12_adc 1e9
cbreak_g12_adc inn_g12_adc stim 1

* GAIN 12, ADC OPEN
ibias_g12_open vdd ib_g12_open 2u
xdut_g12_open vdd 0 inp inn_g12_open out_g12_open ib_g12_open cistemp_fc
xc1_g12_open emitter_g12_open vg_g12_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_g12_open emitter_source emitter_g12_open 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_g12_open vg_g12_open offset_g12_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_g12_open offset_g12_open 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_g12_open vg_g12_open out_g12_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
eservo_g12_open sensed_g12_open 0 out_g12_open 0 1
vshift_g12_open sensed_g12_open shifted_g12_open 0.85
rservo_g12_open shifted_g12_open vg_g12_open 1e12
xmadcn_g12_open out_g12_open 0 adc_g12_open 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_g12_open out_g12_open vdd adc_g12_open vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_g12_open adc_g12_open 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_g12_open out_g12_open 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_g12_open out_g12_open 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_g12_open vg_g12_open inn_g12_open 1e9
cbreak_g12_open inn_g12_open stim 1

* GAIN 48, ADC CONNECTED
ibias_g48_adc vdd ib_g48_adc 2u
xdut_g48_adc vdd 0 inp inn_g48_adc out_g48_adc ib_g48_adc cistemp_fc
xc1_g48_adc emitter_g48_adc vg_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_g48_adc emitter_source emitter_g48_adc 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_g48_adc vg_g48_adc offset_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_g48_adc offset_g48_adc 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_g48_adc vg_g48_adc out_g48_adc sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_g48_adc vg_g48_adc inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_g48_adc sensed_g48_adc 0 out_g48_adc 0 1
vshift_g48_adc sensed_g48_adc shifted_g48_adc 0.20
rservo_g48_adc shifted_g48_adc vg_g48_adc 1e12
xmadcn_g48_adc out_g48_adc vdd adc_g48_adc 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_g48_adc out_g48_adc 0 adc_g48_adc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_g48_adc adc_g48_adc 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_g48_adc out_g48_adc 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
lbreak_g48_adc vg_g48_adc inn_g48_adc 1e9
cbreak_g48_adc inn_g48_adc stim 1

* GAIN 48, ADC OPEN
ibias_g48_open vdd ib_g48_open 2u
xdut_g48_open vdd 0 inp inn_g48_open out_g48_open ib_g48_open cistemp_fc
xc1_g48_open emitter_g48_open vg_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_g48_open emitter_source emitter_g48_open 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_g48_open vg_g48_open offset_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_g48_open offset_g48_open 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_g48_open vg_g48_open out_g48_open sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1
xcref_g48_open vg_g48_open inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=3
eservo_g48_open sensed_g48_open 0 out_g48_open 0 1
vshift_g48_open sensed_g48_open shifted_g48_open 0.20
rservo_g48_open shifted_g48_open vg_g48_open 1e12
xmadcn_g48_open out_g48_open 0 adc_g48_open 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_g48_open out_g48_open vdd adc_g48_open vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_g48_open adc_g48_open 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_g48_open out_g48_open 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
lbreak_g48_open vg_g48_open inn_g48_open 1e9
cbreak_g48_open inn_g48_open stim 1

* BOOSTER LOOPS
* The probe view brings each booster's input gate out as FRG or PRG, beside its driver FR or PR. Each loop is opened there
* in a gain-12 copy with the ADC open, while the main loop stays closed.
.include build/netlist/cistemp_fc_probe.spice
ibias_boost_n vdd ib_boost_n 2u
xdut_boost_n vdd 0 inp vg_boost_n out_boost_n ib_boost_n frg_boost_n pr_boost_n fr_boost_n pr_boost_n cistemp_fc_probe
xc1_boost_n emitter_boost_n vg_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_n emitter_source emitter_boost_n 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_n vg_boost_n offset_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_n offset_boost_n 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_n vg_boost_n out_boost_n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
eservo_boost_n sensed_boost_n 0 out_boost_n 0 1
vshift_boost_n sensed_boost_n shifted_boost_n 0.85
rservo_boost_n shifted_boost_n vg_boost_n 1e12
xmadcn_boost_n out_boost_n 0 adc_boost_n 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_boost_n out_boost_n vdd adc_boost_n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_boost_n adc_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_boost_n out_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_boost_n out_boost_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_boost_n fr_boost_n frg_boost_n 1e9
cbreak_boost_n frg_boost_n stim 1
ibias_boost_p vdd ib_boost_p 2u
xdut_boost_p vdd 0 inp vg_boost_p out_boost_p ib_boost_p fr_boost_p prg_boost_p fr_boost_p pr_boost_p cistemp_fc_probe
xc1_boost_p emitter_boost_p vg_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=48
xrsense_boost_p emitter_source emitter_boost_p 0 sky130_fd_pr__res_high_po W=0.69 L=70 mult=1
xcoff_boost_p vg_boost_p offset_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=7
xroff_boost_p offset_boost_p 0 0 sky130_fd_pr__res_high_po W=0.69 L=403 mult=1
xc2_boost_p vg_boost_p out_boost_p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
eservo_boost_p sensed_boost_p 0 out_boost_p 0 1
vshift_boost_p sensed_boost_p shifted_boost_p 0.85
rservo_boost_p shifted_boost_p vg_boost_p 1e12
xmadcn_boost_p out_boost_p 0 adc_boost_p 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadcp_boost_p out_boost_p vdd adc_boost_p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcadc_boost_p adc_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xcwire_boost_p out_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 m=1
xcout_boost_p out_boost_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=2
lbreak_boost_p pr_boost_p prg_boost_p 1e9
cbreak_boost_p prg_boost_p stim 1

.control
op
ac dec 20 10 1g

let loop_reset_adc = -v(vg_reset_adc)/v(inn_reset_adc)
let mag_reset_adc = mag(loop_reset_adc)
let phase_reset_adc = cph(loop_reset_adc) * 180 / pi
meas ac ugf_reset_adc when mag_reset_adc=1 fall=1
meas ac phase_at_reset_adc find phase_reset_adc when mag_reset_adc=1 fall=1
let pm_reset_adc = 180 + phase_at_reset_adc

let loop_reset_open = -v(vg_reset_open)/v(inn_reset_open)
let mag_reset_open = mag(loop_reset_open)
let phase_reset_open = cph(loop_reset_open) * 180 / pi
meas ac ugf_reset_open when mag_reset_open=1 fall=1
meas ac phase_at_reset_open find phase_reset_open when mag_reset_open=1 fall=1
let pm_reset_open = 180 + phase_at_reset_open

let loop_g12_adc = -v(vg_g12_adc)/v(inn_g12_adc)
let mag_g12_adc = mag(loop_g12_adc)
let phase_g12_adc = cph(loop_g12_adc) * 180 / pi
meas ac ugf_g12_adc when mag_g12_adc=1 fall=1
meas ac phase_at_g12_adc find phase_g12_adc when mag_g12_adc=1 fall=1
let pm_g12_adc = 180 + phase_at_g12_adc

let loop_g12_open = -v(vg_g12_open)/v(inn_g12_open)
let mag_g12_open = mag(loop_g12_open)
let phase_g12_open = cph(loop_g12_open) * 180 / pi
meas ac ugf_g12_open when mag_g12_open=1 fall=1
meas ac phase_at_g12_open find phase_g12_open when mag_g12_open=1 fall=1
let pm_g12_open = 180 + phase_at_g12_open

let loop_g48_adc = -v(vg_g48_adc)/v(inn_g48_adc)
let mag_g48_adc = mag(loop_g48_adc)
let phase_g48_adc = cph(loop_g48_adc) * 180 / pi
meas ac ugf_g48_adc when mag_g48_adc=1 fall=1
meas ac phase_at_g48_adc find phase_g48_adc when mag_g48_adc=1 fall=1
let pm_g48_adc = 180 + phase_at_g48_adc

let loop_g48_open = -v(vg_g48_open)/v(inn_g48_open)
let mag_g48_open = mag(loop_g48_open)
let phase_g48_open = cph(loop_g48_open) * 180 / pi
meas ac ugf_g48_open when mag_g48_open=1 fall=1
meas ac phase_at_g48_open find phase_g48_open when mag_g48_open=1 fall=1
let pm_g48_open = 180 + phase_at_g48_open

let loop_boost_n = -v(fr_boost_n)/v(frg_boost_n)
let mag_boost_n = mag(loop_boost_n)
let phase_boost_n = cph(loop_boost_n) * 180 / pi
meas ac ugf_boost_n when mag_boost_n=1 fall=1
meas ac phase_at_boost_n find phase_boost_n when mag_boost_n=1 fall=1
let pm_boost_n = 180 + phase_at_boost_n

let loop_boost_p = -v(pr_boost_p)/v(prg_boost_p)
let mag_boost_p = mag(loop_boost_p)
let phase_boost_p = cph(loop_boost_p) * 180 / pi
meas ac ugf_boost_p when mag_boost_p=1 fall=1
meas ac phase_at_boost_p find phase_boost_p when mag_boost_p=1 fall=1
let pm_boost_p = 180 + phase_at_boost_p

let pm_reset_deg = min(pm_reset_adc, pm_reset_open)
let pm_g12_deg = min(pm_g12_adc, pm_g12_open)
let pm_g48_deg = min(pm_g48_adc, pm_g48_open)
let pm_boost_n_deg = pm_boost_n
let pm_boost_p_deg = pm_boost_p
let pm_deg = min(pm_reset_deg, min(pm_g12_deg, min(pm_g48_deg, min(pm_boost_n_deg, pm_boost_p_deg))))
let ugf_g12_mhz = ugf_g12_adc / 1e6
let ugf_g12_open_mhz = ugf_g12_open / 1e6
let ugf_reset_mhz = min(ugf_reset_adc, ugf_reset_open) / 1e6
let ugf_g48_mhz = ugf_g48_adc / 1e6
let ugf_boost_n_mhz = ugf_boost_n / 1e6
let ugf_boost_p_mhz = ugf_boost_p / 1e6
print pm_reset_deg pm_g12_deg pm_g48_deg pm_boost_n_deg pm_boost_p_deg pm_deg
print ugf_g12_mhz ugf_g12_open_mhz ugf_reset_mhz ugf_g48_mhz ugf_boost_n_mhz ugf_boost_p_mhz
.endc
.end
