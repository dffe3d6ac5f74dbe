* Spectra for the noise estimate, written for benches/noise.tcl: the frozen charge and the ADC sample.
.options sparse
.control
op
print v(out) v(vg) v(xdut.sense)
noise v(frozen) vref_source dec 40 0.1 1g
wrdata spectrum_frozen.txt noise1.onoise_spectrum
noise v(adc) vref_source dec 40 0.1 1g
wrdata spectrum_adc.txt noise3.onoise_spectrum
.endc
