# Turn-off from the rail

## Design

Drivers 2 to 4 turn their switch off in two phases. In the first phase a PMOS from the rail pin (XMPL) charges the gate. In the second phase the final pull-up XMP3 from VMAX takes the gate the rest of the way to the well. XMPL sits in the n-well at VMAX, so neither of its junctions can forward-bias, and its gate R swings between ground and VMAX, so that it is held off in both directions whatever the gate voltage.

XMPL conducts while the select is off and the switch's own on flag is still high. The flag is the skewed inverter on the switch gate in the body selector, which falls with the gate about 1 V below the well. The flag therefore stops XMPL before the gate can reach the rail, as long as the well is within about 1 V of the rail. The flag is a new driver port (FLAG), wired to the selector's FLAG output in the power stage.

| Stage | Node | Function |
|---|---|---|
| Flag inverter | FB | High once the own flag has fallen |
| Enable | RN | NOR of S2 and FB, high while the select is off and the flag is high |
| Rail device gate | R | Inverter on the well, low while RN is high |
| Rail device | GATE | XMPL from the rail pin |

Every stage of the enable runs on the well. A rail-side stage would leave R at the rail while the well sits above it, and XMPL would then carry current from the gate back into the rail.

## Why

On the three-level down-jump from band 3 (step bench, 1450 ns), switch 2 gets a 2.5 ns select pulse while OUT is above VR2 + w. Its well has no permitted tie at the turn-off, because the HI sense of selector 2 has not yet fallen and above[2] is low. On main the whole turn-off charge of gate 2 (about 60 pC) came from the well through XMP3, and VMAX2 fell about 0.85 V under VR2 (sensed selectors note, three-level down-jump).

## Runs

Every run is `signoff sim signoff/ortdss.toml step` at the corner named, on the schematic power stage. The traces come from a private copy of the same deck that saves the driver 2 and 3 nodes from 1440 to 1470 ns. Forward bias and reverse current are the bench's worst figures. VR2 - VMAX2 and the switch 2 current are the bench's jump figures at 1450 ns. Dead time and gap are the ranges over the single steps, with the three-level up-jump at 1350 ns given separately.

| Run | Change | Forward bias (mV) | Reverse current (mA) | VR2 - VMAX2 at 1450 ns (mV) | Dead time, single steps / 1350 ns (ns) | Gap, single steps / 1350 ns (ns) |
|---|---|---|---|---|---|---|
| main | | 876 | 3.94 | 876 | 0.39 to 0.54 / 1.02 | 1.17 to 1.33 / 2.48 |
| 1 | XMPL 1600 um, XMP3 1600 um from the start, enable from S2 and a 1 um flag inverter | 741 | 4.33 | 710 | 0.47 to 0.62 / 1.17 | 1.15 to 1.29 / 2.44 |
| 2 | XMP3 1000 um, XMPL 2400 um, enable stages two to four times wider | operating point failed | | | | |
| 3 | XMP3 back to 1600 um | 636 | 4.59 | 557 | 0.47 to 0.64 / 1.19 | 1.17 to 1.32 / 2.46 |
