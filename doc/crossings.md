# Corner crossings

The shortest bench of each block is run once at the crossings of the specification's ranges that the sign-off corners leave out. These runs are outside CI. Every figure below comes from the schematic, on commit 6269abd, and the verdicts are the ones that `signoff sim` printed.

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
| comparator | comparator_cm | ss_cold_high_rails | yes | comparator_pair_margin_070 163.9664 mV<br>comparator_pair_margin_090 164.1941 mV<br>comparator_delay_rise 3.1152 ns<br>comparator_delay_fall 7.6411 ns |
| comparator | comparator_cm | ff_hot_low_vdd | no | comparator_pair_margin_070 -76.53496 mV (missed)<br>comparator_pair_margin_090 -71.18016 mV (missed)<br>comparator_delay_rise 4.5328 ns<br>comparator_delay_fall 11.3935 ns (missed) |
| comparator | comparator_cm | ss_hot_bcs | no | comparator_pair_margin_070 -5.096009 mV (missed)<br>comparator_pair_margin_090 -0.4718663 mV (missed)<br>comparator_delay_rise 6.4627 ns<br>comparator_delay_fall 12.4177 ns (missed) |
| comparator | comparator_cm | ff_cold_wcs | yes | comparator_pair_margin_070 322.6165 mV<br>comparator_pair_margin_090 323.0487 mV<br>comparator_delay_rise 1.3249 ns<br>comparator_delay_fall 7.1733 ns |
| comparator bank with ladder and rail monitor | threshold | ss_cold_high_rails | yes | threshold_error_070 -5.697444 mV<br>threshold_error_080 -6.090163 mV<br>threshold_error_090 -7.475976 mV |
| comparator bank with ladder and rail monitor | threshold | ff_hot_low_vdd | yes | threshold_error_070 -6.648748 mV<br>threshold_error_080 -6.838279 mV<br>threshold_error_090 -8.335222 mV |
| comparator bank with ladder and rail monitor | threshold | ss_hot_bcs | yes | threshold_error_070 -6.408899 mV<br>threshold_error_080 -6.637533 mV<br>threshold_error_090 -8.161374 mV |
| comparator bank with ladder and rail monitor | threshold | ff_cold_wcs | yes | threshold_error_070 -6.139594 mV<br>threshold_error_080 -6.413749 mV<br>threshold_error_090 -7.798056 mV |
| power stage | step | ss_cold_high_rails | no | step_forward_bias 579.282 mV (missed)<br>step_reverse_current 3.0704 mA (missed)<br>step_handover_gap 1.54643 ns (missed)<br>step_dead_time 0 ns (missed) |
| power stage | step | ff_hot_low_vdd | no | step_forward_bias 346.39 mV (missed)<br>step_reverse_current 1.66021 mA (missed)<br>step_handover_gap 3.97254 ns (missed)<br>step_dead_time 2.0427 ns (missed) |
| power stage | step | ss_hot_bcs | no | step_forward_bias 696.678 mV (missed)<br>step_reverse_current 2.13013 mA (missed)<br>step_handover_gap 5.94698 ns (missed)<br>step_dead_time 3.22351 ns (missed) |
| power stage | step | ff_cold_wcs | no | step_forward_bias 409.77 mV (missed)<br>step_reverse_current 0.97424 mA<br>step_handover_gap 3.03558 ns (missed)<br>step_dead_time 0 ns (missed) |
| whole circuit | drop | ss_cold_high_rails | yes | drop 56.228 mV |
| whole circuit | drop | ff_hot_low_vdd | yes | drop 51.8379 mV |
| whole circuit | drop | ss_hot_bcs | yes | drop 68.5087 mV |
| whole circuit | drop | ff_cold_wcs | yes | drop 40.8903 mV |

10 of 16 block and crossing pairs work, and 21 rows are missed or not measured.
