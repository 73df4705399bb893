# Comparator input-pair headroom

## Design

The NMOS pair of each comparator has its drains on PMOS diode loads in parallel with a cross-coupled PMOS pair. Each load gate is not tied to its drain but to a node one shift-device VSG below it. The shift device is a wide PMOS (20 um by 0.35 um) in its own n-well, tied as a diode from the drain node to the gate node and carrying a 1 uA hold current, with a 1 pF cap_cmim across it that ties the gate node to the drain node on fast edges. Its current density is far below that of the loads, so the loads keep little VSD while the pair drains sit close to VDD. The comparator hysteresis note gives the 60 uA sizing that was tried in its place and taken out.

## Failure: pair in triode at ss_cold

With plain diode loads the pair drains sit at VDD minus the load VSG. With ENV at 1.05 V the ENV device carries the whole tail current, and at ss_cold (1.08 V, -40 C) the drain was about 60 mV below the source plus VDSAT. This is the case of review finding 8. Narrower, longer pair devices raise VGS but cut gm, which tripled the hysteresis and slowed the comparator, and they gained only about 10 mV.

## Failure: fixed resistor shift

A resistor (62 kohm, then 125 kohm) with a 2 uA hold current was tried first as the level shift. A shift large enough for ss_cold (about 0.25 V) pushed the loads into triode at tt and ff_hot, where their VSG is about 0.2 V lower. The positive feedback collapsed (0.07 mV of hysteresis at tt) and at ff_hot the comparator did not switch back. The resistor drop cannot follow the PMOS threshold, so it was replaced by the PMOS shift device above, whose VSG moves with the loads over process and temperature.

## Failure: pair in triode at ss_hot

The first cut used a 40 um shift device. At ss_hot (1.08 V, 85 C) with ENV at 1.05 V, the ENV device of the 0.70 V comparator carries the whole tail current (26 uA, since the tail mirror gains current at its higher drain voltage), and its diode load then needs 0.56 V of VSG. The shift device at 1 uA gave only 0.27 V, so the load took 0.29 V of VSD and the pair drain sat at 0.79 V. The pair had 165 mV of VDS against a VDSAT of 170 mV. Both the hot corner and the low supply cost headroom here, which is why ss_cold, with its steeper subthreshold slope, kept 164 mV.

Halving the shift device to 20 um raises its VSG by about n UT ln 2 (28 mV at 85 C) at the same 1 uA, and the load VSD drops by as much. No current is added. These private runs of the comparator_cm deck at ss_hot located the fix:

| Shift device | Pair margin 0.70 V | Pair margin 0.90 V | Rising delay at ss_cold | Falling delay at ss_cold |
|---|---|---|---|---|
| 40 um, ng 8 (first cut) | -5.1 mV | -0.4 mV | 3.1 ns | 7.6 ns |
| 20 um, ng 4 (kept) | 21.7 mV | 26.4 mV | 0.7 ns | 5.6 ns |
| 10 um, ng 2 | 50.4 mV | 55.2 mV | -1.9 ns | 4.2 ns |

At 10 um the loads leave saturation at balance and the positive feedback weakens, so the rising trip moves inside the designed trip level (negative delay). On the threshold bench's 0.25 mV/ns ramp the 20 um device reads 8.8 to 9.3 mV between its rising and falling trips at tt, 10.0 to 10.8 mV at ss_hot and 8.4 to 8.9 mV at ss_cold, against 11 to 14 mV with the 40 um device. Most of that gap is the comparator's delay on the ramp: slow DC sweeps later read only 0 to 0.4 mV of static hysteresis (comparator hysteresis note).

## Result

| Corner | Pair margin, 0.70 V comparator | Pair margin, 0.90 V comparator | Tail margin | Rising delay | Falling delay |
|---|---|---|---|---|---|
| tt | 179.0 mV | 181.0 mV | 237.8 mV | 0.41 ns | 7.46 ns |
| ss_hot | 21.7 mV | 26.4 mV | 202.4 mV | 2.34 ns | 8.60 ns |
| ss_cold | 181.2 mV | 181.5 mV | 196.7 mV | 0.68 ns | 5.59 ns |
| ff_hot | 185.0 mV | 189.6 mV | 279.8 mV | 0.16 ns | 9.84 ns |
| ff_cold | 341.2 mV | 341.7 mV | 273.2 mV | -1.92 ns | 6.13 ns |

The margin is VDS minus the model's VDSAT over ENV from 0.55 to 1.05 V, from the comparator_cm bench of `signoff run signoff/ortdss.toml` on the schematic comparator, on the tree of commit 8a31c77. The delay is taken from the designed trip level, and with almost no hysteresis the trip lies inside that level, so the edge can come before ENV reaches it (negative delay). The row is judged at ss_cold alone.

The threshold errors of the drawn bank are -7.84, -8.46 and -6.49 mV at worst (ff_hot, 3 sigma of 30 samples, `signoff run signoff/comparator_bank.toml` on the same tree), and the quiescent bench at tt reads 0.164 mW at most. One schematic comparator on the bias mirror draws 26.0 uA with its output low and 37.8 uA with it high at tt, and 41.1 uA high at ff_hot (private operating-point runs), because in the high state the tail mirror runs at a higher drain voltage and the gain stage copies the full load current.
