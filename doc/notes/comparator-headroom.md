# Comparator input-pair headroom

## Design

The NMOS pair of each comparator has its drains on PMOS diode loads in parallel with a cross-coupled PMOS pair. Each load gate is not tied to its drain but to a node one shift-device VSG below it. The shift device is a wide PMOS (40 um by 0.35 um) in its own n-well, tied as a diode from the drain node to the gate node and carrying a 1 uA hold current. Its current density is about 1/50 of that of the loads, so the loads keep about 0.1 V of VSD in weak inversion while the pair drains sit that close to VDD. A 1 pF cap_cmim across each shift device keeps the loop gain on fast edges.

## Failure: pair in triode at ss_cold

With plain diode loads the pair drains sit at VDD minus the load VSG. With ENV at 1.05 V the ENV device carries the whole tail current, and at ss_cold (1.08 V, -40 C) the drain was about 60 mV below the source plus VDSAT. This is the case of review finding 8. Narrower, longer pair devices raise VGS but cut gm, which tripled the hysteresis and slowed the comparator, and they gained only about 10 mV.

## Failure: fixed resistor shift

A resistor (62 kohm, then 125 kohm) with a 2 uA hold current was tried first as the level shift. A shift large enough for ss_cold (about 0.25 V) pushed the loads into triode at tt and ff_hot, where their VSG is about 0.2 V lower. The positive feedback collapsed (0.07 mV of hysteresis at tt) and at ff_hot the comparator did not switch back. The resistor drop cannot follow the PMOS threshold, so it was replaced by the PMOS shift device above, whose VSG moves with the loads over process and temperature.

## Result

| Corner | Pair margin, 0.70 V comparator | Pair margin, 0.90 V comparator | Tail margin |
|---|---|---|---|
| ss_cold | 164 mV | 164 mV | 196 mV |
| tt | 156 mV | 158 mV | 237 mV |

The margin is VDS minus the model's VDSAT over ENV from 0.55 to 1.05 V, from `signoff sim signoff/ortdss.toml comparator_cm --corner CORNER`.
