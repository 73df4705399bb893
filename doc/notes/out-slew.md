# OUT slew on the band 0 to 3 jump

## Design

Driver 1 turns switch 1 on in two phases, as the plan asks. The fast phase takes the gate down until the switch carries about the load current. The slow phase then pulls the gate with a current in proportion to the switch current, which holds OUT near 0.3 V/ns on the band 0 to 3 jump against the Miller charge of the switch. UP ends it once OUT is within w of the rail.

| Stage | Node | Function |
|---|---|---|
| Fast pull-down | NK, CF | XMK (gate at KNEE) in series with XMN3. CF, the NOR of B and DET, drives XMN3 |
| Replica sense | DS, DET | XMD, 260 um of the switch device (1/57) on the same gate and well. DET rises as soon as it conducts, and XMDR holds DET low while B is high |
| Proportional pull-down | MD | XMMR, a 30 um replica, feeds the NMOS mirror XMMD and XMMO (1 to 10) on the gate. UP and B cut its supply |
| Full pull-down | H3 | XMNE once UP is high, unchanged |

DET is the NOR input itself, so the cut follows the replica with one gate delay. Each further buffer stage let the gate overshoot by about 0.1 V at ff_cold, which was enough to put the peak slew back above 0.5 V/ns. KNEE was lowered (XRK1 50 um, was 39 um) to make the fast phase a little stronger. This pays back the time that CF takes through the NOR. The 10 um slow NMOS (XMNS) was removed.

The slow phase sets the slew by device ratios. In saturation the switch current is the load current plus C dV/dt, the mirror pulls that current times about 0.02 out of the gate, and the Miller charge balances it, so the result depends on the mirror ratio and the gate-drain capacitance rather than on device strength. Near the rail the switch leaves saturation, the gate must fall further, and the replica current and with it the pull-down grow.

Note that the replica and the mirror draw no static current. DET stays at VMAX while the switch is on, and the sink on DET (XMDK, 0.5 um by 20 um) carries less than a microampere. The mirror supply is cut by UP. If OUT never reaches VR1 - w while switch 1 is on (a load heavier than 25 ohm), the mirror carries a few milliamperes from VMAX1 for as long as the switch stays on.

## Why the old knee could not do it

The old edge ended its fast phase on the soft knee of XMK alone. On a Miller plateau the OUT slew is the gate pull-down current divided by the effective gate-drain capacitance, about 15 pF (0.067 V/ns per milliampere at tt from a block deck of the switch and its load). The knee PMOS still carried about 6 to 10 mA with the switch at 300 to 480 mA, so OUT rose at 0.71 V/ns at tt and 1.04 V/ns at ff_cold. Moving the knee is a trade that the step bench does not allow. A higher KNEE lowers the slew but slows the approach to the load current, and a wider knee PMOS does the opposite. An ideal cut at a fixed gate voltage needed 2.1 V at tt but about 2.3 V at ff_cold, because the switch is stronger there. A replica of the switch finds that point at every corner.

The sizes were chosen on a private block deck (driver 1, switch 1, selector 1, their buses and the load, with an ideal switch 4 stand-in and its flag), which runs in a few seconds. It reproduces the bench slew within about 6%, while its dip and gap serve only to compare variants. The variants below were block runs only and are not attempts.

| Variant (block deck) | Slew tt / ss_hot / ff_cold (V/ns) | Gap tt (ns) | Settling tt (ns) |
|---|---|---|---|
| Main | 0.76 / 0.52 / 1.10 | 0.495 | 4.9 |
| KNEE raised (XRK1 24 um) | 0.59 / 0.40 / 0.87 | 0.556 | |
| XMNS removed | 0.60 / 0.38 / 0.92 | 0.513 | |
| KNEE from a two-diode replica stack | 0.57 / 0.42 / 0.77 | 0.571 | |
| Replica cut through three buffer stages and a series NMOS | 0.62 / 0.43 / 0.87 | 0.466 | |
| Replica cut on the NOR, 3 um slow NMOS | 0.43 / 0.35 / 0.48 | 0.508 | 16 |
| As above, proportional pull-down in place of the slow NMOS (attempt 1) | 0.39 / 0.31 / 0.44 | 0.508 | 8.4 |

## Attempts

Every attempt is judged on the schematic power stage. The step bench is `signoff sim signoff/ortdss.toml step --corner CORNER -j 1`. The slope after the switch carries the load is read from a private copy of the same deck that stops at 660 ns and writes the OUT waveform (`/work/scratch/slew1`, not committed). It gives the same printed figures as the bench up to that time, and the slope is the peak of dV(OUT)/dt with OUT above 2.2 V and below its final value less 0.1 V.

Main is the run of main at 69d6ca3 (drivers 2 to 4 without the rail-phase turn-off), one run per corner.

| # | Change | Corner | Slew, whole jump (V/ns) | Slope above 2.2 V (V/ns) | OUT - VMAX2 / VMAX3 / VMAX4 (mV) | Kept |
|---|---|---|---|---|---|---|
| main | | tt | 0.714 | 0.714 | 280 / 263 / 281 | |
| main | | ss_hot | 0.496 | 0.488 | 273 / 256 / 257 | |
| main | | ff_cold | 1.037 | 1.035 | 289 / 281 / 96 | |
| 1 | Replica cut of the fast phase and proportional pull-down, as above | tt | 0.371 | 0.284 | 280 / 270 / 215 | yes |
| 1 | | ss_hot | 0.303 | 0.234 | 261 / 269 / 199 | |
| 1 | | ff_cold | 0.403 | 0.336 | 301 / 283 / 96 | |

The first run of attempt 1 at tt was made on 568139b, before main took the rail-phase turn-off out of drivers 2 to 4. It gave the same slew (0.371 V/ns), with the dip and gap of the up-steps at 200 and 600 ns within 1.2% of that main. Every other figure in this note is on 69d6ca3.

OUT - VMAX4 fell by 66 mV at tt and 57 mV at ss_hot. OUT - VMAX2 rose by 12 mV at ff_cold and OUT - VMAX3 by 7 to 13 mV at tt and ss_hot, so the slower slope does not lower every passed well. The peaks of OUT - VMAX2 and OUT - VMAX3 now fall on the slow phase, with OUT 0.33 to 0.36 V past the rail and rising at under 0.3 V/ns (tt and ff_cold waveforms). At these rates the lag is set by the output-side devices of the selectors and not by the slew.

### Up-steps into rail 1

Dip in mV and handover gap in ns, main against attempt 1.

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| 200 ns, rail 2 to rail 1 | 114.2 / 1.201 against 114.7 / 1.202 | 149.2 / 1.669 against 149.6 / 1.655 | 85.7 / 0.885 against 86.3 / 0.879 |
| 600 ns, band 0 to 3 | 95.2 / 1.218 against 95.7 / 1.216 | 132.4 / 1.648 against 132.8 / 1.640 | 65.8 / 0.924 against 66.3 / 0.929 |
| 900 ns, rail 2 to rail 1 | 114.9 / 1.213 against 115.3 / 1.200 | 149.9 / 1.677 against 150.3 / 1.682 | 86.2 / 0.887 against 86.7 / 0.901 |
| 1350 ns, three-level jump | 104.7 / 2.459 against 104.7 / 2.456 | 153.0 / 3.254 against 153.0 / 3.238 | 67.5 / 2.482 against 67.5 / 2.479 |
| 1550 ns, band 0 to 3 | 96.5 / 1.232 against 96.8 / 1.232 | 133.8 / 1.675 against 134.0 / 1.672 | 66.9 / 0.935 against 67.2 / 0.944 |

The worst change is 0.74% on a dip and 1.5% on a gap (ff_cold, 600 and 900 ns).

### Other figures of the step bench at tt

| Figure | Main | Attempt 1 |
|---|---|---|
| step_offwell_forward_bias (mV) | 0.036 | 0.031 |
| step_mixed_reverse_current (mA) | -0.028 | -0.028 |
| step_forward_bias (mV) | 869.5 | 867.0 |
| step_reverse_current (mA) | 0.0626 | 0.0626 |
| Dead time, worst (1350 ns) (ns) | 1.017 | 1.032 |
| Dead time, single steps (ns) | 0.394 to 0.538 | 0.411 to 0.535 |
| Handover gap, worst (1350 ns) (ns) | 2.459 | 2.456 |
| Forward bias of the rail junction of switch 1 (mV) | 11.0 | 13.2 |

Two per-step figures move by more than 5%, both far from their limits. The dead time at 200 ns rises from 0.394 to 0.414 ns (5.2%), towards the middle of its window, and the rail junction of switch 1 moves from 11.0 to 13.2 mV. Every row keeps its worst value within 1.5% of main.

### Power-up and record at tt

Both were run once on attempt 1 with `signoff sim signoff/ortdss.toml BENCH --corner tt -j 1`. The record simulates the extracted comparator bank and the schematic power stage. The main figures are the runs of main at 69d6ca3.

| Figure | Main | Attempt 1 |
|---|---|---|
| Record: function, sequence errors (16 required, 3 optional steps) | 0 | 0 |
| Record: settling (ns) | 19.23 | 19.97 |
| Record: bbm_dip (mV) | 112.9 | 113.4 |
| Record: efficiency (%) | 95.63 | 95.59 |
| Record: record_forward_bias (mV) | 885.0 | 884.4 |
| Power-up: off_current_ma (worst) | 0.0015 | 0.0020 (switch 2, 274.011 us) |
| Power-up: forward_bias_mv (worst) | 237.0 | 261.4 (output junction of switch 2, 274.011 us) |
| Power-up: nwell_error_mv (worst) | 0.042 | 0.042 |

### RST_N release in band 3

The worst power-up figure of attempt 1 sits 11 ns after the RST_N release in band 3 of the third run, where switch 1 lifts OUT from 0 V. A private deck of the step bench's power stage with every switch off and band 3 selected at 100 ns repeats that edge in about 30 s. It reads the peak OUT slew and the worst lag of each passed well.

| Corner | Slew, main / attempt 1 (V/ns) | OUT - VMAX2, main / attempt 1 (mV) | OUT - VMAX3, main / attempt 1 (mV) |
|---|---|---|---|
| tt | 0.96 / 0.53 | 254 / 282 | 185 / 234 |
| ss_hot | 0.65 / 0.42 | 207 / 225 | 152 / 184 |
| ff_cold | 1.41 / 0.67 | 249 / 286 | 169 / 236 |

On this edge the proportional pull-down does not hold the slew. With OUT far below the rail the gate-drain capacitance of the switch is small, the loop gain of the mirror exceeds one, and the gate walks down while OUT is still low. OUT then speeds up to 0.4 to 0.5 V/ns at tt (0.67 V/ns at ff_cold) just as it passes VR2 + w. The lag of VMAX2 peaks when the HI sense of selector 2 trips, which pulls the well down by about 0.1 V for 0.2 ns, on top of a lag that grows with the slew at that moment (96 mV on main and 118 mV on attempt 1 at tt). On main the old edge had already slowed to 0.3 V/ns there.

A smaller mirror (25 um output, no other change) gave 263 mV at tt and 284 mV at ff_cold on the same deck, at the cost of 13 ns of settling on the block deck. A 25 um or 20 um mirror with a 3 to 4 um fixed pull-down gave 272 to 281 mV. None of these was run on a bench.

## Remaining

| Case | Figure | Cause |
|---|---|---|
| Settling of the up-steps into rail 1 | OUT reaches 50 mV under its final value about 3.5 ns later than on main at tt (block deck, band 0 to 3) | The slower slope itself |
| OUT - VMAX2 on the band 0 to 3 jump | 301 mV at ff_cold (289 mV on main) | The lag peaks on the slow phase and is set by the output-side devices of selector 2 |
| Static current with a heavy load | A few milliamperes from VMAX1 while switch 1 is on and UP stays low | The mirror supply is cut only by UP |
| RST_N release or pg rise in band 3 from OUT at 0 V | Power-up forward bias 261 mV at tt (237 mV on main), and on the private deck OUT - VMAX2 of 286 mV and a slew of 0.67 V/ns at ff_cold | The mirror loop gain exceeds one while OUT is far below the rail. The power-up run of main read 287 mV at ff_cold and at ss_cold, so that row must be run at both corners before this change is relied on. |

## On main

Attempt 1 was merged into main (commit 981db7c) together with the rail monitor change of the pg chatter note. Both benches were then run at every corner on commit 981db7c with `signoff sim signoff/ortdss.toml BENCH --corner CORNER -j 1` (extracted bank, schematic power stage). The ec3d862 column is the clean-clone CI run of commit ec3d862, before the merge.

| Corner | Slew, band 0 to 3 (V/ns) | Worst OUT - VMAXn on that jump (mV) | Same on ec3d862 (mV) | powerup_forward_bias (mV) | powerup_off_current (mA) |
|---|---|---|---|---|---|
| tt | 0.371 | 271 (VMAX2) | 285 (VMAX4) | 250.8 | 0.0015 |
| ss_cold | 0.302 | 232 (VMAX2) | | 281.0 | 0.00009 |
| ss_hot | 0.303 | 250 (VMAX3) | | 225.6 | 0.0086 |
| ff_cold | 0.403 | 298 (VMAX2) | 277 (VMAX3) | 286.8 | 0.052 |
| ff_hot | 0.424 | 309 (VMAX2) | 314 (VMAX4) | 282.5 | 0.193 |

OUT now rises at 0.30 to 0.42 V/ns at every corner, within the plan's 0.5 V/ns. The power-up bench runs to its end at every corner with its three rows met, the worst forward bias being 286.8 mV at ff_cold. The record at ss_hot settles in 25.3 ns (23.2 ns in the ec3d862 run) with a dip of 149.7 mV.

The passed wells lag OUT by up to 309 mV at ff_hot on the band 0 to 3 jump, over the plan's 0.3 V, as they did before the change (314 mV). The lag peaks on the slow phase, where the output-side devices of the selectors set it. The step bench prints it beside the row's values (jump_out_minus_vmax2_mv and its neighbours), not as one of them, so the pending reason of step_forward_bias names it.

One row moved at a corner where it was met. On the three-level down-jump from band 3, step_reverse_current at ss_hot reads 18.9 mA through switch 2, against 0.024 mA in the ec3d862 run. This is the middle-level collapse that the row already misses at ss_cold (82.5 mA through switch 3, 79.1 mA before), now also reached at ss_hot. It stays with that pending row.
