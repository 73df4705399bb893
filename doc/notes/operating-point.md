# Operating point of the power stage

A failed operating point falls back to a transient start, and that leaves the level shifter latches and the well ties in an arbitrary state. The power stage should therefore converge by Newton from its reset state (every SEL and ABOVE low) and from each selected rail.

## Test

Each case is a DC operating point of the power stage alone with the step testbench's rails, load and standard-cell buffers, the codes held at one level, at tt. The columns name the power-path state, and each cell says how ngspice reached the solution.

| Case | First cut | Output tie from ABOVEF, Ma 400 um, Me 4000 um | Output tie from ABOVEF, Ma 400 um, Me 2000 um | Kept: as before, ABOVEF held from the core side |
|---|---|---|---|---|
| Reset | dynamic gmin | no solution (transient start fails too) | dynamic gmin | transient start |
| VR1 selected | not run | dynamic gmin | dynamic gmin | dynamic gmin |
| VR3 selected (step testbench start) | transient start | dynamic gmin | transient start | transient start |
| VR4 selected | not run | transient start | transient start | dynamic gmin |

The whole-circuit record deck starts in reset. With a .nodeset of every well and off gate at its rail, its operating point at tt was taken alone (no transient) for each power-path state, with the rail monitor of the first landing.

| Power path | Record operating point |
|---|---|
| First cut | dynamic gmin |
| ABOVEF inverter alone | no solution |
| ABOVEF, Ma 400 um, switch 1 pull-up on the rail | no solution |
| Ma 400 um and switch 1 pull-up on the rail, no ABOVEF | dynamic gmin |
| Kept: ABOVEF held from the core side, Ma 400 um, switch 1 pull-up on the rail | dynamic gmin |

The ABOVEF inverter reads the shifter's OUTB, which only the weak latch PMOS (5 um by 0.8 um) holds at VMAX. Newton's gmin steps pulled that node low, so ABOVEF rose and the output tie joined the well to OUT at 0 V in reset. An 8 um NMOS on ABOVEF, gated by the shifter's core-side inverse of ABOVE (a new INB port of level_shifter), now holds ABOVEF low whenever ABOVE is low. This is the only change that was made for the operating point, and it restored the record's reset case.

Note that the rail monitor committed after the first landing (its hysteresis loop bounded) makes the record's operating point fail with the first-cut power path as well, so the record at tt does not start with the current rail monitor whatever the power path.

## Remaining

Convergence moves between the cases with small changes to the well logic. The wells are powered by their own ties, and those ties are enabled by logic on the same wells, which gives Newton several loops with more than one solution. With the kept power path the power stage alone still falls back to a transient start in reset and with VR3 selected (the step testbench start), while the whole-circuit record converges by Newton from reset.

## Bench start

Newton's result for the whole circuit moved with every small change of the front end or the power path, and it failed at ff_cold in the first full sign-off run. The whole-circuit benches (drop, quiescent, record) therefore find their operating point as a power-on. They run ngspice's `optran 0 0 0 5n 3u 1u` before the transient, which ramps every supply from zero over 1 us, releases RST_N through a power-on reset in the bench once VDD is up, and settles for 2 us more, so the 10 uF rail capacitors are charged and every latch is set by its inputs. The stage then starts its transient already on the rail of the first band. The first cut of this start (`optran 1 0 0 1n 3u 1u`, RST_N released 5 ns into the transient) took twice the iterations, and its 10 uA IBIAS source fell to zero between 2 and 3 us, because ngspice goes on applying its ramp to current sources after the ramp time. IBIAS is now a transconductance driven by a voltage source.

Each of these benches, and the power-stage benches step and mixed, prints the voltage of every decoder output, well and level-shifter latch at the start of its measured transient (lines `start_NAME_v`). `scripts/start_check.py` fails the run if any of them sits between its levels, if a latch disagrees with its input, if the select is not one-hot, or if the decoded band is not the band of ENV. A failed operating point that fell back to a transient start and left a latch metastable therefore gives no figure.

A start with `uic` was tried first, with the rail capacitors, the wells, the off gates and the level shifter and driver nodes set by `.ic`. It ran at tt but stopped within 0.3 ns at ss_hot and ff_cold, because the PSP devices' internal source and drain nodes start at zero under the full terminal voltages. It was dropped.
