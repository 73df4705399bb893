# Corner crossings

The shortest bench of each block is run once at the crossings of the specification's ranges that the sign-off corners leave out. These runs are outside CI, on commit 36bd087, and the verdicts are the ones that `signoff sim` printed. The comparator and step benches simulate schematic blocks. The threshold and drop benches simulate the extracted comparator bank, as every whole-circuit bench of `signoff/ortdss.toml` does, with the power stage as schematic.

You can repeat the whole set with `make crossings`, which runs at most two simulations at once and rewrites this page. The corners are defined in `crossings/ortdss.toml`. The step and drop benches take their rail voltages from the crossing, and the threshold rows are the 3-sigma of 30 fixed-seed mismatch samples.

## Crossings

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors | VR1 to VR4 (V) |
|---|---|---|---|---|---|
| ss_cold_high_rails | ss | 1.08 | -40 | wcs | 3.296, 2.472, 2.06, 1.751 |
| ff_hot_low_vdd | ff | 1.08 | 85 | bcs | 3.296, 2.472, 2.06, 1.751 |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | 3.104, 2.328, 1.94, 1.649 |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | 3.296, 2.472, 2.06, 1.751 |

## Results

A block works at a crossing when every row of its bench is met there. Each figure is the worst value of its row at that crossing.

| Block | Bench | Crossing | Works | Figures |
|---|---|---|---|---|
| comparator | comparator_cm | ss_cold_high_rails | yes | comparator_pair_margin_070 181.2401 mV<br>comparator_pair_margin_090 181.476 mV<br>comparator_delay_rise 0.6789 ns<br>comparator_delay_fall 5.5925 ns |
| comparator | comparator_cm | ff_hot_low_vdd | no | comparator_pair_margin_070 -51.03417 mV (missed)<br>comparator_pair_margin_090 -45.95145 mV (missed)<br>comparator_delay_rise 0.1255 ns<br>comparator_delay_fall 8.7767 ns |
| comparator | comparator_cm | ss_hot_bcs | yes | comparator_pair_margin_070 21.68566 mV<br>comparator_pair_margin_090 26.33465 mV<br>comparator_delay_rise 2.2766 ns<br>comparator_delay_fall 9.2045 ns |
| comparator | comparator_cm | ff_cold_wcs | yes | comparator_pair_margin_070 341.212 mV<br>comparator_pair_margin_090 341.6473 mV<br>comparator_delay_rise -1.7454 ns<br>comparator_delay_fall 5.6028 ns |
| comparator bank with ladder and rail monitor | threshold | ss_cold_high_rails | yes | threshold_error_070 -6.426013 mV<br>threshold_error_080 -6.732468 mV<br>threshold_error_090 -5.027183 mV |
| comparator bank with ladder and rail monitor | threshold | ff_hot_low_vdd | yes | threshold_error_070 -7.523366 mV<br>threshold_error_080 -8.118793 mV<br>threshold_error_090 -6.221558 mV |
| comparator bank with ladder and rail monitor | threshold | ss_hot_bcs | yes | threshold_error_070 -7.104806 mV<br>threshold_error_080 -7.509148 mV<br>threshold_error_090 -5.68496 mV |
| comparator bank with ladder and rail monitor | threshold | ff_cold_wcs | yes | threshold_error_070 -7.125247 mV<br>threshold_error_080 -7.797888 mV<br>threshold_error_090 -5.865415 mV |
| power stage | step | ss_cold_high_rails | no | step_forward_bias 952.88 mV (missed)<br>step_reverse_current 94.8566 mA (missed)<br>step_handover_gap 2.56503 ns (missed)<br>step_dead_time 1.15345 ns (missed)<br>step_offwell_forward_bias 0.024 mV<br>step_mixed_reverse_current -0.0233901 mA |
| power stage | step | ff_hot_low_vdd | no | step_forward_bias 836.128 mV (missed)<br>step_reverse_current 103.895 mA (missed)<br>step_handover_gap 2.22378 ns (missed)<br>step_dead_time 0.256938 ns<br>step_offwell_forward_bias 0.041 mV<br>step_mixed_reverse_current -0.0515815 mA |
| power stage | step | ss_hot_bcs | no | step_forward_bias 700.241 mV (missed)<br>step_reverse_current 18.3208 mA (missed)<br>step_handover_gap 3.24521 ns (missed)<br>step_dead_time 1.81313 ns (missed)<br>step_offwell_forward_bias 0.064 mV<br>step_mixed_reverse_current -0.0459591 mA |
| power stage | step | ff_cold_wcs | no | step_forward_bias 930.814 mV (missed)<br>step_reverse_current 0.00434767 mA<br>step_handover_gap 2.49143 ns (missed)<br>step_dead_time 0.906045 ns (missed)<br>step_offwell_forward_bias 0.017 mV<br>step_mixed_reverse_current -0.0270025 mA |
| whole circuit | drop | ss_cold_high_rails | yes | drop 56.2592 mV |
| whole circuit | drop | ff_hot_low_vdd | yes | drop 51.9289 mV |
| whole circuit | drop | ss_hot_bcs | yes | drop 68.4874 mV |
| whole circuit | drop | ff_cold_wcs | yes | drop 40.8783 mV |

11 of 16 block and crossing pairs work, and 16 rows are missed or not measured.
