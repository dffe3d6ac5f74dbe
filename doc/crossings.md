# Crossings

Written by tools/crossings.tcl (`make crossings`) on 2026-12-21 from commit b4e8a3e. Each block's shortest bench runs once at the crossings below, outside CI, with `signoff sim`. The figures and verdicts are copied as signoff printed them, failures too. A row's limit is judged here at every crossing, including rows that the sign-off holds at fewer corners.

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
function ss_cold: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34348..0.34891, vout_b=0.85142..0.85687, idd_avg=-9.91e-05, idd_ua=99.1, reading_mv=507.96, reading_c=-36.925, reading_stopped_c=-36.925, error_pct=1.3191
function ss_cold_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34847..0.34863, vout_b=0.85646..0.85662, idd_avg=-0.00013118, idd_ua=131.18, reading_mv=508, reading_c=-36.906, reading_stopped_c=-36.907, error_pct=1.3269
function ss_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34887..0.35211, vout_b=1.2209..1.2242, idd_avg=-9.3065e-05, idd_ua=93.065, reading_mv=872.02, reading_c=132.38, reading_stopped_c=132.38, error_pct=1.8539
function ss_hot_plow: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34859..0.34877, vout_b=1.2226..1.2227, idd_avg=-0.00012353, idd_ua=123.53, reading_mv=873.98, reading_c=133.29, reading_stopped_c=133.29, error_pct=2.0833
function ff_hot_lowv: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34867..0.34899, vout_b=1.2235..1.2238, idd_avg=-0.00011848, idd_ua=118.48, reading_mv=874.81, reading_c=133.68, reading_stopped_c=133.68, error_pct=2.18
function ff_hot_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.34893..0.3537, vout_b=1.2214..1.2263, idd_avg=-8.9308e-05, idd_ua=89.308, reading_mv=872.42, reading_c=132.57, reading_stopped_c=132.57, error_pct=1.9015
function ff_cold_phigh: fall_a=1.4007e-05..0.00019401, fall_b=2.4506e-05..0.00020451, vout_a=0.3478..0.3488, vout_b=0.85642..0.85742, idd_avg=-9.5562e-05, idd_ua=95.562, reading_mv=508.63, reading_c=-36.613, reading_stopped_c=-36.613, error_pct=1.4526
settle ss_cold: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.0032, error_wide_c=-0.0014, phase_a_zoom_25_mv=-0.0016, phase_b_zoom_25_mv=0.4588, error_zoom_25_c=0.0535, phase_a_zoom_45_mv=-0.0019, phase_b_zoom_45_mv=-0.4333, error_zoom_45_c=-0.0502, out48_min_v=0.4663, error_c=0.0535
settle ss_cold_plow: phase_a_wide_mv=-0.0002, phase_b_wide_mv=-0.0001, error_wide_c=0, phase_a_zoom_25_mv=-0.0002, phase_b_zoom_25_mv=0.0044, error_zoom_25_c=0.0005, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0223, error_zoom_45_c=-0.0026, out48_min_v=0.4824, error_c=0.0026
settle ss_hot_lowv: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.58, error_wide_c=-0.2697, phase_a_zoom_25_mv=-0.0016, phase_b_zoom_25_mv=0.4588, error_zoom_25_c=0.0535, phase_a_zoom_45_mv=-0.0019, phase_b_zoom_45_mv=-0.4333, error_zoom_45_c=-0.0502, out48_min_v=0.4663, error_c=0.2697
settle ss_hot_plow: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.006, error_wide_c=-0.0027, phase_a_zoom_25_mv=-0.0002, phase_b_zoom_25_mv=0.0044, error_zoom_25_c=0.0005, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0223, error_zoom_45_c=-0.0026, out48_min_v=0.4824, error_c=0.0027
settle ff_hot_lowv: phase_a_wide_mv=-0, phase_b_wide_mv=-0.009, error_wide_c=-0.0042, phase_a_zoom_25_mv=-0.0002, phase_b_zoom_25_mv=0.0181, error_zoom_25_c=0.0021, phase_a_zoom_45_mv=-0.0002, phase_b_zoom_45_mv=-0.0291, error_zoom_45_c=-0.0034, out48_min_v=0.4964, error_c=0.0042
settle ff_hot_phigh: phase_a_wide_mv=-0.0001, phase_b_wide_mv=-0.831, error_wide_c=-0.3864, phase_a_zoom_25_mv=-0.0018, phase_b_zoom_25_mv=0.9783, error_zoom_25_c=0.1139, phase_a_zoom_45_mv=-0.0021, phase_b_zoom_45_mv=-0.2694, error_zoom_45_c=-0.0311, out48_min_v=0.4657, error_c=0.3864
settle ff_cold_phigh: phase_a_wide_mv=0, phase_b_wide_mv=-0.0037, error_wide_c=-0.0017, phase_a_zoom_25_mv=-0.0018, phase_b_zoom_25_mv=0.9783, error_zoom_25_c=0.1139, phase_a_zoom_45_mv=-0.0021, phase_b_zoom_45_mv=-0.2694, error_zoom_45_c=-0.0311, out48_min_v=0.4657, error_c=0.1139
loops ss_cold: ugf_reset_adc=3.0891e+06, phase_at_reset_adc=-63.327, ugf_reset_open=4.9237e+06, phase_at_reset_open=-61.016, ugf_g12_adc=1.9239e+06, phase_at_g12_adc=-60.85, ugf_g12_open=4.9929e+06, phase_at_g12_open=-75.832, ugf_g48_adc=2.3347e+05, phase_at_g48_adc=-69.321, ugf_g48_open=1.0952e+06, phase_at_g48_open=-57.802, ugf_boost_n=4.7044e+06, phase_at_boost_n=-103.58, ugf_boost_p=1.5553e+06, phase_at_boost_p=-105.15, ugf_bias=1.1576e+06, phase_at_bias=-58.712, pm_reset_adc_deg=116.67, pm_reset_open_deg=118.98, pm_g12_adc_deg=119.15, pm_g12_open_deg=104.17, pm_g48_adc_deg=110.68, pm_g48_open_deg=122.2, pm_boost_n_deg=76.418, pm_boost_p_deg=74.849, ugf_g12_open_mhz=4.9929, ugf_g48_adc_mhz=0.23347, bias_ugf_khz=1157.6, bias_pm_deg=121.29 and 1 more
loops ss_cold_plow: ugf_reset_adc=5.8188e+06, phase_at_reset_adc=-73.912, ugf_reset_open=1.7322e+06, phase_at_reset_open=-30.561, ugf_g12_adc=3.1026e+06, phase_at_g12_adc=-64.413, ugf_g12_open=7.7006e+06, phase_at_g12_open=-83.003, ugf_g48_adc=3.8351e+05, phase_at_g48_adc=-67.913, ugf_g48_open=1.7388e+06, phase_at_g48_open=-59.618, ugf_boost_n=5.6303e+06, phase_at_boost_n=-106.02, ugf_boost_p=1.9019e+06, phase_at_boost_p=-108.6, ugf_bias=1.5137e+06, phase_at_bias=-65.516, pm_reset_adc_deg=106.09, pm_reset_open_deg=149.44, pm_g12_adc_deg=115.59, pm_g12_open_deg=96.997, pm_g48_adc_deg=112.09, pm_g48_open_deg=120.38, pm_boost_n_deg=73.985, pm_boost_p_deg=71.398, ugf_g12_open_mhz=7.7006, ugf_g48_adc_mhz=0.38351, bias_ugf_khz=1513.7, bias_pm_deg=114.48 and 1 more
loops ss_hot_lowv: ugf_reset_adc=1.8177e+06, phase_at_reset_adc=-63.399, ugf_reset_open=2.5254e+06, phase_at_reset_open=-56.612, ugf_g12_adc=1.5673e+06, phase_at_g12_adc=-67.128, ugf_g12_open=3.7596e+06, phase_at_g12_open=-78.295, ugf_g48_adc=2.2823e+05, phase_at_g48_adc=-62.051, ugf_g48_open=9.6435e+05, phase_at_g48_open=-65.135, ugf_boost_n=3.4067e+06, phase_at_boost_n=-102.77, ugf_boost_p=1.111e+06, phase_at_boost_p=-107.15, ugf_bias=5.1325e+05, phase_at_bias=-54.213, pm_reset_adc_deg=116.6, pm_reset_open_deg=123.39, pm_g12_adc_deg=112.87, pm_g12_open_deg=101.7, pm_g48_adc_deg=117.95, pm_g48_open_deg=114.87, pm_boost_n_deg=77.23, pm_boost_p_deg=72.851, ugf_g12_open_mhz=3.7596, ugf_g48_adc_mhz=0.22823, bias_ugf_khz=513.25, bias_pm_deg=125.79 and 1 more
loops ss_hot_plow: ugf_reset_adc=3.0554e+06, phase_at_reset_adc=-69.049, ugf_reset_open=4.3997e+06, phase_at_reset_open=-64.589, ugf_g12_adc=2.4328e+06, phase_at_g12_adc=-69.444, ugf_g12_open=5.7256e+06, phase_at_g12_open=-84.026, ugf_g48_adc=3.4988e+05, phase_at_g48_adc=-62.389, ugf_g48_open=1.453e+06, phase_at_g48_open=-65.913, ugf_boost_n=4.0221e+06, phase_at_boost_n=-104.79, ugf_boost_p=1.3384e+06, phase_at_boost_p=-110.32, ugf_bias=7.755e+05, phase_at_bias=-60.661, pm_reset_adc_deg=110.95, pm_reset_open_deg=115.41, pm_g12_adc_deg=110.56, pm_g12_open_deg=95.974, pm_g48_adc_deg=117.61, pm_g48_open_deg=114.09, pm_boost_n_deg=75.214, pm_boost_p_deg=69.678, ugf_g12_open_mhz=5.7256, ugf_g48_adc_mhz=0.34988, bias_ugf_khz=775.5, bias_pm_deg=119.34 and 1 more
loops ff_hot_lowv: ugf_reset_adc=2.5763e+06, phase_at_reset_adc=-66.285, ugf_reset_open=3.4051e+06, phase_at_reset_open=-60.344, ugf_g12_adc=2.1834e+06, phase_at_g12_adc=-68.91, ugf_g12_open=4.9915e+06, phase_at_g12_open=-80.575, ugf_g48_adc=3.0789e+05, phase_at_g48_adc=-64.157, ugf_g48_open=1.3037e+06, phase_at_g48_open=-65.59, ugf_boost_n=3.9494e+06, phase_at_boost_n=-103.22, ugf_boost_p=1.3557e+06, phase_at_boost_p=-111.13, ugf_bias=7.5625e+05, phase_at_bias=-60.318, pm_reset_adc_deg=113.71, pm_reset_open_deg=119.66, pm_g12_adc_deg=111.09, pm_g12_open_deg=99.425, pm_g48_adc_deg=115.84, pm_g48_open_deg=114.41, pm_boost_n_deg=76.78, pm_boost_p_deg=68.867, ugf_g12_open_mhz=4.9915, ugf_g48_adc_mhz=0.30789, bias_ugf_khz=756.25, bias_pm_deg=119.68 and 1 more
loops ff_hot_phigh: ugf_reset_adc=1.5262e+06, phase_at_reset_adc=-62.034, ugf_reset_open=1.9498e+06, phase_at_reset_open=-55.063, ugf_g12_adc=1.4076e+06, phase_at_g12_adc=-66.737, ugf_g12_open=3.2933e+06, phase_at_g12_open=-75.616, ugf_g48_adc=2.003e+05, phase_at_g48_adc=-63.821, ugf_g48_open=8.6692e+05, phase_at_g48_open=-64.924, ugf_boost_n=3.3627e+06, phase_at_boost_n=-101.51, ugf_boost_p=1.1262e+06, phase_at_boost_p=-108.21, ugf_bias=4.9935e+05, phase_at_bias=-53.826, pm_reset_adc_deg=117.97, pm_reset_open_deg=124.94, pm_g12_adc_deg=113.26, pm_g12_open_deg=104.38, pm_g48_adc_deg=116.18, pm_g48_open_deg=115.08, pm_boost_n_deg=78.49, pm_boost_p_deg=71.788, ugf_g12_open_mhz=3.2933, ugf_g48_adc_mhz=0.2003, bias_ugf_khz=499.35, bias_pm_deg=126.17 and 1 more
loops ff_cold_phigh: ugf_reset_adc=1.8543e+06, phase_at_reset_adc=-62.08, ugf_reset_open=2.2383e+06, phase_at_reset_open=-54.857, ugf_g12_adc=1.6823e+06, phase_at_g12_adc=-58.885, ugf_g12_open=4.4278e+06, phase_at_g12_open=-71.119, ugf_g48_adc=2.0725e+05, phase_at_g48_adc=-72.544, ugf_g48_open=9.3349e+05, phase_at_g48_open=-56.659, ugf_boost_n=4.7657e+06, phase_at_boost_n=-102.95, ugf_boost_p=1.6142e+06, phase_at_boost_p=-107.24, ugf_bias=1.1782e+06, phase_at_bias=-59.174, pm_reset_adc_deg=117.92, pm_reset_open_deg=125.14, pm_g12_adc_deg=121.12, pm_g12_open_deg=108.88, pm_g48_adc_deg=107.46, pm_g48_open_deg=123.34, pm_boost_n_deg=77.05, pm_boost_p_deg=72.76, ugf_g12_open_mhz=4.4278, ugf_g48_adc_mhz=0.20725, bias_ugf_khz=1178.2, bias_pm_deg=120.83 and 1 more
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
fc_kick ss_cold: out_before_down=0.35, out_settled_down=0.55, out_settled_up=0.35002, out_late_down=0.54999, out_late_up=0.35002, vref_level=0.35, vg_low=0.2753, vg_high=0.42536, settle_down=1.7087e-05, settle_up=3.2369e-05, residue_down=0.0006341, residue_up=0.00080654, ramp_uv_per_us=1.1333, kick_down_mv=74.698, kick_up_mv=75.365, out_step_mv=199.99, recovery_down_us=7.0867, recovery_up_us=7.3693, residue_down_mv=0.6341, residue_up_mv=0.80654, recovery_us=7.3693
fc_kick ss_cold_plow: out_before_down=0.35, out_settled_down=0.54999, out_settled_up=0.35003, out_late_down=0.54999, out_late_up=0.35003, vref_level=0.35, vg_low=0.28218, vg_high=0.41795, settle_down=1.5122e-05, settle_up=3.0375e-05, residue_down=0.00012577, residue_up=0.00016601, ramp_uv_per_us=0.6, kick_down_mv=67.821, kick_up_mv=67.954, out_step_mv=199.99, recovery_down_us=5.1221, recovery_up_us=5.3752, residue_down_mv=0.12577, residue_up_mv=0.16601, recovery_us=5.3752
fc_kick ss_hot_lowv: out_before_down=0.35005, out_settled_down=0.55021, out_settled_up=0.35041, out_late_down=0.55017, out_late_up=0.35038, vref_level=0.35, vg_low=0.27439, vg_high=0.42688, settle_down=1.7858e-05, settle_up=3.3264e-05, residue_down=0.0010556, residue_up=0.0014675, ramp_uv_per_us=13.467, kick_down_mv=75.607, kick_up_mv=76.884, out_step_mv=200.16, recovery_down_us=7.8578, recovery_up_us=8.264, residue_down_mv=1.0556, residue_up_mv=1.4675, recovery_us=8.264
fc_kick ss_hot_plow: out_before_down=0.35007, out_settled_down=0.55027, out_settled_up=0.35052, out_late_down=0.55023, out_late_up=0.35048, vref_level=0.35, vg_low=0.28114, vg_high=0.4194, settle_down=1.5702e-05, settle_up=3.1097e-05, residue_down=0.00022631, residue_up=0.00033739, ramp_uv_per_us=15.133, kick_down_mv=68.864, kick_up_mv=69.401, out_step_mv=200.2, recovery_down_us=5.7021, recovery_up_us=6.0974, residue_down_mv=0.22631, residue_up_mv=0.33739, recovery_us=6.0974
fc_kick ff_hot_lowv: out_before_down=0.35004, out_settled_down=0.55024, out_settled_up=0.35051, out_late_down=0.5502, out_late_up=0.35046, vref_level=0.35, vg_low=0.28153, vg_high=0.41855, settle_down=1.5883e-05, settle_up=3.1191e-05, residue_down=0.00026977, residue_up=0.00036663, ramp_uv_per_us=15.167, kick_down_mv=68.469, kick_up_mv=68.547, out_step_mv=200.2, recovery_down_us=5.8832, recovery_up_us=6.1906, residue_down_mv=0.26977, residue_up_mv=0.36663, recovery_us=6.1906
fc_kick ff_hot_phigh: out_before_down=0.35003, out_settled_down=0.55018, out_settled_up=0.35039, out_late_down=0.55014, out_late_up=0.35037, vref_level=0.35, vg_low=0.2748, vg_high=0.42526, settle_down=1.8105e-05, settle_up=3.3407e-05, residue_down=0.0012529, residue_up=0.0016007, ramp_uv_per_us=13.967, kick_down_mv=75.199, kick_up_mv=75.264, out_step_mv=200.15, recovery_down_us=8.1054, recovery_up_us=8.4075, residue_down_mv=1.2529, residue_up_mv=1.6007, recovery_us=8.4075
fc_kick ff_cold_phigh: out_before_down=0.34999, out_settled_down=0.54999, out_settled_up=0.35001, out_late_down=0.54999, out_late_up=0.35001, vref_level=0.35, vg_low=0.27559, vg_high=0.42409, settle_down=1.7279e-05, settle_up=3.2496e-05, residue_down=0.00073122, residue_up=0.00087993, ramp_uv_per_us=1.3, kick_down_mv=74.408, kick_up_mv=74.092, out_step_mv=200, recovery_down_us=7.2789, recovery_up_us=7.4962, residue_down_mv=0.73122, residue_up_mv=0.87993, recovery_us=7.4962
seq_cosim ss_cold: errors=0, cpu_s=2.2
seq_cosim ss_cold_plow: errors=0, cpu_s=1.81
seq_cosim ss_hot_lowv: errors=0, cpu_s=1.64
seq_cosim ss_hot_plow: errors=0, cpu_s=1.55
seq_cosim ff_hot_lowv: errors=0, cpu_s=1.78
seq_cosim ff_hot_phigh: errors=0, cpu_s=1.44
seq_cosim ff_cold_phigh: errors=0, cpu_s=1.46
```

Verdicts:

```
row function_tt, missed on the schematic: 2.18 % (at least -2, at most 2) at ff_hot_lowv; 7 values from 1.3191 to 2.18, 2 outside
row function_corners, met on the schematic: 2.18 % (at least -3, at most 3) at ff_hot_lowv; 7 values from 1.3191 to 2.18
row settling, missed on the schematic: 0.3864 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0026 to 0.3864, 4 outside
row bias_loop_margin, met on the schematic: 114.4838 deg (at least 60) at ss_cold_plow; 7 values from 114.48 to 126.17
row pga_loop_margin, met on the schematic: 68.8668 deg (at least 60) at ff_hot_lowv; 7 values from 68.867 to 74.849
row startup, met on the schematic: 7.875 us (at most 20) at ff_hot_phigh; 7 values from 4.665 to 7.875
row settling_corners, missed on the schematic: 0.3864 °C (at most 0.05) at ff_hot_phigh; 7 values from 0.0026 to 0.3864, 4 outside
row mux_sense_ron, met on the schematic: 3.123133 kOhm (at most 30) at ss_cold; 7 values from 1.4933 to 3.1231
row mux_force_drop, met on the schematic: 0.02518463 V (at most 0.1) at ss_cold; 7 values from 0.011973 to 0.025185
row mux_leakage, met on the schematic: 0.155065 nA (at most 0.3) at ff_hot_lowv; 7 values from 0.0025696 to 0.15507
row ota_gain, met on the schematic: 96.23184 dB (at least 96) at ff_hot_lowv vdd=1.6; 14 values from 96.232 to 107.76
row ota_kick_recovery, met on the schematic: 8.40745 us (at most 9.5) at ff_hot_phigh; 7 values from 5.3752 to 8.4075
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
