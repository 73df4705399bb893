# CI time

CI must finish within 120 minutes on a machine that may have only 2 cores, and the model bench will add a transistor record at every corner, so the ngspice runs of both configurations must stay within 110 CPU-minutes before that bench. Two clean-clone runs of `.ci/run` with an empty HOME were measured on the same 8-core machine: one of commit 9ea6175 (before) and one of commit 3ec77cc (after). The CPU of each ngspice run is its user plus system time, read from the process table once a second, and the sum over all runs agrees with the `time` command over the whole of `.ci/run` to within 2%.

| Run | Commit | ngspice CPU | Longest run | Wall time |
|---|---|---|---|---|
| before | 9ea6175 | 242.3 CPU-minutes | 32.4 min (record, ss_cold) | 66 min |
| after | 3ec77cc | 72.2 CPU-minutes | 5.0 min (record, ss_cold) | 10.4 min |

Note that the before run shared the machine with other simulations (load 8 to 12 on 8 cores), and the after run had it to itself. CPU time rises on a loaded machine, so the before column of the table below reads high by up to about a third. The ratios measured one bench at a time, each with its own before and after on the same load, are given with each change.

## Where the time went

- At -40 C the Sparse solver left the diagonal. Its ordering is fixed at the first point of the power-on, where every supply is at 0 V and 199 nodes with no resistor to a rail (wells VMAX2 to VMAX4, and the logic nodes of the shifters, drivers and selectors) are held by leakage below the default pivot tolerance of 1e-13 S. The step bench then had 15,950 fill-ins against 2,068 at tt and spent 289 of 506 CPU-seconds factoring. 10 Tohm from each of those 199 nodes to ground restored 2,064 fill-ins, and the same on the other 67 nodes left 15,001. The record had 40,464 against 7,584 and spent 1,281 of 1,778 s factoring at ss_cold. Its nodes were not traced one by one.
- The step cap of `tran 0.2n 2.5u` in the record, and of `tran 0.1n 1750n` in the step bench, put 44% and 55% of their points in spans where nothing moves.
- The 3 us power-on of the whole-circuit benches took 1 ns steps (44 of 446 s of the record at tt), and the drop and quiescent benches held each band for 250 and 200 ns.
- The power-up bench forced a timepoint every 4 ns through 1.2 us windows at every trip, every 1 ns at the six trips that move PG, and capped every other step at 20 ns, about 93,000 timepoints over 330 us.
- The planted power-path fault reran the whole step bench at every corner, although only its mixed-tolerance holds catch it.
- The threshold bench capped its slow ramps at 0.5 ns, about 2,700 points a sample.

## Changes

| Bench | Change | One bench at a time, before and after |
|---|---|---|
| record, drop, quiescent | KLU in place of Sparse (5,361 fill-ins at every corner). Power-on in steps of up to 5 ns, with a power-on reset in the bench, so that each transient starts on the rail of its first band. The record caps its step at 1 ns and holds it near 0.2 ns only while a comparator resolves. Drop and quiescent hold each band for 70 ns | record 446 to 308 s at tt and 1767 to 335 s at ss_cold, drop 121 to 56 s at tt, quiescent 134 to 57 s |
| powerup | Windows placed from the trip instants of the corner's rails, a timepoint every 4 ns (2 ns where PG moves) from 100 ns before each trip to 150 ns after it, and free steps up to 500 ns elsewhere (power-up stall note). KLU | 806 to 205 s at tt, on an idle machine |
| step | 0.1 ns cap only from 1 ns before each code edge to 15 ns after it (40 ns on the four jumps), `pivtol=1e-20`, the mixed-tolerance holds moved out | 244 to 150 s at tt, 662 to 160 s at ss_cold |
| mixed | New bench with the two mixed-tolerance holds, row mixed_reverse_current (named step_mixed_reverse_current in older notes) and the planted power-path fault | 30 to 43 s a corner |
| threshold | Step cap 2 ns on the ramps (both configurations) | about 11 to 6.4 s a sample, both on a loaded machine |

Each whole-circuit bench and each power-stage bench now prints the state of every decoder output and shifter latch at the start of its measured transient, and `scripts/start_check.py` fails the run when one is not at a clean level or not consistent with its input and with ENV (operating point note). The power-up bench starts from zero supplies and has no such start.

## CPU of each run

CPU-seconds of each ngspice run, before / after. Threshold rows add up 30 samples, and a dash marks a bench that the commit did not have.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Total (min) |
|---|---|---|---|---|---|---|
| record | 488 / 282 | 489 / 277 | 1947 / 301 | 450 / 266 | 525 / 273 | 65.0 / 23.3 |
| powerup | 944 / 230 | 934 / 221 | 981 / 237 | 939 / 209 | 970 / 230 | 79.4 / 18.8 |
| step | 239 / 136 | 223 / 132 | 761 / 148 | 258 / 116 | 312 / 136 | 29.9 / 11.2 |
| mixed | - / 29 | - / 28 | - / 32 | - / 26 | - / 30 | - / 2.4 |
| drop | 122 / 47 | 117 / 50 | 476 / 56 | 113 / 46 | 142 / 51 | 16.2 / 4.2 |
| quiescent | 92 / 45 | | | | | 1.5 / 0.8 |
| threshold, 30 samples | 338 / 129 | | | | | 5.6 / 2.1 |
| comparator_cm | 3 / 2 | 3 / 2 | 3 / 2 | 3 / 2 | 3 / 2 | 0.2 / 0.2 |
| fault rail_tie_release (step before, mixed after) | 243 / 30 | 235 / 29 | 678 / 34 | 228 / 28 | 259 / 31 | 27.4 / 2.5 |
| comparator_bank threshold, 30 samples | 290 / 127 | | 400 / 160 | 337 / 123 | | 17.1 / 6.8 |
| all runs | | | | | | 242.3 / 72.2 |

## Figures before and after

Every figure that the two CI runs printed at tt and ss_cold was compared in print order (the mixed-tolerance figures of the old step bench against the new mixed bench). Where a figure moved by more than 2%, the table names it.

| Bench | Corner | Figures | Within 2% | Figures that moved more |
|---|---|---|---|---|
| record | tt | 7 | 7 (largest 0.02%) | |
| record | ss_cold | 7 | 7 (largest 0.48%) | |
| drop | tt, ss_cold | 4 each | 4 (largest 0.01%) | |
| quiescent | tt | 4 | 4 (largest 0.13%) | |
| powerup | tt | 52 | 51 (largest 1.59%) | switch 4 n-well error of run 3, 1.10 to 1.07 nV |
| powerup | ss_cold | 52 | 50 (largest 1.59%) | switch 4 n-well error of run 3, 0.65 to 0.63 nV; switch 4 off current of run 2, 18.2 to 17.7 pA |
| step | tt | 149 | 143 (largest 1.81%) | dead time of the 500 ns down-step, 0.542 to 0.490 ns; reverse current of switch 4, 0.0562 to 0.0222 mA; three well readings of 0 to -2 uV, in their last printed digit |
| step | ss_cold | 149 | 142 (largest 0.91%) | dead time of the 1050 ns down-step, 0.752 to 0.730 ns; reverse current of switch 4, 32 to 23 nA; four well readings of 17 to 24 uV, in their last printed digit |
| mixed | tt | 14 | 14 (largest 0.43%) | |
| mixed | ss_cold | 14 | 14 (largest 1.54%) | |
| comparator_cm | tt, ss_cold | 9 each | 9 (largest 0.00%) | |

The threshold rows moved from -6.948, -7.451 and -5.651 mV to -6.960, -7.468 and -5.664 mV at tt (and in the comparator_bank configuration from -7.824, -8.446 and -6.472 mV to -7.839, -8.464 and -6.487 mV at ff_hot), and every sample's midpoint by less than 0.02 mV at tt, ss_cold and ff_hot.

The two step figures were traced to the time grid, not to the shorter start. The dead time integrates a test of every switch current under 1 mA over the time points, and on these down-steps the old grid put one point inside the band where the current of switch 4 (or 3) passes through zero. The reverse current of switch 4 is read at the last point before its gate reaches VMAX4 - 0.4 V, on a current that grows six times in 25 ps. The old deck reads 0.490 ns and 0.0229 mA at tt when only its 0.1 ns cap is changed to 0.099 ns, close to the new values, so both figures move with the grid on either commit. Neither decides a row at these corners. At ff_hot the same reading of switch 4 fell from 1.017 to 0.846 mA, which leaves step_reverse_current met at ff_hot (0.941 mA, switch 2). At ff_hot and ff_cold the power-up off current of switch 1 in run 3 moved by -4.2% and +8.7% (0.0565 to 0.0541 mA and 0.0197 to 0.0215 mA), for the same reason: it is the tail of that switch's own turn-off at the RST_N assertion, read at the first point with its gate within 50 mV of its well.

The record's dip and forward bias at ss_cold moved by -0.46% and +0.48%. The stage now carries its load from VR4 for about 2 us before the first band hold instead of about 90 ns, so the settled output of band 0 reads 0.6 mV lower, and the worst dip is measured from it. At ss_cold a 1 ns step cap alone read 741 mV of forward bias instead of 829 mV, because the lead-in jump's well dip moves with a comparator edge by tens of picoseconds, which is why the record keeps 0.2 ns steps while a comparator resolves.

Every row met before is met after at every corner, and the planted power-path fault is caught by mixed_reverse_current with 27.2 mA at ff_cold, as before.

## Hazards met

- ngspice goes on applying its optran ramp to current sources after the ramp time. The 10 uA IBIAS of the whole-circuit benches fell to zero between 2 and 3 us of the old power-on and came back at its end. IBIAS is now a transconductance driven by a voltage source.
- The power-up windows follow the rail monitor's trip levels. A change of those levels must move the windows, or a trip can fall outside its window and stop the run.
- `optran` with `pivtol=1e-20` and 10 ns steps stopped at ss_cold with "timestep too small", so the power-stage benches keep 1 ns power-on steps.
