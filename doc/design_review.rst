Design review
=============

The plan was reviewed twice before design work, the first cut once after it landed, and the change that followed once more before it was built. The first review (R1 to R10) changed the architecture. The second (S1 to S3) came after the first cut was planned and was taken into it. Each row names the failing case, how serious it was, what was done, and the test or run that covers it now. Rows whose test is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An OTA gain of 70 dB leaves a gain error of 4.7e-3, a reading 1.9 C low at 125 C, and a supply-dependent gain moves the reading more than 0.2 C between 1.6 and 2.0 V.
     - blocks the supply and wide rows
     - Gain-boosted single-stage folded cascode, load-compensated, aimed at 96 dB over the output span at every corner and supply.
     - Row ota_gain (benches/fc_gain.sp at 1.6 and 2.0 V, every corner); rows supply_shift and wide_trim_error.
   * - R2
     - At ss, 1.6 V and -40 C the emitter sits at 0.85 V and regular-Vt gates do not conduct, so C1 never sees the step.
     - blocks accuracy at ss
     - lvt transmission gates, the pfet's well on the line side, sized for 30 kOhm and 0.1 V.
     - Rows mux_sense_ron, mux_force_drop and mux_leakage (benches/mux_switch.sp); settle and wide at ss.
   * - R3
     - SAMPLE fell on the edge that opens the reset, so clock skew of 0.1 ns cost degrees.
     - blocks every accuracy row
     - SAMPLE falls at the end of cycles 17 and 38, and no analog control moves in the cycle after.
     - Row sequencer_cosim (benches/seq_cosim.sp checks cycles 18 and 39); every whole-channel run holds OUT with a kit gate clocked by SAMPLE.
   * - R4
     - A small pnp (W0p68L0p68) leaves 1.75 C after trim, and the untrimmed output reads 1 to 2 % high.
     - blocks wide_trim_error
     - Four pnp_05v5_W3p40L3p40 in parallel per site; function rows at 2 % (tt) and 3 % (every corner).
     - Rows function_tt, function_corners and wide_trim_error.
   * - R5
     - pfet_01v8 input pairs at VREF have 0.03 V of tail headroom at ss, 1.6 V, -40 C.
     - blocks settling
     - pfet_01v8_lvt input pairs in both OTAs and VREF at 0.35 V.
     - Rows bias_loop_margin, pga_loop_margin, settling and ota_gain at ss_cold.
   * - R6
     - COFF's charge arrives before C1's, so the zoomed output clips in every phase B; a gain-48 settle from the cold pnp reads a clipped output.
     - blocks settling at gain 48
     - COFF driven through a res_high_po from VREF, now 143 kOhm (R14 below); gain 48 settled from the real pnp at 25 and 45 C.
     - Rows settling and settling_corners (benches/settle.tcl prints out48_min_v, the lowest zoomed OUT in phase B).
   * - R7
     - The bias had 50 us to start but each run gave it 20 us; a DC start can land on zero current.
     - blocks accuracy rows if runs start from a ramp
     - Start-up branch on node K that conducts at zero current; every whole-channel run starts from a supply ramp with a 40 us lead-in.
     - Row startup at every corner (benches/startup.sp); the function bench prints each conversion's reading.
   * - R8
     - The noise table left out the pnp's and the OTA's flicker and divided all noise by the root of 8.
     - blocks noise_averaged
     - Cu 500 fF (C1 24 pF), flicker through the CDS transfer, only white noise falls with the rotation.
     - Rows noise_single and noise_averaged (benches/noise.tcl weights each spectrum by the CDS and rotation transfers).
   * - R9
     - A reviewer read the 30 spread samples as running one after another.
     - none
     - None needed; signoff runs each sample as its own run.
     - The CI run time recorded in README.
   * - R10
     - kT/C1 printed as 0.34 nV^2.
     - cosmetic
     - Written as 2.3e-10 V^2 (15.1 uV rms) at 24 pF.
     - benches/noise.tcl works in V^2 throughout.
   * - S1
     - With one pointer for all sites and modes, scanning four sites gives each site the same two units, so averaging eight readings of one site never removes the unit mismatch.
     - blocks the accuracy of scanned or mode-switched use
     - One 3-bit pointer for each site and mode, advanced only by that combination's conversions.
     - rtl/cistemp_seq.sv; benches/seq_cosim.sp checks the pointer step between two conversions. The check with interleaved sites and modes belongs to the sequencer's self-checking bench, which is not built yet (pending).
   * - S2
     - The ADC capacitor was connected for 500 ns only, and charge sharing left about 0.15 V of error at the hold.
     - blocks settling and every accuracy row
     - SAMPLE is high from the start of each phase (cycles 0 to 17 and 20 to 38) and still falls at the end of cycles 17 and 38.
     - Row settling with the ADC gate driven as the sequencer drives it; every whole-channel run.
   * - S3
     - A PGA loop bench with C1 and COFF grounded reports nearly 90 degrees while the real loop, with the ADC gate open, crosses near 20 MHz.
     - blocks pga_loop_margin
     - Four Cu from the virtual ground to VSS hold the high-frequency feedback factor near one half.
     - Row pga_loop_margin (benches/loops.sp with the transistor sense path, pnp, COFF drive and the ADC gate open and closed).

Review of the timing and OTA change
-----------------------------------

The review of the first cut (R11 to R15 below) led to a change of the conversion timing and of the PGA OTA's bias. The changed plan was given, with the specification alone, to a reviewer who had no part in it, before it was built. It proposed four changes: the reset opens at the start of cycle 8 rather than cycle 19, so both ADC samples are taken with the reset open; the fold sinks carry more than the whole tail; the COFF drive is tuned at 25 to 45 C; and settling is measured at every corner. The reviewer worked the control sequence cycle by cycle (no control moves within 500 ns of a SAMPLE fall, 5.0 us from the reset opening to the phase-A hold) and found the timing change sound. Two findings concern the OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan expected the OTA's white noise to fall toward 1.5 times its input pair's. With the pair in weak inversion and the sinks and top sources held to about 0.2 V of saturation voltage by the output span (VREF to VREF + 0.88 V at 1.6 V), the noise factor stays at 2.4 to 2.9, and a sink pushed to the overdrive that 1.5 needs leaves OUT unable to reach VREF.
     - costs margin on noise_single
     - The 1.5 target is dropped. The noise is budgeted with the OTA's factor as built, and the sinks are raised just above the tail. The noise gain comes from the cancelled reset sample instead.
     - Rows noise_single and noise_averaged at every corner; row ota_gain over the output span at 1.6 V.
   * - C2
     - The plan put the OTA at about 70 uA, but a tail of 18 uA and two top sources of 15 uA make 48 uA in its core alone, 75 uA for the channel.
     - costs margin on supply_current
     - The supply current is added up again from the circuit as built.
     - Row supply_current at tt.

Review of the first cut
-----------------------

The landed first cut (commit e2cf2ce) was read by a reviewer who had no part in it, with the specification and the plan, and its figures were rerun with ``signoff sim``, including crossings that the locked corners do not visit. The crossings are now run by ``make crossings`` (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ff and ss, 1.6 V, 125 C with res and cap high, OUT was 5.1 mV (gain 12) short of its 40 us value at the hold, -2.4 C.
     - settling fails at a crossing
     - Two causes. The input network settles through (r_e + C_out/(C2 G_m)) C1, about 1.9 us there, so the OTA's transconductance was doubled (tail 36 uA, doc/notes/fc_gm_doubled.md). The bench's 40 us reference also carried the virtual ground's leakage ramp (0.35 mV there), so the settle bench now reads each held phase three times and takes the ramp back to the hold (doc/notes/settle_reference_leakage.md). At that crossing gain 12 still reads -0.39 C (ff) and -0.27 C (ss), which stands in signoff/pending (crossing_settling_passives_high). One-off runs show that halving C1 removes it, but that changes the architecture and has not been reviewed.
     - Row settling_corners at every corner; the settle bench at every crossing in doc/crossings.md.
   * - R12
     - The OTA's 18 uA tail exceeded its 12 uA fold sinks, so a phase-start kick of 54 to 60 mV on the virtual ground could cut a cascode branch off.
     - settling margin
     - Each fold sink carries about 40 uA against the 36 uA tail, degenerated by 2 kOhm.
     - Row ota_kick_recovery (benches/fc_kick.sp, a 0.35 pC kick each way on the virtual ground).
   * - R13
     - The noise bench held phase B at OUT = VREF, and its comment put the virtual ground's leakage at 1 nA where the operating point shows 26.6 pA at ff_hot.
     - noise rows at ff_hot
     - Phase B is held at VREF + 12 ΔVBE at each corner, and each phase prints its virtual-ground leakage; the leakage (0.065 C over the 10.5 us between the holds at ff_hot) is budgeted in doc/notes/pga_vg_leakage.md.
     - Rows noise_single and noise_averaged (benches/noise.tcl).
   * - R14
     - Gain-48 settling came from a stand-in step through 20 kOhm, to which COFF's drive was tuned, while r_e is 26 to 27 kOhm in use.
     - zoomed accuracy over process and supply
     - Gain 48 is settled from the real pnp at 25 and 45 C at every corner, and RO was swept against it. That left 0.0535 C at ss_cold, just above the 0.05 C row. The cause given then (r_e follows temperature and RO does not) was wrong, and R16 below restates it and closes the row.
     - Rows settling and settling_corners.
   * - R15
     - The charge frozen on the virtual ground when the reset opened (49 uV) was the largest noise term and was never cancelled, because phase A was sampled with the reset closed.
     - noise rows
     - The reset opens at the start of cycle 8, so both ADC samples are taken with it open (reviewed as C1 and C2 above, before it was built).
     - Rows noise_single and noise_averaged; row sequencer_cosim checks the new RST cycles.
   * - —
     - The leaf schematics are generated device grids with labels and no wires.
     - readability, not a row
     - Every leaf is drawn in xschem as its own source, with wires inside each group, labels between groups, bus instances for repeated units and the reason for each size beside its device. The generator is gone.
     - Netlists compared device by device before and after; LVS of the drawn DEM array still matches (signoff/cistemp_demarray.toml).

Review of the whole specification built
----------------------------------------

The landing of commit f3176e1 was read by a reviewer who had no part in it, with the specification, the plan and this table. It reran the settle bench at ss_cold, solved a small pole model of the phase-B network, and reran the channel's figures with ``signoff run`` on a clean clone and with ``signoff sim`` at corners that the locked table does not visit. R19 and R20 concern the model's agreement row and its planted fault, and were taken up with the model's range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The cause given for the settling miss (COFF's drive cannot follow r_e from 25 to 45 C) was not the cause. At ss and 1.6 V the gain-48 spread between 25 and 45 C was 0.003 C with res and cap low and 0.105 C with them high, with the same RO. The error is the slow phase-B mode, about (r_e + C_out C_tot / (C2 G_m)) C1 with the gain-48 loop, read at a fixed 9.5 us, and it scales with R·C.
     - settling missed (0.0535 C at ss_cold), 0.114 C at ff, 1.6 V, 125 C with res and cap high
     - The VG load (2 pF) and the OUT load (1 pF, moved from the OTA into the capacitor array) stay on at gain 12 and in the reset, and float at gain 48 once the reset opens. RO was shortened to 135 kOhm for the faster loop. Gain 48 now reads 0.027 C at ss_cold and 0.031 C at that crossing. Cause and runs in doc/notes/pga_gain48_settling.md. Gain 12 at the same crossing stays at -0.39 C, which the emitter's pole and the gain-12 loop set (doc/notes/pga_settling_hot_lowv.md), and stays pending.
     - Rows settling and settling_corners; the settle bench at every crossing in doc/crossings.md; the loops bench's gain-48 and zoomed reset copies.
   * - R17
     - The OTA gain row fed each OTA copy from an ideal 2 uA, while on the chip the bias follows VREF/R.
     - ota_gain judged away from its real bias
     - benches/fc_gain.sp feeds each copy from its own cistemp_bias, loaded as in the channel. At ff_hot that bias is 2.11 uA (5.6 % above 2 uA, not the 16 % feared), and the worst gain rose from 96.23 to 96.47 dB at 1.6 V with OUT at the top of its span.
     - Row ota_gain at both supplies and every corner.

   * - R18
     - The loop bench's reset-open margin moved from 122.7 to 98.6 deg with the same devices and nets, and could not be repeated.
     - an unexplained margin is no margin
     - The bench's PGA copies shared one VREF source through 1 kOhm, which carried 2.9 % of the stimulus at 1 MHz, so each figure held the other copies' response. Each copy now has its own reference, and the figures hold to 8 digits through shuffled device orders. No second operating point was found. The recorded move is larger than the coupling explains, so its cause is still unknown and the item stays pending (doc/notes/loops_reset_open_order.md). The bench now also judges the reset loop and both boosters at gain 48, with the loads off.
     - Row pga_loop_margin, worst 68.9 deg (pfet booster at ff_hot).
   * - R19
     - model.agreement_c compared the model with the transistors at the very temperature where its PGA terms were fitted, so only the unit currents and the pnp fit could differ (0.004 to 0.007 C). With ss_cold's process and supply the model read 0.19 C high at 125 C, where no row looked.
     - the model row could not fail, and the records at the hot end leaned on a model off by twice the limit
     - The model bench runs the block benches and the whole channel at -40 C, the corner's own temperature and 125 C, and the row takes the largest difference. That made the row fail at once: 0.161 C at ss_cold's 125 C. The PGA bench now runs in the analog core with the real units and their drive, the sequencer's 2 ns edges and reltol 1e-5. The model carries the sense line's residue at the phase-B hold, 4.6e-4 of the step at that point, as a term measured in the same bench. Worst difference 0.0118 C over the seven points (doc/notes/model_pga_bench.md, doc/model.md).
     - Row model_agreement at every corner over the three temperatures (signoff sim of the model bench on the working tree of 3f0bae2, and the CI run of e32dcaf: 0.0114, 0.0118 and 0.0082 C).
   * - R20
     - The fault that should move a figure of the model (sense gates on the force line) moved only the transistors; none of the model's parameters moved. dem_ratio sees output resistance, leakage and extracted capacitance, never mismatch, and nothing said so.
     - a fault and a row that showed less than they claimed
     - A second circuit fault, fc_degeneration_half, draws the OTA's fold degeneration R4 and R5 at half length. It reaches the model through its noise decks: on a patched copy the model's own averaged noise read 0.1399 C at ff_hot against 0.12 C, and its agreement stayed at 0.0095 C. mux_sense_on_force is kept on model_agreement. The datasheet and doc/notes/dem_layout.md state dem_ratio's reach, and the common-centroid cancellation as a property of the placement.
     - Faults fc_degeneration_half (spec:noise_averaged_model) and mux_sense_on_force (spec:model_agreement) in signoff/cistemp.toml, both caught in the CI run of e32dcaf (0.1399 C at ff_hot for the first).

Review of the settling fix
--------------------------

The landing of commit b4334b5 was read against the netlists, the RTL and the committed figures, and its CI was rerun on a clean clone. R21 concerns the loop bench's gain-48 copies and is taken up with the ADC mode. R23 concerns the model's agreement and was taken up with the model's range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The CI run took 56 min against its 30 min aim (33 min 59 s and 12,810 s of CPU in a later clean-clone run of b4334b5), and a whole-channel run 113 to 119 s against 60 s, and neither stood in signoff/pending.
     - every new mode adds whole-channel runs to a CI already twice its aim
     - The whole-channel clock keeps its 5 ns trapezoid through 1 kOhm as a behavioural source with one breakpoint in each rising edge, so a quiet cycle takes five steps instead of 28 and a run 0.67 of the CPU, every row figure within a tenth of its margin of b4334b5's at the three corners (signoff sim at tt and ff_hot, then the CI run of c975793). The loop bench and the OTA gain bench each solve one operating point for their AC analyses, on KLU (a quarter and a third of their CPU), the current bench runs 66 us, the model's unit currents and the noise decks' level operating points run on KLU, and a bench's points run side by side on a quarter of the cores. The CI run of c975793 took 24 min 47 s and 9,295 s of CPU, which meets the 30-minute aim and misses 9,000 s by 3 %, so the CPU time stands in signoff/pending with a whole-channel run's time.
     - README's run-time table; doc/notes/channel_clock_breakpoints.md, loops_operating_point.md, fc_gain_operating_point.md, model_units_operating_points.md, current_bench_length.md, bench_points_side_by_side.md; pending rows ci_cpu_time and channel_run_time.
   * - R23
     - The model's agreement rose from 0.004 to 0.007 C to 0.007 to 0.049 C with no cause found. A probable one was that CL now sits behind MLO, so the ADC gate's charge splits differently, which the model's PGA bench need not see the same way.
     - half the model row used by an unexplained term
     - The PGA bench was run at ss_cold, 1.6 V, -40 C with MLO shorted. Its one-unit step moved by -0.8 uV and the whole channel's by -10 uV, the record's resolution, so MLO is ruled out as a cause of more than 0.005 C. Two faults of the old PGA bench as large as the rise were found on this commit: its default tolerance (61 uV at ff, 2.0 V, 125 C) and its own current sources with slow edges. Both are fixed (R19). The commits of the rise were not rerun.
     - doc/model.md (the earlier rise) and doc/notes/model_pga_bench.md; row model_agreement.

Drawn PGA capacitor array
-------------------------

The PGA's capacitors were drawn as one array (layout/cistemp_pgacap.tcl) and put back into the channel, extracted. C1, COFF and C2 (its fixed unit and its three switched units) have their centroids on the array's centre unit in both directions, and so does the VG load, so a gradient that is linear in x or y leaves every ratio unchanged to first order. A full ring of dummies, both plates on VSS, gives the outer units the neighbours of the inner ones. The placement does not cancel a gradient with curvature, edge effects beyond the ring, or any systematic difference between units that the kit's models do not carry: they give each unit a random mismatch draw only, so none of this is simulated, and the ratio row sees the extracted wiring's couplings alone. Magic's extraction does not see coupling from m4 to the capm plate.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the array extracted and its wire estimates gone, OUT carried 14 fF where the estimate had put 200 fF, and the PGA loop at gain 48 with the ADC gate open had 57.6 deg at ff_hot, crossing at 16.4 MHz.
     - blocks pga_loop_margin; the margin had rested on an estimate
     - A fixed 200 fF MIM capacitor from OUT to VSS (CM) in the array. The copy then crosses at 7.02 MHz with 104.6 deg, and settling at ss_cold reads 0.0256 °C (doc/notes/pga_out_fixed_load.md).
     - Rows pga_loop_margin and settling_corners; pga_ratio, DRC and LVS of signoff/cistemp_pgacap.toml include CM.
   * - P2
     - The VG load's bottom plate floats at gain 48, so any coupling into VGL reaches VG through 2 pF. The first placement joined VGL on a bus beside SENSE: 41.6 fF from SENSE to VGL, and a gain-48 ratio error of 0.164 % at ff_hot against ±0.2 %.
     - took most of the ratio row's margin
     - VGL is joined on m2 under the dummy ring, clear of every other net: 9.5 fF, 0.043 % at ff_hot.
     - Row pga_ratio (doc/notes/pgacap_layout.md).
   * - P3
     - OUT routed over the virtual ground's top plates couples OUT to VG outside C2, and DRC and LVS pass.
     - a gain and offset error that only the ratios show
     - Inside the array every drive net runs on m2 under the bottom plates, and VG on m4 and m5 above them. The planted fault pgacap_out_over_vg runs OUT up column 0 on m4 beside the top plates' contact strips, and pga_ratio reads -0.77 to -0.98 %.
     - Fault pgacap_out_over_vg (spec:pga_ratio) in signoff/cistemp_pgacap.toml.
   * - R24
     - Documents put gain 12's 125 °C settling shortfall only at 1.6 V with res and cap high. It also falls short at ss at every supply, and at tt.
     - none, no row missed
     - Reworded (issue 24).
     - Pending row crossing_settling_passives_high.
