# Model records

These records are too long for CI and come from the real-number model (model/cistemp_model.sv) behind the
sequencer's RTL, with its parameters taken from the block benches at each temperature and corner.
They were made by `make records` on commit 3f0bae2, which runs `signoff sim records/cistemp_records.toml records`
and writes this file with tools/records_doc.tcl. Every figure below is from the model, none from the transistors.

## Linearity

From `signoff sim records/cistemp_records.toml records --corner tt,ss_cold,ff_hot`, the runs without a mismatch
sample. Each temperature is one DEM rotation of eight conversions after two that set the pointers. The error is
after the two-point trim of tcl/bin/trim.tcl, at 0 and 85 °C for the wide range and 25 and 45 °C for the
zoomed range. The specification's limits are ±0.6 °C and ±0.2 °C.

| Corner | Wide, largest error after trim (°C) | Zoomed, largest error after trim (°C) |
|---|---|---|
| ff_hot | +0.200 | -0.0026 |
| ss_cold | +0.184 | -0.0059 |
| tt | +0.178 | -0.0037 |

Untrimmed readings of the wide range, in °C:

| Temperature (°C) | ff_hot | ss_cold | tt |
|---|---|---|---|
| -40 | -36.597 | -36.932 | -36.815 |
| -35 | -31.465 | -31.835 | -31.700 |
| -30 | -26.333 | -26.733 | -26.581 |
| -25 | -21.198 | -21.627 | -21.459 |
| -20 | -16.060 | -16.517 | -16.334 |
| -15 | -10.921 | -11.404 | -11.207 |
| -10 | -5.780 | -6.288 | -6.077 |
| -5 | -0.638 | -1.169 | -0.946 |
| 0 | 4.506 | 3.951 | 4.187 |
| 5 | 9.651 | 9.100 | 9.322 |
| 10 | 14.798 | 14.227 | 14.481 |
| 15 | 19.951 | 19.355 | 19.621 |
| 20 | 25.097 | 24.484 | 24.761 |
| 25 | 30.267 | 29.614 | 29.903 |
| 30 | 35.420 | 34.746 | 35.045 |
| 35 | 40.574 | 39.878 | 40.191 |
| 40 | 45.730 | 45.011 | 45.336 |
| 45 | 50.885 | 50.145 | 50.482 |
| 50 | 56.042 | 55.280 | 55.629 |
| 55 | 61.201 | 60.415 | 60.777 |
| 60 | 66.360 | 65.552 | 65.927 |
| 65 | 71.520 | 70.686 | 71.077 |
| 70 | 76.681 | 75.822 | 76.229 |
| 75 | 81.843 | 80.959 | 81.380 |
| 80 | 87.007 | 86.095 | 86.534 |
| 85 | 92.171 | 91.231 | 91.688 |
| 90 | 97.338 | 96.368 | 96.844 |
| 95 | 102.506 | 101.506 | 102.001 |
| 100 | 107.678 | 106.644 | 107.162 |
| 105 | 112.854 | 111.785 | 112.326 |
| 110 | 118.034 | 116.928 | 117.494 |
| 115 | 123.222 | 122.075 | 122.668 |
| 120 | 128.421 | 127.230 | 127.852 |
| 125 | 133.632 | 132.393 | 133.048 |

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
| ff_hot_sample_1 | +5.462 | +4.875 | 0.0828 | 0.0828 |
| ff_hot_sample_2 | +5.687 | +6.783 | 0.0817 | 0.0817 |
| ff_hot_sample_3 | +5.142 | +4.074 | 0.0832 | 0.0832 |
| ff_hot_sample_4 | +5.420 | +5.697 | 0.0832 | 0.0832 |
| ff_hot_sample_5 | +5.333 | +3.145 | 0.0827 | 0.0827 |
| ss_cold_sample_1 | +4.781 | +4.162 | 0.0700 | 0.0700 |
| ss_cold_sample_2 | +4.988 | +6.148 | 0.0689 | 0.0689 |
| ss_cold_sample_3 | +4.457 | +3.332 | 0.0703 | 0.0703 |
| ss_cold_sample_4 | +4.734 | +5.025 | 0.0704 | 0.0704 |
| ss_cold_sample_5 | +4.641 | +2.333 | 0.0699 | 0.0699 |
| tt_sample_1 | +5.085 | +4.479 | 0.0761 | 0.0761 |
| tt_sample_2 | +5.302 | +6.435 | 0.0750 | 0.0750 |
| tt_sample_3 | +4.765 | +3.662 | 0.0765 | 0.0765 |
| tt_sample_4 | +5.038 | +5.323 | 0.0765 | 0.0765 |
| tt_sample_5 | +4.951 | +2.692 | 0.0760 | 0.0760 |

Noise against the number of conversions averaged, DEM running, in °C rms:

| Sample | 1 | 8 | 16 | 32 | 64 | 128 | 256 |
|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 1.6495 | 0.0828 | 0.0578 | 0.0416 | 0.0287 | 0.0206 | 0.0140 |
| ff_hot_sample_2 | 1.5792 | 0.0817 | 0.0575 | 0.0400 | 0.0269 | 0.0194 | 0.0137 |
| ff_hot_sample_3 | 2.4219 | 0.0832 | 0.0581 | 0.0407 | 0.0287 | 0.0212 | 0.0168 |
| ff_hot_sample_4 | 2.1026 | 0.0832 | 0.0589 | 0.0416 | 0.0309 | 0.0237 | 0.0153 |
| ff_hot_sample_5 | 1.5591 | 0.0827 | 0.0589 | 0.0415 | 0.0298 | 0.0230 | 0.0153 |
| ss_cold_sample_1 | 1.7338 | 0.0700 | 0.0489 | 0.0352 | 0.0242 | 0.0174 | 0.0119 |
| ss_cold_sample_2 | 1.6651 | 0.0689 | 0.0485 | 0.0337 | 0.0227 | 0.0163 | 0.0115 |
| ss_cold_sample_3 | 2.5482 | 0.0703 | 0.0491 | 0.0344 | 0.0242 | 0.0179 | 0.0142 |
| ss_cold_sample_4 | 2.2124 | 0.0704 | 0.0498 | 0.0351 | 0.0261 | 0.0200 | 0.0129 |
| ss_cold_sample_5 | 1.6382 | 0.0699 | 0.0498 | 0.0351 | 0.0252 | 0.0194 | 0.0129 |
| tt_sample_1 | 1.6994 | 0.0761 | 0.0531 | 0.0382 | 0.0263 | 0.0189 | 0.0129 |
| tt_sample_2 | 1.6298 | 0.0750 | 0.0528 | 0.0367 | 0.0247 | 0.0178 | 0.0126 |
| tt_sample_3 | 2.4968 | 0.0765 | 0.0534 | 0.0374 | 0.0264 | 0.0195 | 0.0154 |
| tt_sample_4 | 2.1670 | 0.0765 | 0.0541 | 0.0382 | 0.0284 | 0.0218 | 0.0141 |
| tt_sample_5 | 1.6059 | 0.0760 | 0.0541 | 0.0382 | 0.0274 | 0.0211 | 0.0140 |
