# V-to-I loop gain read through the wrong break

The amplifier in cistemp_bias takes its own bias from VBP. A unit copy (MS1) feeds the NB diode, and NB sets the amplifier's tails and its output-stage load through PB. So there are two loops through VBP: the main one through the reference branch and X, and a local one through NB and PB that never passes X.

The first bias_loop deck broke the loop at the amplifier input with 1 MH and 1 F. At the typical corner it read a return ratio of +420 at 15 Hz (positive feedback) with the phase climbing from -178° towards -90°, which is the shape of a right-half-plane pole. The local loop was still closed through NB, and its gain is above 1 at low frequency, so the input break saw the main loop divided by (1 - local loop gain). The margin printed from that curve (96°) meant nothing.

A break at the amplifier output with 1 MH and 1 F would cut both loops but leaves the amplifier without its 3 to 4 pF of gate load, which moves the output pole.

The deck now breaks at the amplifier output with a 0 V series source and a shunt current source, and runs two AC analyses (voltage injection, then current injection). The return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(amplifier_out)/v(vbp) and Ti the ratio of the injected current going into the amplifier to that going into the load. The formula was checked on a one-pole loop with a known answer before use. Both loops and every load stay in place.

With this break the loop gain is 79 to 80 dB at DC with the phase near 0°. The local path shows as a shelf near 0 dB between 0.3 and 2 MHz. The crossing is at 0.5 to 1.6 MHz with 113° to 125° of margin and 21 to 22 dB of gain margin at tt, ss_cold, ff_hot, ss_hot and ff_cold.

The figures are from signoff sim runs of benches/bias_loop.sp on the first cut. The loops bench of the CI run of commit d3fc83e reads 119.7 to 121.7 degrees for the same loop.
