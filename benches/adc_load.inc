* The ADC's input: its own sampling gate, held by SAMPLE's falling edge, into 2 pF of MIM.
* lvt devices so that the gate conducts across the output span at ss, 1.6 V, -40 C.
.subckt adc_load out sample vdd adc
xbuffer sample 0 0 vdd vdd sample_on sky130_fd_sc_hd__buf_2
xinverter sample_on 0 0 vdd vdd sample_off sky130_fd_sc_hd__inv_2
xgate_n adc sample_on out 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p adc sample_off out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap adc 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cwire adc 0 50f
.ends adc_load
