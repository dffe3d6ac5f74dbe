# Crossings

Written by tools/crossings.tcl (`make crossings`) on 2026-12-21 from commit dd7a8b4. Each block's shortest bench runs once at the crossings below, outside CI, with `signoff sim`. The figures and verdicts are copied as signoff printed them, failures too. A row's limit is judged here at every crossing, including rows that the sign-off holds at fewer corners.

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
function ss_cold: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34825..0.3489, vout_b=0.8562..0.85686, idd_avg=-9.9034e-05, idd_ua=99.034, reading_mv=507.96, reading_c=-36.925, reading_stopped_c=-36.925, error_pct=1.3188
function ss_cold_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34861..0.34861, vout_b=0.8566..0.85661, idd_avg=-0.00013111, idd_ua=131.11, reading_mv=508, reading_c=-36.906, reading_stopped_c=-36.906, error_pct=1.3272
function ss_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34885..0.3493, vout_b=1.2207..1.2212, idd_avg=-9.3025e-05, idd_ua=93.025, reading_mv=871.88, reading_c=132.32, reading_stopped_c=132.31, error_pct=1.8379
function ss_hot_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34855..0.34856, vout_b=1.2225..1.2225, idd_avg=-0.00012349, idd_ua=123.48, reading_mv=873.99, reading_c=133.3, reading_stopped_c=133.3, error_pct=2.0837
function ff_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34862..0.34864, vout_b=1.2235..1.2235, idd_avg=-0.00011845, idd_ua=118.45, reading_mv=874.87, reading_c=133.71, reading_stopped_c=133.71, error_pct=2.1865
function ff_hot_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.3489..0.34962, vout_b=1.2212..1.2219, idd_avg=-8.9269e-05, idd_ua=89.269, reading_mv=872.28, reading_c=132.5, reading_stopped_c=132.5, error_pct=1.8847
function ff_cold_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34869..0.34875, vout_b=0.85733..0.85739, idd_avg=-9.5507e-05, idd_ua=95.507, reading_mv=508.64, reading_c=-36.609, reading_stopped_c=-36.609, error_pct=1.4544
settle ss_cold: phase_a_wide_mv=-0.0004, phase_b_wide_mv=-0.0046, error_wide_c=-0.002, phase_a_zoom_25_mv=-0.0041, phase_b_zoom_25_mv=0.1517, error_zoom_25_c=0.0181, phase_a_zoom_45_mv=-0.005, phase_b_zoom_45_mv=-0.225, error_zoom_45_c=-0.0256, out48_min_v=0.4935, error_c=0.0256
settle ss_cold_plow: phase_a_wide_mv=-0.0006, phase_b_wide_mv=-0.0001, error_wide_c=0.0002, phase_a_zoom_25_mv=-0.0003, phase_b_zoom_25_mv=0.0006, error_zoom_25_c=0.0001, phase_a_zoom_45_mv=-0.0004, phase_b_zoom_45_mv=-0.0039, error_zoom_45_c=-0.0004, out48_min_v=0.5, error_c=0.0004
settle ss_hot_lowv: phase_a_wide_mv=0, phase_b_wide_mv=-0.719, error_wide_c=-0.3344, phase_a_zoom_25_mv=-0.0041, phase_b_zoom_25_mv=0.1517, error_zoom_25_c=0.0181, phase_a_zoom_45_mv=-0.005, phase_b_zoom_45_mv=-0.225, error_zoom_45_c=-0.0256, out48_min_v=0.4935, error_c=0.3344
settle ss_hot_plow: phase_a_wide_mv=0, phase_b_wide_mv=-0.007, error_wide_c=-0.0033, phase_a_zoom_25_mv=-0.0003, phase_b_zoom_25_mv=0.0006, error_zoom_25_c=0.0001, phase_a_zoom_45_mv=-0.0004, phase_b_zoom_45_mv=-0.0039, error_zoom_45_c=-0.0004, out48_min_v=0.5, error_c=0.0033
settle ff_hot_lowv: phase_a_wide_mv=-0.0003, phase_b_wide_mv=-0.014, error_wide_c=-0.0064, phase_a_zoom_25_mv=-0.001, phase_b_zoom_25_mv=0.0043, error_zoom_25_c=0.0006, phase_a_zoom_45_mv=-0.001, phase_b_zoom_45_mv=-0.0071, error_zoom_45_c=-0.0007, out48_min_v=0.499, error_c=0.0064
settle ff_hot_phigh: phase_a_wide_mv=-0.0002, phase_b_wide_mv=-1.021, error_wide_c=-0.4747, phase_a_zoom_25_mv=-0.0063, phase_b_zoom_25_mv=0.3916, error_zoom_25_c=0.0463, phase_a_zoom_45_mv=-0.0078, phase_b_zoom_45_mv=-0.1395, error_zoom_45_c=-0.0153, out48_min_v=0.4988, error_c=0.4747
settle ff_cold_phigh: phase_a_wide_mv=-0.0002, phase_b_wide_mv=-0.0053, error_wide_c=-0.0024, phase_a_zoom_25_mv=-0.0063, phase_b_zoom_25_mv=0.3916, error_zoom_25_c=0.0463, phase_a_zoom_45_mv=-0.0078, phase_b_zoom_45_mv=-0.1395, error_zoom_45_c=-0.0153, out48_min_v=0.4988, error_c=0.0463
loops ss_cold: ugf_reset_adc=2.8806e+06, phase_at_reset_adc=-60.394, ugf_reset_open=4.3953e+06, phase_at_reset_open=-55.013, ugf_g12_adc=1.854e+06, phase_at_g12_adc=-58.693, ugf_g12_open=4.6603e+06, phase_at_g12_open=-68.852, ugf_g48_adc=4.7559e+05, phase_at_g48_adc=-52.032, ugf_g48_open=7.7189e+06, phase_at_g48_open=-70.218, ugf_reset48_adc=2.6479e+06, phase_at_reset48_adc=-62.453, ugf_reset48_open=3.7437e+06, phase_at_reset48_open=-56.668, ugf_boost_n=4.7042e+06, phase_at_boost_n=-103.58, ugf_boost_p=1.5553e+06, phase_at_boost_p=-105.15, ugf_boost_n_g48_adc=4.7111e+06, phase_at_boost_n_g48_adc=-104.56, ugf_boost_n_g48_open=4.6426e+06, phase_at_boost_n_g48_open=-103.33, ugf_boost_p_g48_adc=1.5497e+06, phase_at_boost_p_g48_adc=-105.03, ugf_boost_p_g48_open=1.5533e+06, phase_at_boost_p_g48_open=-105.04, ugf_bias=1.8519e+06, phase_at_bias=-71.985 and 19 more
loops ss_cold_plow: ugf_reset_adc=5.5087e+06, phase_at_reset_adc=-67.864, ugf_reset_open=8.8111e+06, phase_at_reset_open=-67.671, ugf_g12_adc=3.0415e+06, phase_at_g12_adc=-61.197, ugf_g12_open=7.5455e+06, phase_at_g12_open=-74.321, ugf_g48_adc=8.101e+05, phase_at_g48_adc=-51.421, ugf_g48_open=1.1533e+07, phase_at_g48_open=-75.963, ugf_reset48_adc=5.2225e+06, phase_at_reset48_adc=-70.298, ugf_reset48_open=7.9832e+06, phase_at_reset48_open=-69.432, ugf_boost_n=5.6295e+06, phase_at_boost_n=-106.01, ugf_boost_p=1.902e+06, phase_at_boost_p=-108.6, ugf_boost_n_g48_adc=5.6331e+06, phase_at_boost_n_g48_adc=-107.24, ugf_boost_n_g48_open=5.5417e+06, phase_at_boost_n_g48_open=-105.69, ugf_boost_p_g48_adc=1.8886e+06, phase_at_boost_p_g48_adc=-108.3, ugf_boost_p_g48_open=1.8958e+06, phase_at_boost_p_g48_open=-108.35, ugf_bias=2.3146e+06, phase_at_bias=-78.292 and 19 more
loops ss_hot_lowv: ugf_reset_adc=1.7223e+06, phase_at_reset_adc=-61.638, ugf_reset_open=2.3192e+06, phase_at_reset_open=-53.862, ugf_g12_adc=1.5257e+06, phase_at_g12_adc=-64.705, ugf_g12_open=3.5371e+06, phase_at_g12_open=-71.455, ugf_g48_adc=5.6377e+05, phase_at_g48_adc=-53.417, ugf_g48_open=5.5198e+06, phase_at_g48_open=-73.026, ugf_reset48_adc=1.5914e+06, phase_at_reset48_adc=-63.777, ugf_reset48_open=2.0356e+06, phase_at_reset48_open=-56.526, ugf_boost_n=3.4066e+06, phase_at_boost_n=-102.77, ugf_boost_p=1.111e+06, phase_at_boost_p=-107.15, ugf_boost_n_g48_adc=3.4096e+06, phase_at_boost_n_g48_adc=-103.81, ugf_boost_n_g48_open=3.3613e+06, phase_at_boost_n_g48_open=-102.46, ugf_boost_p_g48_adc=1.1061e+06, phase_at_boost_p_g48_adc=-106.95, ugf_boost_p_g48_open=1.1091e+06, phase_at_boost_p_g48_open=-106.98, ugf_bias=8.444e+05, phase_at_bias=-63.632 and 19 more
loops ss_hot_plow: ugf_reset_adc=2.896e+06, phase_at_reset_adc=-65.489, ugf_reset_open=4.0757e+06, phase_at_reset_open=-58.908, ugf_g12_adc=2.4029e+06, phase_at_g12_adc=-66.019, ugf_g12_open=5.6315e+06, phase_at_g12_open=-75.539, ugf_g48_adc=8.658e+05, phase_at_g48_adc=-53.712, ugf_g48_open=8.1988e+06, phase_at_g48_open=-77.94, ugf_reset48_adc=2.7376e+06, phase_at_reset48_adc=-67.512, ugf_reset48_open=3.6738e+06, phase_at_reset48_open=-60.921, ugf_boost_n=4.0217e+06, phase_at_boost_n=-104.78, ugf_boost_p=1.3384e+06, phase_at_boost_p=-110.32, ugf_boost_n_g48_adc=4.0182e+06, phase_at_boost_n_g48_adc=-105.98, ugf_boost_n_g48_open=3.9507e+06, phase_at_boost_n_g48_open=-104.33, ugf_boost_p_g48_adc=1.3251e+06, phase_at_boost_p_g48_adc=-109.76, ugf_boost_p_g48_open=1.3318e+06, phase_at_boost_p_g48_open=-109.85, ugf_bias=1.1986e+06, phase_at_bias=-71.476 and 19 more
loops ff_hot_lowv: ugf_reset_adc=2.4574e+06, phase_at_reset_adc=-63.584, ugf_reset_open=3.1879e+06, phase_at_reset_open=-56.544, ugf_g12_adc=2.1617e+06, phase_at_g12_adc=-65.887, ugf_g12_open=4.9424e+06, phase_at_g12_open=-73.722, ugf_g48_adc=7.5813e+05, phase_at_g48_adc=-53.85, ugf_g48_open=6.9366e+06, phase_at_g48_open=-75.024, ugf_reset48_adc=2.2988e+06, phase_at_reset48_adc=-65.494, ugf_reset48_open=2.8679e+06, phase_at_reset48_open=-58.906, ugf_boost_n=3.949e+06, phase_at_boost_n=-103.21, ugf_boost_p=1.3558e+06, phase_at_boost_p=-111.13, ugf_boost_n_g48_adc=3.9371e+06, phase_at_boost_n_g48_adc=-104.46, ugf_boost_n_g48_open=3.8691e+06, phase_at_boost_n_g48_open=-102.58, ugf_boost_p_g48_adc=1.3449e+06, phase_at_boost_p_g48_adc=-110.66, ugf_boost_p_g48_open=1.3501e+06, phase_at_boost_p_g48_open=-110.72, ugf_bias=1.1679e+06, phase_at_bias=-71.163 and 19 more
loops ff_hot_phigh: ugf_reset_adc=1.4568e+06, phase_at_reset_adc=-60.792, ugf_reset_open=1.8282e+06, phase_at_reset_open=-53.467, ugf_g12_adc=1.3744e+06, phase_at_g12_adc=-64.605, ugf_g12_open=3.1258e+06, phase_at_g12_open=-70.189, ugf_g48_adc=4.9556e+05, phase_at_g48_adc=-53.534, ugf_g48_open=4.7426e+06, phase_at_g48_open=-70.972, ugf_reset48_adc=1.3482e+06, phase_at_reset48_adc=-63.046, ugf_reset48_open=1.6298e+06, phase_at_reset48_open=-56.505, ugf_boost_n=3.3625e+06, phase_at_boost_n=-101.51, ugf_boost_p=1.1262e+06, phase_at_boost_p=-108.21, ugf_boost_n_g48_adc=3.3588e+06, phase_at_boost_n_g48_adc=-102.63, ugf_boost_n_g48_open=3.3052e+06, phase_at_boost_n_g48_open=-101.03, ugf_boost_p_g48_adc=1.1211e+06, phase_at_boost_p_g48_adc=-108.02, ugf_boost_p_g48_open=1.124e+06, phase_at_boost_p_g48_open=-108.05, ugf_bias=8.2416e+05, phase_at_bias=-63.421 and 19 more
loops ff_cold_phigh: ugf_reset_adc=1.7649e+06, phase_at_reset_adc=-61.23, ugf_reset_open=2.1114e+06, phase_at_reset_open=-53.975, ugf_g12_adc=1.6252e+06, phase_at_g12_adc=-56.975, ugf_g12_open=4.1583e+06, phase_at_g12_open=-65.363, ugf_g48_adc=3.8821e+05, phase_at_g48_adc=-55.455, ugf_g48_open=6.764e+06, phase_at_g48_open=-67.341, ugf_reset48_adc=1.6669e+06, phase_at_reset48_adc=-63.31, ugf_reset48_open=1.9441e+06, phase_at_reset48_open=-56.814, ugf_boost_n=4.7655e+06, phase_at_boost_n=-102.95, ugf_boost_p=1.6142e+06, phase_at_boost_p=-107.24, ugf_boost_n_g48_adc=4.774e+06, phase_at_boost_n_g48_adc=-103.97, ugf_boost_n_g48_open=4.6958e+06, phase_at_boost_n_g48_open=-102.65, ugf_boost_p_g48_adc=1.6082e+06, phase_at_boost_p_g48_adc=-107.13, ugf_boost_p_g48_open=1.612e+06, phase_at_boost_p_g48_open=-107.14, ugf_bias=1.8704e+06, phase_at_bias=-72.688 and 19 more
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
fc_kick ss_cold: out_before_down=0.35, out_settled_down=0.54732, out_settled_up=0.35002, out_late_down=0.54732, out_late_up=0.35003, vref_level=0.35, vg_low=0.26682, vg_high=0.43378, settle_down=1.7365e-05, settle_up=3.2609e-05, residue_down=0.00076122, residue_up=0.00093549, ramp_uv_per_us=1.4, kick_down_mv=83.176, kick_up_mv=83.78, out_step_mv=197.32, recovery_down_us=7.3654, recovery_up_us=7.6094, residue_down_mv=0.76122, residue_up_mv=0.93549, recovery_us=7.6094
fc_kick ss_cold_plow: out_before_down=0.35, out_settled_down=0.54657, out_settled_up=0.35002, out_late_down=0.54657, out_late_up=0.35002, vref_level=0.35, vg_low=0.27649, vg_high=0.42299, settle_down=1.5401e-05, settle_up=3.0628e-05, residue_down=0.00016815, residue_up=0.00021352, ramp_uv_per_us=0.63333, kick_down_mv=73.513, kick_up_mv=72.99, out_step_mv=196.57, recovery_down_us=5.4009, recovery_up_us=5.6278, residue_down_mv=0.16815, residue_up_mv=0.21352, recovery_us=5.6278
fc_kick ss_hot_lowv: out_before_down=0.35005, out_settled_down=0.54753, out_settled_up=0.3504, out_late_down=0.54749, out_late_up=0.35037, vref_level=0.35, vg_low=0.25993, vg_high=0.44159, settle_down=1.8124e-05, settle_up=3.3483e-05, residue_down=0.0012385, residue_up=0.0016501, ramp_uv_per_us=13.933, kick_down_mv=90.066, kick_up_mv=91.588, out_step_mv=197.48, recovery_down_us=8.1245, recovery_up_us=8.483, residue_down_mv=1.2385, residue_up_mv=1.6501, recovery_us=8.483
fc_kick ss_hot_plow: out_before_down=0.35007, out_settled_down=0.54685, out_settled_up=0.35051, out_late_down=0.5468, out_late_up=0.35047, vref_level=0.35, vg_low=0.27204, vg_high=0.42878, settle_down=1.5984e-05, settle_up=3.1337e-05, residue_down=0.00029152, residue_up=0.0004111, ramp_uv_per_us=14.9, kick_down_mv=77.96, kick_up_mv=78.785, out_step_mv=196.78, recovery_down_us=5.9838, recovery_up_us=6.3372, residue_down_mv=0.29152, residue_up_mv=0.4111, recovery_us=6.3372
fc_kick ff_hot_lowv: out_before_down=0.35004, out_settled_down=0.54682, out_settled_up=0.35049, out_late_down=0.54677, out_late_up=0.35045, vref_level=0.35, vg_low=0.2749, vg_high=0.42536, settle_down=1.6157e-05, settle_up=3.1438e-05, residue_down=0.00034168, residue_up=0.00044778, ramp_uv_per_us=14.933, kick_down_mv=75.097, kick_up_mv=75.356, out_step_mv=196.78, recovery_down_us=6.1568, recovery_up_us=6.4381, residue_down_mv=0.34168, residue_up_mv=0.44778, recovery_us=6.4381
fc_kick ff_hot_phigh: out_before_down=0.35003, out_settled_down=0.5475, out_settled_up=0.35038, out_late_down=0.54746, out_late_up=0.35036, vref_level=0.35, vg_low=0.26421, vg_high=0.43605, settle_down=1.8363e-05, settle_up=3.3632e-05, residue_down=0.0014528, residue_up=0.0018057, ramp_uv_per_us=14.567, kick_down_mv=85.793, kick_up_mv=86.048, out_step_mv=197.47, recovery_down_us=8.3633, recovery_up_us=8.6319, residue_down_mv=1.4528, residue_up_mv=1.8057, recovery_us=8.6319
fc_kick ff_cold_phigh: out_before_down=0.34999, out_settled_down=0.54731, out_settled_up=0.35001, out_late_down=0.54731, out_late_up=0.35001, vref_level=0.35, vg_low=0.26874, vg_high=0.43024, settle_down=1.7549e-05, settle_up=3.2743e-05, residue_down=0.00086891, residue_up=0.0010217, ramp_uv_per_us=1.6333, kick_down_mv=81.261, kick_up_mv=80.241, out_step_mv=197.32, recovery_down_us=7.5488, recovery_up_us=7.7433, residue_down_mv=0.86891, residue_up_mv=1.0217, recovery_us=7.7433
seq_cosim ss_cold: errors=0, cpu_s=3.16
seq_cosim ss_cold_plow: errors=0, cpu_s=3
seq_cosim ss_hot_lowv: errors=0, cpu_s=2.87
seq_cosim ss_hot_plow: errors=0, cpu_s=2.65
seq_cosim ff_hot_lowv: errors=0, cpu_s=2.8
seq_cosim ff_hot_phigh: errors=0, cpu_s=2.84
seq_cosim ff_cold_phigh: errors=0, cpu_s=3.05
```

Verdicts:

```
row function_tt, missed on the schematic: 2.1865 % (at least -2, at most 2) at ff_hot_lowv; 7 values from 1.3188 to 2.1865, 2 outside
row function_corners, met on the schematic: 2.1865 % (at least -3, at most 3) at ff_hot_lowv; 7 values from 1.3188 to 2.1865
row settling, missed on the schematic: 0.4747 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0004 to 0.4747, 2 outside
row bias_loop_margin, met on the schematic: 101.7075 deg (at least 60) at ss_cold_plow; 7 values from 101.71 to 116.58
row pga_loop_margin, met on the schematic: 68.8668 deg (at least 60) at ff_hot_lowv; 7 values from 68.867 to 74.849
row startup, met on the schematic: 5.595607 us (at most 20) at ss_cold; 7 values from 3.315 to 5.5956
row settling_corners, missed on the schematic: 0.4747 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0004 to 0.4747, 2 outside
row mux_sense_ron, met on the schematic: 3.123133 kOhm (at most 30) at ss_cold_plow; 7 values from 1.4933 to 3.1231
row mux_force_drop, met on the schematic: 0.02518463 V (at most 0.1) at ss_cold; 7 values from 0.011973 to 0.025185
row mux_leakage, met on the schematic: 0.155065 nA (at most 0.3) at ff_hot_lowv; 7 values from 0.0025696 to 0.15507
row ota_gain, met on the schematic: 96.47249 dB (at least 96) at ff_hot_lowv vdd=1.6; 14 values from 96.472 to 107.15
row ota_kick_recovery, met on the schematic: 8.63193 us (at most 9.5) at ff_hot_phigh; 7 values from 5.6278 to 8.6319
row sequencer_cosim, met on the schematic: 0 (at most 0) at ss_cold; 7 values from 0 to 0
Not a sign-off. Schematic of cistemp_miller, cistemp_biascore, cistemp_fc_probe, cistemp_site, sky130_fd_sc_hd__buf_2 and 5 more; runs in build/crossings/cistemp/spec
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

## cistemp_pgacap

Command: `signoff sim build/crossings/cistemp_pgacap_crossings.toml pgacap --corner ss_cold,ss_cold_plow,ss_hot_lowv,ss_hot_plow,ff_hot_lowv,ff_hot_phigh,ff_cold_phigh -j 8 --out build/crossings/cistemp_pgacap`, exit status 0.

| Bench | Block |
|---|---|
| pgacap | PGA capacitor array, extracted: charge ratios |

Figures:

```
pgacap ss_cold: a1=0.35, a2=-2.4082, a3=-2.638, b1=0.35, b2=-2.4091, b3=-2.4665, b4=-3.8745, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=2.0134e-12, off2=0.35, offset_step_v=0.35, gain12_error_pct=-0.0016822, gain48_error_pct=0.032833, offset_error_pct=0.0081834, ratio_error_pct=0.032833
pgacap ss_cold_plow: a1=0.35, a2=-1.8076, a3=-1.9874, b1=0.35, b2=-1.8085, b3=-1.8534, b4=-2.9548, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=4.6975e-12, off2=0.35, offset_step_v=0.35, gain12_error_pct=-0.0020532, gain48_error_pct=0.040777, offset_error_pct=0.0097446, ratio_error_pct=0.040777
pgacap ss_hot_lowv: a1=0.35, a2=-2.4082, a3=-2.638, b1=0.35, b2=-2.4091, b3=-2.4665, b4=-3.8744, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=3.5697e-07, off2=0.34999, offset_step_v=0.34999, gain12_error_pct=-0.0016859, gain48_error_pct=0.034567, offset_error_pct=0.0098982, ratio_error_pct=0.034567
pgacap ss_hot_plow: a1=0.35, a2=-1.8076, a3=-1.9874, b1=0.35, b2=-1.8085, b3=-1.8534, b4=-2.9548, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=2.8953e-07, off2=0.34999, offset_step_v=0.34999, gain12_error_pct=-0.0020624, gain48_error_pct=0.042989, offset_error_pct=0.012003, ratio_error_pct=0.042989
pgacap ff_hot_lowv: a1=0.35, a2=-1.8076, a3=-1.9874, b1=0.35, b2=-1.8085, b3=-1.8534, b4=-2.9548, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=3.7244e-06, off2=0.34999, offset_step_v=0.34999, gain12_error_pct=-0.0020856, gain48_error_pct=0.042965, offset_error_pct=0.011213, ratio_error_pct=0.042965
pgacap ff_hot_phigh: a1=0.35, a2=-2.4082, a3=-2.638, b1=0.35, b2=-2.4091, b3=-2.4665, b4=-3.8744, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=4.6499e-06, off2=0.34999, offset_step_v=0.34998, gain12_error_pct=-0.0012327, gain48_error_pct=0.034545, offset_error_pct=0.009242, ratio_error_pct=0.034545
pgacap ff_cold_phigh: a1=0.35, a2=-2.4082, a3=-2.638, b1=0.35, b2=-2.4091, b3=-2.4665, b4=-3.8745, sense1=0.7, sense2=0.8, out1=0.6, out2=0.7, off1=3.7662e-11, off2=0.35, offset_step_v=0.35, gain12_error_pct=-0.0016822, gain48_error_pct=0.03283, offset_error_pct=0.0081695, ratio_error_pct=0.03283
```

Verdicts:

```
row pga_ratio, met: 0.04298854 % (at least -0.2, at most 0.2) at ss_hot_plow; 7 values from 0.03283 to 0.042989
Not a sign-off. Extracted netlists; runs in build/crossings/cistemp_pgacap/spec
```
