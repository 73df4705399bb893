# Output driven while PG is low

This note describes the power path of the first landing, whose body selectors (one shared file) gated the passing-jump tie Me from the next rail down. The sensed body selectors that replace it have no Me, and their rail tie is permitted only while OUT is below VRn + w. The power-up figures of the sensed power path are in the README.

## Symptom

In the second power-up run (rails up in descending order and down in ascending order, ENV in band 1) OUT rises to between 1.29 and 1.49 V while PG is low, at every corner. PG is low, so every select is low and no switch should conduct. The output reaches its peak as VR2 ramps up with VR3 and VR4 still at 0 V (near 135 us) and again as VR2 ramps down after VR3 and VR4 (near 195 us).

The same state gives the worst figures of the power-up bench. As VR4 then ramps up under the driven output, switch 4 conducts backward from OUT into VR4 with its gate at its well, and its output junction is forward biased.

| Corner | OUT while PG is low | Off current, switch 4 | Forward bias, switch 4 output junction |
|---|---|---|---|
| tt | 1.395 V | 0.98 mA at 148.53 us | 382 mV at 148.55 us |
| ss_hot | 1.289 V | 0.27 mA at 148.16 us | 320 mV at 148.16 us |
| ss_cold | 1.381 V | 0.005 mA at 182.25 us | 364 mV at 182.23 us |
| ff_hot | 1.404 V | 7.60 mA at 148.48 us | 377 mV at 148.48 us |
| ff_cold | 1.489 V | 3.91 mA at 148.86 us | 438 mV at 148.86 us |

The limits are 1 mA (powerup_off_current) and 300 mV (powerup_forward_bias). Switch 1 to 3 currents stay under 1 mA at every corner. The figures come from complete runs of the power-up bench through `signoff sim` (schematic). The ff_hot run used the bench with forced timepoints at the PG edges only, and the others the bench with them at every trip. The two versions agree to within 1% wherever both completed.

## Cause

The body selector of switch 2 connects VR2 to OUT with both of its ties conducting. Its rail tie Mc holds VMAX2 on VR2, because the tie is enabled while switch 2 is not selected and no higher rail is selected, which includes the state with PG low. Its passing-jump device Me has its gate on the next rail down (VR3). That gate is 0 V while VR3 is absent, so Me is fully on from VMAX2 to OUT. The path VR2, Mc2, VMAX2, Me2, OUT carries about 130 mA. Most of it goes into the 25 ohm load, and the rest flows back into VR3 and VR4 (both still at 0 V) through Me and Mc of their own selectors. The switch channels themselves carry under 1 uA at that time, so the off-current row does not see this current.

This private run of the power-up deck at tt to 136 us (commit b9551ba, private copy with the device currents saved) located it. Values are at 135 us.

| Quantity | Value |
|---|---|
| VR2, VR3 | 2.350 V, 0.7 mV |
| OUT, VMAX2 | 1.379 V, 2.081 V |
| Mc2 gate (TIEC), Me2 gate | 26 uV, 0.7 mV (VR3) |
| Mc2, Me2 drain current | 127.5 mA, 130.8 mA |
| Mc3 and Me3, Mc4 and Me4 | 37.8 mA and 37.1 mA in each selector |
| VR2 pin current | 130.8 mA |
| Switch 2 to 4 channel current (whole run) | at most 0.017 mA |

## Fix

The fix is in the power path, not in the bench. Either Me must stay off until its own rail is up (a gate that does not rely on the next rail being present), or Mc must be released while PG is low and OUT is above VRn - w. The architecture requires every tie to be enabled by the state and permitted by a local sense of OUT against VRn, and to work with VDD, pg and RST_N in any state. With rails out of order, the next rail down is no sense of OUT. The power-up bench with its second run in place reproduces the fault at every corner in about 7 CPU-minutes.
