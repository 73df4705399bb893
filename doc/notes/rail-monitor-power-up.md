# Rail monitor during power-up

## Design

Each rail has an rppd divider whose sense node meets the 0.70 V ladder tap at 90% of nominal. A small comparator (2 uA tail) and a second stage with a 1 uA sink give HIGHn, which is high when the rail is good. Its inverse LOWn shorts a step resistor at the bottom of the divider while the rail is low, and releasing the step lowers the falling trip to 88%. LOWn reaches the step switch through 100 kohm of rppd and 0.5 pF of cmim, so the hysteresis loop closes in about 50 ns. A cmim capacitor across the top resistor of each divider compensates the divider, so the sense node follows a rail ramp without lag. A four-input NOR of LOW1 to LOW4 and two inverters give PG.

## Result at tt

The static trips come from the bank alone with every rail ramped at about 1 mV/us. The 10 us ramps use the power-up bench's rail networks and orders, with the bank alone.

| Rail | Rising, static | Falling, static | Rising, 10 us ramp | Falling, 10 us ramp | Falling limit |
|---|---|---|---|---|---|
| VR1 | 2.877 V (89.9%) | 2.817 V (88.0%) | 2.884 V | 2.809 V | 2.472 V |
| VR2 | 2.158 V (89.9%) | 2.112 V (88.0%) | 2.163 V | 2.107 V | 2.060 V |
| VR3 | 1.798 V (89.9%) | 1.760 V (88.0%) | 1.802 V | 1.756 V | 1.751 V |
| VR4 | 1.529 V (89.9%) | 1.496 V (88.0%) | 1.532 V | 1.492 V | |

Each divider draws 4.0 uA at its nominal rail. The monitor draws 13.4 uA from VDD with every rail good and 8.1 uA with every rail at 0 V. PG stays at 0 V while VDD is up and the rails are at 0 V.

## Failure: PG followed VDD

In the first cut the second-stage sink pulled the good-rail node low. IBIAS is forced from the start, so while VDD ramped with every rail at 0 V the sinks won and PG followed VDD up to about 0.49 V at 0.46 V of VDD. The comparator inputs were swapped so that the sink now holds each rail's flag in its not-good state, and the stage must actively pull it up. PG now stays at 0 V from 0.33 V of VDD upward. Below about 0.3 V of VDD every node is set by leakage and PG sits at a fraction of VDD, where no logic downstream can act.

## Failure: solver stall at the VR1 trip

With the step switch driven straight from LOWn, the power-up bench stopped with "Timestep too small" at 44.24 us, as HIGH1 rose through the VR1 trip. The comparator bank alone, with the bench's rail networks and sources, stops at the same instant (44.239 us), so the bank by itself reproduces it in about 6 s. The node that ngspice names (rail1 in the whole circuit, ibias in the bank alone) only reports where the last Newton iteration failed. The stall is not in the node it names.

These runs of the bank alone located it:

| Change (diagnostic only) | Result |
|---|---|
| None, gear | stops at 44.239 us |
| More Newton iterations per step (itl4=100) | stops at 44.239 us |
| Step switch gate tied to VDD, so no hysteresis loop | runs through |
| Ideal resistors for one or two of the three VR1 divider resistors | runs through |
| Trapezoidal integration | runs through |

An earlier attempt added 50 fF on SENSE1 to SENSE4 and HYST1 to HYST4. It passed the rising trip, but the whole circuit still stopped at the falling trip (66.46 us). The loop around a hard switch that shorts a divider step, with almost no capacitance in it, is the cause. Whether it converges depends on small changes in the devices. The fix bounds the loop bandwidth with real parts: 100 kohm of rppd and 0.5 pF of cmim between LOWn and the step switch. The bank alone then runs all three power-up runs (330 us) with gear and with trap. The switch now follows LOWn 50 ns late, which only delays the extra overdrive. The trip itself is still set by the divider.

## Failure: VR3 falling trip on a fast ramp

In the first cut the VR3 falling trip on a 10 us ramp was 1.749 V, below VR4 at +3% (1.751 V). The static trip was 1.760 V, so 11 mV was lost to delay (about 55 ns at 0.2 V/us). About 3 mV of that was the divider's own RC (about 13 ns), and the rest was the first stage, whose output must swing about 0.3 V out of saturation with a slowly growing overdrive. These attempts were made:

| Attempt | VR3 falling, 10 us ramp | Outcome |
|---|---|---|
| First cut (1 uA tail, 1 uA sink) | 1.749 V | below the limit |
| 2 uA tail | 1.746 V | the mirror and the second stage no longer match in current density, so every trip moved down by 0.35% |
| 2 uA tail, mirror widened to match | 1.750 V | no gain, because the wider mirror loads AMPn |
| 2 uA tail and 2 uA sink | 1.753 V | the sinks carry 2.6 uA at 1.2 V of VDS, so VDD current was 20.6 uA, above 20 uA |
| 2 uA tail and 2 uA sink, second stage at L of 0.25 um | 1.758 V | the short device moved the rising trip to 90.1% |
| 2 uA tail, 1 uA sink, second stage 0.5 um by 0.5 um, compensated dividers | 1.756 V | kept |

The second stage at 0.5 um by 0.5 um matches the current density of the mirror at the trip with the 1 uA sink, and it has a quarter of the first cut's gate area on AMPn. The compensating capacitors (49, 64, 80 and 99 fF for VR1 to VR4) were sized from the measured divider lag on a 10 us ramp. They keep the divider flat, so a fast rail glitch reaches the comparator at the DC ratio and not enlarged. The top resistors were lengthened by 0.06 to 0.08 um a segment to put the rising trips back at 89.9%.

## Open item: whole-circuit stall on the PG edge

With the monitor fixed, the whole-circuit power-up bench at tt still stops at 44.204 us with "Timestep too small" and "trouble with node rail1". This is as PG is about to rise after the VR1 trip, with ENV in band 1. The cause is in the power stage, which is outside the rail monitor. These private runs of the whole circuit to 46 us located it:

| Change (diagnostic only) | Result |
|---|---|
| The monitor with the hysteresis loop of VR1 removed | stops at 44.210 us |
| PG not connected to the decoder, all 330 us | runs through, PG rises at 44.22, 154.22 and 264.22 us |
| PG not connected to the decoder | runs through |
| Decoder connected, power stage inputs tied low | runs through |
| Monitor PG left open, decoder PG from a source with a 0.5 ns or 3 ns edge at 44.22 us | runs through, OUT settles at 1.946 V |
| The same with a 30 ns edge | stops at 44.234 us, PG at 0.54 V, every decoder output still below 30 uV |
| 30 ns edge, power stage inputs tied low | runs through |
| 30 ns edge, only SEL1 to SEL4 connected | runs through |
| 30 ns edge, only ABOVE2 to ABOVE4 connected | stops at 44.234 us |
| 30 ns edge, only ABOVE4, or only ABOVE2 and ABOVE3 | runs through |

The stall therefore needs the ABOVE inputs of the power stage (the ABOVE level shifters and the output ties of the body selectors). It appears while the decoder's inputs pass through mid-rail, before any output moves. The monitor's own PG edge is under 0.1 ns. You should look for it in the power stage, with a 30 ns PG edge from a source as above.

## Open item: off-switch current in the second run

The run of the whole circuit with PG not connected to the decoder keeps every switch off for all 330 us. PG from the monitor is low at these instants in the bench too, so the same currents should appear there. In the second run (rails up in descending order) switch 2 conducts 1.19 mA at 129.5 us, while VR2 ramps up under VR1 at 3.2 V, and switch 4 conducts 0.95 mA at 148.5 us, while VR4 ramps up. The worst forward bias is 384 mV (switch 2, 129.5 us) and 381 mV (switch 4, 148.5 us), against 300 mV. The first and third runs stay below 2.2 uA and 203 mV. These figures come from the power stage and its body selectors, not from the monitor.
