# Settle bench copies coupled through the reference

The settle bench runs two copies of the analog core. One is held in phase A and the other in phase B of the second conversion. In the first version both copies took VREF, and the level for EN0 and SEL0, from one source through 1 kOhm. When copy B entered phase B, copy A's held output moved by 11 mV, and the gain-48 residuals at the hold changed by up to 0.34 mV.

Each copy now has its own reference source and control sources, each through its own 1 kOhm, as the channel has. The two copies share only the ideal supply.

The figures are from `signoff sim signoff/cistemp.toml settle --corner tt` before and after the change, on the tree that became commit c37d7f0, with a one-off copy of the zoom_25 deck that saved the waveforms.
