# Real-number model

The model (`model/cistemp_model.sv`) stands for the analog core and its pnp sites behind the sequencer's RTL. It takes the sequencer's outputs (EN, RST, OFF, GAIN, SAMPLE, SEL) and gives OUT and the ADC's held sample as reals. Every parameter comes from a block bench that the `model` command bench (`benches/model.tcl`) runs at the same corner, in the same run, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Icarus runs the model.

## Equations

The force line carries the enabled units. Each unit's current falls off with the line's level through the cascode's output conductance:

I = Σ EN_k · I_k · (1 − s (V_E − V_1))

where I_k is unit k alone at the one-unit emitter level V_1, and s is fitted so that the eight units together give the current measured with all of them on.

The emitter level solves V_E = V_BE(I), with

V_BE(I) = n V_t ln(I / I_S) + n V_t ln(q_b) + I r_E,  q_b = (1 + √(1 + 4 I / I_KF)) / 2

The sense line carries no current, so it follows V_E.

The reset fixes the charge on the virtual ground at the sense level V_S0. With the reset open, OUT is

OUT = V_R + (C_1 / C_2) · L · (1 + ε) · (V_S0 − V_S) − OFF · (C_OFF / C_2) · L · V_OFF + Q_inj + ∫ I_leak dt / C_2

with C_2 the fixed unit alone in the zoomed range and all four units in the wide range, and L = 1 / (1 + C_VG / (A_0 C_2)) the loss to the OTA's finite gain across the whole virtual-ground capacitance C_VG. C_VG is smaller in the zoomed range, because the VG load's bottom plate floats at gain 48. ε is the settling and sampling residue at the hold, as a fraction of the step. Q_inj is the charge injected between the holds (OUT volts), V_OFF is COFF's drive at the phase-B hold (VREF through RO), and I_leak is the virtual ground's leakage in each phase. The ADC holds OUT when SAMPLE falls.

Each ADC sample gets white noise of rms σ_w and flicker noise from 19 first-order sources two a decade from 0.01 Hz to 10 MHz, each of variance K ln √10, whose sum has the spectrum K/f. Both are seeded.

## Parameters and their benches

| Parameter | Bench (in `benches/`) | How |
|---|---|---|
| I_S, n, r_E, I_KF | pnp site alone (written by `model_blocks.tcl`) | Least-squares fit of V_BE at 0.8 to 1.25 times each phase's current, for each I_KF on a grid |
| I_k, V_1, s | `model_units.inc` | Analog core with static controls, site 0 through a meter, every unit alone and all on |
| C_1, C_2, C_OFF, C_VG in each range | `model_caps.inc` | Capacitor array at 100 kHz, each node driven against the held virtual ground, the VG load's plate on VSS and then floating |
| A_0 | `model_ota.inc` | OTA open loop at 0.1 Hz with OUT at the phase-B level of the wide range |
| ε, Q_inj, V_R, V_OFF | `model_pga.inc` | Bias, mux, PGA and site in one conversion with the sequencer's timing, at two phase-B currents a range |
| I_leak, σ_w, K | `noise.inc`, `noise.ctl` | The noise bench's own decks at the corner's temperature |

In the PGA bench the unit currents come from the bench's own sources, at the values that the units bench measured. The two phase-B currents give two steps. Their slope gives ε and their intercept gives Q_inj once the offset and the leakage between the holds are taken off. In the zoomed range the steps are 57 and 62 mV, which keeps OUT in its span at any temperature.

The white noise of a sample is the integral of what is left of the mean of the two phases' spectra once K/f is taken off, weighted by the CDS transfer. K is the median of S²f between 0.1 and 10 Hz.

## Agreement with the transistors

The `model` bench also runs one whole-channel transistor conversion record at the corner's temperature (`channel.inc` and `record.ctl`, as the function bench) and reads both with `tcl/cistemp/post.tcl`. `model.agreement_c` is the difference between the two rotation averages in °C, and `model.noise_averaged_c` is the rms of 500 one-rotation averages of a seeded record with the noise on.

From `signoff sim signoff/cistemp.toml model sequencer --corner tt,ss_cold,ff_hot` on commit 22c3662:

| Corner | Transistors (°C) | Model (°C) | Agreement (°C) | Averaged noise, model (°C) | pnp fit, worst (µV) |
|---|---|---|---|---|---|
| tt, 27 °C | 31.947 | 31.953 | 0.0066 | 0.0777 | 2.8 |
| ss_cold, −40 °C | −36.925 | −36.931 | 0.0070 | 0.0607 | 2.3 |
| ff_hot, 125 °C | 133.599 | 133.603 | 0.0041 | 0.1013 | 1.8 |

The CI run of commit 35be418, after the PGA's loads were switched with the gain and the bias amplifier's degeneration was halved, reads 0.0070, 0.0306 and 0.0489 °C at tt, ss_cold and ff_hot. At ff_hot the transistors read 133.622 °C (0.023 °C above the table) and the model 133.573 °C (0.030 °C below it). At ss_cold the PGA bench's residue ε rose by 1.1e-4 between two commits whose only change to the gain-12 path is the switch in series with each load and the OTA's load moved into the array, although gain 12 keeps its loads and its settling (`signoff sim signoff/cistemp.toml model --corner ss_cold` on commits f3176e1 and 728888b). The cause of the rise has not been found. The benches run with ngspice's default tolerances, which were not varied.

The readings are untrimmed, about 1.7 % high. About 1.3 % is the pnp's own ΔV_BE (its ideality of 1.011 and r_E of 7 to 25 Ω), and 0.4 to 0.8 % is the PGA's residue ε at the hold, which the model carries as a parameter. The noise bench's .noise estimate of the averaged noise at ff_hot was 0.1018 °C, against the model's 0.1013 °C.

## Away from the corner's temperature

The wide bench of the transistors reads eight temperatures at each corner's process and supply, and `make records` runs the model at the same process and supply every 5 °C (doc/records.md, run on commit 64357f9). Against the CI run of commit 44f451a, the model's untrimmed reading is within 0.037 °C of the transistors' at every temperature with tt and ff_hot's process and supply. With ss_cold's (ss, 1.6 V, res and cap high) it reads 0.033 °C high at 50 °C, 0.074 °C at 85 °C, 0.121 °C at 105 °C and 0.190 °C at 125 °C. There the gain-12 settling falls short (doc/crossings.md, crossing_settling_passives_high in signoff/pending), and the PGA bench's residue, taken with the bench's own current sources, follows it only in part. After the two-point trim the difference is 0.071 °C at most. The locked row compares the two only at each corner's own temperature.

## Limits of the model

- The sites are taken as equal, and the model's pnp is site 0's.
- The leakage of the virtual ground comes from the wide range's noise decks, and is used in the zoomed range too.
- ε and Q_inj are measured with the bench's own current sources in place of the DEM array, so the array's steering transient is not in them.
- The flicker noise of the phases is taken as one process with the mean of their two spectra.
