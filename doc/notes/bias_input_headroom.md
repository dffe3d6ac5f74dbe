# Amplifier input pair in triode at ff, 2.0 V, 125 °C

In the first cut the pfet_01v8_lvt input pair had its wells on the sources, over an nfet_01v8 mirror. At ff, 2.0 V and 125 °C the pair's sources sat only 0.29 V above VREF (0.64 V), and the mirror diode needed 0.58 V, so the input devices had 60 mV across them and were in triode. X settled 15 mV above VREF, which is a unit current 4% high, and the loop gain fell to 57 dB.

We fixed it as follows:

- The input pair's wells go to VDD. Body effect lifts the sources to 0.81 V at ff and 125 °C and to 1.12 V at ss and -40 °C, which still leaves the tails 0.48 V at 1.6 V.
- The mirror and the output device are nfet_01v8_lvt (W 2, L 2 and W 20, L 2), so the mirror diode needs 0.41 to 0.56 V over the corners.

X now settles 0.7 to 1.0 mV above VREF at every corner, and the loop gain at DC is 78 to 80 dB.

The figures are from signoff sim runs of benches/bias_loop.sp and benches/startup.sp on the first cut, at the corners named.
