# Interlock timing

## Design

Every driver holds its turn-on until the on flags of the three other switches are low. Each flag is a skewed inverter on its own switch gate, in its own well domain, and drives one hv NMOS in each other driver. The select reaches a driver on two shifter outputs: SELB falls fast when the switch is selected, and SELH falls fast when it is deselected. Each driver chains them as follows.

| Stage | Node | Function |
|---|---|---|
| Interlock | GO | Pulled up once SELB falls, held low by any other flag |
| Release buffer | G1, G2 | Two inverters |
| Select buffer | S1, S2 | Two inverters on SELH, so that SELH carries about 20 fF |
| Turn-off gate | B | NAND of G2 and S2 |
| Gate buffer | C | Inverter from the rail |
| Final stage | GATE | Pull-up to the well, fast pull-down through the knee PMOS, slow pull-down, full pull-down once UP is high |

In drivers 2 to 4, GO, G1, G2, B and C sit in their own n-well on the rail. Their delay then follows the rail alone. On a down-step the incoming well sits at OUT, up to 1.5 V above the rail, and a pre-driver on the well was about twice as fast there as on the up-step into the same rail.

The dead time of a step is the chain delay of the incoming driver, from the fall of the outgoing flag to the start of conduction, less the remaining turn-off of the outgoing switch, from its flag fall to its stop. A switch stops (1 mA) only with its gate within about 0.15 V of its source, because the hv PMOS arrays are 11400 to 14800 um wide. That last part of the gate edge is an RC tail through the final pull-up, slowed in drivers 2 to 4 by the sag of the well while the rail tie carries the turn-off charge.

## Where the time went

These figures are times in ns from the decoder code edge, read from a private copy of the step bench at tt that saves the driver nodes (schematic power stage). Run 0 is main before this work.

| Step | Outgoing: SELH falls, flag falls, stops | Incoming: SELH rises, GO rises, C rises, starts | Dead time |
|---|---|---|---|
| Run 0, rail 4 to rail 3 (800 ns) | 0.74, 2.01, 2.34 | 2.22, 2.17, 3.14, 3.37 | 1.04 |
| Run 0, rail 3 to rail 4 (500 ns) | 0.79, 1.89, 2.31 | 2.22, 2.08, 3.16, 3.36 | 1.09 |
| Run 0, rail 2 to rail 1 (200 ns) | 0.85, 1.82, 2.30 | 1.44, 1.92, 2.39, 2.55 | 0.25 |

In run 0 the turn-on of drivers 3 and 4 waited for SELH, which rose 1.9 ns after SELB because the current-limited shifter pull-up carried the 300 fF of the NAND inputs. Behind SELH, the chain from GO to conduction took 1.2 to 1.5 ns at VMAX of 1.7 to 2.0 V, against 0.7 ns in driver 1 at 3.2 V. The outgoing switches took 0.3 to 0.6 ns from their flag fall to their stop.

## Runs

Each row is one private run of the step bench per corner, schematic power stage. Dead time is the bench's idle integral and handover gap its starved integral, over the single steps only (the two- and three-level jumps are in the next section).

| Run | Change | Dead time tt / ff_cold / ss_cold (ns) | Single up-step gap tt / ss_cold (ns) |
|---|---|---|---|
| 0 | Main | 0.25 to 1.12 / not run / not run | 1.09 to 2.34 / not run |
| 1 | SELH buffered by two inverters in every driver | 0.24 to 0.86 / not run / not run | 1.07 to 2.21 / not run |
| 2 | Faster release chain in drivers 3 and 4, slower in driver 1, flag skews of switches 1 and 4 | 0.17 to 0.61 / not run / not run | 1.21 to 1.93 / not run |
| 3 | Knee PMOS of driver 3 in its own well, final pull-up of driver 1 widened to 2800 um, flag of switch 1 shallower | 0.32 to 0.67 / 0.04 to 0.40 / 0.48 to 0.90 | 1.37 to 1.55 / 1.64 to 2.07 |
| 4 (not kept) | Pre-driver of drivers 2 to 4 on the rail, well at VMAX | operating point failed at tt and ff_cold | |
| 5 | Pre-driver of drivers 2 to 4 on the rail in its own well, knee PMOS of driver 2 in its own well, fast pull-down of drivers 2 and 3 widened | 0.44 to 0.77 / 0.15 to 0.38 / 0.62 to 1.01 | 1.19 to 1.43 / 1.37 to 1.72 |
| 6 | GO pull-up of driver 1 back to 4 um and of driver 4 to 16 um, flag of switch 2 shallower, knee of driver 1 lowered | 0.39 to 0.63 / 0.16 to 0.30 / 0.55 to 0.83 | 1.18 to 1.36 / 1.38 to 1.73 |
| 7 (committed) | Flag of switch 1 stronger at the same trip, flag of switch 2 shallower still, slow pull-down of driver 3 widened to 36 um | 0.39 to 0.54 / 0.15 to 0.26 / 0.55 to 0.78 | 1.18 to 1.33 / 1.38 to 1.63 |

## Last commit

The table below comes from `signoff sim signoff/ortdss.toml step` at tt, ss_cold and ff_hot on the last commit, schematic power stage. The ss_hot and ff_cold columns are a private copy of the same deck on the same commit.

| Figure | tt | ss_cold | ff_hot | ss_hot (private) | ff_cold (private) |
|---|---|---|---|---|---|
| Dead time, single steps (ns) | 0.39 to 0.54 | 0.56 to 0.78 | 0.24 to 0.34 | 0.70 to 0.99 | 0.15 to 0.26 |
| Dead time, two-level up-jump at 1150 ns (ns) | 0.54 | 0.73 | 0.33 | 1.02 | 0.61 |
| Dead time, three-level up-jump at 1350 ns (ns) | 1.02 | 1.35 | 0.65 | 1.81 | 0.90 |
| Dead time, down-jumps at 1250 and 1450 ns (ns) | 0.44, 0.49 | 0.65, 0.62 | 0.30, 0.32 | 0.79, 0.83 | 0.17, 0.15 |
| Handover gap, single up-steps (ns) | 1.17 to 1.33 | 1.37 to 1.62 | 1.12 to 1.20 | 1.61 to 1.83 | 0.85 to 0.99 |
| Handover gap, 1150 and 1350 ns (ns) | 1.34, 2.48 | 1.54, 2.86 | 1.20, 2.20 | 1.78, 3.24 | 1.67, 2.47 |
| Dip, worst up-step (mV) | 116 | 132 | 105 | 151 | 87 |

At tt the slow cases of run 0 now take the following times from the code edge.

| Step | Outgoing: SELH falls, flag falls, stops | Incoming: SELH rises, GO rises, C rises, starts | Dead time |
|---|---|---|---|
| Rail 4 to rail 3 (800 ns) | 0.57, 2.43, 2.78 | 0.95, 2.51, 3.15, 3.32 | 0.54 |
| Rail 3 to rail 4 (500 ns) | 0.60, 2.17, 2.57 | 0.97, 2.23, 2.88, 3.06 | 0.49 |
| Rail 2 to rail 1 (200 ns) | 0.63, 1.86, 2.31 | 0.74, 1.96, 2.47, 2.71 | 0.39 |

SELH now rises before the interlock releases, so every turn-on waits for the flags alone. The chain from the outgoing flag to conduction takes 0.85 to 0.9 ns in every driver on the single steps between neighbouring rails (1.0 ns from switch 1 to switch 4), and the outgoing switch takes 0.35 to 0.52 ns from its flag to its stop.

## Two- and three-level jumps

On the two-level up-jump (1150 ns) switch 3 starts 0.54 ns after switch 4 stops and carries the load until switch 2 takes over. Its gate only reaches about 1.1 V below its well during its 2.5 ns select, so its flag stays low and switch 2 starts while switch 3 still conducts. OUT is then 0.25 to 0.35 V below VR3, so both switches source current into OUT and no current flows between rails. The bench sees one dead time and one gap. The dead time is inside its window at tt, ss_cold and ff_hot, and the gap meets 1.5 ns at tt and ff_hot (1.54 ns at ss_cold). At ff_cold switch 3 turns on far enough to raise its flag, switch 2 waits for it, and the jump has two handovers (0.61 ns of dead time, 1.67 ns of gap).

On the three-level up-jump (1350 ns) switch 2 is fully on by the time its select falls, 5 ns after the first code edge, so switch 1 waits for its flag. The bench integrates the idle and starved time of both handovers over 25 ns, which gives 1.02 ns of dead time and 2.48 ns of gap at tt. Each handover alone is inside the window (0.54 and 0.48 ns at tt), but two of them cannot sum to less than 0.8 ns at every corner. With turn-off taking 1.5 to 2.2 ns from each code edge and code edges 2.5 ns apart, the middle switch must carry the load, so the jump always contains at least two handovers. A measurement of each handover on its own would hold this jump to the same window as a single step.

## Effects on other rows

On the last commit at tt, step_reverse_current fell from 42.6 mA to 3.94 mA. Worst forward bias rose from 852 to 876 mV (VR2 - VMAX2 on the three-level down-jump at 1450 ns), and step_mixed_reverse_current moved from 1.93 to 1.88 mA. At ss_cold the reverse current of switch 3 reaches 83.0 mA at 1455.4 ns, on the same three-level down-jump whose middle well has no permitted tie (sensed power path note). The band 0 to 3 jump now slews OUT at 0.72 V/ns at tt, against 0.64 V/ns before, because driver 1 has a lower knee.

The record at tt (`signoff sim signoff/ortdss.toml record --corner tt`, extracted bank, last commit) gives no missed or extra step (16 required, 3 optional), 19.2 ns of settling, a 114 mV dip and 95.67% efficiency, against 19.6 ns, 137 mV and 95.6% in the last CI run. Its forward bias rose from 866 to 890 mV, at the middle level cancelled on a fast down-jump.

## Remaining

| Case | Best figure | Cause |
|---|---|---|
| Handover gap, rail 4 to rail 3 at ss_cold | 1.62 ns (800 ns), 1.54 ns (1150 ns) | Outgoing decline 0.41 ns, dead time 0.78 ns, rise of switch 3 to the load current 0.39 ns. The 1.94 V pre-driver of driver 3 is the slowest chain at ss_cold. |
| Three-level up-jump | 1.02 ns dead time and 2.48 ns gap at tt, 1.35 and 2.86 ns at ss_cold | Two handovers summed by the bench |
| Dead time at ff_cold and ss_hot | 0.15 ns at ff_cold (1 to 2, 1 to 4 and the down-jump at 1450 ns), 0.99 ns at ss_hot (1 to 4) | The same pair takes 4.5 to 6 times longer at ss_hot than at ff_cold, because the hv pre-drivers and flags run from 1.65 to 2.4 V. The window allows a ratio of 4. Runs 3 to 7 were tuned against ss_cold, which turned out faster than ss_hot. |
| Handover gap at ss_hot | 1.61 to 1.83 ns on every single up-step | Dead time 0.70 to 0.88 ns plus 0.55 to 0.6 ns of outgoing decline and 0.2 to 0.4 ns of incoming rise |
