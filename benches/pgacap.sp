cistemp PGA capacitor array, charge ratios with the drive nodes stepped and the virtual ground held

.include ../build/netlist/cistemp_pgasw.spice

* An ideal charge amplifier holds each copy's virtual ground at VREF in place of the OTA, and its
* output moves by the charge that a step delivers over its feedback capacitor. The PGA's own switch
* block drives G12, OFFD and the loads' plates as in the channel. Its reset switch goes to VREF, not
* to the held virtual ground, so that the switch's leakage stays out of the charges. The ratios are
* read from settled levels, so the source resistance and the integration method do not enter.
.param vref_level=0.35 sense_level=0.7 out_level=0.6 dv=0.1 t_edge=5n cf=1p t_off=6u

* GAIN 12
* Reset open, G12 joined to OUT, both loads on VSS, COFF held at VSS
xcap_a sense_a vg_a out_a g12_a offd_a vgl_a outl_a 0 cistemp_pgacap
xsw_a vdd 0 vref rst off12 gain12 vref out_a g12_a offd_a vgl_a outl_a cistemp_pgasw
rsense_a sense_s sense_a 1k
rout_a out_s out_a 1k
eamp_a q_a 0 vref vg_a 1e6
cf_a vg_a q_a {cf}
rf_a vg_a q_a 1e15

* GAIN 48
* Reset open, G12 on VREF, both loads floating, COFF switched from VSS to VREF at t_off
xcap_b sense_b vg_b out_b g12_b offd_b vgl_b outl_b 0 cistemp_pgacap
xsw_b vdd 0 vref rst off gain48 vref out_b g12_b offd_b vgl_b outl_b cistemp_pgasw
rsense_b sense_s sense_b 1k
rout_b out_s out_b 1k
eamp_b q_b 0 vref vg_b 1e6
cf_b vg_b q_b {cf}
rf_b vg_b q_b 1e15

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
vref_source vref_s 0 {vref_level}
rvref vref_s vref 1k
vrst rst_s 0 0
rrst rst_s rst 1k
voff12 off12_s 0 0
roff12 off12_s off12 1k
vgain12 gain12_s 0 0
rgain12 gain12_s gain12 1k
vgain48 gain48_s 0 {vdd}
rgain48 gain48_s gain48 1k
voff off_s 0 pwl(0 0 {t_off} 0 {t_off + t_edge} {vdd})
roff off_s off 1k

* STEPS
* SENSE at 2 us and OUT at 4 us, each by dv; COFF's drive settles through RO by 16 us
vsense sense_s 0 pwl(0 {sense_level} 2u {sense_level} {2u + t_edge} {sense_level + dv})
vout out_s 0 pwl(0 {out_level} 4u {out_level} {4u + t_edge} {out_level + dv})

.control
save q_a q_b sense_a out_a sense_b out_b offd_b
tran 2n 16u
meas tran a1 find v(q_a) at=1.9u
meas tran a2 find v(q_a) at=3.9u
meas tran a3 find v(q_a) at=5.9u
meas tran b1 find v(q_b) at=1.9u
meas tran b2 find v(q_b) at=3.9u
meas tran b3 find v(q_b) at=5.9u
meas tran b4 find v(q_b) at=15.9u
meas tran sense1 find v(sense_a) at=1.9u
meas tran sense2 find v(sense_a) at=3.9u
meas tran out1 find v(out_a) at=3.9u
meas tran out2 find v(out_a) at=5.9u
meas tran off1 find v(offd_b) at=5.9u
meas tran off2 find v(offd_b) at=15.9u

* charge of each step over its size, against C2's in the same gain
let c_sense_12 = (a1 - a2) / (sense2 - sense1)
let c_out_12 = (a2 - a3) / (out2 - out1)
let c_sense_48 = (b1 - b2) / (sense2 - sense1)
let c_out_48 = (b2 - b3) / (out2 - out1)
let c_offset_48 = (b3 - b4) / (off2 - off1)
let gain12_error_pct = 100 * (c_sense_12 / c_out_12 / 12 - 1)
let gain48_error_pct = 100 * (c_sense_48 / c_out_48 / 48 - 1)
let offset_error_pct = 100 * (c_offset_48 / c_out_48 / 7 - 1)
let ratio_error_pct = gain12_error_pct
if abs(gain48_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = gain48_error_pct
end
if abs(offset_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = offset_error_pct
end
let offset_step_v = off2 - off1
print offset_step_v
print gain12_error_pct gain48_error_pct offset_error_pct
print ratio_error_pct
.endc

.end
