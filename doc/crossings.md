# Crossings

Written by tools/crossings.tcl (`make crossings`) on 2026-12-20 from commit 4b11869. Each block's shortest bench runs once at the crossings below, outside CI, with `signoff sim`. The figures and verdicts are copied as signoff printed them, failures too. A row's limit is judged here at every crossing, including rows that the sign-off holds at fewer corners.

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
function ss_cold: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34427..0.34891, vout_b=0.85221..0.85687, idd_avg=-9.9363e-05, idd_ua=99.363, reading_mv=507.96, reading_c=-36.924, reading_stopped_c=-36.924, error_pct=1.3193
function ss_cold_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34847..0.34863, vout_b=0.85647..0.85663, idd_avg=-0.00013144, idd_ua=131.44, reading_mv=508, reading_c=-36.906, reading_stopped_c=-36.907, error_pct=1.3269
function ss_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34887..0.35212, vout_b=1.2209..1.2242, idd_avg=-9.3046e-05, idd_ua=93.046, reading_mv=872.01, reading_c=132.38, reading_stopped_c=132.38, error_pct=1.8528
function ss_hot_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34858..0.34876, vout_b=1.2225..1.2227, idd_avg=-0.0001231, idd_ua=123.1, reading_mv=873.97, reading_c=133.29, reading_stopped_c=133.28, error_pct=2.0815
function ff_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34868..0.349, vout_b=1.2235..1.2238, idd_avg=-0.00011871, idd_ua=118.71, reading_mv=874.81, reading_c=133.68, reading_stopped_c=133.68, error_pct=2.1804
function ff_hot_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34894..0.35373, vout_b=1.2214..1.2263, idd_avg=-8.9704e-05, idd_ua=89.704, reading_mv=872.43, reading_c=132.57, reading_stopped_c=132.58, error_pct=1.9021
function ff_cold_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34782..0.3488, vout_b=0.85644..0.85743, idd_avg=-9.6142e-05, idd_ua=96.142, reading_mv=508.63, reading_c=-36.611, reading_stopped_c=-36.611, error_pct=1.4536
settle ss_cold: phase_a_wide_mv=0, phase_b_wide_mv=-0.0034, error_wide_c=-0.0016, phase_a_zoom_25_mv=-0.0017, phase_b_zoom_25_mv=0.4579, error_zoom_25_c=0.0534, phase_a_zoom_45_mv=-0.002, phase_b_zoom_45_mv=-0.4329, error_zoom_45_c=-0.0501, out48_min_v=0.4699, error_c=0.0534
settle ss_cold_plow: phase_a_wide_mv=-0.0003, phase_b_wide_mv=-0.0003, error_wide_c=0, phase_a_zoom_25_mv=-0.0001, phase_b_zoom_25_mv=0.0047, error_zoom_25_c=0.0006, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0219, error_zoom_45_c=-0.0025, out48_min_v=0.4848, error_c=0.0025
settle ss_hot_lowv: phase_a_wide_mv=0.0001, phase_b_wide_mv=-0.58, error_wide_c=-0.2698, phase_a_zoom_25_mv=-0.0017, phase_b_zoom_25_mv=0.4579, error_zoom_25_c=0.0534, phase_a_zoom_45_mv=-0.002, phase_b_zoom_45_mv=-0.4329, error_zoom_45_c=-0.0501, out48_min_v=0.4699, error_c=0.2698
settle ss_hot_plow: phase_a_wide_mv=0, phase_b_wide_mv=-0.008, error_wide_c=-0.0037, phase_a_zoom_25_mv=-0.0001, phase_b_zoom_25_mv=0.0047, error_zoom_25_c=0.0006, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0219, error_zoom_45_c=-0.0025, out48_min_v=0.4848, error_c=0.0037
settle ff_hot_lowv: phase_a_wide_mv=-0, phase_b_wide_mv=-0.01, error_wide_c=-0.0047, phase_a_zoom_25_mv=-0.0002, phase_b_zoom_25_mv=0.0181, error_zoom_25_c=0.0021, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0286, error_zoom_45_c=-0.0033, out48_min_v=0.4963, error_c=0.0047
settle ff_hot_phigh: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.83, error_wide_c=-0.3859, phase_a_zoom_25_mv=-0.0018, phase_b_zoom_25_mv=0.9729, error_zoom_25_c=0.1133, phase_a_zoom_45_mv=-0.0021, phase_b_zoom_45_mv=-0.2664, error_zoom_45_c=-0.0307, out48_min_v=0.4611, error_c=0.3859
settle ff_cold_phigh: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.0037, error_wide_c=-0.0017, phase_a_zoom_25_mv=-0.0018, phase_b_zoom_25_mv=0.9729, error_zoom_25_c=0.1133, phase_a_zoom_45_mv=-0.0021, phase_b_zoom_45_mv=-0.2664, error_zoom_45_c=-0.0307, out48_min_v=0.4611, error_c=0.1133
loops ss_cold: ugf_reset_adc=3.1571e+06, phase_at_reset_adc=-63.724, ugf_reset_open=5.2327e+06, phase_at_reset_open=-63.745, ugf_g12_adc=1.9389e+06, phase_at_g12_adc=-60.81, ugf_g12_open=5.2117e+06, phase_at_g12_open=-77.806, ugf_g48_adc=2.3407e+05, phase_at_g48_adc=-69.251, ugf_g48_open=1.1008e+06, phase_at_g48_open=-57.795, ugf_boost_n=4.7049e+06, phase_at_boost_n=-102.34, ugf_boost_p=1.5547e+06, phase_at_boost_p=-105.13, ugf_bias=1.1575e+06, phase_at_bias=-58.712, pm_reset_adc_deg=116.28, pm_reset_open_deg=116.26, pm_g12_adc_deg=119.19, pm_g12_open_deg=102.19, pm_g48_adc_deg=110.75, pm_g48_open_deg=122.21, pm_boost_n_deg=77.655, pm_boost_p_deg=74.871, ugf_g12_open_mhz=5.2117, ugf_g48_adc_mhz=0.23407, bias_ugf_khz=1157.5, bias_pm_deg=121.29 and 1 more
loops ss_cold_plow: ugf_reset_adc=6.1314e+06, phase_at_reset_adc=-76.273, ugf_reset_open=9.7657e+06, phase_at_reset_open=-83.923, ugf_g12_adc=3.1398e+06, phase_at_g12_adc=-64.476, ugf_g12_open=8.1871e+06, phase_at_g12_open=-87.401, ugf_g48_adc=3.8407e+05, phase_at_g48_adc=-67.877, ugf_g48_open=1.7468e+06, phase_at_g48_open=-59.661, ugf_boost_n=5.639e+06, phase_at_boost_n=-102, ugf_boost_p=1.8993e+06, phase_at_boost_p=-108.56, ugf_bias=1.5136e+06, phase_at_bias=-65.516, pm_reset_adc_deg=103.73, pm_reset_open_deg=96.077, pm_g12_adc_deg=115.52, pm_g12_open_deg=92.599, pm_g48_adc_deg=112.12, pm_g48_open_deg=120.34, pm_boost_n_deg=77.999, pm_boost_p_deg=71.438, ugf_g12_open_mhz=8.1871, ugf_g48_adc_mhz=0.38407, bias_ugf_khz=1513.6, bias_pm_deg=114.48 and 1 more
loops ss_hot_lowv: ugf_reset_adc=1.8715e+06, phase_at_reset_adc=-63.951, ugf_reset_open=2.7332e+06, phase_at_reset_open=-58.581, ugf_g12_adc=1.5843e+06, phase_at_g12_adc=-67.394, ugf_g12_open=4.0113e+06, phase_at_g12_open=-82.515, ugf_g48_adc=2.2782e+05, phase_at_g48_adc=-62.097, ugf_g48_open=9.6564e+05, phase_at_g48_open=-65.266, ugf_boost_n=3.3917e+06, phase_at_boost_n=-99.043, ugf_boost_p=1.1101e+06, phase_at_boost_p=-107.12, ugf_bias=5.1324e+05, phase_at_bias=-54.214, pm_reset_adc_deg=116.05, pm_reset_open_deg=121.42, pm_g12_adc_deg=112.61, pm_g12_open_deg=97.485, pm_g48_adc_deg=117.9, pm_g48_open_deg=114.73, pm_boost_n_deg=80.957, pm_boost_p_deg=72.876, ugf_g12_open_mhz=4.0113, ugf_g48_adc_mhz=0.22782, bias_ugf_khz=513.24, bias_pm_deg=125.79 and 1 more
loops ss_hot_plow: ugf_reset_adc=3.223e+06, phase_at_reset_adc=-71.009, ugf_reset_open=5.0161e+06, phase_at_reset_open=-71.459, ugf_g12_adc=2.4755e+06, phase_at_g12_adc=-70.336, ugf_g12_open=6.2034e+06, phase_at_g12_open=-92.541, ugf_g48_adc=3.478e+05, phase_at_g48_adc=-62.562, ugf_g48_open=1.4487e+06, phase_at_g48_open=-66.272, ugf_boost_n=3.821e+06, phase_at_boost_n=-97.016, ugf_boost_p=1.3354e+06, phase_at_boost_p=-110.17, ugf_bias=7.7547e+05, phase_at_bias=-60.661, pm_reset_adc_deg=108.99, pm_reset_open_deg=108.54, pm_g12_adc_deg=109.66, pm_g12_open_deg=87.459, pm_g48_adc_deg=117.44, pm_g48_open_deg=113.73, pm_boost_n_deg=82.984, pm_boost_p_deg=69.826, ugf_g12_open_mhz=6.2034, ugf_g48_adc_mhz=0.3478, bias_ugf_khz=775.47, bias_pm_deg=119.34 and 1 more
loops ff_hot_lowv: ugf_reset_adc=2.6572e+06, phase_at_reset_adc=-66.9, ugf_reset_open=3.6686e+06, phase_at_reset_open=-62.248, ugf_g12_adc=2.213e+06, phase_at_g12_adc=-69.105, ugf_g12_open=5.3956e+06, phase_at_g12_open=-85.168, ugf_g48_adc=3.0785e+05, phase_at_g48_adc=-64.166, ugf_g48_open=1.3084e+06, phase_at_g48_open=-65.704, ugf_boost_n=3.9353e+06, phase_at_boost_n=-98.68, ugf_boost_p=1.3536e+06, phase_at_boost_p=-111.06, ugf_bias=7.5622e+05, phase_at_bias=-60.318, pm_reset_adc_deg=113.1, pm_reset_open_deg=117.75, pm_g12_adc_deg=110.89, pm_g12_open_deg=94.832, pm_g48_adc_deg=115.83, pm_g48_open_deg=114.3, pm_boost_n_deg=81.32, pm_boost_p_deg=68.939, ugf_g12_open_mhz=5.3956, ugf_g48_adc_mhz=0.30785, bias_ugf_khz=756.22, bias_pm_deg=119.68 and 1 more
loops ff_hot_phigh: ugf_reset_adc=1.5465e+06, phase_at_reset_adc=-62.027, ugf_reset_open=2.0119e+06, phase_at_reset_open=-55.254, ugf_g12_adc=1.4222e+06, phase_at_g12_adc=-66.625, ugf_g12_open=3.4769e+06, phase_at_g12_open=-77.505, ugf_g48_adc=2.0079e+05, phase_at_g48_adc=-63.761, ugf_g48_open=8.7161e+05, phase_at_g48_open=-64.895, ugf_boost_n=3.5058e+06, phase_at_boost_n=-100.92, ugf_boost_p=1.126e+06, phase_at_boost_p=-108.2, ugf_bias=4.9933e+05, phase_at_bias=-53.826, pm_reset_adc_deg=117.97, pm_reset_open_deg=124.75, pm_g12_adc_deg=113.38, pm_g12_open_deg=102.5, pm_g48_adc_deg=116.24, pm_g48_open_deg=115.1, pm_boost_n_deg=79.079, pm_boost_p_deg=71.796, ugf_g12_open_mhz=3.4769, ugf_g48_adc_mhz=0.20079, bias_ugf_khz=499.33, bias_pm_deg=126.17 and 1 more
loops ff_cold_phigh: ugf_reset_adc=1.8706e+06, phase_at_reset_adc=-61.924, ugf_reset_open=2.2727e+06, phase_at_reset_open=-54.676, ugf_g12_adc=1.6986e+06, phase_at_g12_adc=-58.77, ugf_g12_open=4.5798e+06, phase_at_g12_open=-71.854, ugf_g48_adc=2.0847e+05, phase_at_g48_adc=-72.38, ugf_g48_open=9.4452e+05, phase_at_g48_open=-56.621, ugf_boost_n=4.8659e+06, phase_at_boost_n=-103.65, ugf_boost_p=1.6146e+06, phase_at_boost_p=-107.23, ugf_bias=1.1782e+06, phase_at_bias=-59.174, pm_reset_adc_deg=118.08, pm_reset_open_deg=125.32, pm_g12_adc_deg=121.23, pm_g12_open_deg=108.15, pm_g48_adc_deg=107.62, pm_g48_open_deg=123.38, pm_boost_n_deg=76.353, pm_boost_p_deg=72.768, ugf_g12_open_mhz=4.5798, ugf_g48_adc_mhz=0.20847, bias_ugf_khz=1178.2, bias_pm_deg=120.83 and 1 more
startup ss_cold: unit_early=9.2425e-07, time_us=7.3068, unit_ua=0.92425, idd_ua=12.154, vbp_v=0.35671, vbc_v=0.15935
startup ss_cold_plow: unit_early=1.2336e-06, time_us=4.9402, unit_ua=1.2336, idd_ua=16.18, vbp_v=0.33776, vbc_v=0.1468
startup ss_hot_lowv: unit_early=8.461e-07, time_us=7.355, unit_ua=0.8461, idd_ua=11.254, vbp_v=0.6163, vbc_v=0.43103
startup ss_hot_plow: unit_early=1.1295e-06, time_us=4.665, unit_ua=1.1295, idd_ua=14.995, vbp_v=0.58951, vbc_v=0.41047
startup ff_hot_lowv: unit_early=1.056e-06, time_us=5.015, unit_ua=1.056, idd_ua=14.043, vbp_v=0.61848, vbc_v=0.44072
startup ff_hot_phigh: unit_early=7.9106e-07, time_us=7.875, unit_ua=0.79106, idd_ua=10.541, vbp_v=0.64469, vbc_v=0.46096
startup ff_cold_phigh: unit_early=8.6397e-07, time_us=6.1373, unit_ua=0.86397, idd_ua=11.386, vbp_v=0.38246, vbc_v=0.1856
mux_switch ss_cold: drop_force_v=0.025185, ron_sense_kohm=3.1231, leak_na=0.0025886
mux_switch ss_cold_plow: drop_force_v=0.025185, ron_sense_kohm=3.1231, leak_na=0.0025886
mux_switch ss_hot_lowv: drop_force_v=0.016609, ron_sense_kohm=2.0721, leak_na=0.056061
mux_switch ss_hot_plow: drop_force_v=0.016609, ron_sense_kohm=2.0721, leak_na=0.067719
mux_switch ff_hot_lowv: drop_force_v=0.011973, ron_sense_kohm=1.4933, leak_na=0.15507
mux_switch ff_hot_phigh: drop_force_v=0.011973, ron_sense_kohm=1.4933, leak_na=0.13003
mux_switch ff_cold_phigh: drop_force_v=0.012489, ron_sense_kohm=1.549, leak_na=0.0025696
fc_kick ss_cold: out_before_down=0.35, out_settled_down=0.525, out_settled_up=0.35003, vref_level=0.35, vg_low=0.28485, vg_high=0.41561, settle_down=1.7047e-05, settle_up=3.2175e-05, residue_down=0.00057708, residue_up=0.00067224, kick_down_mv=65.15, kick_up_mv=65.609, out_step_mv=175, recovery_down_us=7.0465, recovery_up_us=7.1749, residue_down_mv=0.57708, residue_up_mv=0.67224, recovery_us=7.1749
fc_kick ss_cold_plow: out_before_down=0.35, out_settled_down=0.52499, out_settled_up=0.35002, vref_level=0.35, vg_low=0.29048, vg_high=0.40936, settle_down=1.5078e-05, settle_up=3.0154e-05, residue_down=0.00011934, residue_up=0.00013115, kick_down_mv=59.517, kick_up_mv=59.358, out_step_mv=174.99, recovery_down_us=5.0779, recovery_up_us=5.1539, residue_down_mv=0.11934, residue_up_mv=0.13115, recovery_us=5.1539
fc_kick ss_hot_lowv: out_before_down=0.35005, out_settled_down=0.52521, out_settled_up=0.35041, vref_level=0.35, vg_low=0.28381, vg_high=0.41704, settle_down=1.9132e-05, settle_up=3.2395e-05, residue_down=0.0010996, residue_up=0.0010953, kick_down_mv=66.19, kick_up_mv=67.041, out_step_mv=175.16, recovery_down_us=9.1321, recovery_up_us=7.3947, residue_down_mv=1.0996, residue_up_mv=1.0953, recovery_us=9.1321
fc_kick ss_hot_plow: out_before_down=0.35006, out_settled_down=0.52527, out_settled_up=0.35052, vref_level=0.35, vg_low=0.28957, vg_high=0.41081, settle_down=1.8158e-05, settle_up=3.0035e-05, residue_down=0.00036084, residue_up=0.00011889, kick_down_mv=60.432, kick_up_mv=60.814, out_step_mv=175.2, recovery_down_us=8.1583, recovery_up_us=5.0351, residue_down_mv=0.36084, residue_up_mv=0.11889, recovery_us=8.1583
fc_kick ff_hot_lowv: out_before_down=0.35005, out_settled_down=0.52525, out_settled_up=0.3505, vref_level=0.35, vg_low=0.29005, vg_high=0.40992, settle_down=1.8226e-05, settle_up=3.0172e-05, residue_down=0.00039506, residue_up=0.0001557, kick_down_mv=59.945, kick_up_mv=59.92, out_step_mv=175.2, recovery_down_us=8.226, recovery_up_us=5.1716, residue_down_mv=0.39506, residue_up_mv=0.1557, recovery_us=8.226
fc_kick ff_hot_phigh: out_before_down=0.35004, out_settled_down=0.52519, out_settled_up=0.3504, vref_level=0.35, vg_low=0.28432, vg_high=0.41589, settle_down=1.9332e-05, settle_up=3.2621e-05, residue_down=0.0012615, residue_up=0.0012537, kick_down_mv=65.676, kick_up_mv=65.89, out_step_mv=175.15, recovery_down_us=9.3316, recovery_up_us=7.6212, residue_down_mv=1.2615, residue_up_mv=1.2537, recovery_us=9.3316
fc_kick ff_cold_phigh: out_before_down=0.35, out_settled_down=0.525, out_settled_up=0.35002, vref_level=0.35, vg_low=0.28483, vg_high=0.4149, settle_down=1.7227e-05, settle_up=3.2335e-05, residue_down=0.00065407, residue_up=0.00074851, kick_down_mv=65.171, kick_up_mv=64.897, out_step_mv=175, recovery_down_us=7.2268, recovery_up_us=7.3354, residue_down_mv=0.65407, residue_up_mv=0.74851, recovery_us=7.3354
seq_cosim ss_cold: errors=0, cpu_s=1.56
seq_cosim ss_cold_plow: errors=0, cpu_s=1.56
seq_cosim ss_hot_lowv: errors=0, cpu_s=1.49
seq_cosim ss_hot_plow: errors=0, cpu_s=2.29
seq_cosim ff_hot_lowv: errors=0, cpu_s=1.74
seq_cosim ff_hot_phigh: errors=0, cpu_s=2.42
seq_cosim ff_cold_phigh: errors=0, cpu_s=2.05
```

Verdicts:

```
row function_tt, missed on the schematic: 2.1804 % (at least -2, at most 2) at ff_hot_lowv; 7 values from 1.3193 to 2.1804, 2 outside
row function_corners, met on the schematic: 2.1804 % (at least -3, at most 3) at ff_hot_lowv; 7 values from 1.3193 to 2.1804
row settling, missed on the schematic: 0.3859 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0025 to 0.3859, 4 outside
row bias_loop_margin, met on the schematic: 114.4839 deg (at least 60) at ss_cold_plow; 7 values from 114.48 to 126.17
row pga_loop_margin, met on the schematic: 68.9388 deg (at least 60) at ff_hot_lowv; 7 values from 68.939 to 74.871
row startup, met on the schematic: 7.875 us (at most 20) at ff_hot_phigh; 7 values from 4.665 to 7.875
row settling_corners, missed on the schematic: 0.3859 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0025 to 0.3859, 4 outside
row mux_sense_ron, met on the schematic: 3.123133 kOhm (at most 30) at ss_cold; 7 values from 1.4933 to 3.1231
row mux_force_drop, met on the schematic: 0.02518463 V (at most 0.1) at ss_cold; 7 values from 0.011973 to 0.025185
row mux_leakage, met on the schematic: 0.155065 nA (at most 0.3) at ff_hot_lowv; 7 values from 0.0025696 to 0.15507
row ota_gain, missed on the schematic: 87.38836 dB (at least 96) at ff_hot_phigh vdd=2.0; 14 values from 87.388 to 106.57, 3 outside
row ota_kick_recovery, met on the schematic: 9.33165 us (at most 9.5) at ff_hot_phigh; 7 values from 5.1539 to 9.3316
row sequencer_cosim, met on the schematic: 0 (at most 0) at ss_cold; 7 values from 0 to 0
Not a sign-off. Schematic of cistemp_miller, cistemp_biascore, cistemp_fc_probe, cistemp_site, cistemp_mux and 6 more; runs in build/crossings/cistemp/spec
```

## cistemp_demarray

Command: `signoff sim build/crossings/cistemp_demarray_crossings.toml demarray --corner ss_cold,ss_cold_plow,ss_hot_lowv,ss_hot_plow,ff_hot_lowv,ff_hot_phigh,ff_cold_phigh -j 8 --out build/crossings/cistemp_demarray`, exit status 0.

| Bench | Block |
|---|---|
| demarray | DEM unit array, extracted: current ratio |

Figures:

```
demarray ss_cold: i_all=9.3242e-06, i_unit0=1.1655e-06, i_unit1=1.1655e-06, i_unit2=1.1655e-06, i_unit3=1.1655e-06, i_unit4=1.1655e-06, i_unit5=1.1655e-06, i_unit6=1.1655e-06, i_unit7=1.1655e-06, i_all_ua=9.3242, i_unit_ua=1.1655, ratio_error_pct=-0.0016087
demarray ss_cold_plow: i_all=1.2143e-05, i_unit0=1.5179e-06, i_unit1=1.5179e-06, i_unit2=1.5179e-06, i_unit3=1.5179e-06, i_unit4=1.5179e-06, i_unit5=1.5179e-06, i_unit6=1.5179e-06, i_unit7=1.5179e-06, i_all_ua=12.143, i_unit_ua=1.5179, ratio_error_pct=-0.0015317
demarray ss_hot_lowv: i_all=7.7652e-06, i_unit0=9.707e-07, i_unit1=9.707e-07, i_unit2=9.707e-07, i_unit3=9.707e-07, i_unit4=9.707e-07, i_unit5=9.707e-07, i_unit6=9.707e-07, i_unit7=9.707e-07, i_all_ua=7.7652, i_unit_ua=0.9707, ratio_error_pct=-0.0056815
demarray ss_hot_plow: i_all=1.0233e-05, i_unit0=1.2791e-06, i_unit1=1.2791e-06, i_unit2=1.2791e-06, i_unit3=1.2791e-06, i_unit4=1.2791e-06, i_unit5=1.2791e-06, i_unit6=1.2791e-06, i_unit7=1.2791e-06, i_all_ua=10.233, i_unit_ua=1.2791, ratio_error_pct=-0.0047102
demarray ff_hot_lowv: i_all=9.7204e-06, i_unit0=1.2151e-06, i_unit1=1.2151e-06, i_unit2=1.2151e-06, i_unit3=1.2151e-06, i_unit4=1.2151e-06, i_unit5=1.2151e-06, i_unit6=1.2151e-06, i_unit7=1.2151e-06, i_all_ua=9.7204, i_unit_ua=1.2151, ratio_error_pct=-0.0055859
demarray ff_hot_phigh: i_all=7.3745e-06, i_unit0=9.2187e-07, i_unit1=9.2187e-07, i_unit2=9.2187e-07, i_unit3=9.2187e-07, i_unit4=9.2187e-07, i_unit5=9.2187e-07, i_unit6=9.2187e-07, i_unit7=9.2187e-07, i_all_ua=7.3745, i_unit_ua=0.92187, ratio_error_pct=-0.006499
demarray ff_cold_phigh: i_all=8.8732e-06, i_unit0=1.1092e-06, i_unit1=1.1092e-06, i_unit2=1.1092e-06, i_unit3=1.1092e-06, i_unit4=1.1092e-06, i_unit5=1.1092e-06, i_unit6=1.1092e-06, i_unit7=1.1092e-06, i_all_ua=8.8732, i_unit_ua=1.1092, ratio_error_pct=-0.0018144
```

Verdicts:

```
row dem_ratio, met: -0.006498991 % (at least -0.1, at most 0.1) at ff_hot_phigh; 7 values from -0.006499 to -0.0015317
Not a sign-off. Extracted netlists; runs in build/crossings/cistemp_demarray/spec
```
