cistemp whole channel, supply current over the first conversion after the lead-in

.param mode=0 site0=0 site1=0 hold=0
.include ../spice/cistemp.spice
.include channel.inc

.control
save v(sample) v(vdd) i(vdd)
tran 250n 66u

* CURRENT
* From the ADC's phase-B hold of the second conversion to that of the third, as in the record's window.
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran current_from when v(sample)=$&half fall=4
meas tran current_to when v(sample)=$&half fall=6
meas tran idd_avg avg i(vdd) from=$&current_from to=$&current_to
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
