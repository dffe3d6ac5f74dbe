.subckt cistemp_seq_io VDD VSS CLK RST_N MODE HOLD SITE0 SITE1 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 RST OFF GAIN SAMPLE SEL0 SEL1 SEL2 SEL3

* INPUTS
* One threshold at mid-supply, so a slow edge never reaches the RTL as unknown.
ain [%vd(HOLD VSS) %vd(SITE1 VSS) %vd(SITE0 VSS) %vd(MODE VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [hold_d site1_d site0_d mode_d rst_n_d clk_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* SEQUENCER RTL
* Vectors are listed MSB first: in[5:0] and out[15:0] of cistemp_seq_cosim.
aseq [hold_d site1_d site0_d mode_d rst_n_d clk_d]
+ [sample_d gain_d off_d rst_d sel3_d sel2_d sel1_d sel0_d
+  en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/cistemp_seq.so"

* OUTPUTS
* 2 ns edges stand for a small flop output driving its route to the blocks.
* The kit cells behind each output set the real slope, and the solver needs
* fewer steps per edge than with the 1 ns default.
aout [sample_d gain_d off_d rst_d sel3_d sel2_d sel1_d sel0_d
+     en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [%vd(SAMPLE VSS) %vd(GAIN VSS) %vd(OFF VSS) %vd(RST VSS)
+  %vd(SEL3 VSS) %vd(SEL2 VSS) %vd(SEL1 VSS) %vd(SEL0 VSS)
+  %vd(EN7 VSS) %vd(EN6 VSS) %vd(EN5 VSS) %vd(EN4 VSS)
+  %vd(EN3 VSS) %vd(EN2 VSS) %vd(EN1 VSS) %vd(EN0 VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n

.ends
