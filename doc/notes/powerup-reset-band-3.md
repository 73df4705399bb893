# RST_N in band 3 during power-up

This note describes the power path of the first landing. The sensed body selectors that replace it are described in the sensed power path note, and their power-up figures are in the README.

## Symptom

The third power-up run holds ENV in band 3 and asserts RST_N from 270 to 274 us with every rail up. Both edges forward bias the output junction of switch 4, the switch furthest below the output.

| Corner | Edge | OUT | VMAX4 | VR4 | Forward bias | OUT slew |
|---|---|---|---|---|---|---|
| ff_cold | RST_N asserted, 270.0078 us | 2.192 V | 1.769 V | 1.751 V | 423 mV | at most 0.23 V/ns |
| ss_cold | RST_N released, 274.0060 us | 2.645 V | 2.324 V | 1.649 V | 321 mV | up to 3.7 V/ns |
| tt | RST_N released, 274.0052 us | 2.671 V | 2.377 V | 1.700 V | 294 mV | up to 3.9 V/ns |

The limit of powerup_forward_bias is 300 mV. The settled n-well error during the reset (272 to 273.9 us) is at most 0.25 mV (ff_hot), so the wells recover.

## Cause

On assertion the output falls slowly through the 25 ohm load, but VMAX4 has already gone to VR4 while OUT is still 0.44 V above it. That is inside the dead band of the cross-coupled pair, so a tie must hold the well at OUT until OUT reaches VR4 + w, and none does. On release the output rises from 0 V at close to 4 V/ns as switch 1 turns on, and the well of switch 4 lags it by about 0.3 V. The architecture asks for a turn-on edge that slows to about 0.5 V/ns once the switch carries the load, and for a statically biased output-side device with no sense delay. These are review findings 18 and 19, and both belong to the power path.

The figures come from the complete runs of the power-up bench through `signoff sim` at each corner (schematic).
