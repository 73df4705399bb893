# Comparator bank layout

## Design

The comparator bank is drawn as one flat cell, comparator_bank, by layout/comparator_bank.py. The script reads the bank's schematic (circuits/comparator_bank.sp and the five block files under it), so every device is drawn from the kit's PCell (library SG13_dev) with the width, length, finger count and resistor bends of its schematic line. A size changed in the schematic is therefore changed in the drawing at the next `make layout`, and LVS holds the two together.

Devices are placed in three horizontal bands, from the bottom. The PMOS and passive bands are drawn upside down, so every band faces a routing channel with its pins, and the NMOS and PMOS rows share one channel.

| Band | Contents |
|---|---|
| nmos | bias mirror, comparator and rail monitor NMOS, and the level shifters' input inverters, then their thick-oxide pull-downs under one ThickGateOx region |
| pmos | sg13_lv PMOS on VDD wells, each comparator's two shift devices in wells of their own, and the level shifter latch PMOS in one n-well for each VMAXn domain, each inside a p+ guard ring on VSS |
| passives | the ladder, the rail monitor dividers and every cap_cmim, the smaller parts piled up in short stacks |

Each block keeps to its own column across the bands (ladder and bias, the three comparators, the rail monitor, the seven level shifters), so most of its nets stay inside the column. The thick-oxide devices sit at least 5 um from the core devices of the same column, and each guard ring separates a VMAXn well from the 1.2 V devices beside it. The input pair of each comparator is drawn as two halves of each device, placed ABBA about a common centroid. The ten ladder units sit side by side with the dummy units at both ends, in the order R10, R8, R6, R4, R2, R1, R3, R5, R7, R9, which places the three units that set the upper taps in the middle.

Every pin (a source or drain finger, a gate contact, a tap, a resistor end or a capacitor plate) is brought out on its own Metal2 column into the channel that its band faces, and every part is aligned to that side of its band. There the pin lands on a Metal3 track of its net. The shared channel holds the NMOS tracks in its lower half and the PMOS tracks in its upper half, so the two sets of Metal2 columns never meet. Tracks of short nets share rows, and a net that has tracks in more than one half channel, or is a port, gets one Metal4 riser that joins them. VDD, VSS and VMAX1 to VMAX4 use 1 um tracks and risers. Every port is labelled on its Metal4 riser. In a pile of passives each level is shifted 1.2 um to the right, so the vias of the parts below pass beside those above, and no riser runs under a capacitor's via stack. Gate fingers are joined by a poly bar on the channel side of the active area, and the contact sits at the left end of the bar. Taps are placed so that no active area lies more than 12 um from one.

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
| Cell size | 519.5 um by 138.8 um (71277 um2), 570.7 um by 142.1 um before the rail monitor lost its hysteresis RCs (pg chatter note) | `make layout` and `signoff run signoff/comparator_bank.toml` on commit 981db7c |
| Extracted wiring capacitance, all nets | 2.65 pF | `signoff run signoff/comparator_bank.toml --only pex` |

The wiring figure is the sum over every net, most of it on VSS (1.4 pF). The comparator output nets (T1 to T3) carry about 5 fF, and each comparator's LEFT, RIGHT, GATEL and GATER nodes 43 to 54 fF beside their 1 pF capacitors.

## Extracted bank in simulation

The figures of this section and the next were run with the 20 uA comparator and its 1 pF shift capacitors, which are in place again, on the bank of that time; later changes of the rail monitor and the drawing followed. The README gives the figures of the present bank.

The threshold bench of signoff/comparator_bank.toml simulates the extracted bank alone, with 30 fixed-seed mismatch samples at each corner (`signoff sim signoff/comparator_bank.toml threshold --corner CORNER`). The error is 3 sigma about the mean at the hysteresis midpoint, against 15 mV.

| Corner | 0.70 V comparator | 0.80 V comparator | 0.90 V comparator |
|---|---|---|---|
| tt | -6.7 mV | -7.0 mV | -7.5 mV |
| ss_cold | -5.9 mV | -6.3 mV | -6.6 mV |
| ff_hot | -7.7 mV | -8.0 mV | -8.5 mV |

The mean error is -1.0 to -2.5 mV and the sigma 1.65 to 2.0 mV. The hysteresis on the bench's 0.25 mV/ns ramp is 11.2 to 14.8 mV over the samples and corners, against 8.4 to 10.8 mV on the schematic without mismatch, because the wiring capacitance slows regeneration on the slow ramp.

In signoff/ortdss.toml the bank is a leaf with its layout, so the whole-circuit benches simulate the extracted bank. The 2 us record (`signoff sim signoff/ortdss.toml record --corner CORNER`) gave:

| Corner | Sequence errors | Settling | Dip | Efficiency | Forward bias |
|---|---|---|---|---|---|
| tt | 0 | 19.4 ns | 102 mV | 96.3% | 310 mV |
| ss_hot | 0 | 24.9 ns | 125 mV | 95.5% | 309 mV |
| ss_cold | 0 | 18.4 ns | 78 mV | 96.2% | 310 mV |
| ff_hot | 0 | 21.4 ns | 143 mV | 96.3% | 320 mV |
| ff_cold | 0 | 15.9 ns | 85 mV | 96.9% | 384 mV |

The forward bias figure belongs to the power path and its own open row. With the extracted bank the threshold rows of signoff/ortdss.toml read the same as the analog configuration at tt, and the quiescent bench reads 0.161 mW at tt.

## DRC failures of the first drawing

The first drawing failed six rules. These runs of `signoff run signoff/comparator_bank.toml --only drc` located them, and each was mended in the script:

| Rule | Cause | Fix |
|---|---|---|
| TGO.e | The band's ThickGateOx stopped 20 nm below the top of each PCell's own, leaving notches | The band region now reaches 0.3 um above the tallest device |
| pSD.b | The guard ring's four sides had separate pSD pieces 0.1 um apart at the corners | pSD is drawn as four overlapping strips over the whole ring |
| M3.d, M4.d | Via landing pads (0.3 um square) and single-pin tracks were under 0.144 um2 | Pads of 0.4 um, and tracks and risers at least 0.7 um long |
| LU.a, LU.b | One tap for each group of four devices left the wide bias mirror and long PMOS rows more than 20 um from a tap | A tap whenever 12 um of devices have been placed since the last one |

After these fixes the drawing passed DRC and matched in LVS at the first LVS run.

## Compaction

The first drawing that passed DRC and LVS had six bands (capacitors, thick-oxide PMOS and NMOS, core NMOS and PMOS, resistors) and measured 537.9 um by 197.5 um. The capacitors then moved into the resistor band, and the thick-oxide devices into the core bands, which brought the cell to its present size. These runs of `signoff run signoff/comparator_bank.toml --only drc,lvs` checked each step:

| Step | DRC | LVS | Size |
|---|---|---|---|
| Six bands | 0 errors | match | 537.9 um by 197.5 um |
| Capacitors among the resistors | 0 errors | 14 capacitors against 17, every ladder tap capacitor missing | 507.4 um by 167.9 um |
| The same, ladder capacitors restored | 0 errors | match | 545.0 um by 168.5 um |
| Thick-oxide devices in the core bands | 0 errors | match | 570.7 um by 141.9 um |
| PMOS and passive bands facing down, parts aligned to their channel | 0 errors | match | 570.7 um by 142.1 um |

The LVS failure was in the script. It reordered the ladder's resistors into their interleaved order and kept only the resistors of the ladder block, so its three capacitors were dropped. LVS reported "cap_cmim: 14 in the layout, 17 in the schematic" with VSS lacking three bottom plates. The reordering now keeps every other device of the block.

## Comparator loop wiring

The present comparator has no shift capacitors (comparator hysteresis note). The runs below belong to the earlier one.

The extracted comparators are slowed mostly by wiring on the four loop nodes of each comparator (LEFT, RIGHT, GATEL and GATER), which load the 1 pF shift capacitors and the load gates. The first compact drawing put the capacitors in the passive band with their pins 64 um from the channel, and the record bench at tt then settled in 23.5 ns against 19.3 ns for the six-band drawing. These private runs of the bank alone located the cause. ENV crosses each threshold at 0.5 mV/ns at tt, and the delay is taken from the designed trip level to a full logic edge of the 0.70 V comparator.

| Drawing | LEFT wiring | GATEL wiring | Rising delay | Falling delay |
|---|---|---|---|---|
| Six bands, capacitors at the bottom | 47 fF | 43 fF | 8.2 ns | 15.9 ns |
| Compact, capacitors piled in the passive band | 77 fF | 67 fF | 12.2 ns | 20.6 ns |
| The same with the wiring of the four loop nodes removed (diagnostic) | 0 | 0 | 4.4 ns | 11.4 ns |
| PMOS and passive bands facing down | 59 fF | 51 fF | 9.4 ns | 17.3 ns |
| The same, parts aligned to their channel (kept) | 54 fF | 47 fF | 8.2 ns | 15.9 ns |

The same private deck gives these delays for the kept drawing and for the schematic bank, over the three comparators (0.70, 0.80 and 0.90 V):

| Corner | Rising, schematic | Rising, extracted | Falling, schematic | Falling, extracted |
|---|---|---|---|---|
| tt | 1.0 to 2.1 ns | 6.9 to 8.2 ns | 7.5 to 8.5 ns | 14.4 to 15.9 ns |
| ss_cold | 1.2 to 2.2 ns | 7.0 to 8.3 ns | 5.5 to 6.5 ns | 11.7 to 13.3 ns |
| ss_hot | | 10.4 to 12.1 ns | | 16.4 to 18.8 ns |

The schematic figures are close to those of the comparator_cm bench (0.4 ns rising and 7.5 ns falling at tt for the 0.90 V comparator). On the extracted bank the comparator exceeds its 10 ns share of the settling budget at every corner, and the whole-circuit record absorbs it (see the table above). A further cut needs the shift capacitors next to the load devices, which this band structure does not allow, or a loop that is less sensitive to the capacitance of its nodes.

## Planted fault

tests/faults/cap_strap_short.patch shortens the TopMetal1 strap that carries each capacitor's top plate to its TopVia1, so the strap stops 0.6 um short of the via. The kit's DRC deck does not flag it, and LVS fails with every cap_cmim top plate open. It is listed in signoff/comparator_bank.toml with `make layout` as its build.
