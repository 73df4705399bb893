# Power-up: the pg glitch and the RST_N release in band 3

## Design

Three changes in the body selectors close the power-up misses of the sensed power path.

| Change | Selectors | Devices |
|---|---|---|
| The output-tie sense is cleared while ABOVE is low | 4 | 32 um PMOS between OUT and the UP sense device, and a 4 um NMOS from XU to VSS, both gated by ABOVEB |
| Mf is ten times wider on its own low-density replica | 2, 3 and 4 | Mf 2000 um (was 200 um) with its gate on G2, a 500 um PMOS diode from the rail with the rhigh and NMOS diode of replica 0, and 15 pF of cmim from G2 to the rail |
| The always-on rail tie is twice as wide and the well cmim is removed | 1 | Mc 6000 um (was 3000 um), no XCW |

While ABOVE is low, the UP sense of selector 4 is cut from OUT and XU is held at 0 V. When ABOVE rises, the sense must see OUT above VR4 - w again before Md4 can be enabled, so a short drop of ABOVE can never leave the output tie armed by a stale sense. UP4 drives nothing, so the reset changes no other function. Selectors 2 and 3 are not changed this way, because their UP output sets the full pull-down of drivers 2 and 3 while ABOVE is low.

G2 sits at about a tenth of the density of replica 0, so the wider Mf leaks about as much as the old one while OUT is below the rail. With the well at VR4 and OUT 0.3 V below it, the new Mf of selector 4 leaks 13.6 uA at tt and 29.6 uA at ff_hot, against 14.2 uA and 31.1 uA for the old one, by a DC run of the device and its replica alone. Note that both exceed the 20 uA of the plan at ff_hot. With OUT 0.3 V above the well the new device carries 7.7 mA at tt against 1.25 mA.

While VR1 ramps below the threshold of Mc, the well of switch 1 follows it through the source junction of the switch, and the wider tie takes over at a lower rail voltage. The 1.35 pF cmim on that well only added charge to the ramp, because the always-on tie holds the well on the rail in operation.

## Tracing

Each event was traced on a private deck under build/ that runs the whole circuit as the power-up bench includes it (extracted comparator bank, schematic power stage and decoder) from 0 V for 17 to 19 us. The pg deck ramps VR1 to VR3 over 2 us each in descending order and VR4 over 10 us, as the bench does, with ENV in band 1. The reset deck ramps the rails over 2 us each in ascending order with ENV in band 3, holds RST_N low from 12 to 16 us and ends 0.3 us after the release. Both force the bench's timepoints around the pg rise and the RST_N edges.

### pg rise at ss_cold

PG first rises at 17.524 us with VR4 at 1.538 V, switch 3 turns on and OUT settles at 1.885 V. Switch 4 stays off with its well at OUT. At 17.570 us PG falls for 14 ns. The VR4 comparator of the rail monitor re-crossed its trip, because SENSE4 had moved from 0.7025 V to 0.6966 V against 0.6993 V at REF, while GATE4 of the hysteresis switch had only come down to 0.62 V behind its 50 ns RC. The 2% hysteresis step was therefore not yet engaged. Every switch turns off, and OUT falls through the load to 0.88 V before PG rises again at 17.584 us.

The UP sense node of selector 4 does not follow that fall. Its sink carries 3.1 uA at ss_cold (12 uA at tt and 29 uA at ff_hot, from a DC run of the selector alone), so XU was still 0.98 V with OUT at 0.60 V. When ABOVE4 rose again, the enable NAND read XU as high, TIEG fell at 17.5895 us and Md4 tied VMAX4 to OUT. VMAX4 and gate 4 fell to 0.99 V, and switch 4 carried 5.86 mA from VR4 at 1.548 V with 566 mV on its rail junction. These are the figures of the bench at 154.6 us.

The trigger is in the drawn rail monitor, which is left as it is. The selector must survive a short drop of ABOVE in any case, since a short RST_N pulse gives the same sequence.

### RST_N release in band 3

After the release, switch 1 turns on and OUT rises from 0 V at 0.84 V/ns at tt and about 1.1 V/ns at ff_hot. It passes VR4, VR3 and VR2 on the second slope of driver 1. Each Md conducts 1.1 to 1.2 ns after OUT passes VRn - w (the UP sense takes about 0.5 ns, the NAND and the two buffers about 0.6 ns), when OUT is already 0.4 V or more past the rail. Until then the 200 um Mf carried 3 to 4 mA, while the well and the off gate need about 20 mA at that slew. OUT - VMAX3 reached 358 mV at tt. At ff_hot switches 3 and 4 conducted 1.3 mA with 342 mV on the output junction of switch 3.

### VR1 ramp at ss_cold

With the two misses above closed, the complete bench at ss_cold reads 303.8 mV on the rail junction of switch 1 at 36.58 us, with VR1 near 0.49 V on its ramp and PG low. A deck with the selectors of the last landing gives the same 303.8 mV, so this was hidden under the 566 mV of the pg glitch. Below the threshold of Mc (gate at VSS) the well of switch 1 charges through the source junction of the switch, which forward biases until Mc conducts. Doubling Mc moves that crossover to a lower rail voltage, and removing the local cmim takes 1.35 pF of charge off the ramp.

### Side effect at the assertion

The wider Mf moves more charge out of the well when OUT falls below the rail at the RST_N assertion, before the HI sense releases Mc. The rail junction of switch 4 rose from 135 to 219 mV at ff_hot there, still under the limit.

## Runs

Every run is a private deck on the schematic power stage with the extracted bank. The off current is the peak drain current of a switch while its select is low and its gate is within 50 mV of its well. The forward bias is the worst of both junctions of all four switches, with the junction and time of the worst.

| Run | Deck, corner | Change | Off current (mA) | Forward bias (mV) | Cause found |
|---|---|---|---|---|---|
| 1 | pg, ss_cold | none | 5.86 (switch 4) | 566 (switch 4 rail, 17.592 us) | PG drops for 14 ns and the stale UP sense arms Md4 when it rises again |
| 2 | pg, ss_cold, monitor nodes saved | none | 5.86 | 566 | The VR4 comparator re-crosses 46 ns after its trip, before its hysteresis step is engaged |
| 3 | pg, ss_cold | UP sense of selector 4 cleared while ABOVE is low | 0.000 | 257 (switch 4 rail, 11.10 us, VR4 at 0.48 V before PG, as in run 1) | Md4 stays off through the glitch |
| 4 | reset, tt | none | 0.115 (switch 4) | 358 (switch 3 output, 16.0078 us) | Md conducts 1.2 ns after OUT passes VR3 - w and Mf is too weak to carry the well |
| 5 | reset, ff_hot | none | 1.305 (switch 3) | 342 (switch 3 output, 16.0067 us) | as run 4 |
| 6 | reset, tt | run 3 and the wider Mf | 0.001 | 242 (switch 2 output, 16.0083 us) | the rail junction at the assertion rises from 99 to 165 mV |
| 7 | reset, ff_hot | as run 6 | 0.114 (switch 4, at the assertion) | 264 (switch 2 output, 16.0072 us) | rail junction of switch 4 at the assertion 219 mV |
| 8 | pg, ss_cold | as run 6 | 0.000 | 245 (switch 4 rail, 11.15 us, before PG) | |
| 9 | reset, ff_cold | none | 0.149 (switch 3) | 398 (switch 3 output, 16.0059 us) | as run 4 |
| 10 | reset, ff_cold | as run 6 | 0.000 | 273 (switch 2 output, 16.0063 us) | |
| 11 | complete bench, ss_cold | as run 6 | 0.00016 | 303.8 (switch 1 rail, 36.58 us) | the well of switch 1 lags VR1 below the threshold of Mc |
| 12 | complete bench, tt | as run 6 | 0.0012 | 241.7 (switch 2 output, 274.008 us) | |
| 13 | VR1 ramp after the lower rails, ss_cold | none | | 303.8 (switch 1 rail) | as run 11, so not caused by runs 3 and 6 |
| 14 | VR1 ramp alone, ss_cold | none | | 303.8 (switch 1 rail) | |
| 15 | VR1 ramp alone, ss_cold | Mc of selector 1 at 6000 um | | 294.6 | |
| 16 | VR1 ramp alone, ss_cold | Mc of selector 1 at 9000 um | | 290.2 | |
| 17 | VR1 ramp alone, ss_cold | Mc of selector 1 at 6000 um, no well cmim | | 288.9 | kept |
| 18 | complete bench, ff_hot | as run 6 | 0.114 (switch 4, RST_N assertion) | 264.1 (switch 2 output, 274.007 us) | |
| 19 | complete bench, ss_cold | all three changes | 0.000085 | 289.0 (switch 1 rail, 36.54 us) | |
| 20 | complete bench, tt | all three changes | 0.00088 | 241.3 (switch 2 output, 274.008 us) | |
| 21 | complete bench, ff_hot | all three changes | 0.114 (switch 4, RST_N assertion) | 264.1 (switch 2 output, 274.007 us) | |

## Results

The complete power-up bench was run through `signoff sim` on the last commit of this work, with the extracted comparator bank and the schematic power stage.
| Corner | Off current, worst switch (mA) | Forward bias (mV) | Settled n-well error (mV) |
|---|---|---|---|
| ss_cold | 0.000085 | 289.0 (switch 1 rail junction, 36.54 us) | 0.029 |
| tt | 0.00088 | 241.3 (switch 2 output junction, 274.008 us) | 0.042 |
| ff_hot | 0.114 (switch 4, 270.02 us) | 264.1 (switch 2 output junction, 274.007 us) | 0.082 |

PG still drops for 14 ns after its rise in the descending run at ss_cold (154.524, 154.570 and 154.584 us), and at its fall it comes back for 30 ns (176.176, 176.213 and 176.243 us). The selectors now ride through both.

The ss_hot and ff_cold corners were not run on the complete bench.

## Other benches

These runs at tt through `signoff sim` on the last commit check that the changes keep the other rows where they were.

| Bench | Figures | Before these changes |
|---|---|---|
| record (extracted bank) | 0 sequence errors, settling 19.9 ns, dip 179 mV, efficiency 95.52%, forward bias 867 mV | efficiency 95.6%, forward bias 866 mV |
| step (schematic) | forward bias 850 mV, backward current 39.9 mA, handover gap 3.89 ns, dead time 0.25 to 1.99 ns, off-well forward bias 0.041 mV, mixed-tolerance reverse current 2.04 mA | 852 mV, 42.6 mA, 3.91 ns, 0.25 to 1.99 ns, 0.07 mV, 1.93 mA |
| quiescent (extracted bank) | 0.161 mW | 0.161 mW |

The mixed-tolerance reverse current rose from 1.93 to 2.04 mA. That row missed before and still does, and its cause has not been traced.
