* PGA capacitor array alone, each side of the virtual ground held by a source, for the model's ratios.
* The current into the held virtual ground at 100 kHz, with one other node driven, gives that node's
* coupling capacitance. Driving the virtual ground itself gives its whole capacitance. The VG and OUT
* loads' bottom plates are held at VSS, as the gain switch holds them at gain 12.

xcap sense vg out g12 offd 0 0 cistemp_pgacap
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
.endc
