# COFF drive and the Sparse solver

After the discharge switch was moved onto COFF, the loops bench read a phase margin of -89.9 degrees for the PGA in reset with the ADC gate closed at ff_hot (commit c37d7f0). With RO moved to VREF it read -31.5 degrees at ss_cold instead (commit 4d40e0f). Every other loop in the same runs was normal.

The loop gain of that copy jumped by a factor of ten from one frequency point to the next. The same deck with `.options klu`, and the old COFF drive with Sparse, both gave a smooth response crossing near 0.9 MHz with about 110 degrees of margin. The circuit was sound and the Sparse solver lost precision on it. It appeared only with a switch tying COFF's 3.5 pF straight to VSS, and moved between corners as the drive was rearranged.

We put 10 kOhm of res_high_po (RL) between the discharge switch and COFF. COFF still empties with a time constant under 0.1 us, well inside the 4 us of reset, and with RL the Sparse response matches KLU's at ss_cold. The noise bench also runs on Sparse, and its spectra at the three corners are smooth at commit bdca2c9.

The failing margins are from `signoff sim signoff/cistemp.toml loops -j 2` at commits c37d7f0 and 4d40e0f. The comparison with KLU and with the old drive was made with one-off copies of the ss_cold and ff_hot decks of those runs, which were not kept. With RL, `signoff sim signoff/cistemp.toml loops -j 2` at commit bdca2c9 gives 101 to 122 degrees for every PGA loop copy at the three corners. The row's worst figure there, 62.0 degrees at ff_hot, is the pfet booster's.
