# Loop bench servo lost to leakage

The first loops run found no crossing in the gain-12 and gain-48 copies. Their operating point had OUT at VDD and the virtual ground at 0.30 V.

The servo that gives the virtual ground its DC level went through 1 TOhm, and the reset switch's junction leakage (a few pA) outweighed it, so the loop's DC point was lost. The servo now goes through 1 GOhm, which still has a thousandth of C1's admittance at 10 kHz. The noise bench's DC path for phase B was changed the same way. Every copy now sits at OUT = VREF + 0.6 V.

At ff, 2.0 V and 125 C the junction leakage reaches the nanoampere range, and even 1 GOhm moved the gain-48 copy's operating point far enough to give a crossing at the wrong place (2 and 177 degrees in two runs). The servo is now 10 MOhm, which still has under 0.3% of the admittance of the virtual ground's 31 pF at the 150 kHz crossing. The noise bench's DC path is 100 MOhm.

The figures are from signoff sim runs of benches/loops.sp at tt and ff_hot before and after each change.
