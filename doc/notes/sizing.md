# Sizing for SG13G2

Each rail switch is one sg13_hv_pmos device (L = 0.40 um, 10 um fingers) in its own n-well. The well is held at the higher of the rail and OUT by the body selector, and the driver swings the gate between ground and that well.

## Why every switch is PMOS

The published design, "Four-Level Dynamic Supply Switching Modulator Using Two Single-Inductor Dual-Output DC-DC Converters for LTE Power Amplifier" (section II), uses PMOS switches for the high rails and NMOS switches for the low rails, each with a bulk bias circuit that picks the higher (PMOS) or lower (NMOS) of the two switch terminals. Its PMOS switches are 20,000 um wide with 0.3 um gates and its NMOS switches are 10,000 um wide with 0.35 um gates, in 0.18 um CMOS.

SG13G2 has no isolated p-well in this design's device set, so an NMOS switch would have its bulk on the substrate at 0 V. With its source at a 1.7 to 2.4 V rail and the gate driven from at most 3.3 V, such a device has under 1 V of gate drive and a large body effect, so it would need several times the width of a PMOS switch. All four switches are therefore PMOS, and each n-well gets its own selector.

## Comparators on sg13_lv behind level shifters

The published design runs its comparators from the same 0.18 um process as its switches. Here the comparators, the bias, the rail monitor and the decoder run from VDD (1.08 to 1.32 V) on sg13_lv devices, which match far better per unit area than the 3.3 V devices and give the decoder the standard cells at their own supply. The input pair of each comparator is 16 um by 1 um (about 1.4 mV sigma for the pair), with 20 uA in its tail. The pair must stay saturated for ENV up to 1.05 V at 1.08 V and -40 C, which a plain diode load cannot give, so the loads are level-shifted (see the comparator headroom note).

Every signal that reaches a switch therefore crosses from 1.2 V to the well domain of its switch (0 to VMAXn). Seven level shifters do this, a cross-coupled sg13_hv PMOS latch on VMAXn with sg13_hv NMOS pull-downs driven from 1.2 V and one sg13_lv inverter for the complement. Switch 1 needs one (its select), and switches 2 to 4 need two each (select and above). The level shifters draw no static current, and their pull-ups are current-limited so that 1.08 V of NMOS drive wins at ss_cold.

## Body selection

Each n-well is held by a cross-coupled pair (Ma from the rail, Mb from OUT) at the higher of its rail and OUT. The rail tie Mc and the output tie Md close the dead band of one hv threshold that the pair leaves when OUT is near the rail. Each tie is enabled by the decoder state and permitted by a local sense of OUT against the rail, and a statically biased device (Mf) follows OUT past the rail with no sense delay. The sensed power path note describes the selectors and the drivers' on-flag interlock. The driver swings between ground and the well, so an off switch stays off when OUT sits above its rail. Switch 1 has no rail above it, so it has no output tie.

## On-resistance

The on-resistance was measured by DC operating points on a 1000 um device (ng = 100) with the gate at 0 V, the bulk on the source and 10 mV across the channel. The gate drive equals the rail, so each switch is judged at its own rail.

| Rail (V) | ss_hot, rails at -3% (ohm um) | tt, nominal rails (ohm um) |
|---|---|---|
| VR1 (3.104 / 3.2) | 7125 | 4793 |
| VR2 (2.328 / 2.4) | 8266 | 5962 |
| VR3 (1.94 / 2.0) | 9470 | 7041 |
| VR4 (1.649 / 1.7) | 11118 | 8410 |

The estimated wiring (circuits/wire_switchN.sp) is 0.03 ohm in the rail bus and 0.03 ohm in the output bus of every switch, 0.06 ohm in all. The channel was sized to the budget less this wiring, with about 3% margin.

| Switch | W (um) | Fingers | Channel at ss_hot (ohm) | Total at ss_hot (ohm) | Budget (ohm) | Channel at tt (ohm) |
|---|---|---|---|---|---|---|
| 1 | 14800 | 1480 | 0.48 | 0.54 | 0.56 | 0.32 |
| 2 | 12400 | 1240 | 0.67 | 0.73 | 0.75 | 0.48 |
| 3 | 11600 | 1160 | 0.82 | 0.88 | 0.90 | 0.61 |
| 4 | 11400 | 1140 | 0.98 | 1.04 | 1.06 | 0.74 |

The step testbench (benches/step.sp) reads the rail-pin-to-output drop at 25 ohm with each rail selected. It gives 48.6 to 53.8 mV at tt and 67.7 to 68.5 mV at ss_hot, inside the 70 mV design value.

## Gate charge

The charge drawn from the well supply during one turn-off edge was integrated in a testbench holding one level shifter, driver, gate wire and switch, with the well tied to its rail. It includes the driver's own stages.

| Switch | Charge at tt (pC) | Energy per on-off cycle at tt (nJ) | Charge at ss_hot (pC) |
|---|---|---|---|
| 1 | 107 | 0.34 | 98 |
| 2 | 60 | 0.14 | 54 |
| 3 | 44 | 0.09 | 40 |
| 4 | 36 | 0.06 | 33 |

The gate charge is the main cost of a wide switch. A wider switch 1 buys less drop at the high rail, where the conduction loss is a smaller share of the load power, so the widths were kept at the budget and not beyond.
