# Comparator hysteresis

## Design

Each comparator is an NMOS pair (16 um by 1 um) on a 20 uA tail, with PMOS diode loads (8 um by 0.35 um) whose gates sit one shift-device VSG below their drains, cross-coupled PMOS loads at 1.375 times the diodes, a mirror gain stage and an inverter. The shift devices are 20 um by 0.35 um, carry 1 uA, and have 1 pF of cap_cmim across each. This is the comparator of the pair-headroom fix (comparator headroom note). Its static hysteresis is 0 to 0.4 mV over the corners on the extracted bank (hysteresis bench), and it misses the settling rows at ss_hot and the 3 mV hysteresis rows. Every comparator tried in its place that mends those rows is recorded below, with what each cost.

Settling is timed from the moment ENV at its source crosses the threshold itself (0.70, 0.80 or 0.90 V), as the specification's settling row reads. A comparator with hysteresis trips only after ENV has passed the threshold by half its hysteresis, so that wait counts.

## Failure: no regeneration

With the 20 um shift devices of the pair-headroom fix (comparator headroom note), the loads sat so close to triode that their output conductance cancelled most of the cross-coupled gain. The cross-coupled devices at 1.375 times the diodes no longer gave a loop gain above one. Slow DC sweeps of the extracted bank read 0.0 to 0.4 mV of static hysteresis over the corners, below the input noise, and the comparator behaved as a linear amplifier that waits for its overdrive to grow.

The record measurement timed settling from the designed trip levels (threshold plus or minus 5 mV), which assume 10 mV of hysteresis, so about 5 ns at 1 mV/ns went uncounted. Timed from the threshold, the committed record settled in 30.46 ns at ss_hot, the second record (seed 21, ENV up through 0.90 V at 1.05 mV/ns) in 30.77 ns, and the ramp bench in up to 34.52 ns. The hysteresis bench and the timing from the threshold show this at every corner.

## Attempts

A larger cross-coupled ratio alone gives hysteresis but slows every trip. On the schematic comparator at ss_hot, ratios of 1.625, 1.75 and 2 gave 5.7, 8.8 and 15 mV and rising delays of 19.4, 22.9 and 29.6 ns from the threshold on a 0.5 mV/ns ramp, against 12.5 ns with no hysteresis. The wait for half the hysteresis adds to a lag that does not shrink, because near the fold of its loop the first stage integrates the pair current on the loop nodes. Those nodes carry about 45 fF of wiring each once extracted, beside the load gates. The cure is less capacitance for the current. Shorter loads cut the gate share, more tail current raises gm against the fixed wiring, and the 1 pF bypass capacitors went, since their risers to the passive band added more wiring than they saved.

These private runs of the extracted bank with a ramp deck (ENV through 0.90 V at 1 and 0.5 mV/ns, delay from the ENV source crossing to T3 at half supply, ss_hot) and slow DC sweeps compare the changes. The threshold error is 3 sigma of the 30 samples of `signoff sim signoff/ortdss.toml threshold --corner tt`.

| Tail, load L, cross ratio | Rise, 1 mV/ns | Fall, 1 mV/ns | Rise, 0.5 mV/ns | Fall, 0.5 mV/ns | Hysteresis, ss_hot | Hysteresis, ff_cold | Threshold error, tt |
|---|---|---|---|---|---|---|---|
| 20 uA, 0.35 um, 1.375 with 1 pF (before) | 15.4 ns | 19.5 ns | 19.0 ns | 26.1 ns | 0.25 to 0.4 mV | 0 | -7.5 mV |
| 20 uA, 0.13 um, 1.56 with 0.5 pF | 15.4 ns | 19.5 ns | 20.4 ns | 27.0 ns | 3.8 to 4.4 mV | | -10.9 mV |
| 40 uA, 0.13 um, 1.4 | 13.8 ns | 17.6 ns | 18.7 ns | 24.9 ns | 4.6 to 5.6 mV | 3.1 to 3.4 mV | -11.9 mV |
| 40 uA, 0.13 um, 1.4 with 0.5 pF | 14.0 ns | 17.6 ns | 19.1 ns | 25.1 ns | 4.6 to 5.6 mV | | |
| 40 uA, 0.13 um, 1.35 | 12.3 ns | 16.4 ns | 15.8 ns | 22.5 ns | 2.2 to 3.1 mV | 1.5 to 1.8 mV | -12.1 mV |
| 40 uA, 0.15 um, 1.35 | 13.9 ns | 17.8 ns | 18.1 ns | 24.6 ns | 3.0 to 3.9 mV | 1.8 to 2.2 mV | -9.2 mV |
| 40 uA, 0.18 um, 1.4 | 17.0 ns | 20.5 ns | 23.4 ns | 29.3 ns | 6.7 to 7.6 mV | 3.9 to 4.2 mV | -8.2 mV |
| 40 uA, 0.18 um, 1.33 | 14.9 ns | 18.8 ns | 19.6 ns | 25.9 ns | 3.3 to 4.1 mV | 1.8 to 2.1 mV | -8.4 mV |
| 60 uA, 0.13 um, 1.4 | 13.4 ns | 17.1 ns | 18.4 ns | 24.5 ns | 5.4 to 6.1 mV | 3.4 to 3.6 mV | |
| 60 uA, 0.13 um, 1.35 (taken out, see below) | 11.7 ns | 15.7 ns | 15.3 ns | 21.9 ns | 2.7 to 3.4 mV | 1.6 to 1.8 mV | -10.2 mV |

Two other loops were tried on the schematic comparator and left out. A preamplifier with rppd loads ahead of the latch stage left its pair in triode at ss_hot (-67 mV of margin) and was no faster (13.8 ns at 5.4 mV of hysteresis). Hysteresis by output-switched currents in the gain stage, with a first stage below its regeneration point, gave midpoint errors of -1.6 to -28 mV and at most 1.7 mV of hysteresis.

## Failure: the 60 uA repair cost pair margin

The 60 uA sizing of the table above mended the loop and the settling, but with ENV at 1.05 V the ENV device carries the whole tail, and a tail three times larger raised the diode load's VSG. The pair drains then sat lower while the tail node followed ENV. At ff_hot_low_vdd (ff, 85 C, VDD 1.08 V, bcs passives) the corner crossings (`make crossings` on commit 6d36dac) read the pair margin as -73.2 mV for the 0.70 V comparator and -63.4 mV for the 0.90 V one, against the -51.0 and -46.0 mV listed for the 20 uA comparator, 44% and 38% worse. At ss_hot it fell from 21.7 to 8.0 mV. The crossings had not been run again after the change, and only record_forward_bias had been compared with its listed figure.

The 60 uA comparator is taken out, and the 20 uA comparator of the design above is back in place. Each replacement below was held to the listed figures (at least -56.1 and -50.5 mV at that crossing, no listed miss more than a tenth worse) and to every row that the 20 uA comparator meets. None passed every bench.

## Attempts on the pair margin

The margin is set by the load's VSD with the whole tail in it: VSG of the load at that current, less the shift device's VSG. A wider load carries the tail at a lower VSG, a smaller tail lowers it further, and more current in the shift device raises its VSG. Each attempt below was run on its own extracted bank. The pair margin comes from `signoff sim crossings/ortdss.toml comparator_cm --corner ff_hot_low_vdd` (schematic comparator), the hysteresis from the hysteresis bench at all five corners, the threshold error from `signoff run signoff/comparator_bank.toml` (worst corner of tt, ss_cold and ff_hot), the rise and fall from a private ramp deck of the extracted bank at ss_hot (ENV source through 0.90 V up and 0.70 V down at 0.5 mV/ns, to T3 and T1 at half supply, three inverter loads), and ramp_settling from `signoff sim signoff/ortdss.toml ramp --corner ss_hot`. A blank cell was not run.

| Comparator | Pair margin at ff_hot_low_vdd | Static hysteresis | Threshold error | Rise 0.90 V, fall 0.70 V | ramp_settling at ss_hot | Why left out |
|---|---|---|---|---|---|---|
| 20 uA, 8 um by 0.35 um loads at 1.375, 20 um shift at 1 uA with 1 pF (in place) | -51.0, -46.0 mV | 0 to 0.40 mV | -8.46 mV | | 34.53 ns | |
| 60 uA, 9 um loads at 1.35, 45 um shift at 1.5 uA (taken out) | -73.2, -63.4 mV | 1.50 to 3.40 mV | -11.86 mV | 17.0, 25.7 ns | 30.50 ns | pair margin |
| 1: 50 uA, 14 um loads at 1.0, 1.2 uA switched by the output, skewed inverter | -29.9, -24.0 mV | 3.23 to 6.98 mV | -17.43 mV | 16.7, 18.3 ns | 30.57 ns | threshold error |
| 2: as 1 with 21.5 um by 0.2 um loads, 1.1 uA and three output inverters | -33.1, -26.7 mV | no value at ss_cold and ff_hot | -10.41 mV at ff_hot | 19.2, 25.2 ns | 32.64 ns | runs stop |
| 3: 50 uA, 12 um loads at 1.45, 60 um shift at 2.5 uA | -27.5, -21.0 mV | 3.05 to 5.40 mV | -12.22 mV | 18.7, 26.6 ns | 32.32 ns | runs stop |
| 4: 60 uA, 12 um loads at 1.35, 45 um shift at 1.5 uA | -48.4, -40.3 mV | 1.55 to 3.20 mV | | 17.4, 26.0 ns | | runs stop |

Attempts 1 and 2 take the hysteresis out of the loads' loop: cross-coupled loads equal to the diodes give a high-gain first stage that never latches, and the output draws a small current from the load of the winning side. A static offset of the gain stage then reaches the input through the finite first-stage gain (up to -6 mV at ff_hot), which the skewed output inverter halves. Attempt 1 missed the threshold error with its 14 um by 0.13 um loads. With 21.5 um by 0.2 um loads the error fell to -10.4 mV, but the loop around the output stopped single runs: the hysteresis bench's Newton iterations no longer jumped the fold at two corners and the sweep was solved from scratch, and in three sizings of this kind (one output inverter, 17.7 or 21.5 um loads, 30 or 45 um shift devices) one sample of the threshold bench in 60 or 90 stopped with 'timestep too small'. Its 0.3 um inverter PMOS also failed the Metal1 area rule. Shift devices of 20 um met the pair margin at the crossing (about -1 and +5 mV in private schematic runs) but raised the offset sigma about 1.7 times (-14.5 mV at tt).

Attempt 3 keeps the cross-coupled loop of the plan. Two private searches of about 270 schematic sizings of it (tail, load width and length, cross ratio, shift width and current, with estimated loop wiring) showed that each millivolt of hysteresis at ss_hot costs about 1 ns at 0.5 mV/ns, and that 3 mV at ff_cold brings about 5 mV at ss_hot. Attempt 3 was the fastest found with at least 3 mV at every corner and the margin kept, and it met the settling row (26.8 ns at ss_hot). In `signoff run signoff/ortdss.toml` its whole-circuit benches stopped: the power-on operating point of the drop and ramp benches at ff_cold ended in NaN node voltages, and the power-up bench stopped at tt and ss_cold while VDD ramped (power-on stop note). Fourteen neighbours of it (cross ratio 1.43 to 1.47, shift current 2.3 to 2.55 uA, one with a wider gain stage), each with its own extracted bank, were run through some of the power-on operating points of the whole-circuit benches, the power-up bench and the hysteresis bench: each one stopped at least one of them or missed 3 mV at ff_cold. Several needed more than 1000 Newton iterations at a fold of the hysteresis sweep (3000 to 20000 let them through).

Attempt 4 is the 60 uA loop with its loads widened from 9 to 12 um at the same ratio, the smallest change at the cause. Its power-on operating point stopped in the ramp and drop benches at ss_cold; with 11 um loads it stopped in the record bench at ff_hot.

## Result

The 20 uA comparator stays, with the rows that it misses listed in the pending list: settling at ss_hot (30.46 ns), settling_second_record (30.77 ns), ramp_settling at ss_hot, ss_cold and ff_hot (34.53 ns at worst) and the three hysteresis rows (0.4 mV at best). These figures come from `signoff run signoff/ortdss.toml` on the tree of the commit that put it back. The best recorded figures are those of the 60 uA comparator for settling (26.0 ns), settling_second_record (26.9 ns) and ramp_settling (30.50 ns), and of attempt 3 for the hysteresis (3.05 mV at the worst corner).

Against the 60 uA comparator, the 20 uA one gives back the pair margin at the crossing and at ss_hot (21.7 mV there), the threshold error (-8.46 mV at worst on the drawn bank, against -11.86 mV) and the quiescent power (0.164 mW at tt, against 0.418 mW). It draws 37.8 uA at tt with its output high, and 41.1 uA at ff_hot (private operating-point runs), against the plan's 40 uA.

Not tried yet: a separate latch stage behind a linear first stage on the 20 uA tail. The power-on stop that ended attempt 3 is still open (power-on stop note); a bench power-on that passes it would let attempt 3 be judged whole.
