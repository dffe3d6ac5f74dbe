# Crossings

Written by tools/crossings.tcl (`make crossings`) on 2026-12-21 from commit 41baba5. Each block's shortest bench runs once at the crossings below, outside CI, with `signoff sim`. The figures and verdicts are copied as signoff printed them, failures too. A row's limit is judged here at every crossing, including rows that the sign-off holds at fewer corners.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.6 V | -40 C | high |
| ss_cold_plow | ss | 1.6 V | -40 C | low |
| ss_hot_lowv | ss | 1.6 V | 125 C | high |
| ss_hot_plow | ss | 1.6 V | 125 C | low |
| ff_hot_lowv | ff | 1.6 V | 125 C | low |
| ff_hot_phigh | ff | 1.6 V | 125 C | high |
| ff_cold_phigh | ff | 1.6 V | -40 C | high |

## cistemp

Command: `signoff sim build/crossings/cistemp_crossings.toml startup loops mux_switch fc_gain fc_kick settle seq_cosim function --corner ss_cold,ss_cold_plow,ss_hot_lowv,ss_hot_plow,ff_hot_lowv,ff_hot_phigh,ff_cold_phigh -j 8 --out build/crossings/cistemp`, exit status 1.

| Bench | Block |
|---|---|
| startup | bias: start-up from a supply ramp |
| loops | bias and PGA: loop gains |
| mux_switch | site mux: gate resistance, drop and leakage |
| fc_gain | PGA OTA: open-loop gain over the output span |
| fc_kick | PGA OTA: recovery from a virtual-ground kick |
| settle | PGA: settling at the ADC's hold instants |
| seq_cosim | sequencer: conversion table through d_cosim |
| function | whole channel: one DEM rotation |

Figures:

```
function ss_cold: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34823..0.3489, vout_b=0.8562..0.85686, idd_avg=-9.9034e-05, idd_ua=99.034, reading_mv=507.97, reading_c=-36.92, reading_stopped_c=-36.92, error_pct=1.3209
function ss_cold_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34861..0.34861, vout_b=0.85662..0.85662, idd_avg=-0.00013111, idd_ua=131.11, reading_mv=508.01, reading_c=-36.9, reading_stopped_c=-36.9, error_pct=1.3295
function ss_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34885..0.34929, vout_b=1.2209..1.2213, idd_avg=-9.3026e-05, idd_ua=93.026, reading_mv=872.04, reading_c=132.39, reading_stopped_c=132.39, error_pct=1.8567
function ss_hot_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34855..0.34856, vout_b=1.2226..1.2226, idd_avg=-0.00012348, idd_ua=123.48, reading_mv=874.01, reading_c=133.31, reading_stopped_c=133.31, error_pct=2.0869
function ff_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34862..0.34864, vout_b=1.2235..1.2235, idd_avg=-0.00011845, idd_ua=118.45, reading_mv=874.9, reading_c=133.72, reading_stopped_c=133.72, error_pct=2.1902
function ff_hot_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.3489..0.34961, vout_b=1.2214..1.2221, idd_avg=-8.9268e-05, idd_ua=89.268, reading_mv=872.49, reading_c=132.6, reading_stopped_c=132.6, error_pct=1.9095
function ff_cold_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34868..0.34875, vout_b=0.85733..0.8574, idd_avg=-9.5507e-05, idd_ua=95.507, reading_mv=508.65, reading_c=-36.602, reading_stopped_c=-36.602, error_pct=1.4574
settle ss_cold: phase_a_wide_mv=-0.0005, phase_b_wide_mv=-0.0034, error_wide_c=-0.0013, phase_a_zoom_25_mv=-0.0037, phase_b_zoom_25_mv=0.0801, error_zoom_25_c=0.0097, phase_a_zoom_45_mv=-0.0046, phase_b_zoom_45_mv=-0.2398, error_zoom_45_c=-0.0273, out48_min_v=0.4907, error_c=0.0273
settle ss_cold_plow: phase_a_wide_mv=-0.0008, phase_b_wide_mv=0, error_wide_c=0.0004, phase_a_zoom_25_mv=-0.0004, phase_b_zoom_25_mv=0.0003, error_zoom_25_c=0.0001, phase_a_zoom_45_mv=-0.0003, phase_b_zoom_45_mv=-0.003, error_zoom_45_c=-0.0003, out48_min_v=0.4977, error_c=0.0004
settle ss_hot_lowv: phase_a_wide_mv=0, phase_b_wide_mv=-0.58, error_wide_c=-0.2697, phase_a_zoom_25_mv=-0.0037, phase_b_zoom_25_mv=0.0801, error_zoom_25_c=0.0097, phase_a_zoom_45_mv=-0.0046, phase_b_zoom_45_mv=-0.2398, error_zoom_45_c=-0.0273, out48_min_v=0.4907, error_c=0.2697
settle ss_hot_plow: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.004, error_wide_c=-0.0018, phase_a_zoom_25_mv=-0.0004, phase_b_zoom_25_mv=0.0003, error_zoom_25_c=0.0001, phase_a_zoom_45_mv=-0.0003, phase_b_zoom_45_mv=-0.003, error_zoom_45_c=-0.0003, out48_min_v=0.4977, error_c=0.0018
settle ff_hot_lowv: phase_a_wide_mv=-0.0004, phase_b_wide_mv=-0.009, error_wide_c=-0.004, phase_a_zoom_25_mv=-0.001, phase_b_zoom_25_mv=0.0021, error_zoom_25_c=0.0004, phase_a_zoom_45_mv=-0.0011, phase_b_zoom_45_mv=-0.0073, error_zoom_45_c=-0.0007, out48_min_v=0.4984, error_c=0.004
settle ff_hot_phigh: phase_a_wide_mv=-0.0003, phase_b_wide_mv=-0.832, error_wide_c=-0.3868, phase_a_zoom_25_mv=-0.0061, phase_b_zoom_25_mv=0.2542, error_zoom_25_c=0.0303, phase_a_zoom_45_mv=-0.0074, phase_b_zoom_45_mv=-0.2026, error_zoom_45_c=-0.0227, out48_min_v=0.4969, error_c=0.3868
settle ff_cold_phigh: phase_a_wide_mv=-0.0004, phase_b_wide_mv=-0.0037, error_wide_c=-0.0015, phase_a_zoom_25_mv=-0.0061, phase_b_zoom_25_mv=0.2542, error_zoom_25_c=0.0303, phase_a_zoom_45_mv=-0.0074, phase_b_zoom_45_mv=-0.2026, error_zoom_45_c=-0.0227, out48_min_v=0.4969, error_c=0.0303
loops ss_cold: ugf_reset_adc=2.9208e+06, phase_at_reset_adc=-60.522, ugf_reset_open=4.4736e+06, phase_at_reset_open=-54.95, ugf_g12_adc=1.8623e+06, phase_at_g12_adc=-59.179, ugf_g12_open=4.7624e+06, phase_at_g12_open=-69.313, ugf_g48_adc=4.8369e+05, phase_at_g48_adc=-52.198, ugf_g48_open=8.7767e+06, phase_at_g48_open=-72.824, ugf_reset48_adc=2.663e+06, phase_at_reset48_adc=-62.521, ugf_reset48_open=3.7654e+06, phase_at_reset48_open=-56.548, ugf_boost_n=4.7042e+06, phase_at_boost_n=-103.58, ugf_boost_p=1.5553e+06, phase_at_boost_p=-105.15, ugf_boost_n_g48_adc=4.7111e+06, phase_at_boost_n_g48_adc=-104.56, ugf_boost_n_g48_open=4.6426e+06, phase_at_boost_n_g48_open=-103.33, ugf_boost_p_g48_adc=1.5497e+06, phase_at_boost_p_g48_adc=-105.03, ugf_boost_p_g48_open=1.5533e+06, phase_at_boost_p_g48_open=-105.04, ugf_bias=1.8519e+06, phase_at_bias=-71.985 and 19 more
loops ss_cold_plow: ugf_reset_adc=5.5473e+06, phase_at_reset_adc=-68.175, ugf_reset_open=8.884e+06, phase_at_reset_open=-67.802, ugf_g12_adc=3.0003e+06, phase_at_g12_adc=-61.663, ugf_g12_open=7.4761e+06, phase_at_g12_open=-74.296, ugf_g48_adc=7.8525e+05, phase_at_g48_adc=-52.191, ugf_g48_open=1.1664e+07, phase_at_g48_open=-75.197, ugf_reset48_adc=5.2081e+06, phase_at_reset48_adc=-70.393, ugf_reset48_open=7.9454e+06, phase_at_reset48_open=-69.208, ugf_boost_n=5.6295e+06, phase_at_boost_n=-106.01, ugf_boost_p=1.902e+06, phase_at_boost_p=-108.6, ugf_boost_n_g48_adc=5.6331e+06, phase_at_boost_n_g48_adc=-107.24, ugf_boost_n_g48_open=5.5417e+06, phase_at_boost_n_g48_open=-105.69, ugf_boost_p_g48_adc=1.8886e+06, phase_at_boost_p_g48_adc=-108.3, ugf_boost_p_g48_open=1.8958e+06, phase_at_boost_p_g48_open=-108.35, ugf_bias=2.3146e+06, phase_at_bias=-78.292 and 19 more
loops ss_hot_lowv: ugf_reset_adc=1.7464e+06, phase_at_reset_adc=-61.726, ugf_reset_open=2.3642e+06, phase_at_reset_open=-53.853, ugf_g12_adc=1.531e+06, phase_at_g12_adc=-65.252, ugf_g12_open=3.6098e+06, phase_at_g12_open=-71.945, ugf_g48_adc=5.7466e+05, phase_at_g48_adc=-53.459, ugf_g48_open=6.2736e+06, phase_at_g48_open=-75.351, ugf_reset48_adc=1.6052e+06, phase_at_reset48_adc=-63.911, ugf_reset48_open=2.0539e+06, phase_at_reset48_open=-56.563, ugf_boost_n=3.4066e+06, phase_at_boost_n=-102.77, ugf_boost_p=1.111e+06, phase_at_boost_p=-107.15, ugf_boost_n_g48_adc=3.4096e+06, phase_at_boost_n_g48_adc=-103.81, ugf_boost_n_g48_open=3.3613e+06, phase_at_boost_n_g48_open=-102.46, ugf_boost_p_g48_adc=1.1061e+06, phase_at_boost_p_g48_adc=-106.95, ugf_boost_p_g48_open=1.1091e+06, phase_at_boost_p_g48_open=-106.98, ugf_bias=8.444e+05, phase_at_bias=-63.632 and 19 more
loops ss_hot_plow: ugf_reset_adc=2.9335e+06, phase_at_reset_adc=-65.863, ugf_reset_open=4.1341e+06, phase_at_reset_open=-59.236, ugf_g12_adc=2.3726e+06, phase_at_g12_adc=-66.612, ugf_g12_open=5.5762e+06, phase_at_g12_open=-75.653, ugf_g48_adc=8.4752e+05, phase_at_g48_adc=-53.626, ugf_g48_open=8.3065e+06, phase_at_g48_open=-77.396, ugf_reset48_adc=2.7462e+06, phase_at_reset48_adc=-67.841, ugf_reset48_open=3.6758e+06, phase_at_reset48_open=-61.173, ugf_boost_n=4.0217e+06, phase_at_boost_n=-104.78, ugf_boost_p=1.3384e+06, phase_at_boost_p=-110.32, ugf_boost_n_g48_adc=4.0182e+06, phase_at_boost_n_g48_adc=-105.98, ugf_boost_n_g48_open=3.9507e+06, phase_at_boost_n_g48_open=-104.33, ugf_boost_p_g48_adc=1.3251e+06, phase_at_boost_p_g48_adc=-109.76, ugf_boost_p_g48_open=1.3318e+06, phase_at_boost_p_g48_open=-109.85, ugf_bias=1.1986e+06, phase_at_bias=-71.476 and 19 more
loops ff_hot_lowv: ugf_reset_adc=2.4859e+06, phase_at_reset_adc=-63.902, ugf_reset_open=3.2363e+06, phase_at_reset_open=-56.861, ugf_g12_adc=2.1397e+06, phase_at_g12_adc=-66.522, ugf_g12_open=4.8996e+06, phase_at_g12_open=-74.044, ugf_g48_adc=7.3984e+05, phase_at_g48_adc=-53.795, ugf_g48_open=6.9938e+06, phase_at_g48_open=-74.442, ugf_reset48_adc=2.3116e+06, phase_at_reset48_adc=-65.852, ugf_reset48_open=2.8805e+06, phase_at_reset48_open=-59.246, ugf_boost_n=3.949e+06, phase_at_boost_n=-103.21, ugf_boost_p=1.3558e+06, phase_at_boost_p=-111.13, ugf_boost_n_g48_adc=3.9371e+06, phase_at_boost_n_g48_adc=-104.46, ugf_boost_n_g48_open=3.8691e+06, phase_at_boost_n_g48_open=-102.58, ugf_boost_p_g48_adc=1.3449e+06, phase_at_boost_p_g48_adc=-110.66, ugf_boost_p_g48_open=1.3501e+06, phase_at_boost_p_g48_open=-110.72, ugf_bias=1.1679e+06, phase_at_bias=-71.163 and 19 more
loops ff_hot_phigh: ugf_reset_adc=1.4781e+06, phase_at_reset_adc=-60.897, ugf_reset_open=1.8607e+06, phase_at_reset_open=-53.476, ugf_g12_adc=1.3809e+06, phase_at_g12_adc=-65.188, ugf_g12_open=3.1874e+06, phase_at_g12_open=-70.742, ugf_g48_adc=5.0445e+05, phase_at_g48_adc=-53.567, ugf_g48_open=5.3875e+06, phase_at_g48_open=-73.037, ugf_reset48_adc=1.3593e+06, phase_at_reset48_adc=-63.184, ugf_reset48_open=1.6456e+06, phase_at_reset48_open=-56.589, ugf_boost_n=3.3625e+06, phase_at_boost_n=-101.51, ugf_boost_p=1.1262e+06, phase_at_boost_p=-108.21, ugf_boost_n_g48_adc=3.3588e+06, phase_at_boost_n_g48_adc=-102.63, ugf_boost_n_g48_open=3.3052e+06, phase_at_boost_n_g48_open=-101.03, ugf_boost_p_g48_adc=1.1211e+06, phase_at_boost_p_g48_adc=-108.02, ugf_boost_p_g48_open=1.124e+06, phase_at_boost_p_g48_open=-108.05, ugf_bias=8.2416e+05, phase_at_bias=-63.421 and 19 more
loops ff_cold_phigh: ugf_reset_adc=1.7889e+06, phase_at_reset_adc=-61.306, ugf_reset_open=2.1452e+06, phase_at_reset_open=-53.938, ugf_g12_adc=1.6349e+06, phase_at_g12_adc=-57.538, ugf_g12_open=4.2513e+06, phase_at_g12_open=-65.92, ugf_g48_adc=3.9499e+05, phase_at_g48_adc=-55.655, ugf_g48_open=7.7412e+06, phase_at_g48_open=-70.042, ugf_reset48_adc=1.6819e+06, phase_at_reset48_adc=-63.457, ugf_reset48_open=1.9613e+06, phase_at_reset48_open=-56.905, ugf_boost_n=4.7655e+06, phase_at_boost_n=-102.95, ugf_boost_p=1.6142e+06, phase_at_boost_p=-107.24, ugf_boost_n_g48_adc=4.774e+06, phase_at_boost_n_g48_adc=-103.97, ugf_boost_n_g48_open=4.6958e+06, phase_at_boost_n_g48_open=-102.65, ugf_boost_p_g48_adc=1.6082e+06, phase_at_boost_p_g48_adc=-107.13, ugf_boost_p_g48_open=1.612e+06, phase_at_boost_p_g48_open=-107.14, ugf_bias=1.8704e+06, phase_at_bias=-72.688 and 19 more
startup ss_cold: unit_early=9.2359e-07, time_us=5.5956, unit_ua=0.92359, idd_ua=12.146, vbp_v=0.35675, vbc_v=0.15958
startup ss_cold_plow: unit_early=1.2329e-06, time_us=3.8476, unit_ua=1.2329, idd_ua=16.17, vbp_v=0.3378, vbc_v=0.14699
startup ss_hot_lowv: unit_early=8.4577e-07, time_us=5.115, unit_ua=0.84577, idd_ua=11.249, vbp_v=0.61633, vbc_v=0.43118
startup ss_hot_plow: unit_early=1.1291e-06, time_us=3.315, unit_ua=1.1291, idd_ua=14.99, vbp_v=0.58954, vbc_v=0.4106
startup ff_hot_lowv: unit_early=1.0557e-06, time_us=3.535, unit_ua=1.0557, idd_ua=14.039, vbp_v=0.61851, vbc_v=0.44083
startup ff_hot_phigh: unit_early=7.9078e-07, time_us=5.465, unit_ua=0.79078, idd_ua=10.537, vbp_v=0.64472, vbc_v=0.46109
startup ff_cold_phigh: unit_early=8.6341e-07, time_us=4.4626, unit_ua=0.86341, idd_ua=11.379, vbp_v=0.3825, vbc_v=0.18581
mux_switch ss_cold: drop_force_v=0.025185, ron_sense_kohm=3.1231, leak_na=0.0025886
mux_switch ss_cold_plow: drop_force_v=0.025185, ron_sense_kohm=3.1231, leak_na=0.0025886
mux_switch ss_hot_lowv: drop_force_v=0.016609, ron_sense_kohm=2.0721, leak_na=0.056061
mux_switch ss_hot_plow: drop_force_v=0.016609, ron_sense_kohm=2.0721, leak_na=0.067719
mux_switch ff_hot_lowv: drop_force_v=0.011973, ron_sense_kohm=1.4933, leak_na=0.15507
mux_switch ff_hot_phigh: drop_force_v=0.011973, ron_sense_kohm=1.4933, leak_na=0.13003
mux_switch ff_cold_phigh: drop_force_v=0.012489, ron_sense_kohm=1.549, leak_na=0.0025696
fc_kick ss_cold: out_before_down=0.35, out_settled_down=0.54999, out_settled_up=0.35002, out_late_down=0.54999, out_late_up=0.35002, vref_level=0.35, vg_low=0.2665, vg_high=0.43396, settle_down=1.7089e-05, settle_up=3.2352e-05, residue_down=0.00063556, residue_up=0.00079545, ramp_uv_per_us=1.1333, kick_down_mv=83.497, kick_up_mv=83.958, out_step_mv=199.99, recovery_down_us=7.0892, recovery_up_us=7.352, residue_down_mv=0.63556, residue_up_mv=0.79545, recovery_us=7.352
fc_kick ss_cold_plow: out_before_down=0.35, out_settled_down=0.54999, out_settled_up=0.35002, out_late_down=0.54999, out_late_up=0.35002, vref_level=0.35, vg_low=0.27633, vg_high=0.42291, settle_down=1.5122e-05, settle_up=3.0361e-05, residue_down=0.00012579, residue_up=0.00016352, ramp_uv_per_us=0.6, kick_down_mv=73.671, kick_up_mv=72.906, out_step_mv=199.99, recovery_down_us=5.1222, recovery_up_us=5.361, residue_down_mv=0.12579, residue_up_mv=0.16352, recovery_us=5.361
fc_kick ss_hot_lowv: out_before_down=0.35005, out_settled_down=0.55021, out_settled_up=0.35041, out_late_down=0.55017, out_late_up=0.35038, vref_level=0.35, vg_low=0.25952, vg_high=0.44209, settle_down=1.7863e-05, settle_up=3.324e-05, residue_down=0.0010603, residue_up=0.001441, ramp_uv_per_us=13.4, kick_down_mv=90.483, kick_up_mv=92.093, out_step_mv=200.16, recovery_down_us=7.8634, recovery_up_us=8.2396, residue_down_mv=1.0603, residue_up_mv=1.441, recovery_us=8.2396
fc_kick ss_hot_plow: out_before_down=0.35007, out_settled_down=0.55027, out_settled_up=0.35052, out_late_down=0.55023, out_late_up=0.35048, vref_level=0.35, vg_low=0.27178, vg_high=0.42885, settle_down=1.5705e-05, settle_up=3.1074e-05, residue_down=0.00022705, residue_up=0.00032976, ramp_uv_per_us=15.133, kick_down_mv=78.215, kick_up_mv=78.849, out_step_mv=200.2, recovery_down_us=5.7053, recovery_up_us=6.0745, residue_down_mv=0.22705, residue_up_mv=0.32976, recovery_us=6.0745
fc_kick ff_hot_lowv: out_before_down=0.35004, out_settled_down=0.55024, out_settled_up=0.3505, out_late_down=0.5502, out_late_up=0.35045, vref_level=0.35, vg_low=0.27467, vg_high=0.42557, settle_down=1.5883e-05, settle_up=3.1176e-05, residue_down=0.00026972, residue_up=0.00036119, ramp_uv_per_us=15.133, kick_down_mv=75.327, kick_up_mv=75.567, out_step_mv=200.2, recovery_down_us=5.883, recovery_up_us=6.1755, residue_down_mv=0.26972, residue_up_mv=0.36119, recovery_us=6.1755
fc_kick ff_hot_phigh: out_before_down=0.35003, out_settled_down=0.55018, out_settled_up=0.35038, out_late_down=0.55014, out_late_up=0.35036, vref_level=0.35, vg_low=0.26372, vg_high=0.4364, settle_down=1.8106e-05, settle_up=3.3393e-05, residue_down=0.0012548, residue_up=0.0015829, ramp_uv_per_us=13.967, kick_down_mv=86.278, kick_up_mv=86.402, out_step_mv=200.15, recovery_down_us=8.1059, recovery_up_us=8.3931, residue_down_mv=1.2548, residue_up_mv=1.5829, recovery_us=8.3931
fc_kick ff_cold_phigh: out_before_down=0.34999, out_settled_down=0.54999, out_settled_up=0.35001, out_late_down=0.54999, out_late_up=0.35001, vref_level=0.35, vg_low=0.2687, vg_high=0.43048, settle_down=1.7278e-05, settle_up=3.2487e-05, residue_down=0.00073115, residue_up=0.00087226, ramp_uv_per_us=1.3, kick_down_mv=81.297, kick_up_mv=80.484, out_step_mv=200, recovery_down_us=7.2778, recovery_up_us=7.4867, residue_down_mv=0.73115, residue_up_mv=0.87226, recovery_us=7.4867
seq_cosim ss_cold: errors=0, cpu_s=2.24
seq_cosim ss_cold_plow: errors=0, cpu_s=2.16
seq_cosim ss_hot_lowv: errors=0, cpu_s=1.92
seq_cosim ss_hot_plow: errors=0, cpu_s=3.1
seq_cosim ff_hot_lowv: errors=0, cpu_s=2.06
seq_cosim ff_hot_phigh: errors=0, cpu_s=2.63
seq_cosim ff_cold_phigh: errors=0, cpu_s=2.21
```

Verdicts:

```
row function_tt, missed on the schematic: 2.1902 % (at least -2, at most 2) at ff_hot_lowv; 7 values from 1.3209 to 2.1902, 2 outside
row function_corners, met on the schematic: 2.1902 % (at least -3, at most 3) at ff_hot_lowv; 7 values from 1.3209 to 2.1902
row settling, missed on the schematic: 0.3868 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0004 to 0.3868, 2 outside
row bias_loop_margin, met on the schematic: 101.7075 deg (at least 60) at ss_cold_plow; 7 values from 101.71 to 116.58
row pga_loop_margin, met on the schematic: 68.8668 deg (at least 60) at ff_hot_lowv; 7 values from 68.867 to 74.849
row startup, met on the schematic: 5.595607 us (at most 20) at ss_cold; 7 values from 3.315 to 5.5956
row settling_corners, missed on the schematic: 0.3868 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0004 to 0.3868, 2 outside
row mux_sense_ron, met on the schematic: 3.123133 kOhm (at most 30) at ss_cold_plow; 7 values from 1.4933 to 3.1231
row mux_force_drop, met on the schematic: 0.02518463 V (at most 0.1) at ss_cold; 7 values from 0.011973 to 0.025185
row mux_leakage, met on the schematic: 0.155065 nA (at most 0.3) at ff_hot_lowv; 7 values from 0.0025696 to 0.15507
row ota_gain, met on the schematic: 96.47249 dB (at least 96) at ff_hot_lowv vdd=1.6; 14 values from 96.472 to 107.15
row ota_kick_recovery, met on the schematic: 8.39308 us (at most 9.5) at ff_hot_phigh; 7 values from 5.361 to 8.3931
row sequencer_cosim, met on the schematic: 0 (at most 0) at ss_cold; 7 values from 0 to 0
Not a sign-off. Schematic of cistemp_miller, cistemp_biascore, cistemp_fc_probe, cistemp_site, sky130_fd_sc_hd__buf_2 and 6 more; runs in build/crossings/cistemp/spec
```

## cistemp_demarray

Command: `signoff sim build/crossings/cistemp_demarray_crossings.toml demarray --corner ss_cold,ss_cold_plow,ss_hot_lowv,ss_hot_plow,ff_hot_lowv,ff_hot_phigh,ff_cold_phigh -j 8 --out build/crossings/cistemp_demarray`, exit status 0.

| Bench | Block |
|---|---|
| demarray | DEM unit array, extracted: current ratio |

Figures:

```
demarray ss_cold: i_all=9.3181e-06, i_unit0=1.1648e-06, i_unit1=1.1648e-06, i_unit2=1.1648e-06, i_unit3=1.1648e-06, i_unit4=1.1648e-06, i_unit5=1.1648e-06, i_unit6=1.1648e-06, i_unit7=1.1648e-06, i_all_ua=9.3181, i_unit_ua=1.1648, ratio_error_pct=-0.0015883
demarray ss_cold_plow: i_all=1.2136e-05, i_unit0=1.5171e-06, i_unit1=1.5171e-06, i_unit2=1.5171e-06, i_unit3=1.5171e-06, i_unit4=1.5171e-06, i_unit5=1.5171e-06, i_unit6=1.5171e-06, i_unit7=1.5171e-06, i_all_ua=12.136, i_unit_ua=1.5171, ratio_error_pct=-0.0014667
demarray ss_hot_lowv: i_all=7.7622e-06, i_unit0=9.7034e-07, i_unit1=9.7034e-07, i_unit2=9.7034e-07, i_unit3=9.7034e-07, i_unit4=9.7034e-07, i_unit5=9.7034e-07, i_unit6=9.7034e-07, i_unit7=9.7034e-07, i_all_ua=7.7622, i_unit_ua=0.97034, ratio_error_pct=-0.0056797
demarray ss_hot_plow: i_all=1.0229e-05, i_unit0=1.2787e-06, i_unit1=1.2787e-06, i_unit2=1.2787e-06, i_unit3=1.2787e-06, i_unit4=1.2787e-06, i_unit5=1.2787e-06, i_unit6=1.2787e-06, i_unit7=1.2787e-06, i_all_ua=10.229, i_unit_ua=1.2787, ratio_error_pct=-0.0047704
demarray ff_hot_lowv: i_all=9.7177e-06, i_unit0=1.2148e-06, i_unit1=1.2148e-06, i_unit2=1.2148e-06, i_unit3=1.2148e-06, i_unit4=1.2148e-06, i_unit5=1.2148e-06, i_unit6=1.2148e-06, i_unit7=1.2148e-06, i_all_ua=9.7177, i_unit_ua=1.2148, ratio_error_pct=-0.0056286
demarray ff_hot_phigh: i_all=7.3721e-06, i_unit0=9.2157e-07, i_unit1=9.2157e-07, i_unit2=9.2157e-07, i_unit3=9.2157e-07, i_unit4=9.2157e-07, i_unit5=9.2157e-07, i_unit6=9.2157e-07, i_unit7=9.2157e-07, i_all_ua=7.3721, i_unit_ua=0.92157, ratio_error_pct=-0.0065052
demarray ff_cold_phigh: i_all=8.8679e-06, i_unit0=1.1085e-06, i_unit1=1.1085e-06, i_unit2=1.1085e-06, i_unit3=1.1085e-06, i_unit4=1.1085e-06, i_unit5=1.1085e-06, i_unit6=1.1085e-06, i_unit7=1.1085e-06, i_all_ua=8.8679, i_unit_ua=1.1085, ratio_error_pct=-0.0017929
```

Verdicts:

```
row dem_ratio, met: -0.006505202 % (at least -0.1, at most 0.1) at ff_hot_phigh; 7 values from -0.0065052 to -0.0014667
Not a sign-off. Extracted netlists; runs in build/crossings/cistemp_demarray/spec
```
