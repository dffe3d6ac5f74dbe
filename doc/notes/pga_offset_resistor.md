# COFF drive faster than the input

The first settle run at ss, 1.6 V and -40 C took the zoomed output down to 33 mV in phase B, and the gain-48 reading was 0.66 C short at the hold.

The COFF drive resistor was sized for 2 kOhm per square. res_high_po is about 319 Ohm per square, so W 0.35, L 33 gave 30 kOhm and a 0.1 us drive, while C1's charge arrives through r_e in 0.5 to 0.8 us. OFFD then pulled the virtual ground ahead of the input and the OTA clipped.

The resistor is now W 0.35, L 208 (190 kOhm, 0.67 us with COFF). The same run holds the zoomed output at 0.28 V or above and the gain-48 error is 0.005 C.

The figures are from signoff sim runs of benches/settle.sp at ss_cold before and after the change.

The drive was later set to 178 kOhm (W 0.35, L 195) when the sense gate was widened (pga_settling_gain12.md), then to 171 kOhm (L 187) from VREF when gain 48 was settled from the pnp at 25 and 45 C, and to 143 kOhm (L 157) behind the doubled-gm OTA (pga_gain48_settling.md). The settle bench is now benches/settle.tcl.
