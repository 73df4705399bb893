# Corner crossings

The shortest bench of each block is run once at the crossings of the specification's ranges that the sign-off corners leave out. These runs are outside CI, on commit eb7a39d, and the verdicts are the ones that `signoff sim` printed. The comparator and step benches simulate schematic blocks. The threshold and drop benches simulate the extracted comparator bank, as every whole-circuit bench of `signoff/ortdss.toml` does, with the power stage as schematic.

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
| comparator bank with ladder and rail monitor | threshold | ss_cold_high_rails | yes | threshold_error_070 -5.925956 mV<br>threshold_error_080 -6.262222 mV<br>threshold_error_090 -6.624359 mV |
| comparator bank with ladder and rail monitor | threshold | ff_hot_low_vdd | yes | threshold_error_070 -7.199863 mV<br>threshold_error_080 -7.54914 mV<br>threshold_error_090 -8.114109 mV |
| comparator bank with ladder and rail monitor | threshold | ss_hot_bcs | yes | threshold_error_070 -6.632654 mV<br>threshold_error_080 -7.080538 mV<br>threshold_error_090 -7.600676 mV |
| comparator bank with ladder and rail monitor | threshold | ff_cold_wcs | yes | threshold_error_070 -6.93403 mV<br>threshold_error_080 -7.049997 mV<br>threshold_error_090 -7.448205 mV |
| power stage | step | ss_cold_high_rails | no | step_forward_bias 918.049 mV (missed)<br>step_reverse_current 16.6807 mA (missed)<br>step_handover_gap 2.82526 ns (missed)<br>step_dead_time 2.0877 ns (missed)<br>step_offwell_forward_bias 0.06 mV<br>step_mixed_reverse_current 0.0613966 mA |
| power stage | step | ff_hot_low_vdd | no | step_forward_bias 811.327 mV (missed)<br>step_reverse_current 54.3259 mA (missed)<br>step_handover_gap 3.37742 ns (missed)<br>step_dead_time 1.46797 ns (missed)<br>step_offwell_forward_bias 0.099 mV<br>step_mixed_reverse_current -0.0258124 mA |
| power stage | step | ss_hot_bcs | no | step_forward_bias 681.11 mV (missed)<br>step_reverse_current 2.23083 mA (missed)<br>step_handover_gap 3.97532 ns (missed)<br>step_dead_time 3.09517 ns (missed)<br>step_offwell_forward_bias 0.156 mV<br>step_mixed_reverse_current 0.0314511 mA |
| power stage | step | ff_cold_wcs | no | step_forward_bias 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not)<br>step_reverse_current 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not)<br>step_handover_gap 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not)<br>step_dead_time 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not)<br>step_offwell_forward_bias 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not)<br>step_mixed_reverse_current 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 114 more (not) |
| whole circuit | drop | ss_cold_high_rails | yes | drop 56.2533 mV |
| whole circuit | drop | ff_hot_low_vdd | yes | drop 51.9165 mV |
| whole circuit | drop | ss_hot_bcs | yes | drop 68.4709 mV |
| whole circuit | drop | ff_cold_wcs | yes | drop 40.8814 mV |

11 of 16 block and crossing pairs work, and 20 rows are missed or not measured.
