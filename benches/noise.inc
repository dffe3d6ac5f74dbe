* Analog core held in one phase by static controls, for .noise. The including deck sets phase_b, mode
* and sense_a, the sense level of phase A (0 in phase A itself).
.include adc_load.inc
* Phase A: every unit on the site. Phase B: unit 0 alone. The reset is open in both, as at the ADC's holds.

.param vref_level=0.35

xdut vdd 0 vref en0 en1 en2 en3 en4 en5 en6 en7 sel0 sel1 sel2 sel3 rst off gain out vg vg vbp vbp e0 e1 e2 e3 cistemp_core
xsite0 e0 0 cistemp_site
xsite1 e1 0 cistemp_site
xsite2 e2 0 cistemp_site
xsite3 e3 0 cistemp_site

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_s 0 dc {vref_level} ac 1
rvref vref_s vref 1k

* CONTROLS
ven0 en0_s 0 {vdd}
ven1 en1_s 0 {vdd * (1 - phase_b)}
ven2 en2_s 0 {vdd * (1 - phase_b)}
ven3 en3_s 0 {vdd * (1 - phase_b)}
ven4 en4_s 0 {vdd * (1 - phase_b)}
ven5 en5_s 0 {vdd * (1 - phase_b)}
ven6 en6_s 0 {vdd * (1 - phase_b)}
ven7 en7_s 0 {vdd * (1 - phase_b)}
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
ren3 en3_s en3 1k
ren4 en4_s en4 1k
ren5 en5_s en5 1k
ren6 en6_s en6 1k
ren7 en7_s en7 1k
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vrst rst_s 0 0
rrst rst_s rst 1k
voff off_s 0 {vdd * phase_b * mode}
roff off_s off 1k
vgain gain_s 0 {vdd * mode}
rgain gain_s gain 1k

* ADC LOAD, SAMPLING
vsample sample 0 {vdd}
xadc out sample vdd adc adc_load

* DC PATH FOR THE VIRTUAL GROUND
* With the reset open the virtual ground has no DC path. This bench-only resistor sets the operating
* point and adds no noise. It is 100 MOhm, so that junction leakage at 125 C moves OUT by a few mV,
* and it shapes the loop only below 1 kHz, where the CDS transfer is under 1e-3. vshift puts OUT at
* its level in the phase, and noise.ctl sets it from the operating point. The current in rdc is
* the virtual ground's leakage.
vshift out dc_tap dc 0
rdc vg dc_tap 1e8 noisy=0

* LEVELS FOR NOISE.CTL
* ratio is C1/C2 at gain 12 in phase B, and 0 in phase A.
vsense_a sense_a_level 0 {sense_a}
vratio ratio 0 {12 * phase_b}
