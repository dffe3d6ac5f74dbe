* Measures a run of the whole channel: Vout(A) and Vout(B) of each conversion, held on the ADC capacitor
* 200 ns after SAMPLE falls, written as a conversion record (record.txt) for tcl/bin.
* echo writes six significant digits, so the record resolves 10 uV, under 0.005 C at gain 12.
.control
save v(out) v(adc) v(sample) v(temperature) v(mode_s) v(vdd) i(vdd)
tran 250n 206u
let vsupply = abs(i(vdd))
let celsius = v(temperature)[0]
let last = length(v(vdd)) - 1
let record_mode = floor(v(mode_s)[last] / v(vdd)[last] + 0.5)
let half = v(vdd)[last] / 2
echo "# mode temperature_c pointer vout_a_v vout_b_v" > record.txt
let conversion = 0
while conversion < 10
  let edge_a = 2 * conversion + 1
  let edge_b = 2 * conversion + 2
  unlet fall_a fall_b vout_a vout_b
  meas tran fall_a when v(sample)=$&half fall=$&edge_a
  meas tran fall_b when v(sample)=$&half fall=$&edge_b
  let hold_a = fall_a + 200n
  let hold_b = fall_b + 200n
  meas tran vout_a find v(adc) at=$&hold_a
  meas tran vout_b find v(adc) at=$&hold_b
  let step_mv = (vout_b - vout_a) * 1e3
  echo conversion $&conversion step $&step_mv mV
  if conversion = 4
    let current_from = fall_b
  end
  if conversion = 5
    let current_to = fall_b
  end
  if conversion >= 2
    let pointer = conversion % 8
    echo $&record_mode $&celsius $&pointer $&vout_a $&vout_b >> record.txt
  end
  let conversion = conversion + 1
end
meas tran idd_avg avg i(vdd) from=$&current_from to=$&current_to
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
