# Rail tie timing

## Failure

The rail tie Mc was first driven by the switch gate itself, so that it let go exactly as the switch stopped. Two faults followed at tt:

- On turn-off, Mc weakened as the gate rose, and the rest of the gate charge came from the well. VMAX3 fell from 2.0 V to 1.63 V during a VR3 to VR2 step, and the gate, which follows VMAX, rose slowly.
- On turn-on, the falling gate pulled the well down through the gate-to-bulk capacitance before Mc conducted. VR1 minus VMAX1 reached 0.73 V as switch 1 turned on.

## Fix

Mc is driven by logic in the well domain instead. It is on whenever OUT cannot be above the rail (ABOVEn low, after the stretch described in down-step-well.md), and on an up-step out of the rail it stays on until a high-threshold detector (GATEHI) sees the gate near the top of its rise. In switch 1 the tie is always on, because OUT never rises above VR1. With this change the well stays within 0.2 V of the rail on every single step at tt.
