cistemp site mux, switch resistance and off leakage

* Site 0 selected. Its emitter is held at 0.85 V, the highest level it reaches (8 uA at -40 C).
xdut vdd 0 sel0 sel1 sel2 sel3 force sense e0 e1 e2 e3 cistemp_mux
vdd vdd 0 {vdd}
vsel0 sel0_src 0 {vdd}
vsel1 sel1_src 0 0
vsel2 sel2_src 0 0
vsel3 sel3_src 0 0
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
ve0 e0 0 0.85
iforce 0 force 8u
isense 0 sense 0

* Unselected sites float on their own pnps, so any leakage through an off gate shows in their meters.
vm1 e1 e1_site 0
vm2 e2 e2_site 0
vm3 e3 e3_site 0
xsite1 e1_site 0 cistemp_site
xsite2 e2_site 0 cistemp_site
xsite3 e3_site 0 cistemp_site

.control
op
let drop_force_v = v(force) - 0.85
let vsense0 = v(sense)
let leak_na = (abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3))) * 1e9
alter isense dc = 1u
op
let ron_sense_kohm = (v(sense) - op1.vsense0) / 1u / 1k
let drop_force_v = op1.drop_force_v
let leak_na = op1.leak_na
print drop_force_v ron_sense_kohm leak_na
.endc
.end
