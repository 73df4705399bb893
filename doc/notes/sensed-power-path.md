# Sensed body selectors and the on-flag interlock

## Design

Each body selector of switches 2 to 4 (circuits/body_selector2.sp to body_selector4.sp) permits its ties by a local sense of OUT against its own rail. No tie is timed by an RC delay or a pulse stretcher.

| Part | Devices | Function |
|---|---|---|
| Replica 0 | 40 um hv PMOS diode from VRn, rhigh, 8 um hv NMOS diode, 3 pF cmim to VRn | Holds G0 one replica threshold below VRn at about 60 nA/um |
| HI sense | 4 um PMOS from OUT with gate G0, 1:1 NMOS mirror | High while OUT is above VRn + w (ten times the replica density) |
| Replica 1 | rhigh divider from VRn to VT, 4 um PMOS diode from VT, 0.6 pF cmim to VRn | Holds G1 one replica threshold below VRn - w |
| UP sense | 16 um PMOS from OUT with gate G1, 4:1 NMOS mirror | High while OUT is above VRn - w (equal density) |
| Mf | 200 um PMOS from OUT to the well, gate G0 | Conducts as soon as OUT passes VRn, with no sense delay |
| Mb | 1000 um PMOS from OUT to the well, gate VRn | Holds an arriving well at OUT while both ties are vetoed |
| On flag | skewed inverter on the switch gate | High while the gate is more than about 1 V below the well |
| Mc enable | complex gate, two buffers | On while HI is low and either the flag is high or ABOVEF is low |
| Md enable | NAND of ABOVEF and the UP sense node, two buffers | On while a higher rail is selected and OUT is above VRn - w |

Every sense device sits in its own n-well at OUT, and every replica in its own n-well at its source. The selectors draw their bias from their rail and OUT only. Switch 1 keeps its rail tie always on and gets the UP sense and the on flag.

The sense thresholds were read by a DC sweep of OUT on each selector alone, with the well at the higher of VRn and OUT.

| Selector | UP trip, tt / ss_cold / ff_hot (mV from VRn) | HI trip, tt / ss_cold / ff_hot (mV from VRn) |
|---|---|---|
| 2 | -128 / -133 / -128 | +131 / +101 / +169 |
| 3 | -128 / -128 / -128 | +135 / +102 / +176 |
| 4 | -127 / -117 / -127 | +140 / +102 / +186 |

In each driver, GO is pulled up by SELB and pulled down by the on flags of the three other switches, so a turn-on waits until every other switch has stopped. Two inverters buffer GO into a NAND with SELH, which stops the switch at once on the fast fall of SELH. Drivers 1 to 3 pull the gate down fast through a series PMOS (gate at KNEE) until the switch carries the load, then through a small NMOS, and fully once their own UP sense reports that OUT is within w of the rail. The buffer stage and the last stage of the full pull-down draw from the rail pin, so a turn-on takes no charge from a well that floats above its rail.

## Failures and fixes

Every run below is a private run of the step bench at tt on the schematic power stage alone. The figures are the worst over the bench's steps and jumps: forward bias of any junction, backward current of any off switch, and the dead time range. The last column is OUT minus VMAX3 on the band 0 to 3 jump.

| Run | Change from the run before | Forward bias (mV) | Backward current (mA) | Dead time (ns) | Band 0 to 3, switch 3 (mV) |
|---|---|---|---|---|---|
| 1 | First cut of the sensed selectors, the interlock and the two-slope edge | 937 | 228 | 0.30 to 3.70 | 691 |
| 2 | Buffer stage and full pull-down on the rail pin, flag inverters skewed per rail | 1049 | 96.5 | 0.66 to 2.32 | 525 |
| 3 | Full pull-down taken from C instead of GO | 731 | 14.5 | 0.85 to 2.22 | 525 |
| 4 | Turn-off from a NAND with SELH, full pull-down as a NOR with B | 878 | 35.2 | 0.69 to 2.71 | 526 |
| 5 | Full pull-down from C again, released by B | 700 | 136.7 | 0.83 to 2.92 | 526 |
| 6 | Release buffered by two inverters, wider NAND and buffer stage | 772 | 29.4 | 0.72 to 2.83 | 528 |
| 7 | Flag inverters skewed for an earlier fall | 839 | 15.4 | 0.54 to 2.69 | 528 |
| 8 | Mb widened from 40 to 1000 um | 837 | 4.80 | 0.56 to 2.69 | 446 |
| 9 | Flag taken from the skewed inverter directly, wider release chain, cmim on G0, G1 and KNEE | 893 | 44.0 | 0.28 to 2.09 | 411 |
| 10 | UP replica current tripled, KNEE of driver 1 lowered to 0.75 V, series PMOS of driver 2 on VSS | 895 | 44.8 | 0.25 to 1.94 | 419 |
| 11 | Md enable from the buffered UP, tie buffers tripled | 852 | 43.1 | 0.25 to 1.97 | 458 |
| 12 | Md narrowed to 1200 um, slow pull-down of driver 1 narrowed to 10 um | 862 | 45.2 | 0.25 to 1.97 | 466 |
| 13 (committed) | Md enable from the sense node again, Md back to 2000 um | 852 | 42.6 | 0.25 to 1.99 | 462 |
| 14 (not kept) | Md also enabled while the switch's own flag is high and OUT is above VRn + w | 792 | 3.54 | 0.27 to 2.03 | 460 |

Run 1 showed that the full pull-down, enabled from GO, came on before the final pull-up had stopped. The pull-up draws from the well, so the well of a switch arriving from above fell by about 1 V. Run 3 fixed this by enabling the full pull-down from C. Run 2 moved the charge of the buffer stage onto the rail pin, which you must keep, because the well floats on a down-step until OUT falls below VRn + w.

In run 3 the turn-off was 2 ns late. The core-side SELC could not overpower the GO pull-up until the slow rise of SELB, because SELC is the small core inverter of the shifter. Run 4 moved the turn-off onto SELH, whose fall is fast, and this is kept.

Run 8 found that the gate capacitance of Mf and of the sense devices carried G0 and G1 up with a rising OUT, so neither the sense nor Mf acted on the band 0 to 3 jump. Run 9 decoupled both nodes to their rail. The same run found that KNEE followed the falling gate of switch 1 down by 0.9 V, so the fast phase never stopped, and a 70 um by 70 um cmim now holds it.

Run 14 tried to give a switch arriving from above, or a middle level cancelled on a fast down-jump, its gate charge from OUT through Md. It lowered VR2 - VMAX2 on the three-level down-jump from 852 to 792 mV only, and with VR2 at -3% and VR3 at +3% in band 2 it let 1.94 mA flow back into the VR3 pin, so it was not kept.

## Remaining

These cases still missed their rows in run 13. The work went on in four notes: the sensed selector note (faster falling senses, the trace of the three-level down-jump and the mixed-tolerance holds, runs 15 to 20), the interlock timing note (dead time and handover gap), the rail-phase turn-off note (drivers 2 to 4 charge a turning-off gate from the rail first, runs 1 to 6 of that note, taken out again because it broke the power-up off current at ff_cold) and the power-up pg rise note (the pg glitch, the wider Mf and the rail tie of switch 1).

| Case | Figure at tt | Cause |
|---|---|---|
| Three-level down-jump from band 3 (1450 ns), and the same shape at 407 ns of the record | VR2 - VMAX2 852 mV, 43 mA in switch 3, 727 mV in the record at tt | Switch 2 gets a 2.5 ns select pulse. Its turn-on and turn-off draw charge from its well, which floats because above[2] is low and OUT is above VR2 + w, so the rules permit neither tie. Mb and Mf alone cannot hold it. |
| Band 0 to 3 jump | OUT - VMAX3 462 mV, OUT - VMAX2 402 mV | The UP sense fires about 0.45 ns after OUT crosses VRn - w, and Md conducts about 0.6 ns later. At 0.64 V/ns OUT passes the rail by 0.4 V in that time, and Mf is limited to 200 um by its 20 uA leakage. |
| Dead time | 0.25 to 1.99 ns | The single steps into and out of rail 4 take 1.04 to 1.12 ns, because the flag and the release of the 1.7 V domain are slow. The two- and three-level jumps add the middle switch's own turn-on and turn-off. |
| Handover gap | 1.09 to 1.52 ns on the single up-steps, 2.34 ns from rail 4 to rail 3, up to 8 ns on the three-level down-jump | The dead time and the slow second slope. |

## Power-up

The table below is from an earlier power-up deck, run on this power path outside the configuration while the deck was being paced (about 32 CPU-minutes at tt). The ss_hot and ff_cold runs cover the first run only (0 to 110 us). Every figure is from the schematic bank and the schematic power path, read by the bench's own measurement script.

The paced deck of this landing runs inside the configuration in about 18 CPU-minutes a corner, with the extracted bank. In this landing's clean-clone CI run it gave off currents of 0.11 to 0.15 mA at tt, ss_hot and ff_cold, 1.31 mA at ff_hot (switches 3 and 4 at the RST_N release in band 3) and 5.85 mA at ss_cold (switch 4 at the pg rise of the descending run, with 566 mV on its rail junction). The n-well error was at most 0.099 mV at every corner. The step bench's band-2 hold with VR2 at -3% and VR3 at +3% gave 1.93 mA back into the VR3 pin at tt and 1.27 mA at ss_hot, against the 1 mA of the row step_mixed_reverse_current, with Md3 carrying 0.23 mA. The peak comes at 162.8 ns, near the start of the 160 to 195 ns window, and has not been traced.

| Figure | tt, runs 1 to 3 | ss_hot, run 1 | ff_cold, run 1 |
|---|---|---|---|
| Off current, worst switch (mA) | 0.114 (switch 4, RST_N release in run 3) | 0.0028 | 0.00045 |
| Settled n-well error (mV) | 0.071 | 0.096 | 0.058 |
| Forward bias (mV) | 356 (switch 3 output junction, 274.0 us) | 179 | 242 |

PG rises and falls in every run without a stop. The forward bias at tt misses its 300 mV limit once, when RST_N is released in band 3 and OUT rises from 0 V past all three lower rails. It is the band 0 to 3 case above with a longer rise.
