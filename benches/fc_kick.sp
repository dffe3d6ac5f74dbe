cistemp_fc recovery from a phase-start kick on the virtual ground, gain 12

* The channel's PGA in gain 12 reads a held emitter through r_e, with its bias block and ADC load.
* One 500 fF unit from a kick source onto VG stands for the charge that reaches the virtual ground
* at a phase start. A 0.8 V step puts 0.4 pC on VG, which first pulls VG 67 to 75 mV off VREF (the
* fast edge sees C1 in series with the small sense-node capacitance) and moves OUT by 0.2 V once
* settled. The kick goes down at 10 us and back up at 25 us, so both fold branches are tested.

.include ../spice/cistemp_core.spice
.include adc_load.inc

.param t_edge=5n r_emitter=34k v_emitter=0.45 v_kick=0.8

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 0.35
rvref vref_s vref 1k

* CONTROLS
* Reset closed until 5 us, units parked, gain 12, offset drive held, ADC gate on.
vrst rst_s 0 pwl(0 {vdd} 5u {vdd} {5u + t_edge} 0)
rrst rst_s rst 1k
von on_s 0 {vdd}
ron on_s on 1k

* EMITTER THROUGH R_E
* The held emitter of a site at 125 C, with r_e at 1 uA.
vemitter emitter 0 {v_emitter}
remitter emitter e0 {r_emitter}

* CHANNEL
xcore vdd 0 vref 0 0 0 0 0 0 0 0 on 0 0 0 rst 0 0 out vg vg vbp vbp e0 e1 e2 e3 cistemp_core
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site
xadc out on vdd adc adc_load

* KICK
vkick kick_s 0 pwl(0 {v_kick} 10u {v_kick} {10u + t_edge} 0 25u 0 {25u + t_edge} {v_kick})
rkick kick_s kick 1k
xckick kick vg sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=1

.control
save v(out) v(vg) v(vref)

tran 5n 40u

* SETTLED LEVELS BEFORE EACH KICK
meas tran out_before_down find v(out) at=9.9u
meas tran out_settled_down find v(out) at=24.9u
meas tran out_settled_up find v(out) at=39.9u
meas tran out_late_down find v(out) at=21.9u
meas tran out_late_up find v(out) at=36.9u
meas tran vref_level find v(vref) at=9.9u

* KICK SIZE
meas tran vg_low min v(vg) from=10u to=11u
meas tran vg_high max v(vg) from=25u to=26u
let kick_down_mv = (vref_level - vg_low) * 1e3
let kick_up_mv = (vg_high - vref_level) * 1e3

* RECOVERY
* Time from each kick until OUT stays within 0.11 mV (0.05 C at gain 12) of its settled level.
* Virtual-ground leakage ramps OUT at 125 C, so the settled level is a line through the last 3 us
* of each half rather than its final value.
let ramp_down = (out_settled_down - out_late_down) / 3u
let ramp_up = (out_settled_up - out_late_up) / 3u
let error_down = abs(v(out) - out_settled_down - ramp_down * (time - 24.9u))
let error_up = abs(v(out) - out_settled_up - ramp_up * (time - 39.9u))
meas tran settle_down when error_down=0.11m cross=last from=10u to=24.8u
meas tran settle_up when error_up=0.11m cross=last from=25u to=39.8u
meas tran residue_down find error_down at=15u
meas tran residue_up find error_up at=30u
let recovery_down_us = (settle_down - 10u) * 1e6
let recovery_up_us = (settle_up - 25u) * 1e6
let residue_down_mv = residue_down * 1e3
let residue_up_mv = residue_up * 1e3
let out_step_mv = (out_settled_down - out_before_down) * 1e3
let recovery_us = max(recovery_down_us, recovery_up_us)
let ramp_uv_per_us = max(abs(ramp_down), abs(ramp_up))
print ramp_uv_per_us kick_down_mv kick_up_mv out_step_mv recovery_down_us recovery_up_us residue_down_mv residue_up_mv recovery_us
.endc
.end
