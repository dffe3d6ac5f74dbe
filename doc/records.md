# Model records

These records are too long for CI and come from the real-number model (model/cistemp_model.sv) behind the
sequencer's RTL, with its parameters taken from the block benches at each temperature and corner.
They were made by `make records` on commit 64357f9, which runs `signoff sim records/cistemp_records.toml records`
and writes this file with tools/records_doc.tcl. Every figure below is from the model, none from the transistors.

## Linearity

From `signoff sim records/cistemp_records.toml records --corner tt,ss_cold,ff_hot`, the runs without a mismatch
sample. Each temperature is one DEM rotation of eight conversions after two that set the pointers. The error is
after the two-point trim of tcl/bin/trim.tcl, at 0 and 85 °C for the wide range and 25 and 45 °C for the
zoomed range. The specification's limits are ±0.6 °C and ±0.2 °C.

| Corner | Wide, largest error after trim (°C) | Zoomed, largest error after trim (°C) |
|---|---|---|
| ff_hot | +0.227 | -0.0038 |
| ss_cold | +0.213 | -0.0065 |
| tt | +0.204 | -0.0014 |

Untrimmed readings of the wide range, in °C:

| Temperature (°C) | ff_hot | ss_cold | tt |
|---|---|---|---|
| -40 | -36.628 | -36.931 | -36.830 |
| -35 | -31.496 | -31.833 | -31.715 |
| -30 | -26.362 | -26.730 | -26.594 |
| -25 | -21.226 | -21.622 | -21.473 |
| -20 | -16.089 | -16.512 | -16.347 |
| -15 | -10.949 | -11.400 | -11.219 |
| -10 | -5.807 | -6.289 | -6.089 |
| -5 | -0.665 | -1.169 | -0.957 |
| 0 | 4.479 | 3.954 | 4.176 |
| 5 | 9.625 | 9.110 | 9.312 |
| 10 | 14.772 | 14.238 | 14.473 |
| 15 | 19.922 | 19.367 | 19.613 |
| 20 | 25.072 | 24.498 | 24.754 |
| 25 | 30.241 | 29.630 | 29.896 |
| 30 | 35.394 | 34.764 | 35.040 |
| 35 | 40.547 | 39.899 | 40.184 |
| 40 | 45.701 | 45.035 | 45.329 |
| 45 | 50.856 | 50.172 | 50.475 |
| 50 | 56.012 | 55.311 | 55.622 |
| 55 | 61.168 | 60.449 | 60.771 |
| 60 | 66.326 | 65.589 | 65.921 |
| 65 | 71.484 | 70.727 | 71.070 |
| 70 | 76.643 | 75.870 | 76.222 |
| 75 | 81.803 | 81.012 | 81.373 |
| 80 | 86.963 | 86.158 | 86.527 |
| 85 | 92.124 | 91.303 | 91.680 |
| 90 | 97.287 | 96.449 | 96.835 |
| 95 | 102.453 | 101.596 | 101.992 |
| 100 | 107.622 | 106.747 | 107.151 |
| 105 | 112.798 | 111.900 | 112.317 |
| 110 | 117.977 | 117.053 | 117.489 |
| 115 | 123.197 | 122.216 | 122.678 |
| 120 | 128.393 | 127.388 | 127.868 |
| 125 | 133.603 | 132.571 | 133.068 |

## DEM running and stopped

From the same command with `--samples 5`, five mismatch samples at each corner's process and supply. Each
sample runs 2000 rotations (16000 conversions) at 27 °C with the
noise sources on, once with the DEM running and once stopped at unit 0. The error is the mean reading
less 27 °C before any trim, so it holds the untrimmed gain error of the pnp and PGA as well as the
units' mismatch. The noise is the rms of averages over N consecutive conversions (N = 8 is one rotation).
Both states run on the same noise seed, so over whole rotations their rms is the same. With the DEM running
a single conversion also carries its unit's mismatch, which a whole rotation cancels.

| Sample | Error, running (°C) | Error, stopped (°C) | Rms of one rotation, running (°C) | Rms of one rotation, stopped (°C) |
|---|---|---|---|---|
| ff_hot_sample_1 | +5.588 | +5.002 | 0.0864 | 0.0864 |
| ff_hot_sample_2 | +5.673 | +6.763 | 0.0851 | 0.0851 |
| ff_hot_sample_3 | +5.255 | +4.186 | 0.0865 | 0.0865 |
| ff_hot_sample_4 | +5.482 | +5.758 | 0.0865 | 0.0865 |
| ff_hot_sample_5 | +5.265 | +3.077 | 0.0860 | 0.0860 |
| ss_cold_sample_1 | +4.933 | +4.313 | 0.0735 | 0.0735 |
| ss_cold_sample_2 | +5.005 | +6.160 | 0.0722 | 0.0722 |
| ss_cold_sample_3 | +4.608 | +3.481 | 0.0735 | 0.0735 |
| ss_cold_sample_4 | +4.827 | +5.118 | 0.0735 | 0.0735 |
| ss_cold_sample_5 | +4.615 | +2.308 | 0.0731 | 0.0731 |
| tt_sample_1 | +5.219 | +4.613 | 0.0796 | 0.0796 |
| tt_sample_2 | +5.282 | +6.410 | 0.0783 | 0.0783 |
| tt_sample_3 | +4.891 | +3.787 | 0.0797 | 0.0797 |
| tt_sample_4 | +5.112 | +5.397 | 0.0797 | 0.0797 |
| tt_sample_5 | +4.902 | +2.643 | 0.0792 | 0.0792 |

Noise against the number of conversions averaged, DEM running, in °C rms:

| Sample | 1 | 8 | 16 | 32 | 64 | 128 | 256 |
|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 1.6525 | 0.0864 | 0.0603 | 0.0434 | 0.0299 | 0.0215 | 0.0146 |
| ff_hot_sample_2 | 1.5743 | 0.0851 | 0.0598 | 0.0416 | 0.0280 | 0.0202 | 0.0142 |
| ff_hot_sample_3 | 2.4273 | 0.0865 | 0.0604 | 0.0423 | 0.0298 | 0.0220 | 0.0175 |
| ff_hot_sample_4 | 2.0976 | 0.0865 | 0.0612 | 0.0432 | 0.0321 | 0.0246 | 0.0159 |
| ff_hot_sample_5 | 1.5604 | 0.0860 | 0.0612 | 0.0432 | 0.0310 | 0.0239 | 0.0158 |
| ss_cold_sample_1 | 1.7367 | 0.0735 | 0.0513 | 0.0369 | 0.0254 | 0.0183 | 0.0125 |
| ss_cold_sample_2 | 1.6598 | 0.0722 | 0.0508 | 0.0353 | 0.0238 | 0.0171 | 0.0121 |
| ss_cold_sample_3 | 2.5538 | 0.0735 | 0.0514 | 0.0360 | 0.0254 | 0.0187 | 0.0149 |
| ss_cold_sample_4 | 2.2073 | 0.0735 | 0.0520 | 0.0367 | 0.0273 | 0.0209 | 0.0135 |
| ss_cold_sample_5 | 1.6393 | 0.0731 | 0.0520 | 0.0367 | 0.0264 | 0.0203 | 0.0135 |
| tt_sample_1 | 1.7023 | 0.0796 | 0.0556 | 0.0400 | 0.0276 | 0.0198 | 0.0135 |
| tt_sample_2 | 1.6244 | 0.0783 | 0.0551 | 0.0383 | 0.0258 | 0.0186 | 0.0131 |
| tt_sample_3 | 2.5023 | 0.0797 | 0.0557 | 0.0390 | 0.0275 | 0.0203 | 0.0161 |
| tt_sample_4 | 2.1619 | 0.0797 | 0.0564 | 0.0398 | 0.0296 | 0.0227 | 0.0147 |
| tt_sample_5 | 1.6071 | 0.0792 | 0.0564 | 0.0398 | 0.0286 | 0.0220 | 0.0146 |
