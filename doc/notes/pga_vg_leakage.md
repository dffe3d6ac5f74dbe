# Virtual-ground leakage

The virtual ground has no DC path while the reset is open. The junctions on it (the source of the reset switch MR and both terminals of its dummy MRD) drain its charge, and OUT ramps at I/C2. The reset opens 4.0 us into phase A, so the ramp acts on the reading over the 10.5 us from the phase-A hold to the phase-B hold. Referred to the input it is I x 10.5 us / C1 at either gain.

The noise bench's operating point gives the current. Its DC path (100 MOhm from VG) carries exactly the junction leakage, and it prints the current of each phase.

| Corner | Leakage (phase A, phase B) | Input-referred over 10.5 us | Reading |
|---|---|---|---|
| tt | 1.05 pA, 1.05 pA | not resolved | not resolved |
| ss_cold | 1.05 pA, 1.05 pA | not resolved | not resolved |
| ff_hot | 26.65 pA, 26.64 pA | 11.7 uV | 0.065 C high |

The 1.05 pA at tt and ss_cold is ngspice's gmin (1e-12 S) across the three junctions at 0.35 V, and it stands for a real leakage below that. With the old timing the reset opened 0.5 us before the end of phase A, the window was 10.0 us, and the same leakage cost 0.062 C.

Junction leakage roughly doubles every 10 C, so the error is a few thousandths of a degree at 85 C and is not removed by the trim at 0 and 85 C. We budget 0.07 C of the wide-range trim error at 125 C for it. The zoomed range only runs to 45 C, where it is negligible. The settle bench removes the linear ramp from its figures, so its error is settling alone, and the whole-channel benches (function, wide, zoom) include the leakage.

The currents are from `signoff sim signoff/cistemp.toml settle noise -j 2` at commit bdca2c9 (noise.leakage_a_pa and noise.leakage_b_pa).
