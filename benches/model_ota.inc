* PGA OTA's open-loop DC gain with OUT at its phase-B level, for the model's finite-gain term.
* Bench-only loop break as in fc_gain.sp: 1 GOhm and 1 F hold INN at DC and ground it for AC.
* The including deck sets level, OUT's height above the reference.

vdd vdd 0 {vdd}
vref ref_source 0 0.35 ac 1
xrref ref_source inp 0 sky130_fd_pr__res_high_po W=0.69 L=2.2 mult=1
ibias vdd ib 2u
eservo sensed 0 out 0 1
vshift sensed shifted {level}
rservo shifted inn 1e9
cservo inn 0 1
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=5
xdut vdd 0 inp inn out ib cistemp_fc

.control
op
ac lin 1 0.1 0.1
let ota_gain = mag(v(out)) / mag(v(inp))
let out_level = op1.v(out)
print ota_gain out_level
.endc
