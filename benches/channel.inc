* Whole channel with its bench: supply ramp from zero, reference and controls through 1 kOhm, ADC load on OUT.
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
* The ADC's own sampling gate, held by SAMPLE's falling edge, into 2 pF of MIM.
xadc_buffer sample 0 0 vdd vdd sample_on sky130_fd_sc_hd__buf_2
xadc_inverter sample_on 0 0 vdd vdd sample_off sky130_fd_sc_hd__inv_2
xadc_n adc sample_on out 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_p adc sample_off out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_cap adc 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cadc_wire adc 0 50f

* TEMPERATURE MONITOR
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg
