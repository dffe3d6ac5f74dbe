# Loop bench servo lost to leakage

The first loops run found no crossing in the gain-12 and gain-48 copies. Their operating point had OUT at VDD and the virtual ground at 0.30 V.

The servo that gives the virtual ground its DC level went through 1 TOhm, and the reset switch's junction leakage (a few pA) outweighed it, so the loop's DC point was lost. The servo now goes through 1 GOhm, which still has a thousandth of C1's admittance at 10 kHz. The noise bench's DC path for phase B was changed the same way. Every copy now sits at OUT = VREF + 0.6 V.
