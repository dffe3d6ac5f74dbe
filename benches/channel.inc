* Whole channel with its bench: supply ramp from zero, reference and controls through 1 kOhm, ADC load on OUT.
.include adc_load.inc
* The including deck sets mode, site0, site1 and hold (0 or 1).

.param vref_level=0.35
.param t_ramp=4u t_reset=4.75u t_edge=5n

xdut vdd 0 vref clk rst_n mode site0 site1 hold out sample cistemp

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_source vref_s 0 pwl(0 0 {t_ramp} {vref_level})
rvref vref_s vref 1k

* CLOCK AND CONTROLS
* The clock is the 5 ns trapezoid of a pulse source, written as a behavioural source because only the
* sequencer's input bridge reads it and a pulse's four corners each cut the solver's step to a tenth.
* vclock_mark puts one breakpoint 3.5 ns into every rising edge, past the bridge's threshold, where the
* sequencer takes the edge. With the record's 250 ns longest step, the point before each mark lies in
* the low phase, so no edge is missed.
.param t_mark={0.7 * t_edge}
.func clock_shape(phase, edge) { phase < edge ? phase / edge : (phase < 250n ? 1 : (phase < 250n + edge ? (250n + edge - phase) / edge : 0)) }
bclk clk_s 0 v = {vdd} * clock_shape(time - 500n * floor(time / 500n), {t_edge})
vclock_mark clock_mark 0 pwl(0 0 {t_mark} 0 {500n + t_mark} 0) r={t_mark}
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 pwl(0 0 {t_ramp} {mode * vdd})
rmode mode_s mode 1k
vsite0 site0_s 0 pwl(0 0 {t_ramp} {site0 * vdd})
rsite0 site0_s site0 1k
vsite1 site1_s 0 pwl(0 0 {t_ramp} {site1 * vdd})
rsite1 site1_s site1 1k
vhold hold_s 0 pwl(0 0 {t_ramp} {hold * vdd})
rhold hold_s hold 1k

* ADC LOAD
xadc out sample vdd adc adc_load

* TEMPERATURE MONITOR
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg
