# Corner crossings

The shortest bench of each block is run once at the crossings of the specification's ranges that the sign-off corners leave out. These runs are outside CI, on commit 6d36dac, and the verdicts are the ones that `signoff sim` printed. The comparator and step benches simulate schematic blocks. The threshold and drop benches simulate the extracted comparator bank, as every whole-circuit bench of `signoff/ortdss.toml` does, with the power stage as schematic.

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
| comparator | comparator_cm | ss_cold_high_rails | yes | comparator_pair_margin_070 158.3736 mV<br>comparator_pair_margin_090 160.8202 mV<br>comparator_delay_rise -0.9868 ns<br>comparator_delay_fall 4.0239 ns |
| comparator | comparator_cm | ff_hot_low_vdd | no | comparator_pair_margin_070 -73.23589 mV (missed)<br>comparator_pair_margin_090 -63.42981 mV (missed)<br>comparator_delay_rise -0.4775 ns<br>comparator_delay_fall 7.1134 ns |
| comparator | comparator_cm | ss_hot_bcs | yes | comparator_pair_margin_070 8.030697 mV<br>comparator_pair_margin_090 17.05984 mV<br>comparator_delay_rise 1.4284 ns<br>comparator_delay_fall 7.859 ns |
| comparator | comparator_cm | ff_cold_wcs | yes | comparator_pair_margin_070 310.0977 mV<br>comparator_pair_margin_090 312.7043 mV<br>comparator_delay_rise -2.9529 ns<br>comparator_delay_fall 3.6936 ns |
| comparator bank with ladder and rail monitor | threshold | ss_cold_high_rails | yes | threshold_error_070 -10.26577 mV<br>threshold_error_080 -8.641229 mV<br>threshold_error_090 -8.842865 mV |
| comparator bank with ladder and rail monitor | threshold | ff_hot_low_vdd | yes | threshold_error_070 -11.54525 mV<br>threshold_error_080 -10.67991 mV<br>threshold_error_090 -10.70125 mV |
| comparator bank with ladder and rail monitor | threshold | ss_hot_bcs | yes | threshold_error_070 -11.25647 mV<br>threshold_error_080 -9.525285 mV<br>threshold_error_090 -9.76606 mV |
| comparator bank with ladder and rail monitor | threshold | ff_cold_wcs | yes | threshold_error_070 -9.694922 mV<br>threshold_error_080 -9.068784 mV<br>threshold_error_090 -8.792709 mV |
| power stage | step | ss_cold_high_rails | no | step_forward_bias 952.88 mV (missed)<br>step_reverse_current 94.8579 mA (missed)<br>step_handover_gap 2.56522 ns (missed)<br>step_dead_time 1.1552 ns (missed)<br>step_offwell_forward_bias 0.025 mV |
| power stage | step | ff_hot_low_vdd | no | step_forward_bias 836.158 mV (missed)<br>step_reverse_current 104.522 mA (missed)<br>step_handover_gap 2.21522 ns (missed)<br>step_dead_time 0.25661 ns<br>step_offwell_forward_bias 0.04 mV |
| power stage | step | ss_hot_bcs | no | step_forward_bias 700.238 mV (missed)<br>step_reverse_current 16.8715 mA (missed)<br>step_handover_gap 3.26184 ns (missed)<br>step_dead_time 1.81357 ns (missed)<br>step_offwell_forward_bias 0.064 mV |
| power stage | step | ff_cold_wcs | no | step_forward_bias 930.813 mV (missed)<br>step_reverse_current 0.00435334 mA<br>step_handover_gap 2.48635 ns (missed)<br>step_dead_time 0.907038 ns (missed)<br>step_offwell_forward_bias 0.017 mV |
| power stage at mixed rail tolerances | mixed | ss_cold_high_rails | yes | mixed_reverse_current -0.0233902 mA |
| power stage at mixed rail tolerances | mixed | ff_hot_low_vdd | yes | mixed_reverse_current -0.0515816 mA |
| power stage at mixed rail tolerances | mixed | ss_hot_bcs | yes | mixed_reverse_current -0.0459592 mA |
| power stage at mixed rail tolerances | mixed | ff_cold_wcs | yes | mixed_reverse_current -0.0270025 mA |
| whole circuit | drop | ss_cold_high_rails | yes | drop 56.2668 mV |
| whole circuit | drop | ff_hot_low_vdd | yes | drop 51.9278 mV |
| whole circuit | drop | ss_hot_bcs | yes | drop 68.4866 mV |
| whole circuit | drop | ff_cold_wcs | no | drop 1 of 1 runs gave no value: at ff_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more (not) |

14 of 20 block and crossing pairs work, and 17 rows are missed or not measured.
