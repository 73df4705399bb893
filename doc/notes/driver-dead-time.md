# Driver dead time

## Failure

With equal drivers, the incoming switch started conducting between 0.6 ns before and 1.9 ns after the outgoing switch stopped (tt, one level shifter, driver and switch per rail). The level shifter's output rises through its current-limited latch PMOS, and that edge is the turn-on edge. At VMAX4 = 1.7 V it took 1.6 ns, against 0.8 ns at VMAX1 = 3.2 V, so switch 1 turned on early and switch 4 late.

## Fix

The first driver stage carries the break-before-make delay in a long-channel pull-down. Its length is set per rail so that the turn-on delay, measured from the decoder edge, is about the same for every switch: 1.8 um for driver 1, 1.25 um for driver 2, 0.6 um for driver 3 and a wide 0.7 um device for driver 4, whose level shifter is already the slowest. Driver 1 also has a wider final pull-up, because its 3.2 V gate swing made it the last switch to stop.

## Remaining

At tt the step testbench gives 0.44 to 0.70 ns on the single up-steps and 0.21 to 0.79 ns on most down-steps. Switch 1 still stops late on a down-step: the VR1 to VR2 step leaves 0.04 ns and the VR1 to VR4 jump overlaps. The delays follow the well voltage and the process, so the corners are not yet inside 0.2 to 0.8 ns (at ss_cold switch 1 alone turns on 0.08 ns before it would stop). A handshake that starts each turn-on from the other gates reaching the top would hold the window at every corner.
