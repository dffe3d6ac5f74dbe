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
vclk clk_s 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {250n - t_edge} 500n)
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
