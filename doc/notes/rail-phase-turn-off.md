# Turn-off from the rail

## Design

Drivers 2 to 4 turn their switch off in two phases. In the first phase a PMOS from the rail pin (XMPL, 2400 um) charges the gate. The final pull-up XMP3 from VMAX (1600 um) runs from the start, as before, and alone finishes the edge once the first phase has ended. XMPL sits in the n-well at VMAX, and its gate R swings between ground and VMAX, so it is held off in both directions whatever the gate voltage.

XMPL conducts while the select is off and the switch's own on flag is still high. The flag is the skewed inverter on the switch gate in the body selector, which falls with the gate about 1 V below the well. The flag therefore stops XMPL before the gate can reach the rail, as long as the well is within about 1 V of the rail. The flag is a new driver port (FLAG), wired to the selector's FLAG output in the power stage.

| Stage | Node | Function |
|---|---|---|
| Flag inverter | FB | High once the own flag has fallen |
| Enable | RN | NOR of S2 and FB, high while the select is off and the flag is high |
| Rail device gate | R | Inverter, low while RN is high |
| Rail device | GATE | XMPL from the rail pin |

Every stage of the enable runs on the well. A rail-side stage would leave R at the rail while the well sits above it, and XMPL would then carry current from the gate back into the rail. Driver 1 is unchanged, because its final pull-up already draws from its rail.

## Why

On the three-level down-jump from band 3 (step bench, 1450 ns), switch 2 gets a 2.5 ns select pulse while OUT is above VR2 + w. Its well has no permitted tie at the turn-off, because the HI sense of selector 2 has not yet fallen and above[2] is low. On main the whole turn-off charge of gate 2 came from the well through XMP3, and VMAX2 fell 876 mV under VR2.

## Runs

Every run is `signoff sim signoff/ortdss.toml step` at tt on the schematic power stage. The traces come from a private copy of the same deck that saves the driver 2 and 3 nodes from 1440 ns on. The main row is from the interlock timing note. Forward bias and reverse current are the bench's worst figures. VR2 - VMAX2 is the bench's jump figure at 1450 ns. The dead time and gap columns give the single steps, the three-level up-jump at 1350 ns, and the down-jumps at 1250 and 1450 ns.

| Run | Change | Forward bias (mV) | Reverse current (mA) | VR2 - VMAX2 at 1450 ns (mV) | Dead time, single steps / 1350 ns / 1250 and 1450 ns (ns) | Gap, single steps / 1350 ns (ns) |
|---|---|---|---|---|---|---|
| main | | 876 | 3.94 | 876 | 0.39 to 0.54 / 1.02 / 0.44, 0.49 | 1.17 to 1.33 / 2.48 |
| 1 | XMPL 1600 um, XMP3 1600 um from the start, enable from S2 and a 1 um flag inverter | 741 | 4.33 (switch 3) | 710 | 0.47 to 0.62 / 1.17 / 0.87, 1.10 | 1.15 to 1.29 / 2.44 |
| 2 | XMP3 1000 um, XMPL 2400 um, enable stages two to four times wider | operating point failed | | | | |
| 3 (committed) | XMP3 back to 1600 um | 636 | 4.59 (switch 3) | 557 | 0.47 to 0.64 / 1.19 / 1.06, 1.35 | 1.17 to 1.32 / 2.46 |
| 4 (not kept) | XMP3 waits for the flag (gate P3, a NAND of B and the inverted flag), three-stage flag buffer | operating point failed | | | | |
| 5 (not kept) | As run 4, with the first phase also ended once the gate nears the rail (inverter GS on the gate, from the rail) | 524 | 10.4 (switch 4) | 395 | 0.45 to 0.69 / 1.14 / 1.16, 1.47 | 1.33 to 1.53 / 2.67 |
| 6 (not kept) | As run 5, with XMP3 split into 600 um from the start and 1000 um after the flag | 587 | 5.88 (switch 3) | 367 | 0.49 to 0.69 / 1.17 / 1.13, 1.51 | 1.28 to 1.47 / 2.62 |

### What the traces showed

In run 1, VMAX2 fell 0.15 V in the 0.2 ns before either pull-up carried any current. The falling gates of XMP3 (C) and XMPL (R) pull the well down through their gate capacitance, about 2 to 3 pF each over a 2.4 V swing, against roughly 20 pF of well. XMP3's own current added only a few picocoulombs. Wider XMPL (run 3) took a larger share and cut the sag to 557 mV.

Run 4 held XMP3 off until the flag fell, so that neither its current nor its gate swing reached the well during the first phase. This gives the driver a second DC state when the well is more than about 1 V above the rail: XMPL holds the gate at the rail, the flag stays high and XMP3 stays off. The operating point of the step bench failed. Run 5 removed that state by ending the first phase also when the gate nears the rail, and gave the best figure at 1450 ns (395 mV). It slowed the turn-off of switch 4 on the band 0 to 3 jump at 600 ns, where VMAX4 races up with OUT while XMPL holds gate 4 at VR4, and switch 4 carried 10.4 mA backward. The extra load on B also made every single up-step gap about 0.15 ns longer. Run 6 restored part of XMP3 from the start and brought switch 4 back to 0.27 mA, but switch 3 rose to 5.88 mA and the gaps stayed longer than main.

In run 5, the remaining sag of VMAX2 came after the gate had reached the rail. OUT kept falling from 2.36 to 2.29 V and pulled the floating well down through the junction of switch 2, to 0.4 V under VR2 and about 0.2 V under OUT, while no tie was permitted (the HI sense was still high until about 1455.5 ns). No driver change can hold a well that floats below both of its terminals. That needs a falling HI sense within about 0.35 ns of the crossing (sensed selectors note).

On the down-jumps at 1250 and 1450 ns, the middle switch now stops within about 0.3 ns of its flag instead of sagging with its well. The outgoing and the middle switch then both stop before the next one starts, so the bench's 25 ns window sums two idle gaps, as on the three-level up-jump (interlock timing note). Each gap alone is 0.4 to 0.7 ns at tt.

## Figures on the last commit

The step bench was run at tt, ss_cold and ff_hot, and the record at tt, on run 3, with `signoff sim signoff/ortdss.toml BENCH --corner CORNER -j 1`. The step bench simulates the schematic power stage. The record simulates the extracted comparator bank and the schematic power stage.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_forward_bias (mV) | 636 (VR3 - VMAX3, 1450 ns) | 770 (VR3 - VMAX3) | 572 (VR2 - VMAX2) |
| VR2 - VMAX2 at 1450 ns (mV) | 557 | 513 | 572 |
| VR4 - VMAX4, worst (mV) | 303 | 324 | 260 |
| step_reverse_current (mA) | 4.59 (switch 3) | 68.9 (switch 3) | 9.38 (switch 3), 5.95 (switch 2), 2.38 (switch 4) |
| Dead time, single steps (ns) | 0.47 to 0.64 | 0.63 to 0.83 | 0.29 to 0.48 |
| Dead time, 1350 ns / 1250 and 1450 ns (ns) | 1.19 / 1.06, 1.35 | 1.24 / 0.75, 1.04 | 0.94 / 0.70, 0.87 |
| Handover gap, single steps / 1150 ns / 1350 ns (ns) | 1.17 to 1.31 / 1.32 / 2.46 | 1.31 to 1.58 / 1.54 / 2.85 | 1.11 to 1.29 / 1.38 / 2.37 |
| step_offwell_forward_bias (mV) | 0.071 | 0.057 | 0.099 |
| step_mixed_reverse_current (mA) | -0.024 | -0.015 | -0.040 |
| Band 0 to 3 jump, OUT - VMAX2 / OUT - VMAX3 (mV) | 415 / 458 | 392 / 484 | 398 / 397 |
| CPU time, user (s) | 277 | 793 | 285 |

The ss_cold single-step dead time of 0.83 ns (rail 4 to rail 3 at 800 ns, and 500 ns) is above the 0.78 ns of main, and the single up-step gap at ss_cold reaches 1.58 ns against 1.62 ns on main. On the single steps the rail device stops the outgoing switch sooner after its flag, so each dead time grows by about 0.05 to 0.1 ns at every corner.

| Record at tt | Last commit | Main (interlock timing note) |
|---|---|---|
| function, sequence errors (16 required, 3 optional steps) | 0 | 0 |
| settling (ns) | 19.2 | 19.2 |
| bbm_dip (mV) | 107 | 114 |
| efficiency (%) | 95.46 | 95.67 |
| record_forward_bias (mV) | 608 | 890 |
| CPU time, user (s) | 599 | |

The quiescent bench at tt gave 0.161 mW (143 s of CPU time), as on main. The rail phase draws no static current, because R sits at VMAX and RN at ground whenever the switch is off or on.

## Remaining

| Case | Best figure | Cause |
|---|---|---|
| Three-level down-jump from band 3 (1450 ns), VR2 - VMAX2 | 557 mV at tt on the last commit, 367 mV in run 6 (not kept) | The well of a cancelled middle level still has no permitted tie. The falling gates of the two pull-ups couple it down, and once the gate is at the rail, the falling OUT pulls the floating well below both of its terminals through the switch junction. |
| Same jump, VR3 - VMAX3 and the backward current of switch 3 | 636 mV and 4.59 mA at tt, 770 mV and 68.9 mA at ss_cold | Switch 3 gets its own pulse with OUT above VR3 + w and conducts from OUT into VR3 while its gate is held near the sagging well |
| Record forward bias at tt | 608 mV | Not traced on this branch. On main it came from the same shape at about 407 ns of the record. |
| Down-jump dead time at 1250 and 1450 ns | 1.06 and 1.35 ns at tt | Two handovers summed over the bench window, each 0.4 to 0.7 ns |
| Single-step dead time at ss_cold | 0.83 ns | The rail device shortens the outgoing turn-off |
| VR4 - VMAX4 | 303 mV at tt, 324 mV at ss_cold | Hidden on main by the larger figures of switches 2 and 3, and not read there per switch, so the share of this change is not known |

Holding XMP3 until the flag falls (runs 4 to 6) is the next step for the middle well, but it needs a second condition that ends the rail phase without the flag, and the turn-off of switch 4 on the band 0 to 3 jump must then be checked at every corner.

## Reverted

The rail phase was taken out again before landing, and drivers 2 to 4 are back to the interlock timing note's circuit. The power-up bench at ff_cold (`signoff sim signoff/ortdss.toml powerup --corner ff_cold`, extracted bank) read powerup_off_current 6.08 mA in run 1 and 6.10 mA in run 2, against 0.041 mA before this change. Both come from switch 3 as pg falls with every rail up. While XMP3 draws its share of the turn-off charge from the well, VMAX3 sags to 1.985 V with VR3 at 2.055 V. The gate then comes within 50 mV of the sagging well at 66.6946 us, while it is still 80 mV under the rail and the switch carries 6 mA of its own turn-off edge, so the bench counts the switch as off and reads the edge as off current. The step bench figures of this change did not meet their rows either (table above), so the better VR2 - VMAX2 was not worth a power-up row.
