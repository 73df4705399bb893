# Power-up bench stall at the PG edge

## Symptom

The whole-circuit power-up bench stops with "Timestep too small ... trouble with node rail1" at 44.20 us at tt, when the last rail (VR1 in the first run) crosses its rising trip and PG rises. It prints no figure, so the rows powerup_off_current, powerup_nwell and powerup_forward_bias are not measured.

## First cause, fixed

The rail monitor's hysteresis switch shorted a divider step and regenerated with almost no capacitance in the loop, and the run stopped exactly as HIGH1 rose. The loop is now closed through 100 kohm of rppd and 0.5 pF of cap_cmim (see the rail monitor note), and the comparator bank alone runs all 330 us of the bench through every trip.

## Second cause, open

With the bounded monitor the whole circuit still stops at the PG edge. These private runs to 46 us at tt located it.

| Change | Result |
|---|---|
| hysteresis loop of VR1 removed | stops (44.210 us) |
| PG not connected to the decoder | runs through |
| decoder connected, power-stage inputs tied low | runs through |
| decoder PG from a source at 44.22 us, 0.5 or 3 ns edge | runs through |
| same source, 30 ns edge | stops, with PG at 0.54 V and every decoder output below 30 uV |
| 30 ns edge, only SEL1 to SEL4 connected | runs through |
| 30 ns edge, only ABOVE2 to ABOVE4 connected | stops |
| 30 ns edge, only ABOVE4, or only ABOVE2 and ABOVE3 | runs through |

The stall therefore needs the power stage's ABOVE inputs together, through the ABOVE level shifters and the output ties of the body selectors, and is not in the monitor. It has not been traced further.

With the decoder's PG input held low, the whole circuit ran all three runs. In the second run (rails up in descending order) switch 2 carried 1.19 mA at 129.5 us with 384 mV of forward bias as VR2 ramped up under VR1, and switch 4 0.95 mA at 148.5 us. PG is low at both times in the real bench as well, so the power path must also be mended for the row powerup_off_current.

## Power path changes for findings 11 and 12

The power path tried here (called kept below, because it was kept while the attempts ran) was reverted after a whole `signoff run`. In that run the step bench's backward current at tt rose from 0.93 to 19.5 mA, its forward bias from 469 to 784 mV, and the record's dip at ss_hot from 148 to 284 mV, against a power-up bench that still stopped. The committed power path is the one before these changes, and its power-up bench stops at the PG rise (44.20 us at tt).

The body selectors of switches 2 to 4 were changed as review findings 11 and 12 ask, and the PG rise of the first run now passes. Each row below is a private run of the whole power-up deck at tt from the same netlist, with only the change named.

| Change | Result |
|---|---|
| Mc enabled by ABOVED low while SEL is high and by GATEHI low once SEL has fallen (off in reset and while a lower rail is selected), Me gate driven from ABOVE (60 um hv NMOS on the core-side ABOVE plus a three-stage buffer from ABOVEF) | stops at 44.2006 us (PG rise), as before |
| same, timepoints forced every 50 ps from 44.195 to 44.205 us | runs through the PG rise |
| same, Md held off | runs through, but switch 4 is forward biased by 548 mV at 44.221 us |
| same, Me held off | runs through, 43 mV |
| same, Md and Me held off | stops at 0.98 us |
| Me gate from the output tie enable (OUTON) through its own stage | runs through the PG rise (4 mV on switch 4), stops at 66.40 us (PG fall) |
| kept: Me gate from ABOVE, in series with a device gated by the next rail down | runs through the PG rise (100 mV on switch 4), stops at 66.40 us (PG fall) |
| kept, with a 50 fF cmim on both level shifter outputs | stops at 44.2009 us, not kept |

Gated from ABOVE alone, Me ties the well of switch 4 to OUT as soon as PG rises in band 1, while OUT is still near 0 V, and Ma4 cannot hold the well at its rail. The same would happen to a switch that a jump passes. The series device on the next rail down keeps Me off until OUT is a threshold above that rail, which cut the sag of the well of switch 4 at the PG rise to 100 mV, and the ABOVE-driven gate still turns Me off whenever pg or RST_N is low.

The kept power path gives these figures for the part of the first run before the stop (ascending power-up and the PG rise only). The bench does not print them, because it stops.

| Switch | Off current (mA) | n-well error (mV) |
|---|---|---|
| 1 | 0.0004 | 0.0 |
| 2 | 0.00002 | 0.002 |
| 3 | 0.0008 | 2.3 |
| 4 | 0.0006 | 0.0 |

The worst forward bias was 173 mV.

The whole-circuit record at tt still passes with the kept power path.

| Figure | Before | Kept power path |
|---|---|---|
| sequence_errors | 0 | 0 |
| settle_ns | 14.9 | 17.3 |
| dip_mv | 116 | 134 |
| efficiency_pct | 96.3 | 96.15 |
| forward_bias_mv | not noted | 259 |

## Third cause, open

The bench now stops at 66.40 us in the first run, when VR1 falls through its trip and PG falls with switch 3 on. These private runs to 72 us at tt located it. The first six use the Me gate from OUTON, which stops at the same time as the kept power path.

| Change | Result |
|---|---|
| Md, Me or Mc held off (three runs) | stops at 66.40 us |
| power-stage ABOVE inputs tied low | stops |
| power-stage SEL inputs tied low | stops |
| all power-stage inputs tied low | runs through |
| decoder PG input tied low | runs through |
| timepoints forced every 50 ps from 66.39 to 66.43 us | runs through |
| kept power path, 1 kohm rppd in series with every level shifter input | stops at 44.2075 us (PG rise), not kept |
| kept power path, 5 kohm rppd in series with every level shifter input | stops at 66.40 us, not kept |
| kept power path, maximum step 10 ns instead of 20 ns | stops at 44.2073 us (PG rise) |
| kept power path, maximum step 5 ns | runs through the PG fall, stops at 106.2 us as VDD falls at the end of the first run (2 min 4 s of CPU) |

Just before the stop the monitor's HIGH1 falls from 1.10 to 0.94 V within one 20 ns step, so the regenerative edge of the monitor, the decoder and every power-stage input that changes all fall into one step of the 20 ns maximum. Newton fails there, and the step is then cut until the 10 uF rail capacitors dominate the matrix, which is why ngspice names node rail1. No single tie of the power path is needed for the stop, and the run goes through when the edge is taken in small steps. The likely fixes are a faster PG edge in the rail monitor or a smaller maximum step in the bench. Neither has been tried, because both lie outside the power path.

The run with a 5 ns maximum step also shows a fault that the bench will report once it runs through. At the PG fall of the first run switch 3 turns off with OUT near 1.95 V, and it still carries 15.1 mA at 66.424 us while its gate is within 0.3 V of its well (row powerup_off_current allows 1 mA). The worst forward bias of that run was 175 mV. Whether this current is the tail of the turn-off into the 500 pF load, which the bench counts once the gate is near its well, or a backward current, has not been checked.

## Maximum step of the bench

The bench's transient takes at most 20 ns a step. With the tried power path above (since reverted), the same deck was run at tt with a smaller maximum step, outside the configuration.

| Maximum step | Where it stops | CPU |
|---|---|---|
| 20 ns (the bench) | 66.40 us, PG fall of run 1 | 35 s |
| 5 ns | 106.2 us, VDD fall of run 1 | 119 s |
| 2 ns | 286.4 us, PG fall of run 3 | 667 s |

With 2 ns the first two runs complete. signoff voids a run that stops, so these figures are read from its log and stand for no row. They give a settled n-well error of at most 2.3 mV and a forward bias of at most 181 mV in both runs. They also give 15.4 mA and 15.1 mA through switch 3 while its gate is within 0.3 V of its well as it turns off at the PG fall, which would miss the 1 mA limit of powerup_off_current. Whether that current is the tail of the turn-off into the load or a backward current has not been checked. A smaller step alone does not make the bench complete, and the PG edge still has to be made solvable.

## Fix in the bench: forced timepoints

The stall is numerical. In every stopped run the monitor's regenerative edge, the decoder and every power-stage input that changes fall into one step, and Newton fails there. The bench now keeps its 20 ns maximum step and forces a timepoint every 4 ns in short windows around each VDD, PG and RST_N edge. Each window is a PULSE source with a fixed number of pulses on a 1 Mohm resistor, and every pulse edge is a breakpoint. The PG windows cover the rising and falling trips of the monitor over the 3% rail tolerance. These private runs of the whole deck at tt, with the committed power path, chose the spacing. Every run that completed gave the same figures to within 0.5 uA and 0.1 mV.

| Forced timepoints | Result at tt | CPU |
|---|---|---|
| none (20 ns maximum step) | stops at 66.40 us, PG fall of run 1 | 30 s |
| every 0.5 ns, 2.0 to 3.0 us windows | all three runs complete | 18 min 29 s |
| every 2 ns, 0.35 to 2.4 us windows | all three runs complete | 5 min 46 s |
| every 2 ns, no window at the VDD rises | all three runs complete | 5 min 1 s |
| every 4 ns, every window (kept) | all three runs complete | 4 min 4 s |

With windows at the PG edges alone, the bench completed at tt, ss_hot, ss_cold and ff_hot and stopped at ff_cold at 143.95 us, in the second run with PG low. VR3 was at 1.800 V there, its rising trip, so the stall needs only one comparator of the rail monitor and a whole circuit around it. The bench now forces timepoints through the rising and falling trip of every rail in every run, not only the last one, and completes at every corner. These are the runs of the bench through `signoff sim`, one corner each.

| Deck | Corner | Result | CPU |
|---|---|---|---|
| PG windows only | tt, ss_hot, ss_cold, ff_hot | all three runs complete | 4 to 6 min each |
| PG windows only | ff_cold | stops at 143.95 us, VR3 rising trip | |
| every trip (kept) | tt | all three runs complete | 6 min 49 s (`-j 1`) |
| every trip (kept) | ff_cold | all three runs complete | about 6 min |

With the windows at every trip, the bench then stopped at ss_hot at 131.63 us, in the second run with PG low and no trip near. VR2 was ramping up with VR3 and VR4 at 0 V, and the body selectors were driving OUT to 0.76 V (see the note on the output driven while PG is low), with VMAX3 and VMAX4 following OUT through devices that barely conduct. These private runs of that deck at ss_hot, from the signoff run folder, chose the fix.

| Change | Result at ss_hot | CPU |
|---|---|---|
| none | stops at 131.63 us | |
| maximum step 10 ns instead of 20 ns | all three runs complete | 9 min 20 s |
| `.option rshunt=1e12` (kept) | all three runs complete | 8 min 5 s |

Both complete runs gave the figures of the earlier complete run at ss_hot to within 1%. The bench now carries the 1 Tohm shunt, which adds 3 pA at 3 V to each node. With the shunt, the bench stopped at ff_hot at 286.677 us, at the PG fall of the third run, inside its 4 ns window. A private run of that deck at ff_hot with a timepoint every 1 ns through the six trips that move PG (and every 4 ns elsewhere) completed all three runs in 7 min 30 s of CPU, with the figures of the earlier complete run at ff_hot to within 1%. The bench now uses that spacing. Its complete runs are listed below.

The last stall but one happened only while the output was driven with PG low. Whether the bench still needs the shunt once that fault is mended has not been checked.

## Figures of the kept bench

These are complete runs of the power-up bench of commit 4ccfd06 through `signoff sim`, on the schematic.

| Corner | powerup_off_current | powerup_nwell | powerup_forward_bias |
|---|---|---|---|
| tt | 0.982 mA | 0.0057 mV | 382 mV |
| ff_hot | 7.60 mA | 0.25 mV | 377 mV |
| ss_hot | 0.270 mA | 0.016 mV | 320 mV |
| ss_cold | 0.0052 mA | 0.00001 mV | 364 mV |
| ff_cold | 3.91 mA | 0.0018 mV | 438 mV |

The kept bench takes 7 min 36 s of CPU at tt (`signoff sim ... -j 1`). The causes of the missed figures are in the notes on the output driven while PG is low and on RST_N in band 3.

## Windows placed from the trips

The fixed windows above forced a timepoint every 4 ns through 1.2 us around every trip and every 1 ns at the six trips that move PG, and capped every other step at 20 ns. That took about 93,000 timepoints and 214,000 Newton iterations, 806 CPU-seconds at tt on an idle machine. The bench now places each window from the trip instant that the corner's rail value gives (the monitor trips at 90.1 to 90.4% of the nominal rail rising and 87.5 to 87.9% falling on these ramps, each rail 0.2 us behind its source), within about 15 ns of the monitor's edge at every corner. A timepoint is forced every 4 ns from 100 ns before each trip to 150 ns after it, every 2 ns where PG moves, every 20 ns through each VDD fall, and every 100 ns for the first 4.4 us of each rising ramp, where a well follows its rail through the junction and a free step read its off current up to 5% low. The step is otherwise free up to 500 ns, and the bench solves with KLU.

| Change, private runs of the bench | Result |
|---|---|
| no windows | stops at 24.01 us (tt) and 24.07 us (ss_cold), before the VR3 rising trip |
| trip windows at 16 ns | stops at ss_cold at 24.488 us |
| every trip window at 8 ns | stops at ss_cold at 264.501 us, the PG rise of run 3 |
| no window at the VDD falls | stops at ff_cold at 216.18 us |
| `itl4=50` or `pivtol=1e-20` with 8 ns windows | stops at the same instant |
| kept windows | all three runs complete at every corner, about 23,000 timepoints and 67,000 iterations, 205 CPU-seconds at tt and 230 at ss_cold on an idle machine |

Note that the windows follow the monitor's trip levels. A change of those levels must move the windows with it, or a trip can fall outside its window and stop the run.
