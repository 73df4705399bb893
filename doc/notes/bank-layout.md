# Comparator bank layout

## Design

The comparator bank is drawn as one flat cell, comparator_bank, by layout/comparator_bank.py. The script reads the bank's schematic (circuits/comparator_bank.sp and the five block files under it), so every device is drawn from the kit's PCell (library SG13_dev) with the width, length, finger count and resistor bends of its schematic line. A size changed in the schematic is therefore changed in the drawing at the next `make layout`, and LVS holds the two together.

Devices are placed in six horizontal bands, from the bottom:

| Band | Contents |
|---|---|
| caps | every cap_cmim (ladder taps, comparator shift capacitors, rail monitor compensation and hysteresis filters) |
| hv_pmos | level shifter latch PMOS, one n-well for each VMAXn domain, each inside a p+ guard ring on VSS |
| hv_nmos | level shifter pull-downs under one ThickGateOx region |
| nmos | bias mirror, comparator NMOS, rail monitor NMOS, level shifter input inverters |
| pmos | sg13_lv PMOS on VDD wells, and each comparator's two shift devices in wells of their own |
| resistors | the ladder and the rail monitor dividers |

Each block keeps to its own column across the bands (ladder and bias, the three comparators, the rail monitor, the seven level shifters), so most of its nets stay inside the column. The input pair of each comparator is drawn as two halves of each device, placed ABBA about a common centroid. The ten ladder units sit side by side with the dummy units at both ends, in the order R10, R8, R6, R4, R2, R1, R3, R5, R7, R9, which places the three units that set the upper taps in the middle.

Every pin (a source or drain finger, a gate contact, a tap, a resistor end or a capacitor plate) is brought up on its own Metal2 column into the routing channel just above its band. There it lands on a Metal3 track of its net. Tracks of short nets share rows, and a net that appears in more than one channel, or is a port, gets one Metal4 riser that joins its tracks. VDD, VSS and VMAX1 to VMAX4 use 1 um tracks and risers. Every port is labelled on its Metal4 riser. Gate fingers are joined by a poly bar above the active area, and the contact sits at the left end of the bar. Taps are placed so that no active area lies more than 12 um from one.

## Building and checking

| Command | Result |
|---|---|
| `make layout` | build/layout/comparator_bank.gds, with progress on the console |
| `make layout-png` | doc/comparator_bank.png from the GDS |
| `signoff extract signoff/comparator_bank.toml` | build/extracted/comparator_bank.spice, capacitance only |
| `signoff run signoff/comparator_bank.toml --only drc,lvs` | DRC and LVS in about 10 s |

## Results

| Figure | Value | Run |
|---|---|---|
| DRC errors (kit deck, density and antenna rules not run) | 0 | `signoff run signoff/comparator_bank.toml --only drc,lvs` |
| LVS | match | same run |
| Cell size | 537.9 um by 197.5 um (105010 um2) | `make layout` and the same run |
| Extracted wiring capacitance, all nets | 2.72 pF | `signoff run signoff/comparator_bank.toml --only pex` |

The wiring figure is the sum over every net, most of it on VSS (1.6 pF). The comparator output nets (T1 to T3) carry about 7 fF, and each comparator's LEFT and GATEL nodes about 45 fF beside their 1 pF capacitors.

## DRC failures of the first drawing

The first drawing failed six rules. These runs of `signoff run signoff/comparator_bank.toml --only drc` located them, and each was mended in the script:

| Rule | Cause | Fix |
|---|---|---|
| TGO.e | The band's ThickGateOx stopped 20 nm below the top of each PCell's own, leaving notches | The band region now reaches 0.3 um above the tallest device |
| pSD.b | The guard ring's four sides had separate pSD pieces 0.1 um apart at the corners | pSD is drawn as four overlapping strips over the whole ring |
| M3.d, M4.d | Via landing pads (0.3 um square) and single-pin tracks were under 0.144 um2 | Pads of 0.4 um, and tracks and risers at least 0.7 um long |
| LU.a, LU.b | One tap for each group of four devices left the wide bias mirror and long PMOS rows more than 20 um from a tap | A tap whenever 12 um of devices have been placed since the last one |

After these fixes the drawing passed DRC and matched in LVS at the first LVS run.

## Planted fault

tests/faults/cap_strap_short.patch shortens the TopMetal1 strap that carries each capacitor's top plate to its TopVia1, so the strap stops 0.6 um short of the via. The kit's DRC deck does not flag it, and LVS fails with every cap_cmim top plate open. It is listed in signoff/comparator_bank.toml with `make layout` as its build.
