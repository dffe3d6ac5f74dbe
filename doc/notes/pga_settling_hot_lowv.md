# Gain-12 settling at 125 C and 1.6 V

This is not solved. At ff, 1.6 V and 125 C with res and cap high, the settle bench reads -2.39 C at gain 12 (OUT 5.1 mV short of its 40 us value at the phase-B hold). ss at the same point reads -1.73 C, and ff with res and cap low about -0.3 C. The crossings were run from a private configuration that includes signoff/cistemp.toml and adds the corners below, with `signoff sim signoff/dev_cross.toml settle --corner NAME` on commit e357d3d.

| Corner | Process | VDD | Temp | res, cap |
|---|---|---|---|---|
| ff_hot_lowv_rhi | ff | 1.6 V | 125 C | high |
| ff_hot_lowv_rlo | ff | 1.6 V | 125 C | low |
| ss_hot_lowv | ss | 1.6 V | 125 C | high |
| ss_cold_rlo | ss | 1.6 V | -40 C | low |

## Cause

A probe of the ff_hot_lowv_rhi run (a copy of the gain-12 half of the settle deck with the OTA's inner nodes saved) shows one time constant of about 1.9 us in OUT, the virtual ground, the sense node and the booster output BN alike. The boosters stay in range, BN follows FR as the branch currents settle, and VBP and VBC do not move. The slow part is the input network, not a booster doublet:

- The emitter recharges C1 through r_e (34 kOhm at 1 uA and 125 C), the sense gate and the virtual ground.
- Above the OTA's dominant pole the virtual ground looks like a resistance of C_out / (C2 G_m), where C_out is all the capacitance on OUT. With C_out about 2.3 times C2 and G_m about 70 uS at this corner (the unit current is low with res high), that is about 30 kOhm.
- r_e, the sense gate and the virtual ground in series with C1 (27 pF with cap high) give about 1.9 us. The hold at 9.5 us is only five time constants after the step.

Two experiments, not kept, bound what the OTA can do. Each replaced the netlisted OTA in the build tree only and ran the settle bench at the corners named.

| OTA | ff_hot_lowv_rhi | ss_hot_lowv | ff_hot_lowv_rlo | ss_cold | ss_cold_rlo |
|---|---|---|---|---|---|
| first cut | -2.39 C | -1.73 C | about -0.3 C | 0.007 C | |
| every main-path device four times wider (four times the current) | -0.46 C | | | | |
| twelve times wider | -0.32 C | | | | |
| near-ideal amplifier (controlled source, gain 1e4, pole at 100 MHz) | -0.27 C | -0.23 C | -0.21 C | 0.007 C | 0.008 C |

With a near-ideal amplifier the gain-12 error at 125 C and 1.6 V is still -0.21 to -0.27 C, because r_e times C1 alone is about 1 us. The target of 0.025 C at these crossings can't be reached by the OTA. It needs a shorter input time constant (less C1, or a larger unit current in phase B) or a later hold, which are the lead's and the PGA's choices. At ss_cold the spec row is met with margin (0.007 C on commit e357d3d).

## What the OTA can still give

The error above the floor falls steeply with G_m, because the virtual-ground resistance adds to r_e in the exponent. Four times the current takes it from -2.39 C to -0.46 C. A redesign with each fold sink above the whole tail (tail 22 uA, sinks about 27 uA, 63 uA in the OTA) read -1.59 C, but it was not kept (see fc_sink_above_tail.md).

## Later findings

Part of the -0.27 C floor of the near-ideal amplifier above was the bench's own 40 us reference, which carried the virtual ground's leakage ramp (doc/notes/settle_reference_leakage.md). The settle bench now takes that ramp out. With the OTA's transconductance doubled (doc/notes/fc_gm_doubled.md), make crossings at commit 29ef704 reads -0.39 C at ff and -0.27 C at ss, both at 1.6 V and 125 C with res and cap high, and -0.004 C with res and cap low (doc/crossings.md). One-off runs with C1 halved remove the rest (settle_reference_leakage.md), but that is an architecture change and has not been reviewed. The case stands in signoff/pending as crossing_settling_passives_high.

## With the gain-48 loads switched

The gain-48 fix of commit fe4c0a1 (pga_gain48_settling.md) leaves gain 12 as it was. At 1.6 V and 125 C with res and cap high the settle bench still reads -0.27 C (ss) and -0.39 C (ff), in the runs named in that note and in `make crossings` on commit becb4da (-0.270 and -0.387 C, doc/crossings.md). With res and cap low the same crossings read -0.002 and -0.004 C there.

The floor is the emitter's own pole. An AC run of the emitter node at ff, 1.6 V, 125 C with res and cap high (a one-off deck on the netlists of commit fe4c0a1, not kept), with the reset closed so that the OTA holds VG in unity feedback, gives 37.7 kOhm at low frequency (r_e at the unit current, which res high lowers) and a pole at 134 kHz, so 1.19 us with 31.6 pF on the emitter (C1 at cap high, the site, the mux and the sense line). A pnp that discharges its node leaves the emitter about n V_T (7/8) exp(-t/τ) short, 10 uV at 9.5 us, which is 0.12 mV at OUT or 0.06 C. The near-ideal amplifier in the table above read -0.27 C with the old bench reference, of which -0.35 mV (-0.16 C) was the reference's leakage artifact, so about -0.11 C. The input network alone therefore leaves 0.06 to 0.11 C at this crossing, at the 0.1 C aim.

The gain-12 loop adds the rest. One-off runs of the settle bench's gain-12 deck at both crossings, on copies of the netlists of commit 6f49587 with the change below edited in (not kept):

| Change | ff, 1.6 V, 125 C, res and cap high | ss, the same |
|---|---|---|
| none | -0.385 C (-0.83 mV) | -0.269 C (-0.58 mV) |
| VG and OUT loads off at gain 12 as well | -0.250 C | -0.174 C |
| every OTA current doubled (M0 at half width) | -0.217 C | -0.154 C |
| both | -0.173 C | -0.124 C |

The doubled OTA is a bound only. It draws about 85 uA more, beyond the 120 uA row, and its gain and headroom were not checked. Without the loads the gain-12 loop with the ADC gate open loses the margin that they were added for (fc_light_load_margin.md). Even both together stay above 0.1 C, so the OTA cannot reach the aim within the supply. A shorter input time constant (less C1, or more unit current in phase B) would, and both change the architecture, since C1 sets the kT/C noise and the unit currents are the specification's. The case stays in signoff/pending as crossing_settling_passives_high.

## With the PGA array drawn

With both arrays extracted and the fixed 200 fF load on OUT (doc/notes/pga_out_fixed_load.md), `make crossings` on commit dd7a8b4 reads gain 12 at 1.6 V and 125 C with res and cap high -0.72 mV (ss, -0.334 C) and -1.02 mV (ff, -0.475 C), against -0.58 and -0.83 mV before. Gain 48 reads 0.046 C there, against 0.030 C. Two one-off settle runs at ff, 1.6 V, 125 C with res and cap high, on copies of that tree, did not isolate a cause: with the SENSE (350 fF) and VG (150 fF) estimates put back beside the extracted array, gain 12 read -1.07 mV, and with both arrays from their schematics (no estimates, CM in) -1.55 mV and gain 48 -1.22 mV. The figure at this crossing moves by tens of percent with the strays of each version, in both directions, and the row stays pending.
