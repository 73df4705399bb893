# PG chatter at the trip of the last rail

## Design

Each comparator of the rail monitor now drives the gate of its hysteresis switch (XMSn) straight from LOWn. The 100 kohm rppd and 0.5 pF cmim that stood between LOWn and the switch gate are removed from all four channels. The 2% step is therefore released within the comparator's own delay, and no part of the hysteresis rests on an RC. Dividers, compensation capacitors, comparators and the PG gate are as before, so the static trips and the currents do not change.

The layout script draws every part from the schematic, so `make layout` removes the eight parts and their wiring without an edit to layout/comparator_bank.py. The cell shrinks from 570.7 by 142.1 um to 519.5 by 138.8 um (71277 um2). The wiring of the comparators and level shifters is unchanged (each of their nets extracts within 0.4 fF of main).

## Cause

In the descending power-up run at ss_cold and ff_cold, PG dropped for 14 to 29 ns just after it rose, and came back for 20 to 38 ns just after it fell. The extracted bank alone reproduces both at the bench's instants (runs 1 and 2 below), while the schematic monitor alone gives one clean rise and fall at every corner (run 3). The cause is therefore in the drawing.

In the passive channel the Metal3 track of GATE4 ran on the row next to SENSE4 for about 70 um, which extracts as 10.3 fF. LOW3 and LOW2 ran beside SENSE4 as well (3.0 and 2.3 fF). When VR4 trips, LOW4 falls and GATE4 follows it through the 50 ns RC. The coupling pulls SENSE4 down from 0.7025 to 0.6965 V (run 1, 154.515 to 154.545 us) while the switch still shorts the step, and the comparator at the cold corners is fast enough to follow, so it re-crosses. The VR4 comparator does the same in the ascending run (14.52, 14.56 and 14.58 us at ss_cold), where PG is still low and nothing downstream sees it.

With the switch gate on LOWn, the passive channel of the monitor carries only VRn, SENSEn, HYSTn and VSS. The largest coupling of a sense node to a switching net is now 1.7 fF (SENSE2 to HIGH2, and 1.5 fF to LOW2), and SENSE4 has no more than 0.3 fF to any of them.

The direct drive is the arrangement that stopped the solver at the VR1 trip before the RC was added (rail monitor power-up note). The sense nodes now carry their compensation capacitors, and no run of this work stopped early. You should still watch for "Timestep too small" near a trip if the divider or its capacitors change.

## Private decks

Two private decks (not committed) run runs 1 and 2 of benches/powerup.sp: the same rail sources, the rail networks of benches/fixture.inc, VDD, VREF behind 100 ohm and IBIAS, with `tran 1n 220u 0 2n`, gear, `num_threads=1` and the corner's models.

| Deck | Circuit |
|---|---|
| schematic monitor | rail_monitor with ladder and bias, from circuits/ |
| extracted bank | build/extracted/comparator_bank.spice from `signoff extract signoff/comparator_bank.toml`, ENV at 0.75 V, select and above inputs low, wells on their rails |

A PG edge is a crossing of half VDD while VDD is up. A trip is the rail voltage at an edge of LOWn, as a share of the nominal rail (3.2, 2.4, 2.0 and 1.7 V). Currents are 0.5 us means with VDD up, away from the monitor's own edges. The whole-circuit check at ss_cold is the bench deck as signoff writes it, with run 2 alone shifted to start at 0 us.

## Runs

Attempt 1 is the change above. Times are in us of bench time.

| Run | Attempt | Deck or command | Corner | PG, run 1 | PG, run 2 | Other figures |
|---|---|---|---|---|---|---|
| 1 | main | extracted bank | ss_cold | rise 44.505, fall 66.156 | rise 154.524, fall 154.570, rise 154.584, fall 176.176, rise 176.214, fall 176.243 | VR4 comparator chatters at 14.52 us |
| 2 | main | extracted bank | ff_cold | rise 43.963, fall 66.692 | rise 153.979, fall 154.003, rise 154.032, fall 176.707, rise 176.727, fall 176.758 | VR4 comparator chatters at 13.98 us |
| 3 | main | schematic monitor | tt, ss_cold, ff_cold | one rise, one fall | one rise, one fall | |
| 4 | 1 | schematic monitor | every corner | failed: the deck still saved GATE1 to GATE4, so wrdata wrote nothing | | |
| 5 | 1 | schematic monitor | every corner | one rise, one fall | one rise, one fall | trips and currents in the tables below |
| 6 | 1 | extracted bank | every corner | one rise, one fall | one rise, one fall | ss_cold: 154.514 and 176.163, ff_cold: 153.971 and 176.698 |
| 7 | 1 | `signoff run signoff/comparator_bank.toml -j 2` | tt, ss_cold, ff_hot | | | SIGNOFF PASS, DRC 0, LVS match, threshold errors -7.92, -8.60 and -6.63 mV (ff_hot worst), the same again after the comment change to rail_monitor.sp |
| 8 | 1 | `signoff sim signoff/ortdss.toml powerup` | ss_cold | | | off current 6.7e-5 mA, forward bias 287.1 mV, n-well error 0.029 mV |
| 9 | 1 | same | ff_cold | rise 43.963, fall 66.692 | rise 153.971, fall 176.698 | off current 6.54 mA (switch 3, 176.700 us), forward bias 268.8 mV, n-well error 0.039 mV |
| 10 | main | same | ff_cold | rise 43.963, fall 66.692 | as run 2 | off current 6.10 mA (switch 3, 176.709 us), forward bias 268.9 mV, n-well error 0.039 mV |
| 11 | 1 | whole circuit, run 2 alone | ss_cold | | rise 154.514, fall 176.162 | forward bias 287.1 mV (switch 1 rail, before PG), off current 6.7e-5 mA |
| 12 | 1 | `signoff sim signoff/ortdss.toml powerup` | tt | rise 44.223, fall 66.429 | rise 154.233, fall 176.437 | off current 0.0014 mA, forward bias 235.9 mV (switch 2 output, 274.008 us), n-well error 0.042 mV |
| 13 | main | `signoff sim signoff/ortdss.toml step` | tt | | | see the step table |
| 14 | 1 | same | tt | | | all 216 printed values equal to run 13 |
| 15 | 1 | `signoff sim signoff/ortdss.toml threshold` | tt | | | threshold errors -7.11, -7.61 and -5.75 mV |
| 16 | main and 1 | schematic monitor, every rail swept from 85% to 93% and back at 0.08% a microsecond | tt, ss_cold, ff_cold | | | static trips in the table below |

Runs 8, 9, 10 and 12 use the schematic power stage with the extracted bank. Run 8 lost its PG edges, because the next run of the same bench emptied its folder, so run 11 gives them at ss_cold.

Attempt 1 is kept. PG makes exactly one rise and one fall in every run at every corner of both private decks, and in the whole circuit at ss_cold, ff_cold and tt.

## Trips and currents

Static trips from run 16 (attempt 1, schematic monitor). Main reads the same within 0.01%.

| Corner | Rising | Falling |
|---|---|---|
| tt | 89.90 to 89.92% | 88.01 to 88.02% |
| ss_cold | 89.91 to 89.93% | 88.02 to 88.03% |
| ff_cold | 89.89 to 89.92% | 87.99 to 88.00% |

Trips on the bench's 10 us ramps from run 6 (attempt 1, extracted bank). Both trips lie 0.3 to 0.45% outside their static values, from the comparator delay and from the 7 to 22 fF that each extracted sense node carries to VSS beyond what its compensation capacitor was sized for. Main reads within 0.1% of these except at the VR4 trips, where it chatters.

| Corner | Rising | Falling | VR3 falling |
|---|---|---|---|
| tt | 90.23 to 90.33% | 87.60 to 87.71% | 1.7520 V |
| ss_cold | 90.23 to 90.34% | 87.62 to 87.73% | 1.7525 V |
| ss_hot | 90.18 to 90.30% | 87.66 to 87.77% | 1.7532 V |
| ff_cold | 90.25 to 90.36% | 87.54 to 87.64% | 1.7508 V |
| ff_hot | 90.21 to 90.31% | 87.52 to 87.62% | 1.7504 V |

Currents from run 5 (schematic monitor). Each divider draws the same from its rail.

| Corner | Each rail, rails good | VDD, rails good | VDD, rails at 0 V |
|---|---|---|---|
| tt | 4.00 uA | 13.4 uA | 8.1 uA |
| ss_cold | 3.56 uA | 11.1 uA | 6.9 uA |
| ss_hot | 3.49 uA | 13.0 uA | 8.0 uA |
| ff_cold | 4.62 uA | 13.7 uA | 8.2 uA |
| ff_hot | 4.53 uA | 15.4 uA | 9.2 uA |

## Step bench at tt

Runs 13 and 14 print the same values. The figures of main at 568139b, which still had the rail-phase turn-off, are these:

| Figure | Value |
|---|---|
| step_forward_bias | 557.1 mV (VR3 - VMAX3, switch 3 rail junction) |
| step_reverse_current | 1.43 mA (switch 3) |
| VR2 - VMAX2 at 1450 ns | 487 mV |
| Dead time, single steps and the two-level up-jump | 0.48 to 0.64 ns |
| Dead time, three-level up-jump at 1350 ns | 1.22 ns |
| Dead time, down-jumps at 1250 and 1450 ns | 1.05 and 1.42 ns |
| Handover gap, single up-steps | 1.17 to 1.32 ns (2.45 ns on the three-level jump) |
| step_offwell_forward_bias | 0.036 mV |
| step_mixed_reverse_current | -0.028 mA |
| Band 0 to 3 jump, OUT - VMAX2 and OUT - VMAX3 | 284 and 276 mV |
| Band 0 to 3 jump, slew | 0.71 V/ns |

## Open points

At ff_cold the powerup_off_current row misses on main as well (run 10). As PG falls, switch 3 turns off while it carries the load, its well sags by about 70 mV as its gate rises, and the gate comes within 50 mV of the well while the switch still carries about 6 mA of its own turn-off edge. The power stage and the off rule of scripts/powerup_measure.py are outside this work.

At ff_cold and ff_hot the VR3 falling trip on a 10 us ramp reads 1.7504 to 1.7508 V on the extracted bank, under VR4 at +3% (1.751 V). Main reads 1.7502 V at ff_cold. The static trip is 1.760 V. The rail order note has since changed the VR3 channel, which now trips at 1.7540 V at worst on that ramp.

## On main

Attempt 1 was merged into main (commit 0327053) together with the driver 1 change of the OUT slew note, and `make layout` redrew the bank. The whole power-up bench then ran at every corner on commit 981db7c (`signoff sim signoff/ortdss.toml powerup --corner CORNER -j 1`, extracted bank, schematic power stage). PG, read as a crossing of half VDD while VDD is up, makes exactly one rise and one fall in each of the three runs at all five corners.

| Corner | PG rise and fall, run 1 (us) | off_current_ma | forward_bias_mv | nwell_error_mv |
|---|---|---|---|---|
| tt | 44.223, 66.429 | 0.0015 | 250.8 | 0.035 |
| ss_cold | 44.504, 66.153 | 0.00009 | 281.0 | 0.031 |
| ss_hot | 44.498, 66.150 | 0.0086 | 225.6 | 0.044 |
| ff_cold | 43.963, 66.692 | 0.052 | 286.8 | 0.031 |
| ff_hot | 43.958, 66.693 | 0.193 | 282.5 | 0.045 |

The ff_cold off current of the open points above was the rail-phase turn-off's, which main no longer has. The VR3 falling trip on a 10 us ramp is a separate point, taken up in the rail order note.
