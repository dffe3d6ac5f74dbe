* Spectrum of the ADC sample for benches/noise.tcl, with OUT at its level in the phase: VG plus
* (C1/C2) times the sense step from phase A.
* The two level operating points are solved on KLU, which takes less time over their gmin steps.
* The noise analysis solves its own and ngspice runs it on Sparse alone.
* The including deck sets spectra; with 0 the deck gives the levels and the leakage alone.
.options klu
.csparam spectra={spectra}
.control
op
let shift = v(ratio) * (v(sense_a_level) - v(xdut.sense))
alter vshift dc = $&shift
op
let out_v = v(out)
let vg_v = v(vg)
let sense_v = v(xdut.sense)
let leakage_pa = (v(dc_tap) - v(vg)) / 1e8 * 1e12
print out_v vg_v sense_v leakage_pa
if spectra
option sparse
noise v(adc) vref_source dec 40 0.1 1g
* The spectrum is the plot before the integrated one.
setplot previous
wrdata spectrum_adc.txt onoise_spectrum
end
.endc
