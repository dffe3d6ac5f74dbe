* PGA capacitor array alone, each side of the virtual ground held by a source, for the model's ratios.
* The current into the held virtual ground at 100 kHz, with one other node driven, gives that node's
* coupling capacitance. Driving the virtual ground itself gives its whole capacitance, first with the VG
* load's bottom plate on VSS as at gain 12, then with it left floating as at gain 48. A bench resistor
* stands for the gain switch, 1 Ohm closed and 1 TOhm open.

xcap sense vg out g12 offd vgl 0 0 cistemp_pgacap
rvgl vgl 0 1
vvg vg 0 dc 0.35 ac 0
vsense sense 0 dc 0.7 ac 0
vout out 0 dc 0.9 ac 0
vg12 g12 0 dc 0.9 ac 0
voffd offd 0 dc 0 ac 0

.control
alter vsense ac = 1
ac lin 1 1e5 1e5
let c1 = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c1
alter vsense ac = 0
alter vout ac = 1
ac lin 1 1e5 1e5
let c2_fixed = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c2_fixed
alter vout ac = 0
alter vg12 ac = 1
ac lin 1 1e5 1e5
let c2_switched = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c2_switched
alter vg12 ac = 0
alter voffd ac = 1
ac lin 1 1e5 1e5
let c_offset = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c_offset
alter voffd ac = 0
alter vvg ac = 1
ac lin 1 1e5 1e5
let c_vg = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c_vg
alter rvgl 1e12
ac lin 1 1e5 1e5
let c_vg_zoom = abs(imag(i(vvg))) / (2 * pi * 1e5)
print c_vg_zoom
.endc
