# Power-up bench stall at the PG edge

## Symptom

The whole-circuit power-up bench stops with "Timestep too small ... trouble with node rail1" at 44.20 us at tt, when the last rail (VR1 in the first run) crosses its rising trip and PG rises. It prints no figure, so the rows powerup_off_current, powerup_nwell and powerup_forward_bias are not measured.

## First cause, fixed

The rail monitor's hysteresis switch shorted a divider step and regenerated with almost no capacitance in the loop, and the run stopped exactly as HIGH1 rose. The loop is now closed through 100 kohm of rppd and 0.5 pF of cap_cmim (see the rail monitor note), and the comparator bank alone runs all 330 us of the bench through every trip.

## Second cause, open

With the bounded monitor the whole circuit still stops at the PG edge. These private runs to 46 us at tt located it.

| Change | Result |
|---|---|
| hysteresis loop of VR1 removed | stops (44.210 us) |
| PG not connected to the decoder | runs through |
| decoder connected, power-stage inputs tied low | runs through |
| decoder PG from a source at 44.22 us, 0.5 or 3 ns edge | runs through |
| same source, 30 ns edge | stops, with PG at 0.54 V and every decoder output below 30 uV |
| 30 ns edge, only SEL1 to SEL4 connected | runs through |
| 30 ns edge, only ABOVE2 to ABOVE4 connected | stops |
| 30 ns edge, only ABOVE4, or only ABOVE2 and ABOVE3 | runs through |

The stall therefore needs the power stage's ABOVE inputs together, through the ABOVE level shifters and the output ties of the body selectors, and is not in the monitor. It has not been traced further.

With the decoder's PG input held low, the whole circuit ran all three runs. In the second run (rails up in descending order) switch 2 carried 1.19 mA at 129.5 us with 384 mV of forward bias as VR2 ramped up under VR1, and switch 4 0.95 mA at 148.5 us. PG is low at both times in the real bench as well, so the power path must also be mended for the row powerup_off_current.
