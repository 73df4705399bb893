# Driver dead time

## Failure

With equal drivers, the incoming switch started conducting between 0.6 ns before and 1.9 ns after the outgoing switch stopped (tt, one level shifter, driver and switch per rail). The level shifter's output rises through its current-limited latch PMOS, and that edge is the turn-on edge. At VMAX4 = 1.7 V it took 1.6 ns, against 0.8 ns at VMAX1 = 3.2 V, so switch 1 turned on early and switch 4 late.

## Fix

The first driver stage carries the break-before-make delay in a long-channel pull-down. Its length is set per rail so that the turn-on delay, measured from the decoder edge, is about the same for every switch: 1.8 um for driver 1, 1.25 um for driver 2, 0.6 um for driver 3 and a wide 0.7 um device for driver 4, whose level shifter is already the slowest. Driver 1 also has a wider final pull-up, because its 3.2 V gate swing made it the last switch to stop.

## Remaining

At tt the step testbench gives 0.44 to 0.70 ns on the single up-steps and 0.21 to 0.79 ns on most down-steps. Switch 1 still stops late on a down-step: the VR1 to VR2 step leaves 0.04 ns and the VR1 to VR4 jump overlaps. The delays follow the well voltage and the process, so the corners are not yet inside 0.2 to 0.8 ns (at ss_cold switch 1 alone turns on 0.08 ns before it would stop). A handshake that starts each turn-on from the other gates reaching the top would hold the window at every corner.

## Switch 1 turn-off

Switch 1 stops late because the last 0.3 V of its gate rise is slow. Its 14800 um channel still carries about 35 mA with the gate 0.2 V below the rail, and the turn-off charge drawn through the rail tie Mc sagged VMAX1 by 0.2 V, so the gate followed the sagging well. Three changes were tried, each judged on the step testbench at tt.

| Change | VR1 to VR2 dead time (ns) | VR1 to VR4 dead time (ns) | Other effect |
|---|---|---|---|
| First cut | 0.04 | 0 (overlap) | |
| 1: driver1 first pull-down lengthened from 1.8 to 2.0 um and buffer pull-down widened from 70 to 140 um | 0.09 | 0.07 | VR2 to VR1 dead time 0.51 to 1.32 ns, dip 125 to 253 mV, handover gap 2.11 ns, so it was dropped |
| 2: driver1 final pull-up placed on the rail bus in its own n-well | 0.20 | 0 (overlap) | Rail junction of switch 1 227 to 25 mV, kept |
| 3: handshake, each first-stage pull-down in series with the GATEHI detectors of the other three switches | 0.37 | 0 (overlap) | Up-step dead times 1.2 to 2.0 ns, dip up to 229 mV, handover gap up to 2.66 ns, rail junction of switch 2 624 mV, so it was dropped |

The handshake failed for two reasons that you must fix before it is tried again. The GATEHI detector fires with the gate about 0.45 V below its well, where switch 1 still carries 60 mA, so switch 1 needs a detector with a higher threshold. A four-device series pull-down of 8 um per device also delays turn-on by about 1 ns into the buffer gates, so the stack must be several times wider or the buffer smaller. Note also that a turn-on which waits for a detector cannot be faster than the slow rise of its own level shifter on an up-step, so the handshake bounds the dead time from below only.

With change 2 the step testbench at tt gives 0.44 to 0.70 ns on the single up-steps, 0.22 ns on the band 0 to 3 jump and 0.20 to 0.79 ns on the single down-steps, with the VR1 to VR4 jump still overlapping. The handover gap of the VR3 to VR2 step is still 1.53 ns. An 8 um pull-up in the ABOVEF inverter (passing-jump-well.md) brought switch 3's output tie in earlier and gave 1.45 ns, and it also lifted the VR1 to VR4 dead time to 0.07 ns, but the record's operating point then failed, so the 2 um pull-up is kept.

## Corners

The kept state was run once at ss_cold and ff_hot, against the first cut in the same testbench. At ss_cold most single steps overlap in both states, so the window is still open at every corner other than tt.

| Figure | ss_cold first cut | ss_cold kept | ff_hot first cut | ff_hot kept |
|---|---|---|---|---|
| VR1 to VR2 dead time (ns) | 0 | 0 | 0.24 | 0.35 |
| VR1 to VR4 dead time (ns) | 0.07 | 0 | 0.06 | 0 |
| VR3 to VR2 dead time (ns) | 0.22 | 0.24 | 0.85 | 0.85 |
| VR3 to VR2 handover gap (ns) | 0.94 | 0.87 | 1.84 | 1.85 |
| Worst dip of the single up-steps (mV) | 66 | 68 | 185 | 184 |
