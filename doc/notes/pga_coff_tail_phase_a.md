# COFF tail in phase A at gain 48

With the reset opening in cycle 8, the phase-A sample of a zoomed conversion was taken 0.55 mV low at tt and 3.07 mV low at ss_cold (0.36 C at gain 48). Gain 12 was not affected.

OFF falls at the start of phase A, and COFF returned to VSS through RO (0.86 us at ss_cold). When the reset opened 4 us later, about 4 mV of that swing was still to come, which is 28 mV at OUT through COFF/C2 = 7. The gain-48 loop settles with a closed-loop time constant near 2 us, so 5 us was not enough to deliver it by the hold. With the old timing the same tail was absorbed by the closed reset.

We moved the discharge switch (MOL) from the far end of RO to COFF itself, so COFF reaches VSS within a fraction of a microsecond while the reset is still closed. RO now runs from VREF, and MOH joins it to COFF in phase B, so the rising edge in phase B still has RO's time constant. A regular-Vt device with L 0.5 keeps MOL's leakage small when it is off in phase B.

| Phase-A residual at the hold, zoomed, 25 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| discharge through RO | -0.55 mV | -3.07 mV | -0.05 mV |
| discharge at COFF | -0.006 mV | -0.005 mV | -0.003 mV |

The first row is from `signoff sim signoff/cistemp.toml settle --corner tt` and `--corner ss_cold,ff_hot` on the bench and sequencer of commit c37d7f0 with the COFF drive of commit e357d3d. The second is from `signoff sim signoff/cistemp.toml settle -j 2` at commit bdca2c9.
