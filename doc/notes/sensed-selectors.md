# Falling senses of selectors 2 to 4

## Design

Each selector of switches 2 to 4 has two senses of OUT against its rail (see the sensed power path note). The HI sense is high while OUT is above VRn + w and vetoes the rail tie Mc. The UP sense is high while OUT is above VRn - w and arms the output tie Md. Each is a common-gate PMOS from OUT into an NMOS sink mirrored from its replica. On a rising OUT the sense device's current grows exponentially, so the sense node rises within a nanosecond. On a falling OUT the sense device turns off and only the sink discharges the node, which is the case that the plan's rule on falling senses is about.

This branch changes the following in all three selectors.

| Part | Before | Now | Reason |
|---|---|---|---|
| HI replica NMOS XMN0 | 8 um by 1 um | 2 um by 1 um | Lets the same 8 um sink carry four times the replica current |
| HI sense XMSH | 4 um | 12 um | Keeps the trip near +0.14 V at tt with the larger sink |
| HI sink XMKH | 8 um by 1 um, 2.4 uA | 8 um by 1 um, about 9.6 uA | Four times the discharge current at the same drain capacitance |
| HI reader | Rail tie enable gate on XH (12 um of gate) | One 1 um and 2 um inverter, then a 2 um inverter (XHB, XHD) | XH sees about a third of the gate load |
| UP reader | 3 um and 2 um inverter, and the Md enable gate (12 um) on XU | One 1 um and 2 um inverter on XU | XU sees about a quarter of the gate load |
| Md enable | From the sense node XU | From the buffered UP | Part of the UP reader change |

The HI sink current flows only while OUT is above the trip, from OUT. It adds about 7 uA to each selector's OUT current in that state (32 uA against 26 uA for selector 2 at tt, OUT 0.4 V above the rail). The rail current is unchanged. The quiescent bench reads the control supply only, so its figure does not move.

## Trip points and delays

The trip points were read by a DC sweep of OUT from VRn - 0.4 V to VRn + 0.4 V on each selector alone, with its rail at the corner's value, the well at the higher of VRn and OUT (a behavioural source in the private deck), the gate at the well and above[n] low. A trip is the OUT at which the rail tie enable (HI) or the buffered UP crosses half the well voltage. The private deck is not committed.

| Selector | UP trip, tt / ss_cold / ff_hot (mV from VRn) | HI trip, tt / ss_cold / ff_hot (mV from VRn) |
|---|---|---|
| 2 | -128 / -125 / -130 | +142 / +102 / +193 |
| 3 | -128 / -121 / -131 | +142 / +100 / +196 |
| 4 | -125 / -112 / -132 | +142 / +95 / +202 |

The same sweep on the selectors of main gave +134, +135 and +137 mV for HI at tt, +101 and +174 mV for selector 2 at ss_cold and ff_hot, and +96 and +188 mV for selector 4. The HI offset comes from the density ratio of the sense device and its replica in weak inversion, so it grows with temperature. Selector 4 already sits just under 100 mV at ss_cold on main, and the span of selector 4 over the three corners grew from 92 to 107 mV, which is more than the 0.1 to 0.2 V window allows.

The delays were taken on selector 2 alone (and selector 4 where named) with OUT ramped at 0.83 V/ns from VRn + 0.4 V to VRn - 0.3 V and back. A delay runs from OUT crossing the DC trip to the reader output crossing half the well voltage.

| Corner | Falling HI (ns), main / now | Falling UP (ns), main / now | Rising HI (ns), main / now | Rising UP (ns), main / now |
|---|---|---|---|---|
| tt | 15.3 / 4.0 | 5.1 / 2.4 | 1.01 / 0.99 | 0.72 / 0.68 |
| ss_cold | not within 18 ns / 7.3 | 8.1 / 3.8 | not measured / 0.92 | 0.72 / 0.69 |
| ff_hot | 9.3 / 2.3 | 3.6 / 1.7 | 3.0 / 1.2 | 0.71 / 0.67 |
| ss_cold, selector 4 | not within 18 ns / 8.7 | not within 18 ns / 9.7 | not measured / 0.97 | not measured / 0.75 |

The falling delays are four times shorter at tt, but they are still far from the plan's rule. With w at 0.13 V and OUT falling at about 0.6 V/ns (the three-level down-jump), w plus slew times delay stays within 0.25 V only for a delay under 0.2 ns.

## Three-level down-jump from band 3

The step bench at 1450 ns was traced at tt on main with every tie current, the driver 2 currents and the sense nodes saved (a private copy of the deck). The times below are in ns.

| Time | Event |
|---|---|
| 1451.8 | Switch 1's flag falls, driver 2's GO rises |
| 1452.6 to 1453.4 | Gate 2 falls through the fast and full pull-downs (up to 60 mA). VMAX2 follows OUT down through Mf and the gate coupling, from 3.13 to 2.65 V |
| 1453.3 to 1453.8 | SELH2 falls, the end of the 2.5 ns select pulse |
| 1453.65 | OUT crosses VR2 + w (2.53 V). XH is still 2.6 V and falls at about 0.1 V/ns |
| 1454.0 to 1455 | Driver 2's final PMOS charges gate 2 from VMAX2, 44 to 48 mA. Mc2 is off and Md2 is disarmed (above[2] low), and OUT is at VR2, so Mf2 and Mb2 carry nothing |
| 1454.2 | VMAX2 reaches 1.55 V, 852 mV under VR2. Mc2 and Md2 then conduct 25 and 18 mA with their gates at the collapsed well, which is where the fall stops |
| 1455.5 to 1457 | Switch 3 gets its own 2.5 ns pulse while OUT is still above VR3 + w, and VMAX3 falls the same way, to 1.49 V (510 mV under VR3). Switch 3 carries up to 49 mA from OUT into VR3 with its gate within 0.4 V of the collapsed well, which the bench counts as backward current of an off switch (42.6 mA at 1456.5) |
| 1462 | XH is still at 1.57 V, so Mc2 has not been enabled |

The turn-off charge of switch 2 (about 60 pC) therefore comes from the well capacitance alone. The rules permit Mc2 from 1453.65 on, so a HI sense that falls within about 0.35 ns would have Mc2 on (three buffer stages, about 0.15 ns) before driver 2 pulls at 1454.0. With this branch's sense the fall takes about 3 ns after the crossing, and the figures do not change.

## Mixed-tolerance hold

The row step_mixed_reverse_current reads the largest current back into a rail pin in two short runs at the end of the step bench: band 1 held with VR3 at -3% and VR4 at +3% (VR4 pin, 60 to 95 ns), and band 2 held with VR2 at -3% and VR3 at +3% (VR3 pin, 160 to 195 ns). Each short run takes its operating point from `optran 0 0 0 0.1n 60n 20n`, because Newton does not converge at once. That start ends after 60 ns, while the 10 uF rail capacitors behind 30 mohm need about 0.3 us for each time constant, so both holds run on rails that are still charging. In the run on main at tt, VR4 is 0.80 V at 0 ns and 0.97 V at 60 ns of the first hold, and VR3 is 0.94 V at 0 ns, 1.40 V at 160 ns and 1.47 V at 195 ns of the second, with OUT at about 1.5 V in its window against about 2.28 V intended.

The 1.93 mA peak at 162.8 ns on main comes from this ramp. The UP sense of selector 3 crosses its trip as its rail rises through the window, Md3 is armed and lifts VMAX3 by 0.13 V within about 0.5 ns (Md3 peaks at 12.9 mA), and gate 3 follows the well through driver 3's pull-up. The gate-to-rail charge of switch 3 then flows back into the VR3 pin for about 1 ns. The current does not last through the dwell, and from 165 ns on the pin draws current again. Any change in the selectors moves the moment at which a rising rail crosses a trip, so the figure jumps between runs: 0.12 mA at tt with this branch, and 1.83 mA at tt with this branch and the planted fault, whose change (selector 4) has nothing to do with the VR3 pin.

Private copies of the two holds were run with a longer start, `optran 0 0 0 1n 2u 20n`, which costs about 1 CPU-minute a hold. The rails were then settled (VR3 at 2.057 V at 1 ns and 2.058 V at 160 ns, VR4 at 1.750 V at 60 ns).

| Hold, corner | Clean branch: largest current into the pin | With tests/faults/rail_tie_release.patch |
|---|---|---|
| Band 1, VR4 pin, tt | -0.024 mA (Mc4 and Md4 under 0.1 uA) | 18.6 mA (Mc4 18.6 mA, Md4 18.5 mA) |
| Band 2, VR3 pin, tt | -0.029 mA | not run |
| Band 2, VR3 pin, ss_cold | -0.019 mA | not run |

A negative figure is current drawn from the pin. With settled rails, the clean design meets the row and the planted fault misses it by a factor of 18 through the mechanism it was written for (review finding 20). A start from a `.nodeset` of the rails, without the optran line, converged at tt but not at ss_cold. The step bench now takes both holds from the 2 us start, and prints the rail voltages at the start of each hold (mixed_hold1_vr3_v, mixed_hold1_vr4_v, mixed_hold2_vr2_v and mixed_hold2_vr3_v), so that the start can be seen in every run.

## Figures on this branch

The step bench was run at three corners and the record at tt on the committed selectors (run 18 below), with `signoff sim signoff/ortdss.toml BENCH --corner CORNER -j 1`. The step bench simulates the schematic power stage alone. The record simulates the extracted comparator bank and the schematic power stage.

| Figure | tt | ss_cold | ff_hot | Main (the sensed power path note and this landing's CI) |
|---|---|---|---|---|
| step_forward_bias (mV) | 852 | 854 | 815 | 852 at tt |
| step_reverse_current (mA) | 43.1 | 8.10 | 45.7 | 42.6 at tt, 45.6 at ff_hot |
| step_handover_gap (ns) | 3.91 | 3.44 | 4.02 | 3.91 at tt, 4.03 at ff_hot |
| step_dead_time (ns) | 0.25 to 1.98 | 0.41 to 2.18 | 0.12 to 2.00 | 0.25 to 1.99 at tt |
| step_offwell_forward_bias (mV) | 0.071 | 0.058 | 0.098 | 0.07 at tt |
| step_mixed_reverse_current (mA) | 0.12 | 0.062 | -0.025 | 1.93 at tt (see above for why both move) |
| Band 0 to 3 jump, OUT - VMAX3 / OUT - VMAX2 (mV) | 456 / 408 | not read | 398 / 400 | 462 / 402 at tt |

| Record at tt | This branch | Main (this landing's CI) |
|---|---|---|
| function, sequence errors | 0 | 0 |
| settling (ns) | 19.6 | 19.6 |
| bbm_dip (mV) | 137 | 137 |
| efficiency (%) | 95.55 | 95.6 |
| record_forward_bias (mV) | 866 | 866 |

The quiescent bench at tt gave 0.161 mW, as on main. The power-up bench at tt (extracted bank) gave an off current of 0.131 mA, an n-well error of 0.071 mV and a forward bias of 359 mV, against 0.11 to 0.15 mA and 358 mV on main at tt. The CPU times (user) were 241 s for the step bench at tt, 263 s at ff_hot, 557 s at ss_cold, 535 s for the record at tt, 129 s for the quiescent bench and 1109 s for the power-up bench at tt.

## Runs

Every run below is on the schematic power stage. The selector runs are the private DC and ramp decks described above. The step runs are `signoff sim signoff/ortdss.toml step` at the corner named.

| Run | Change | Figures | Kept |
|---|---|---|---|
| 15 | HI sink 32 um by 1 um, sense 16 um, skewed reader on the well | Selector 2 at tt: falling HI 5.6 ns and UP 2.2 ns from the ramp start at 1.6 V/ns (main 15.2 and 4.9) | no, the sink's drain capacitance took most of the gain |
| 16 | Sense replica 10 um and sense 4 um to cut the sense capacitance, readers' pull-ups on the rail | Mf's leakage rose from 13 to 44 uA, since Mf shares G0. The step bench's operating point failed at tt (transient start, timestep too small) | no |
| 17 | Replica NMOS and sink on 0.45 um length | HI trip +65 to +168 mV over the corners (sense 16 um, readers on the rail) and +100 to +260 mV (sense 8 um, readers on the well) | no, the short sink widened the trip span |
| 18 | Sink 4 times on 1 um length, sense 12 um, small readers on the well | The tables above | yes |
| 19 | A diode from OUT (GO) that follows a falling OUT through its gate capacitance, and a PMOS from the rail on GO whose mirrored current pulls XH down, limited to about 10 uA | Falling HI 1.8 to 2.7 ns at tt, rising HI 1.2 to 2.8 ns (eight sizings) | no, the rising sense slowed and the falling one stayed above 1.8 ns |
| 20 | A separate HI replica (2 um, 1.2 uA/um) biased by a resistor, the sink from the UP replica, current-limited readers | Falling HI 1.8 to 2.0 ns at tt, rising HI 1.2 to 3.2 ns | no, as run 19 |

Runs 19 and 20 show where the limit is. The sense node must swing about 1 V from near the rail to a reader threshold, and with the hv devices each microamp of sink or sense current brings an estimated 0.7 fF of drain and overlap capacitance at these densities, so the node cannot fall much faster than about 1.5 V/ns however large the current. A fall within 0.2 ns needs either a reader whose threshold sits within about 0.2 V of the rail, or a sense whose output does not have to swing at all (a current-mode decision), and neither was found on this branch.

## Remaining

| Case | Best figure at tt | Cause |
|---|---|---|
| Falling senses | HI 4.0 ns, UP 2.4 ns after the crossing (run 18), against about 0.2 ns | As above |
| Three-level down-jump from band 3 (1450 ns) | VR2 - VMAX2 852 mV, 43.1 mA backward in switch 3 (run 18) | Mc2 is not enabled until long after switch 2's turn-off has drawn its gate charge from the well |
| Band 0 to 3 jump (600 ns) | OUT - VMAX3 456 mV, OUT - VMAX2 408 mV (run 18), main 462 and 402 mV | The rising senses were not made faster, so this case did not move |
