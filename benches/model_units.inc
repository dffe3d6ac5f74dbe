* Analog core with static controls and site 0 through a meter, for the unit currents of the model.
* Every DEM pattern is one operating point: all units on (phase A), then each unit alone (phase B).
* The reset is closed, so the PGA sits at its reset level and loads the sense line as in phase A.
* The including deck sets every_unit. With 0, on a run without mismatch, unit 0 stands for every unit:
* the units are the same devices, and the drawn array's extraction adds only capacitance, which a DC
* operating point does not see.
.include adc_load.inc

.param vref_level=0.35

xdut vdd 0 vref en0 en1 en2 en3 en4 en5 en6 en7 sel0 sel1 sel2 sel3 rst off gain out vg vg vbp vbp e0 e1 e2 e3 cistemp_core
vmeter e0 e0_site 0
xsite0 e0_site 0 cistemp_site
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 {vref_level}
rvref vref_s vref 1k

* CONTROLS
ven0 en0_s 0 {vdd}
ven1 en1_s 0 {vdd}
ven2 en2_s 0 {vdd}
ven3 en3_s 0 {vdd}
ven4 en4_s 0 {vdd}
ven5 en5_s 0 {vdd}
ven6 en6_s 0 {vdd}
ven7 en7_s 0 {vdd}
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
ren3 en3_s en3 1k
ren4 en4_s en4 1k
ren5 en5_s en5 1k
ren6 en6_s en6 1k
ren7 en7_s en7 1k
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
voff off_s 0 0
roff off_s off 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* ADC LOAD, SAMPLING
vsample sample 0 {vdd}
xadc out sample vdd adc adc_load

* KLU takes about three quarters of Sparse's time over the nine operating points' gmin steps.
.option klu
.csparam every_unit={every_unit}

.control
op
let supply = v(vdd)
set supply = "$&supply"
let current_all = i(vmeter)
let level_all = v(e0)
print current_all level_all
alter ven1 dc = 0
alter ven2 dc = 0
alter ven3 dc = 0
alter ven4 dc = 0
alter ven5 dc = 0
alter ven6 dc = 0
alter ven7 dc = 0
op
let current_0 = i(vmeter)
let level_0 = v(e0)
print current_0 level_0
if every_unit
alter ven0 dc = 0
alter ven1 dc = $supply
op
let current_1 = i(vmeter)
let level_1 = v(e0)
print current_1 level_1
alter ven1 dc = 0
alter ven2 dc = $supply
op
let current_2 = i(vmeter)
let level_2 = v(e0)
print current_2 level_2
alter ven2 dc = 0
alter ven3 dc = $supply
op
let current_3 = i(vmeter)
let level_3 = v(e0)
print current_3 level_3
alter ven3 dc = 0
alter ven4 dc = $supply
op
let current_4 = i(vmeter)
let level_4 = v(e0)
print current_4 level_4
alter ven4 dc = 0
alter ven5 dc = $supply
op
let current_5 = i(vmeter)
let level_5 = v(e0)
print current_5 level_5
alter ven5 dc = 0
alter ven6 dc = $supply
op
let current_6 = i(vmeter)
let level_6 = v(e0)
print current_6 level_6
alter ven6 dc = 0
alter ven7 dc = $supply
op
let current_7 = i(vmeter)
let level_7 = v(e0)
print current_7 level_7
end
.endc
