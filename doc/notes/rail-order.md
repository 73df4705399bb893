# Order of the rail monitor's falling trips

## Design

The plan puts each falling trip of the rail monitor above the next lower rail at +3%. The VR3 falling trip is the tight one. Its static value is 88.0% of 2.0 V (1.760 V), only 9 mV above VR4 at +3% (1.751 V), and on the 10 us falling ramps of benches/powerup.sp the extracted monitor tripped about 9 mV late at the ff corners. The VR3 channel now has 1.5 times the current of the other three channels and a compensation capacitor sized for its extracted sense node.

| Device | Main | Now | Reason |
|---|---|---|---|
| XMT3 | 4 um by 1 um, 2 uA | 6 um by 1 um, 3 uA | More gm on AMP3, so the first stage follows the ramp sooner |
| XMF3 | 2 um by 1 um, 1 uA | 3 um by 1 um, 1.5 uA | Keeps XME3 at the current density of XMC3 at the balance of the pair, and discharges HIGH3 faster |
| XCF3 | 7.3 um square, 80 fF | 8.5 um square, 108 fF | Compensates the extracted SENSE3 at ff, including the drain coupling of XMB3 while AMP3 moves |
| XRT3 | 48.75 um a segment | 48.79 um a segment | Puts the static trips back where they were after the wider tail moved them down by about 0.04% |

The other three channels, the PG gate and the layout script are unchanged. `make layout` draws the new sizes without an edit to layout/comparator_bank.py, and the cell keeps its size (519.5 um by 138.8 um).

On the extracted bank the VR3 falling trip on the 10 us ramp now reads 1.7540 V at ff_hot and 1.7545 V at ff_cold, 3.0 and 3.5 mV above the limit. The static trips move by no more than 0.03% from main, and PG makes exactly one rise and one fall in each run. The monitor draws 17.8 uA from VDD at ff_hot with every rail good (15.4 uA on main), against 20 uA.

## Cause of the lag

At ff_hot the static falling trip is 1.7598 V and the ramp trip on main was 1.7506 V. At 0.21 V/us that is about 45 ns of lag, and the comparator takes almost all of it. The short deck below splits it up on main at ff_hot:

| Part | Schematic | With the extracted capacitances |
|---|---|---|
| SENSE3 behind the divided rail in the last 50 ns before the trip, referred to the rail | 0.6 mV | 0.5 to 0.9 mV |
| SENSE3 crossing REF to AMP3 crossing DIODE3 | 13 ns | 25 ns |
| AMP3 crossing DIODE3 to HIGH3 at half VDD | 11 ns | 19 ns |

The extracted wiring of AMP3 and HIGH3 (11.2 and 11.4 fF) doubles the comparator delay. Removing either one from the short deck moves the trip up by 2.4 mV. The 7 to 22 fF that each extracted sense node carries beyond its compensation capacitor costs only 0.25 mV at the rail, because the extraction also finds 10 fF from SENSE3 to VR3, which acts as part of XCF3. A compensation capacitor that keeps SENSE3 on the ramp can therefore recover under 1 mV, and the rest has to come from the comparator.

## Private decks

All decks live under /work/scratch/railord (not committed) and set `num_threads=1`, gear and `rshunt=1e12`.

| Deck | Contents |
|---|---|
| Power-up ramps, schematic | rail_monitor with ladder and bias from circuits/, the rail, VDD, VREF and IBIAS sources of benches/powerup.sp with the rail networks of benches/fixture.inc, runs 1 and 2 (220 us), 10 fF on PG |
| Power-up ramps, extracted | the same sources around build/extracted/comparator_bank.spice from `signoff extract signoff/comparator_bank.toml`, ENV at 0.75 V, select and above inputs low, wells on their rails |
| Static | one rail, or all four together, ramps fast to within 1% of each trip and then crosses it at 0.08% of nominal a microsecond, down and then up |
| Short | VR3 alone ramps down and up at the bench's rate from its corner value, the other rails held, on the schematic monitor with the extracted capacitances of the monitor's nets added inside the subcircuit |

A trip is the rail voltage at an edge of LOWn (half VDD). A PG edge is a crossing of half VDD while VDD is up. Currents are the worst 0.5 us mean with VDD up, away from the monitor's own edges. The short deck reads about 1 mV lower than the extracted bank and was used only to size the change.

## Attempts

| # | Change | Deck or command | Corner | Result | Kept |
|---|---|---|---|---|---|
| 1 | Each monitor PMOS placed above the NMOS that shares its drain (layout/comparator_bank.py), circuit as main | `make layout`, `signoff run signoff/comparator_bank.toml --only drc,lvs`, power-up ramps, extracted | ff_hot, ff_cold | DRC 0, LVS match. AMP3 wiring 11.2 to 5.5 fF, HIGH3 11.4 to 7.2 fF, but SENSE3 gained 1.5 fF to AMP3 and HIGH3 1.6 fF to LOW3. VR3 falling 1.7507 V (ff_hot) and 1.7511 V (ff_cold) | no, under 0.2 mV of gain |
| 2 | The VR3 channel of the design table above | `make layout`, `signoff run signoff/comparator_bank.toml --only drc,lvs` | | First drawing with XCF3 at 9.1 um (125 fF): LVS failed, VR3 and VR4 shorted, because the top-plate via of XCF3 landed on the Metal2 column of XCF4 in the capacitor pile. XCF3 set to 8.5 um before any private run | |
| 2 | same, XCF3 at 8.5 um | same | | DRC 0, LVS match | |
| 2 | same | power-up ramps, schematic and extracted | all five | tables below, one PG rise and one fall in each run | |
| 2 | same | static, schematic and extracted | all five | tables below | |
| 2 | same | `signoff run signoff/comparator_bank.toml -j 2` | tt, ss_cold, ff_hot | SIGNOFF PASS: DRC 0, LVS match, threshold errors -7.82, -8.45 and -6.47 mV | |
| 2 | same | `signoff sim signoff/ortdss.toml powerup` | ff_cold, ss_cold | see the power-up table | yes |

## Trips on the 10 us ramps

VR3 falling trip, from the power-up ramps decks (runs 1 and 2 read within 0.1 mV of each other).

| Corner | Main, schematic | Attempt 2, schematic | Main, extracted | Attempt 2, extracted |
|---|---|---|---|---|
| tt | 1.7557 V | 1.7579 V | 1.7521 V | 1.7556 V |
| ss_cold | 1.7563 V | 1.7588 V | 1.7525 V | 1.7563 V |
| ss_hot | 1.7568 V | 1.7587 V | 1.7535 V | 1.7571 V |
| ff_cold | 1.7544 V | 1.7567 V | 1.7509 V | 1.7545 V |
| ff_hot | 1.7542 V | 1.7563 V | 1.7506 V | 1.7540 V |

Every trip of attempt 2 on the extracted bank, as a share of nominal:

| Corner | Rising | Falling | VR2 falling | VR1 falling |
|---|---|---|---|---|
| tt | 90.18 to 90.32% | 87.62 to 87.78% | 2.1040 V | 2.8067 V |
| ss_cold | 90.17 to 90.32% | 87.65 to 87.82% | 2.1045 V | 2.8076 V |
| ss_hot | 90.09 to 90.29% | 87.67 to 87.86% | 2.1061 V | 2.8086 V |
| ff_cold | 90.21 to 90.34% | 87.57 to 87.73% | 2.1022 V | 2.8044 V |
| ff_hot | 90.16 to 90.31% | 87.54 to 87.70% | 2.1022 V | 2.8039 V |

VR2 trips at least 42 mV above VR3 at +3% (2.060 V), and VR1 at least 332 mV above VR2 at +3% (2.472 V). Every trip of VR1, VR2 and VR4 reads within 0.1 mV of main.

## Static trips

Static trips of VR3 on the schematic monitor, one rail ramped at a time. VR1, VR2 and VR4 are unchanged and read 89.84 to 89.94% rising and 87.99 to 88.04% falling at the five corners.

| Corner | Main rising | Main falling | Attempt 2 rising | Attempt 2 falling |
|---|---|---|---|---|
| tt | 89.909% | 88.015% | 89.916% | 88.028% |
| ss_cold | 89.923% | 88.022% | 89.933% | 88.038% |
| ss_hot | 89.882% | 88.024% | 89.855% | 88.022% |
| ff_cold | 89.907% | 87.989% | 89.920% | 88.009% |
| ff_hot | 89.856% | 87.988% | 89.860% | 88.000% |

The extracted bank with all four rails ramped together gives the VR3 trips of attempt 2 at 89.85 to 89.91% rising and 88.01 to 88.05% falling.

## Currents

From the power-up ramps deck, schematic. The dividers are unchanged.

| Corner | Each rail | VDD, main | VDD, attempt 2 | VDD with the rails at 0 V, attempt 2 |
|---|---|---|---|---|
| tt | 4.00 uA | 13.4 uA | 15.8 uA | 9.6 uA |
| ss_cold | 3.56 uA | 11.1 uA | 13.4 uA | 8.3 uA |
| ss_hot | 3.49 uA | 13.0 uA | 15.2 uA | 9.4 uA |
| ff_cold | 4.62 uA | 13.7 uA | 16.2 uA | 9.7 uA |
| ff_hot | 4.53 uA | 15.4 uA | 17.8 uA | 10.7 uA |

## Power-up bench

`signoff sim signoff/ortdss.toml powerup --corner CORNER -j 1` on commit aa89cb9 (schematic power stage, extracted bank). ff_cold and ss_cold judge the change. The tt run and the step run below were made for the record of this change.

| Corner | off_current_ma | forward_bias_mv | nwell_error_mv | PG, runs 1 to 3 |
|---|---|---|---|---|
| ff_cold | 0.0197 | 286.8 | 0.031 | one rise and one fall in each run (rise 43.963, 153.971 and 263.963 us) |
| ss_cold | 8.96e-5 | 281.0 | 0.031 | one rise and one fall in each run (rise 44.504, 154.514 and 264.504 us) |
| tt | 0.00146 | 250.8 | 0.035 | one rise and one fall in each run (rise 44.223, 154.233 and 264.223 us) |

The PG edges of runs 1 and 2 fall within 10 ns of the private extracted deck, because PG is timed by VR1 and VR4 in these runs and those channels did not change.

`signoff sim signoff/ortdss.toml step --corner tt -j 1` on the same commit reads step_offwell_forward_bias 0.029 mV, step_mixed_reverse_current -0.034 mA, step_forward_bias 866.0 mV, step_reverse_current 0.066 mA, step_handover_gap 2.46 ns and step_dead_time 0.41 to 1.03 ns. The rail monitor does not act in this bench, and the three missed rows are the open power-path rows of signoff/pending.

## Sizing runs

Before attempt 2 the short deck and the one-rail static deck were run on copies of the monitor to choose the change, at ff_hot unless stated. None of these copies was drawn, and each carries the extracted capacitances of either main's drawing or the drawing of attempt 1. Lag is the static falling trip minus the trip on the 10 us ramp.

| Copy of the VR3 channel | Capacitances | VR3 falling on the ramp | Lag | Note |
|---|---|---|---|---|
| as main | main | 1.7497 V | 10.1 mV | |
| as main | attempt 1 | 1.7498 V | 9.8 mV | |
| AMP3 wiring removed | main, attempt 1 | 1.7521 V, 1.7521 V | | diagnostic |
| HIGH3 wiring removed | main, attempt 1 | 1.7521 V, 1.7519 V | | diagnostic |
| tail and sink doubled | main | 1.7551 V | 6.8 mV | static trips up by 0.1% at ff_hot and 0.7% at ss_hot, 19.4 uA from VDD |
| tail 3 uA, sink 1.5 uA | attempt 1 | 1.7508 V | 8.2 mV | 17.8 uA from VDD |
| sink and XME3 doubled | attempt 1 | 1.7525 V | 9.4 mV | static trips up by 0.1% |
| tail 3 or 4 uA, XME3 narrowed to keep a 1 uA sink | attempt 1 | 1.7488 and 1.7470 V | 8.9 and 8.4 mV | the second stage becomes the slow one |
| inverter threshold raised (XMG3 narrow, XMH3 wide) | attempt 1 | 1.7504 V | | |
| 3 to 10 fF from LOW3 to AMP3 | main, attempt 1 | 1.7481 to 1.7502 V | | the added load outweighs the feedback |
| XCF3 at 120, 150 and 190 fF | attempt 1 | 1.7510, 1.7520 and 1.7532 V | | |
| tail 3 uA, sink 1.5 uA, XCF3 150 fF | attempt 1, main | 1.7530 V, 1.7536 V | | SENSE3 leads the rail by up to 3 mV at ss |
| tail 3 uA, sink 1.5 uA, XCF3 125 fF, XRT3 48.79 um | main | 1.7537 V | | static trips within 0.04% of main at every corner, the basis of attempt 2 |

## Open points

The rising static trips of all four channels read 89.84 to 89.87% at ff_hot and 89.87 to 89.89% at ss_hot on main as well as here, just outside 90% within 0.1%. The static table of the pg chatter note covers tt, ss_cold and ff_cold only.

XCF3 now compensates SENSE3 at ff, so at tt and ss SENSE3 leads the rail by 1 to 2 mV on the 10 us ramp. A 20 mV rail step with a 1 ns edge reaches SENSE3 at 0.44 to 0.46 of its size for the first few ns (0.40 to 0.42 on main), against the DC share of 0.397, and is within 2% of the DC share after 50 ns (short deck at tt and ff_hot).

The plan leaves 0.45% between the static VR3 falling trip and VR4 at +3%. The input pair of each monitor comparator is sized for a 2 mV sigma, which is 0.3% of the trip, so the margin is 1.5 sigma of the pair's offset alone, and a part can have its static VR3 falling trip under VR4 at +3%. The power-up bench runs without mismatch and does not show this.

On main, the static deck with all four rails ramped together stopped with "Timestep too small" at 12.80 us at tt (node ibias), as the four falling trips came within a few ns of each other. The same deck ran through with attempt 2 at every corner, and the per-channel static deck ran through on main.
