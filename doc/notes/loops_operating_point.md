# Loop bench operating point

The loop bench holds eight PGA copies of the channel and six booster test circuits, 16,657 equations in all (20,471 with the two copies added below). It used to run three AC analyses (the PGA and booster loops, then the bias loop with voltage injection, then with current injection), and ngspice solves a new operating point before every AC analysis. Before each of the three, the log shows direct Newton failing, dynamic gmin stepping failing and true gmin stepping converging. In a run of the old deck that stops after its first operating point, that operating point took 3,212 iterations and 152 s of analysis time at tt.

## Why Newton fails

Newton fails in each channel copy that was tried on its own. The reset, gain-12 and gain-48 copies with the ADC gate open, each alone in a deck, fail direct Newton and dynamic gmin stepping, and true gmin stepping converges them in 2,336 to 2,553 iterations at tt. The reset gain-48 copy alone goes the same way. The six booster circuits alone fail direct Newton too, but dynamic gmin stepping converges them in 740 iterations.

Nodesets on groups of nodes, at the values of converged runs of the same decks, showed two traps in the channel copies:

- The V-to-I bias loop. cistemp_bias alone (VREF through 1 kOhm, a diode load on IBP) fails direct Newton and dynamic gmin stepping, and takes 1,771 iterations of true gmin stepping at tt. A nodeset of X, the amplifier's input, at 0.35 V makes it converge directly in 22 to 44 iterations at tt, ss_cold and ff_hot.
- The PGA's gain-boosted OTA inside its servo or reset loop. With VBP and VBC held by ideal sources at their converged values, and copies of the two output units feeding IBP, the gain-12 copy still fails direct Newton (dynamic gmin stepping then converges it in 1,169 iterations). Nodesets on the four booster inputs FL, FR, PL and PR at their converged values make it converge directly, and the same nodesets rounded to 10 mV do not. At tt the boosters hold FR within 49 uV of FL and PR within 0.74 mV of PL.

With both traps in one copy, no set of nodesets was found that holds at the three corners:

- In the full gain-12 copy at tt, the smallest set found was VBP, the bias cell's X and NB, and the OTA's X, FL and FR, at their converged values to six digits. Rounded to four digits, the copy fell back to gmin stepping.
- The tt values of all 138 node voltages of that copy converge it directly at ff_hot but not at ss_cold, where VBP is 0.31 V lower.
- A set written in VDD and VREF (VBP at VDD - 1.14 V, the OTA's X at VDD - 1.0 V, the bias X at 0.35 V, FL at 0.19 V, the ADC plate at OUT's level) converged the gain-12 copy directly at tt and ff_hot but not at ss_cold, and the reset copy at none of the three.

Source stepping (`.option gminsteps=0`) converged the whole bench at tt in 1,526 iterations. At ss_cold it failed and ngspice went on to its transient operating point, whose end state need not be a DC solution, so that run was stopped. The bench keeps ngspice's default sequence of aids and uses no nodesets.

## Cure

The bench now solves one operating point instead of three.

- The bias loop's two injections each have a reset copy of their own (xbias_v with the series source driven, xbias_i with the shunt source driven), with their PGA stimulus at ground. One AC analysis from 1 Hz to 1 GHz gives every loop. The copies share only the ideal supply, and the PGA copies the ideal stimulus, so each figure is that of its copy alone. xreset_adc no longer carries the probes, which sat at 0 V and 0 A during its AC analysis.
- The PGA and booster loops are now swept from 1 Hz instead of 10 Hz. At the three corners every loop crosses unity once, and every loop gain is above 40 below 10 Hz.
- The bench runs on KLU. On the same deck at tt, KLU took 73 s of analysis time against Sparse's 211 s (2,686 and 3,212 iterations), and every printed figure was equal to all its digits.

In runs of the new deck with `rusage all` added, the operating point takes 2,686, 3,579 and 2,976 iterations at tt, ss_cold and ff_hot. The AC sweep takes about 4.5 s. Netlist expansion and parsing take about 33 s, up from about 21 s because of the two added copies.

## Reset gain-48 copy at tt

One figure moved. pm_reset48_adc_deg at tt went from 115.32 to 114.99 degrees, and its unity crossing from 0.868 MHz to 1.962 MHz. The old value was not a property of the circuit. In the old bench the loop gain of that copy jumped from point to point above 300 kHz (6.78, 3.31, 4.26 and 6.06 at 316, 355, 398 and 447 kHz), while the same copy alone gives a smooth curve falling from 4.48 to 3.22 over those points. The operating points of the copy in the old bench and alone agree within 2 uV on every node, so it was the AC solve that lost precision, as in pga_coff_drive_sparse.md. The copy alone reads 114.99 degrees on Sparse and on KLU, and so does the new bench on either solver.

In the new bench every loop gain is smooth within half a decade of its crossing at the three corners. The second difference of log10 |T| from one point to the next stays below 0.006 there, apart from a smooth peak near 17 MHz that the old bench shows as well and that stays below the crossing's level.

## Figures

Before is benches/loops.sp at commit b4334b5 and after is the new bench, both on the same netlists in build/. CPU time is the user plus system time of the whole `signoff sim` command. Other simulations shared the machine during both sets of runs, so the times carry some spread.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| pm_reset_adc_deg | 116.9907 | 116.9907 | 119.4780 | 119.4780 | 116.7911 | 116.7911 |
| pm_reset_open_deg | 124.3125 | 124.3125 | 125.0501 | 125.0501 | 123.3865 | 123.3865 |
| pm_reset48_adc_deg | 115.3190 | 114.9922 | 117.4785 | 117.4785 | 114.8459 | 114.8459 |
| pm_reset48_open_deg | 121.5388 | 121.5388 | 123.4516 | 123.4516 | 120.8750 | 120.8750 |
| pm_g12_adc_deg | 117.7966 | 117.7966 | 120.8209 | 120.8209 | 113.0203 | 113.0203 |
| pm_g12_open_deg | 110.4184 | 110.4184 | 110.6866 | 110.6866 | 106.4130 | 106.4130 |
| pm_g48_adc_deg | 127.6072 | 127.6072 | 127.8018 | 127.8018 | 125.5255 | 125.5255 |
| pm_g48_open_deg | 107.0505 | 107.0505 | 107.1761 | 107.1761 | 105.1568 | 105.1568 |
| pm_boost_n_deg | 75.4731 | 75.4731 | 76.4205 | 76.4205 | 76.2448 | 76.2448 |
| pm_boost_p_deg | 71.3014 | 71.3014 | 74.8494 | 74.8494 | 68.8987 | 68.8987 |
| pm_boost_n_g48_adc_deg | 74.3706 | 74.3706 | 75.4355 | 75.4355 | 75.0167 | 75.0167 |
| pm_boost_n_g48_open_deg | 75.8392 | 75.8392 | 76.6674 | 76.6674 | 76.8998 | 76.8998 |
| pm_boost_p_g48_adc_deg | 71.5103 | 71.5103 | 74.9697 | 74.9697 | 69.3251 | 69.3251 |
| pm_boost_p_g48_open_deg | 71.4759 | 71.4759 | 74.9557 | 74.9557 | 69.2553 | 69.2553 |
| ugf_g12_open_mhz | 4.81858 | 4.81858 | 4.76241 | 4.76241 | 4.93755 | 4.93755 |
| ugf_g48_adc_mhz | 0.57704 | 0.57704 | 0.48369 | 0.48369 | 0.77161 | 0.77161 |
| bias_ugf_khz | 1491.625 | 1491.625 | 1851.934 | 1851.934 | 1219.242 | 1219.242 |
| bias_pm_deg | 108.9911 | 108.9911 | 108.0153 | 108.0153 | 108.3421 | 108.3421 |
| pga_pm_deg | 71.3014 | 71.3014 | 74.8494 | 74.8494 | 68.8987 | 68.8987 |
| CPU time (s) | 543 | 136 | 668 | 164 | 564 | 139 |

Every other figure is equal to all the digits the bench prints.

## Runs

- `signoff sim signoff/cistemp.toml loops --corner tt`, and the same at ss_cold and ff_hot with `--out` under /tmp, on the old bench and on the new one, three corners side by side.
- One-off decks built from those runs' run.sp and cells.spice and run with `ngspice -b` on one thread: each copy alone, the bias cell alone, the gain-12 copy with ideal bias, the nodesets above, the one-analysis bench on Sparse, on KLU and with source stepping, the old bench's operating point and its reset gain-48 loop gain at tt, and the new bench with every loop gain written out at the three corners.
- Not run: corners other than tt, ss_cold and ff_hot, `signoff run`, and the CI flow. The OFF tie and the servo level of the gain-48 copies were left as they are.
