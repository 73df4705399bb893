# Corner crossings

The shortest bench of each block is run once at the crossings of the specification's ranges that the sign-off corners leave out. These runs are outside CI, on commit 45b2d24 with uncommitted changes, and the verdicts are the ones that `signoff sim` printed. The comparator and step benches simulate schematic blocks. The threshold and drop benches simulate the extracted comparator bank, as every whole-circuit bench of `signoff/ortdss.toml` does, with the power stage as schematic.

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
| comparator bank with ladder and rail monitor | threshold | ss_cold_high_rails | yes | threshold_error_070 -6.234595 mV<br>threshold_error_080 -6.617678 mV<br>threshold_error_090 -4.971593 mV |
| comparator bank with ladder and rail monitor | threshold | ff_hot_low_vdd | yes | threshold_error_070 -7.423369 mV<br>threshold_error_080 -7.978536 mV<br>threshold_error_090 -6.079222 mV |
| comparator bank with ladder and rail monitor | threshold | ss_hot_bcs | yes | threshold_error_070 -6.95384 mV<br>threshold_error_080 -7.366798 mV<br>threshold_error_090 -5.539993 mV |
| comparator bank with ladder and rail monitor | threshold | ff_cold_wcs | yes | threshold_error_070 -7.01584 mV<br>threshold_error_080 -7.672062 mV<br>threshold_error_090 -5.864494 mV |
| power stage | step | ss_cold_high_rails | no | step_forward_bias 952.88 mV (missed)<br>step_reverse_current 94.8579 mA (missed)<br>step_handover_gap 2.56522 ns (missed)<br>step_dead_time 1.1552 ns (missed)<br>step_offwell_forward_bias 0.025 mV |
| power stage | step | ff_hot_low_vdd | no | step_forward_bias 836.158 mV (missed)<br>step_reverse_current 104.522 mA (missed)<br>step_handover_gap 2.21522 ns (missed)<br>step_dead_time 0.25661 ns<br>step_offwell_forward_bias 0.04 mV |
| power stage | step | ss_hot_bcs | no | step_forward_bias 700.238 mV (missed)<br>step_reverse_current 16.8715 mA (missed)<br>step_handover_gap 3.26184 ns (missed)<br>step_dead_time 1.81357 ns (missed)<br>step_offwell_forward_bias 0.064 mV |
| power stage | step | ff_cold_wcs | no | step_forward_bias 930.813 mV (missed)<br>step_reverse_current 0.00435334 mA<br>step_handover_gap 2.48635 ns (missed)<br>step_dead_time 0.907038 ns (missed)<br>step_offwell_forward_bias 0.017 mV |
| power stage at mixed rail tolerances | mixed | ss_cold_high_rails | yes | mixed_reverse_current -0.0233902 mA |
| power stage at mixed rail tolerances | mixed | ff_hot_low_vdd | yes | mixed_reverse_current -0.0515816 mA |
| power stage at mixed rail tolerances | mixed | ss_hot_bcs | yes | mixed_reverse_current -0.0459592 mA |
| power stage at mixed rail tolerances | mixed | ff_cold_wcs | yes | mixed_reverse_current -0.0270025 mA |
| whole circuit | drop | ss_cold_high_rails | no | drop 1 of 1 runs gave no value: at ss_cold_high_rails, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more (not) |
| whole circuit | drop | ff_hot_low_vdd | yes | drop 51.9278 mV |
| whole circuit | drop | ss_hot_bcs | yes | drop 68.4866 mV |
| whole circuit | drop | ff_cold_wcs | yes | drop 40.8785 mV |

14 of 20 block and crossing pairs work, and 17 rows are missed or not measured.
