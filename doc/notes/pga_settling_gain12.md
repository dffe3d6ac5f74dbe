# Gain-12 settling at ss, 1.6 V and -40 C

This is not solved in the first cut. The settle bench reads 0.064 C at the gain-12 hold against 0.05 C (OUT 0.138 mV short of its 40 us value, where 0.107 mV is allowed). Gain 48 reads 0.008 C.

One-off runs, not kept, of a copy of the settle deck with more nodes saved, and of the noise bench's phase-B deck with an AC current into the emitter, showed the following. The emitter, the sense node and the virtual ground all decay with one time constant of about 1.2 us, where r_e times C1 alone gives 0.5 to 0.6 us. A small-signal AC run at the emitter in the phase-B state puts its pole near 0.5 MHz, so the slow part comes from the large-signal transition. The virtual ground is pulled 6 mV off while OUT slews by 0.5 V into the ADC capacitor, and C1 then recharges through r_e. The loops bench's gain-12 margin in the signoff run of commit aaa7dd1 (110 to 118 degrees with the ADC gate closed) also points to a pole-zero pair below the crossing, formed by r_e and C1.

Attempts, each a `signoff sim signoff/cistemp.toml settle --corner ss_cold` run of that change (the last one also in the CI run of commit d3fc83e):

| Change | Gain 12 | Gain 48 |
|---|---|---|
| Regular-Vt ADC gate (first cut) | 0.60 C | 0.005 C |
| lvt ADC gate | 0.097 C | 0.012 C |
| Sense gate as wide as the force gate (3.1 kOhm), COFF drive 190 kOhm | 0.069 C | 0.117 C |
| Same, COFF drive 160 kOhm | 0.058 C | 0.170 C |
| Same, COFF drive 178 kOhm (kept) | 0.064 C | 0.008 C |

The gain-48 result depends strongly on how well COFF's drive matches the input's time constant, because its loop settles with a feedback factor of 1/63 (a closed-loop time constant near 1.2 us). A mismatch of 0.05 us leaves about 1 mV at the hold. In use, r_e at 25 to 45 C is 30% higher than at -40 C, so the zoomed range will see this too.

Candidate fixes, not yet tried:

- More OTA bandwidth or slew current, so the virtual ground leaves VREF less and the gain-48 loop closes faster.
- Less load on OUT while it slews, for example closing the ADC gate later in phase B.
- A COFF drive that follows r_e, for example a resistor made from a unit current and a pnp.
