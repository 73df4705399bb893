# Wells of the rails a jump passes

## Failure

On the band 0 to 3 jump every ABOVE bit rises at once. Md tied VMAX2 and VMAX3 to OUT while OUT was still at VR4, so VR2 minus VMAX2 reached 0.6 V before switch 1 lifted OUT. OUT then rises at about 2 V/ns, so a tie timed from the decoder edge cannot hand over at the right moment at every corner.

## Fix

Md now comes in at once only after a single step out of its own rail (SELD, a stretched copy of SEL, marks a switch that has just been released). On a passing jump it waits for ABOVEL1, a delayed copy of ABOVE, and the rail tie lets go at ABOVED. While both are off, the well floats at its rail and a third tie, Me, takes over as OUT passes. Me connects OUT to the well with its gate on the next rail down, so it conducts once OUT is a threshold above that rail, about 0.25 V above its own rail for switch 2. Switch 4 has no rail below, so its Me is gated from VR4.

## Remaining

At tt the band 0 to 3 jump still forward-biases the output junction of switch 3 by 0.37 V and of switch 4 by 0.54 V, and the rail junction of switch 2 reaches 0.35 V on the three-level jumps. The off switches 3 and 4 then conduct 0.83 mA and 3.4 mA backwards from OUT, read from the devices. Switch 3's Me gate (VR4) sits only 0.3 V below VR3. Switch 4's Md is driven through a 1.7 V level shifter and logic that are too slow for a jump straight to VR1.
