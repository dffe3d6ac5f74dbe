# Real-number model

The model (`model/cistemp_model.sv`) stands for the analog core and its pnp sites behind the sequencer's RTL. It takes the sequencer's outputs (EN, RST, OFF, GAIN, SAMPLE, SEL) and gives OUT and the ADC's held sample as reals. Every parameter comes from a block bench that the `model` command bench (`benches/model.tcl`) runs at the same corner and temperature, in the same run, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Icarus runs the model.

## Equations

The force line carries the enabled units. Each unit's current falls off with the line's level through the cascode's output conductance:

I = Σ EN_k · I_k · (1 − s (V_E − V_1))

where I_k is unit k alone at the one-unit emitter level V_1, and s is fitted so that the eight units together give the current measured with all of them on.

The emitter level solves V_E = V_BE(I), with

V_BE(I) = n V_t ln(I / I_S) + n V_t ln(q_b) + I r_E,  q_b = (1 + √(1 + 4 I / I_KF)) / 2

The sense line carries no current, so it settles to V_E. In phase A it is settled at the holds (a conversion ahead of the measured one in the PGA bench, which brings the line up from a phase B as in a record, moved the step by under 1 µV; doc/notes/model_pga_bench.md). In phase B, at the hot end, it is not: at its hold it still lies a part ρ_B of the step above V_E,

V_S = V_E + ρ_B · (V_S0 − V_E)  in phase B.

The reset fixes the charge on the virtual ground at the sense level V_S0. With the reset open, OUT is

OUT = V_R + (C_1 / C_2) · L · (1 + ε) · (V_S0 − V_S) − OFF · (C_OFF / C_2) · L · V_OFF + Q_inj + ∫ I_leak dt / C_2

with C_2 the fixed unit alone in the zoomed range and all four units in the wide range, and L = 1 / (1 + C_VG / (A_0 C_2)) the loss to the OTA's finite gain across the whole virtual-ground capacitance C_VG. C_VG is smaller in the zoomed range, because the VG load's bottom plate floats at gain 48. ε is the settling and sampling residue at the hold, as a fraction of the step. Q_inj is the charge injected between the holds (OUT volts), V_OFF is COFF's drive at the phase-B hold (VREF through RO), and I_leak is the virtual ground's leakage in each phase, integrated from the reset's opening over each interval in the phase that held over it. The ADC holds OUT when SAMPLE falls.

Each ADC sample gets white noise of rms σ_w and flicker noise from 19 first-order sources two a decade from 0.01 Hz to 10 MHz, each of variance K ln √10, whose sum has the spectrum K/f. Both are seeded.

## Parameters and their benches

| Parameter | Bench (in `benches/`) | How |
|---|---|---|
| I_S, n, r_E, I_KF | pnp site alone (written by `model_blocks.tcl`) | Least-squares fit of V_BE at 0.8 to 1.25 times each phase's current, for each I_KF on a grid |
| I_k, V_1, s | `model_units.inc` | Analog core with static controls, site 0 through a meter, all units on and each unit alone; without a mismatch sample, unit 0 alone stands for every unit |
| C_1, C_2, C_OFF, C_VG in each range | `model_caps.inc` | Capacitor array at 100 kHz, each node driven against the held virtual ground, the VG load's plate on VSS and then floating |
| A_0 | `model_ota.inc` | OTA open loop at 0.1 Hz with OUT at the phase-B level of the wide range |
| ε, Q_inj, V_R, V_OFF, ρ_B | `model_pga.inc` | Analog core (bias, DEM array and drive, mux, PGA) and site in one conversion with the sequencer's timing and 2 ns edges, at two phase-B currents a range, reltol 1e-5; the wide run of one unit goes on to 40 us for ρ_B |
| I_leak, σ_w, K | `noise.inc`, `noise.ctl` | The noise bench's own decks at the same temperature; σ_w and K only where the model runs with noise |

In the PGA bench the force line carries the DEM array's own units, every unit in phase A and unit 0 alone in phase B, with the array's steering drive. A bench source takes (1 − fraction) of the unit current measured by the units bench off the site in phase B, which gives each range its two steps (fraction 1 and 0.8 in the wide range). Their slope against the sense line's own level at the holds gives ε, and their intercept gives Q_inj once the offset and the leakage between the holds are taken off. In the zoomed range the steps are 57 and 62 mV, which keeps OUT in its span at any temperature. The wide run of one unit, which is what the channel does, holds its controls to 40 us. There the sense line is settled (15 of its 1.37 us time constant at ss, 1.6 V, 125 C with res and cap high), and ρ_B = (V_S,hold − V_S,40us) / (V_S,A − V_S,40us). ρ_B is taken from the wide range in both ranges. The bench runs at reltol 1e-5, because at ngspice's default of 1e-3 its step was 61 uV off at ff, 2.0 V, 125 C (doc/notes/model_pga_bench.md).

The block benches run at each temperature the bench needs, in three stages whose decks run side by side: the unit currents, capacitances and phase-A noise; then the pnp, the PGA and phase-B noise, which take their currents and levels from the first; then the OTA at the PGA's phase-B level.

A term is measured only where the model uses it. The `model` bench runs the wide range alone, so it measures no zoomed-range term (ε, Q_inj and V_R of the zoomed range, and V_OFF), and it takes the noise spectra only at the corner's own temperature; `make records` measures the zoomed terms for its zoomed records. Such a term is written as `unmeasured` in the parameter file, and the model stops with an error if the zoomed range or the noise is asked of it without its terms. Without a mismatch sample, the units are the same devices and the drawn array's extraction adds only capacitance, so the units bench solves all units on and unit 0 alone, and unit 0's current stands for every unit; on a mismatch sample it solves each unit. At 125 °C with ss_cold's process and supply the eight units' currents were equal to ten digits when each was solved. With these three cuts the bench gave the same figures at the three corners to the printed digits (`signoff sim` on the working tree of commit e32dcaf before it was committed, against the runs of the table below), and its CPU time fell from 455, 312 and 333 s to 398, 283 and 305 s at tt, ss_cold and ff_hot.

The white noise of a sample is the integral of what is left of the mean of the two phases' spectra once K/f is taken off, weighted by the CDS transfer. K is the median of S²f between 0.1 and 10 Hz.

## Agreement with the transistors

The `model` bench runs the whole channel (`channel.inc` and `record.ctl`, as the function bench) at −40 °C, at the corner's own temperature and at 125 °C, with the corner's process, supply and passives. It runs the model at each of those temperatures with the parameters from that temperature's own block benches, and reads both records with `tcl/cistemp/post.tcl`. `model.agreement_c` is the largest difference between the two rotation averages over the three temperatures, in °C. `model.noise_averaged_c` is the rms of 500 one-rotation averages of a seeded record with the noise on, at the corner's own temperature. No model parameter comes from a whole-channel run.

The nine points of the three corners are seven runs, because the own temperatures of ss_cold and ff_hot are −40 and 125 °C. The figures are from `signoff sim signoff/cistemp.toml model --corner CORNER`, run at each corner on the working tree of commit 3f0bae2 before it was committed, with the same benches and model (attempt 2 of doc/notes/model_pga_bench.md):

| Corner | Temperature | Transistors (°C) | Model (°C) | Model − transistors (°C) |
|---|---|---|---|---|
| tt (tt, 1.8 V) | −40 °C | −36.8040 | −36.8154 | −0.0114 |
| tt | 27 °C, own | 31.9550 | 31.9597 | +0.0047 |
| tt | 125 °C | 133.0482 | 133.0481 | −0.0000 |
| ss_cold (ss, 1.6 V, res and cap high) | −40 °C, own | −36.9202 | −36.9321 | −0.0118 |
| ss_cold | 125 °C | 132.3924 | 132.3925 | +0.0001 |
| ff_hot (ff, 2.0 V, res and cap low) | −40 °C | −36.5938 | −36.5967 | −0.0029 |
| ff_hot | 125 °C, own | 133.6241 | 133.6323 | +0.0082 |

The averaged noise of the model reads 0.0745, 0.0584 and 0.0965 °C at tt, ss_cold and ff_hot in the same runs, and the pnp fit's worst error is 1.8 to 2.8 µV. The CI run of commit e32dcaf gives the same seven differences and the same noise figures to the printed digits.

In the runs of the table, the sense line's residue ρ_B is 4.6e-4 with ss_cold's process and supply at 125 °C, 8.2e-5 at tt and 125 °C, and under 5e-6 at the other five points. Without it the model read 0.16 to 0.20 °C high at ss_cold's 125 °C (attempts 0 and 1a of the note).

The readings are untrimmed, about 1.7 % high (function_tt reads 1.6508 % in the CI run of commit e32dcaf). About 1.3 % is the pnp's own ΔV_BE (its ideality of 1.011 and r_E of 7 to 25 Ω in the runs of the table), and 0.3 to 0.8 % is the PGA's residue ε at the hold (the same runs), which the model carries as a parameter.

At the crossings that the locked corners do not visit, the same bench was run once outside CI with a configuration in build/ that includes signoff/cistemp.toml and adds the corners (`signoff sim build/crossings/model_crossings.toml model --corner ss_cold_plow,ff_hot_lowv,ff_hot_phigh`, working tree of commit 3f0bae2 with only doc/ changed). Each corner runs at −40 and 125 °C. With ss_cold's own runs (ss, 1.6 V, res and cap high, at −40 and 125 °C), the points cover the process, supply, passives and temperature of all seven crossings of doc/crossings.md. ff, 1.6 V and 125 °C with res and cap high is where gain 12 settles 0.39 °C short (crossing_settling_passives_high in signoff/pending), and the model follows the transistors there to 0.002 °C.

| Process, supply, passives | −40 °C: transistors, model (°C) | Difference (°C) | 125 °C: transistors, model (°C) | Difference (°C) |
|---|---|---|---|---|
| ss, 1.6 V, low | −36.9002, −36.9033 | −0.0031 | 133.3090, 133.3083 | −0.0008 |
| ff, 1.6 V, low | −36.4826, −36.4998 | −0.0172 | 133.7204, 133.7177 | −0.0027 |
| ff, 1.6 V, high | −36.6021, −36.6048 | −0.0026 | 132.6029, 132.6010 | −0.0018 |

The run took 1,142 s of CPU and 12 min on this machine, beside the records run.

### The earlier rise

The CI run of commit 35be418 read 0.0070, 0.0306 and 0.0489 °C at tt, ss_cold and ff_hot, against 0.004 to 0.007 °C before it, and no cause was found then (review finding R23). The commits of that rise were not rerun. On this commit, two faults of the old PGA bench are shown that are as large as the rise. At ngspice's default tolerance its step at ff, 2.0 V and 125 °C was 61 µV (0.028 °C) off. Its own current sources, with 5 ns edges through 1 kΩ, left out the sense line's settling that the real units give. The run that the review asked for, the PGA bench at ss_cold with MLO shorted, moved the bench's one-unit step by −0.8 µV and the whole channel's by −10 µV, the record's resolution. So MLO is ruled out as a cause of more than 0.005 °C. In that run, the slope between the bench's two steps moved by 9e-5 of the gain, and Q_inj took the opposite part. The rise of ε by 1.1e-4 at ss_cold between commits f3176e1 and 728888b is of that size, but it was not checked on those commits whether it is the same split.

## Away from the three temperatures

`make records` runs the model at each corner's process and supply every 5 °C, each temperature with its own block benches (doc/records.md, run on commit 3f0bae2). The records were not rerun after the cuts of commit e32dcaf: those cuts leave every wide-range term as it was (the bench's figures above are equal to the printed digits), the zoomed records measure their own terms as before, and the mismatch records solve each unit as before. The wide bench of the transistors reads eight temperatures at each corner. Against the wide bench of the CI run of commit e32dcaf (the CI run of commit c975793, on the same netlists, gives the same figures), the model's untrimmed reading lies within 0.0175 °C of the transistors' at every one of the 24 points:

| Corner | −40 | −20 | 0 | 25 | 50 | 85 | 105 | 125 °C | Largest |
|---|---|---|---|---|---|---|---|---|---|
| tt | −0.0114 | −0.0094 | −0.0124 | +0.0055 | +0.0055 | +0.0023 | +0.0026 | −0.0001 | 0.0124 |
| ss_cold | −0.0119 | −0.0152 | −0.0175 | +0.0032 | +0.0001 | +0.0018 | −0.0013 | +0.0001 | 0.0175 |
| ff_hot | −0.0029 | −0.0061 | −0.0077 | +0.0042 | +0.0054 | −0.0018 | +0.0065 | +0.0082 | 0.0082 |

Model minus transistors, °C. Before this change the model read up to 0.190 °C high with ss_cold's process and supply at 125 °C, and the records at the hot end leaned on it. After the two-point trim the model's records give 0.178 to 0.200 °C in 5 °C steps, against 0.170 to 0.193 °C from the transistors at their eight temperatures.

## Limits of the model

- The sites are taken as equal, and the model's pnp is site 0's.
- The leakage of the virtual ground comes from the wide range's noise decks, and is used in the zoomed range too.
- The sense line's residue ρ_B comes from the wide range and is used in the zoomed range too. The sense line's load does not change with the range, since C1 is the same, but this was not run in the zoomed range.
- The flicker noise of the phases is taken as one process with the mean of their two spectra.
- The PGA bench takes the second step of each range from a bench source on the site, with no capacitance of its own.
