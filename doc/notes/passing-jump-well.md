# Wells of the rails a jump passes

## Failure

On the band 0 to 3 jump every ABOVE bit rises at once. Md tied VMAX2 and VMAX3 to OUT while OUT was still at VR4, so VR2 minus VMAX2 reached 0.6 V before switch 1 lifted OUT. OUT then rises at about 2 V/ns, so a tie timed from the decoder edge cannot hand over at the right moment at every corner.

## Fix

Md now comes in at once only after a single step out of its own rail (SELD, a stretched copy of SEL, marks a switch that has just been released). On a passing jump it waits for ABOVEL1, a delayed copy of ABOVE, and the rail tie lets go at ABOVED. While both are off, the well floats at its rail and a third tie, Me, takes over as OUT passes. Me connects OUT to the well with its gate on the next rail down, so it conducts once OUT is a threshold above that rail, about 0.25 V above its own rail for switch 2. Switch 4 has no rail below, so its Me is gated from VR4.

## Faster output tie and wider pair devices

The first cut forward-biased the output junction of switch 4 by 0.54 V and of switch 3 by 0.37 V on the band 0 to 3 jump at tt, and the off switches 4 and 3 conducted 3.4 mA and 0.83 mA backwards from OUT. Switch 4's Md came on about 0.5 ns after OUT had started to rise, because its enable waited for the current-limited rise of ABOVEH4 in a 1.7 V well (about 3 ns). The rail junction of switch 2 reached 0.35 V on the three-level down-jump, where the well floats after the gate has risen and before ABOVED falls, and the subthreshold current of Me pulled it toward OUT.

Three changes were tried, each on top of the one before. The figures are from the step testbench at tt, and the last row is the state that is kept.

| Change | Switch 4 output junction (mV) | Switch 3 output junction (mV) | Switch 2 rail junction (mV) | Switch 4 reverse (mA) | Switch 3 reverse (mA) |
|---|---|---|---|---|---|
| First cut | 536 | 365 | 345 | 3.41 | 0.83 |
| 1: the ABOVE term of the output tie enable taken from the shifter's complementary output (ABOVEF) | 469 | 340 | 345 | 0.94 | 0.51 |
| 2: Me widened from 2000 to 4000 um | 458 | 325 | 339 | 0.73 | 0.31 |
| 3: Ma widened from 40 to 400 um (with the switch 1 driver change of driver-dead-time.md) | 458 | 317 | 304 | 0.73 | 0.25 |
| Kept: changes 1 and 3 with Me at 2000 um, ABOVEF held from the core side | 469 | 332 | 305 | 0.93 | 0.43 |

The 4000 um Me was returned to 2000 um, and ABOVEF got a core-side hold, because the whole-circuit record at tt otherwise failed its operating point (operating-point.md).

ABOVEF is an inverter on the shifter's OUTB, which falls through the 40 um pull-down within 0.3 ns. Its 2 um pull-up is overridden by an 8 um NMOS on the shifter's core-side inverse of ABOVE, so ABOVEF also falls as soon as ABOVE does. It drives only the branch of the enable that a just-released switch uses (with SELD or ABOVEL1), so the late fall of ABOVEF can hold Md only while the switch is still marked as just released. With it, TIEG4 is low about 1 ns before OUT starts to rise. Md4 is then fully on, and the remaining forward bias is the drop across Md and Me while they charge the well, the off gate and their own junctions at 2 V/ns. A 4000 um Md in place of 2000 um gave 0.10 V on switch 4 only in a run where switch 1 also turned on 0.8 ns later, so it was not kept.

Ma holds the well at its rail whenever OUT is a threshold below it, and its gate is OUT, so the wider device costs no drive. It is the device that lowered the rail junction of switch 2 from 345 to 305 mV.

## Corners

The kept state was run once at ss_cold and ff_hot, against the first cut in the same testbench.

| Figure | ss_cold first cut | ss_cold kept | ff_hot first cut | ff_hot kept |
|---|---|---|---|---|
| Switch 4 output junction (mV) | 802 | 551 | 331 | 247 |
| Switch 3 output junction (mV) | 520 | 407 | 282 | 280 |
| Switch 2 rail junction (mV) | 310 | 493 | 653 | 602 |
| Switch 3 rail junction (mV) | 257 | 257 | 362 | 303 |
| Switch 4 reverse (mA) | 10.1 | 5.72 | 1.01 | 0.18 |
| Switch 3 reverse (mA) | 1.38 | 0.12 | 1.68 | 1.69 |
| Switch 2 reverse (mA) | 0 | 0 | 2.13 | 1.52 |

The rail junction of switch 2 at ss_cold is the one figure that got worse, and its cause has not been traced.

## Remaining

At tt the band 0 to 3 jump still forward-biases the output junction of switch 4 by 469 mV and of switch 3 by 332 mV, and the rail junction of switch 2 reaches 305 mV on the three-level down-jump, all against 300 mV. The reverse currents are under 1 mA (0.93 mA in switch 4, close to the limit). Switch 3's Me gate (VR4) sits only 0.3 V below VR3, so Me cannot conduct earlier without a gate voltage between the two rails. Switch 4 needs a stronger or earlier path from OUT to its well than Md and Me, because its well and gate must follow OUT by 1.5 V in under 1 ns.
