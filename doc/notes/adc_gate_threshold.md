# ADC gate off at the top of the span, ss and -40 C

The bench's ADC gate was a regular-Vt transmission gate (nfet W 2, pfet W 4). At ss, 1.6 V and -40 C with OUT at 0.85 V, both devices had less than 0.1 V of overdrive, and the 2 pF capacitor lagged OUT by 1.3 mV at the hold. The gain-12 settling error read 0.60 C, most of it in the gate.

The ADC gate is now an lvt pair (nfet W 4, pfet W 8, L 0.35), written once in benches/adc_load.inc and used by every bench. The same run reads 0.097 C. What remains is the input's own settling (see pga_settling_gain12.md).

The figures are from signoff sim runs of benches/settle.sp at ss_cold before and after the change.
