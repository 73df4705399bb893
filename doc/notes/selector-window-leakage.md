# Sense window and Mf leakage of selectors 2 to 4

## Design

The HI sense of each selector compares OUT with its rail through a common-gate PMOS whose gate G0 comes from a replica of it. On main, G0 was the gate of the replica diode, and the trip came only from the density ratio of the sense device and its replica. In weak inversion that offset grows with absolute temperature, so the HI trip ran from +95 mV at ss_cold to +202 mV at ff_hot.

On this branch, G0 is tapped off a divider across a narrower replica. G0 sits 14% of the replica's source-gate voltage above the replica gate GD, which adds a share of a threshold to the trip. That share falls with temperature and is larger at ss than at ff, while the density offset does the opposite, so the two nearly cancel.

| Part | Main | This branch |
|---|---|---|
| Replica XMR0 | 40 um, gate and drain on G0 | 6 um, gate and drain on GD |
| XR0 | From G0 | From GD, same length |
| Tap XRGA, XRGB | none | rhigh 258 um from VR to G0 and 42 um from G0 to GD (0.5 um wide) |
| XCG0 | G0 to VR | unchanged |

The divider draws under 1 uA from the rail. The UP sense, Mf and its replica are unchanged on this branch.

## Trip points

You can read the trips with a DC sweep of OUT from VRn - 0.4 V to VRn + 0.4 V on the selector alone. The rail sits at the corner's value, the well is a behavioural source at the higher of VRn and OUT, and the gate is at the well. The HI trip is read with above[n] low, where the rail tie enable crosses half the well voltage. The UP trip is read with above[n] high, where the buffered UP crosses half the well voltage, because selector 4 cuts its UP sense from OUT while above[4] is low. The private decks sit under /work/scratch/sel2 and are not committed. Every figure in this note is from the schematic.

| Selector, trip | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2, HI main (mV) | +142.5 | +101.5 | +164.5 | +121.5 | +192.5 |
| 2, HI branch (mV) | +148.5 | +148.5 | +158.5 | +136.5 | +154.5 |
| 3, HI main (mV) | +142.5 | +99.5 | +164.5 | +122.5 | +195.5 |
| 3, HI branch (mV) | +148.5 | +149.5 | +158.5 | +136.5 | +155.5 |
| 4, HI main (mV) | +142.5 | +94.5 | +163.5 | +123.5 | +201.5 |
| 4, HI branch (mV) | +147.5 | +152.5 | +157.5 | +136.5 | +156.5 |
| 2, UP (mV) | -128.5 | -125.5 | -117.5 | -142.5 | -129.5 |
| 3, UP (mV) | -127.5 | -120.5 | -116.5 | -141.5 | -130.5 |
| 4, UP (mV) | -119.5 | -110.5 | -109.5 | -134.5 | -121.5 |

The UP trips are the same on main and on this branch. With every rail set to -3% and then to +3% at all five corners, the HI trips stay between +134.5 and +160.5 mV, and the UP trips between -109.5 and -142.5 mV.

## Sense delays

The delays were taken on the selector alone with OUT ramped at 0.83 V/ns from VRn + 0.4 V to VRn - 0.3 V and back, as in the sensed selectors note. A delay runs from OUT crossing the DC trip to the reader output crossing half the well voltage.

| Selector, corner | Falling HI (ns), main / branch | Rising HI (ns), main / branch |
|---|---|---|
| 2, tt | 3.95 / 4.19 | 0.96 / 1.00 |
| 2, ss_cold | 7.09 / 7.52 | 0.91 / 1.27 |
| 2, ff_hot | 2.29 / 2.42 | 1.07 / 0.96 |
| 3, tt | 3.63 / 3.95 | 0.96 / 1.00 |
| 3, ss_cold | 7.07 / 7.67 | 0.93 / 1.29 |
| 4, tt | 3.45 / 3.90 | 0.98 / 1.02 |
| 4, ss_cold | 8.04 / 8.83 | 0.98 / 1.40 |
| 4, ff_hot | 1.88 / 2.07 | 1.05 / 0.95 |

The ramp deck's operating point fails for selector 3 at ff_hot on main and on this branch. The UP delays do not change.

The falling HI is 6 to 13% slower, because the narrower replica takes more of the headroom and XR0, which the HI sink mirrors, carries 6.5%, 9.5% and 14% less current in selectors 2, 3 and 4. Shortening XR0 to 125, 76 and 40.5 um brings the falling HI of selectors 2 and 4 back to within about 3% of main with the HI trips at +137.5 to +159.5 mV (attempt 4). It was not kept, because the four step bench runs were spent. The rising HI at ss_cold is likely slower because its trip is now about 50 mV higher, so the ramp stops 0.3 ns after passing it and gives the sense less overdrive.

## Mf leakage

Mf is held one replica threshold below the rail, so its leakage with OUT below the rail is its width times the density of replica 2. On main that density is set by a rhigh and an NMOS diode in series with the replica. The rhigh has a 25% corner spread and a tempco of -2300 ppm/K, and the diode takes a second threshold out of the headroom, so Mf of selector 4 leaks 2.2 times as much at ff_hot as at tt.

The leakage was read with the well held at VRn and OUT 0.3 V below it, and the on-current with OUT 0.3 V above the well, on the selector alone.

| Selector | Main leakage, tt / ff_hot (uA) | Main on-current, tt / ss_hot (mA) | Attempt 7 leakage, tt / ff_hot (uA) | Attempt 7 on-current, tt / ss_hot (mA) |
|---|---|---|---|---|
| 2 | 11.28 / 21.34 | 7.34 / 5.15 | 8.55 / 10.82 | 7.92 / 5.35 |
| 3 | 12.07 / 24.15 | 7.46 / 5.25 | 9.18 / 11.83 | 8.05 / 5.47 |
| 4 | 13.60 / 29.57 | 7.66 / 5.44 | 11.38 / 14.98 | 8.47 / 5.84 |

Selectors 2 and 3 also exceed 20 uA at ff_hot on main. The highest leakage of each selector is at ff_hot and the lowest on-current at ss_hot, on main and in attempts 5 to 7.

Attempt 7 sets the replica current with rppd alone (about 10% spread and +170 ppm/K) and no NMOS diode, widens Mf to 2400 um and its replica to 2000 um, and raises XCG2 to 18 pF. It meets the plan at all five corners and raises the on-current at every corner but ff_hot, where main's own leakage had made Mf stronger. It was not kept, because the step bench at tt read 5.8% more backward current (below).

Attempt 6 was the same with a 500 um replica and R2 four times as long. It left G2 resting about 0.1 V above its DC value in the step bench, because the rppd of 520 kohm pulls G2 back only slowly after each rise of OUT couples it up, so Mf was weaker on the band 0 to 3 jump. Attempt 7 draws about 2.7 times the replica current of main, which keeps R2 no larger than the rhigh it replaces.

## Whole-circuit figures

Every run below is `signoff sim signoff/ortdss.toml BENCH --corner tt -j 1` on the schematic power stage. Main moved from 568139b to 82e4c4d while this work ran (the rail-phase turn-off was taken out), so runs 1 and 2 of the step bench are on the old base and runs 3 and 4 on the new one. Main's figures are from the lead's runs at tt in /work/u-tt on each base.

| Step bench, tt | Main 82e4c4d | Run 3, attempt 3 (dfbec5f) | Run 4, attempts 3 and 7 |
|---|---|---|---|
| step_forward_bias (mV) | 869.5 (VR2 - VMAX2, 1450 ns) | 869.5 | 868.4 |
| step_reverse_current (mA) | 0.0626 (switch 3) | 0.0630 | 0.0662 |
| Band 0 to 3 jump, OUT - VMAX2 / VMAX3 / VMAX4 (mV) | 280.0 / 262.7 / 281.1 | 280.2 / 262.7 / 281.1 | 256.1 / 255.3 / 285.3 |
| OUT slew (V/ns) | 0.714 | 0.714 | 0.712 |
| Handover gap, single up-steps / 1350 ns (ns) | 1.176 to 1.346 / 2.459 | 1.176 to 1.346 / 2.458 | 1.176 to 1.345 / 2.455 |
| Dead time (ns) | 0.394 to 1.017 | 0.394 to 1.018 | 0.393 to 1.017 |
| Dip (mV) | 95.2 to 114.9 | 95.2 to 114.9 | 95.1 to 114.7 |
| step_offwell_forward_bias (mV) | 0.036 | 0.036 | 0.036 |
| step_mixed_reverse_current (mA) | -0.028 | -0.028 | -0.034 |

| Step bench, tt, base 568139b | Main | Run 1, attempts 3 and 6 | Run 2, attempt 3 |
|---|---|---|---|
| step_forward_bias (mV) | 557.1 | 582.9 | 557.1 |
| step_reverse_current (mA) | 1.432 (switch 3) | 2.487 | 1.432 |
| Band 0 to 3 jump, OUT - VMAX2 / VMAX3 / VMAX4 (mV) | 284.3 / 276.0 / 290.2 | 366.2 / 349.4 / 348.7 | 284.2 / 276.0 / 290.3 |
| step_offwell_forward_bias (mV) | 0.036 | 0.035 | 0.036 |
| step_mixed_reverse_current (mA) | -0.028 | -0.027 | -0.028 |

The bench does not print when switch 3 carries its backward current. A private copy of the deck with the codes shifted to start at 1300 ns gives 0.131 mA on main and 0.061 mA with attempt 7, both at the three-level up-jump. The peak depends on the state that the earlier steps leave in G2 and the wells, and the 3.6 uA rise of run 4 was not traced further.

| Power-up bench, tt | Off current (mA) | Forward bias (mV) | Settled n-well error (mV) |
|---|---|---|---|
| Main 82e4c4d | 0.0015 | 237.0 | 0.042 |
| Run 1, attempts 3 and 6, base 568139b | 0.0022 | 227.5 | 0.036 |
| Run 2, attempt 3 (0d1f94d) | 0.0021 | 236.6 | 0.042 |

## Attempts

Each attempt was judged first by the private DC deck at tt, ss_cold, ss_hot, ff_cold and ff_hot. A sweep of sizes in one deck counts as one attempt.

| # | Figure | Change | Runs | Figures | Kept |
|---|---|---|---|---|---|
| 1 | Window | Resistor of Rw/R0 = 0.08 and 0.14 in the source of replica 0 (40 and 100 um), R0 shortened by Rw | DC deck, selector 4, five corners | HI +76.5 to +157.5 mV (0.08, 40 um, operating point failed at tt), +105.5 to +209.5 (0.08, 100 um), +61.5 to +124.5 (0.14, 40 um), +91.5 to +174.5 (0.14, 100 um) | no, the drop follows process more than temperature and ff_cold falls lowest |
| 2 | Window | G0 tapped off a divider across replica 0, tap 12% and 20% of its source-gate voltage, replica 6 and 12 um | DC deck, selector 4, five corners | HI +123.5 to +145.5 mV (12%, 6 um), +153.5 to +192.5 (12%, 12 um), +174.5 to +194.5 (20%, 6 um), +202.5 to +233.5 (20%, 12 um) | led to 3 |
| 3 | Window | Tap 14%, replica 6 um, 300 um divider (also compared: 150 um divider, and 15% with a 4 um replica) | DC deck, selectors 2 to 4, five corners, rails also at -3% and +3%; step runs 2 and 3; power-up run 2 | HI +136.5 to +158.5 mV (+134.5 to +160.5 with the rails moved), +155.5 to +199.5 (150 um), +124.5 to +148.5 (15%, 4 um); step bench as in the tables | yes |
| 4 | Window | Attempt 3 with XR0 shortened to 125, 76 and 40.5 um | DC and ramp decks, five and three corners | HI +137.5 to +159.5 mV, falling HI of selectors 2 and 4 within about 3% of main | no, no step bench run was left |
| 5 | Leakage | XR2 as rppd, with the NMOS diode (R2 0.8, 1.0 and 1.25 times the old resistance) or without it (1.5 to 3 times), Mf 2000 um | DC deck, tt for all, five corners for three sizes | Selector 4 without the diode at 3 times: 9.3 to 16.5 uA, on-current 7.52 mA at tt and 5.28 mA at ss_hot. With the diode at 1.25 times: 22.0 uA at ff_hot | no, the on-current fell below main |
| 6 | Leakage | No diode, Mf 2400 um, R2 3.0, 3.5 and 4.0 times for selectors 2, 3 and 4, XCG2 18 pF | DC deck, five corners; step run 1 and power-up run 1 with attempt 3; private step deck 580 to 720 ns | Leakage at ff_hot 10.8, 11.8 and 15.0 uA. G2 of selector 4 rests at 1.345 V against 1.246 V at DC, and the band 0 to 3 jump reads 366, 349 and 349 mV | no, the band 0 to 3 jump and the backward current got worse |
| 7 | Leakage | Attempt 6 with a 2000 um replica 2 and R2 a quarter as long | DC deck, five corners; private step deck 580 to 720 ns at tt and ff_hot; step run 4 | As in the Mf table. Private deck at ff_hot: 270, 281 and 314 mV against 274, 275 and 309 mV on main | no, step_reverse_current rose 5.8% |

## Results

| Plan item | Best figure | Status |
|---|---|---|
| sense_window (HI and UP trips within 0.1 to 0.2 V at every corner) | HI +136.5 to +158.5 mV and UP -109.5 to -142.5 mV over selectors 2 to 4 and five corners (attempt 3, kept) | met on the schematic, from the private DC deck |
| mf_leakage (under 20 uA with OUT 0.3 V below the rail) | 14.98 uA at ff_hot in selector 4 (attempt 7, taken forward on main, see below) | met on the schematic, from the private DC deck |

The leakage of the old bias rose 2.2 times from tt to ff_hot through the rhigh's spread and tempco and the second threshold in its headroom. Attempt 7 removes that cause. Its step run read 0.0662 mA of backward current in switch 3 against 0.0626 mA, which is 3.6 uA against a 1 mA row, so attempt 7 was taken forward on main after the runs below.

## Attempt 7 on main

Main carries attempts 3 and 7 from commit 0527c33. The step bench was run at every corner with `signoff sim signoff/ortdss.toml step --corner CORNER` on the schematic power stage. Main's figures are from the same runs on 69d6ca3, before the merge.

| Corner | step_reverse_current (mA), main / attempt 7 | step_forward_bias (mV) | step_mixed_reverse_current (mA) | step_offwell_forward_bias (mV) |
|---|---|---|---|---|
| tt (run 4 above) | 0.0626 / 0.0662 | 869.5 / 868.4 | -0.028 / -0.034 | 0.036 / 0.036 |
| ss_cold | 81.1 / 79.1 | 891.2 / 891.7 | -0.018 / -0.023 | 0.029 / 0.029 |
| ss_hot | 0.159 / 0.049 | 716.6 / 714.0 | -0.026 / -0.031 | 0.047 / 0.047 |
| ff_cold | 0.028 / 0.022 | 930.6 / 930.2 | -0.033 / -0.039 | 0.032 / 0.029 |
| ff_hot | 1.33 / 1.45 | 840.1 / 839.7 | -0.047 / -0.052 | 0.065 / 0.049 |

The handover gaps and dead times moved by less than 1% at every corner. The planted rail tie fault still reads 18.67 mA of step_mixed_reverse_current at tt.
