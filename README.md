# ortdss

ortdss is a four-level dynamic supply switching stage in IHP SG13G2 for the drain of a 1.75 GHz LTE
handset power amplifier. It steers the PA drain (OUT) to one of four external rails (3.2, 2.4, 2.0
and 1.7 V) as the scaled envelope (ENV) crosses 0.70, 0.80 and 0.90 V. Three continuous-time
comparators (NMOS pairs with cross-coupled PMOS loads) compare ENV with an rppd ladder, a synthesized decoder turns their thermometer code into
a one-hot select, and level shifters and tapered drivers operate four sg13_hv PMOS switch arrays.
Each switch sits in its own n-well. Its body selector holds the well at the higher of its rail and
OUT, with ties that the decoder state enables and a local sense of OUT against the rail permits. An
on-flag interlock in the drivers sets the break-before-make dead time. A rail monitor keeps every
switch off until all four rails are up. The comparator bank (ladder, bias, comparators, rail monitor
and the seven level shifters) is drawn from the kit's PCells and simulated extracted.

The design carries the four-level DSS modulator of "Four-Level Dynamic Supply Switching Modulator
Using Two Single-Inductor Dual-Output DC-DC Converters for LTE Power Amplifier" (section II, circuit
design) from 0.18 um CMOS to SG13G2, with all four switches PMOS. The two converters that make the
rails are outside this IP.

## Block diagram

```
                      comparator_bank (drawn)
 ENV ──┬──────────────────────────────┐
 VREF ─┴─ ladder ─ comparators x3 ─ T1..T3 ─┐
 VR1..VR4 ─ rail monitor ─ PG ───────────────┼─ decoder ─ SEL1..4, ABOVE2..4   (1.2 V)
                                   RST_N ────┘                 │
                             level shifters x7 (0 to VMAXn) ◄──┘
                                                               │
  VRn ─┬─ body selector n (sense of OUT) ─ VMAXn ─ driver n (interlock) ─ GATEn
       └──────── switch n (sg13_hv PMOS, n-well VMAXn) ─────── OUT ── PA drain
```

## Results

Every figure below comes from `signoff run signoff/ortdss.toml` on the tree of commit 8a31c77, which
put the 20 uA comparator back, simulated by ngspice 45 at the corners tt, ss_hot, ss_cold, ff_hot and ff_cold.
The comparator bank is the extracted layout in every whole-circuit bench (record, record_second,
ramp, drop, quiescent, powerup, threshold) and in the hysteresis bench. The power stage (drivers, body selectors, switches) is the schematic with
estimated wire loads, and the step, mixed and comparator_cm benches simulate schematic blocks alone. The model does not exist yet.
Every row not met is listed with its reason in `signoff/pending`, which CI prints.

| Row | Specification | At tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | 0 missed or extra steps on the 2 us record at tt | 0 (16 required, 3 optional) | | extracted bank | met |
| function | 0 at every corner | 0 | 0 at every corner | extracted bank | met |
| drop | at most 100 mV, worst rail | 53.8 mV | 68.5 mV (ss_hot) | extracted bank | met |
| settling | at most 30 ns, to within 50 mV of the settled output on the new rail | 26.5 ns | 30.5 ns (ss_hot), met at the other corners | extracted bank | missed |
| bbm_dip | at most 300 mV | 113 mV | 149 mV (ss_hot) | extracted bank | met |
| efficiency | at least 88% at tt | 95.6% | | extracted bank | met |
| threshold_error_070 | within 15 mV, 3 sigma of 30 samples at tt | -6.96 mV | | extracted bank | met |
| threshold_error_080 | within 15 mV, 3 sigma of 30 samples at tt | -7.47 mV | | extracted bank | met |
| threshold_error_090 | within 15 mV, 3 sigma of 30 samples at tt | -5.66 mV | | extracted bank | met |
| quiescent | at most 0.5 mW at tt, VDD alone | 0.164 mW | | extracted bank | met |
| powerup_off_current | at most 1 mA | 0.0015 mA | 0.193 mA (ff_hot) | extracted bank | met |
| powerup_nwell | at most 50 mV | 0.035 mV | 0.045 mV (ff_hot) | extracted bank | met |
| model_agreement | within 2 points | | | | open: model not built |
| model_efficiency_20us | at least 93% (stretch) | | | | open: model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | | | | open: not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | | | | open: not built |

The body selectors and the rail monitor also draw from the rails, which the quiescent row does not count.

The settling row is missed at ss_hot, and so are settling_second_record, ramp_settling and the
static hysteresis rows below. The comparators resolve slowly near the threshold because they have
almost no hysteresis. Five comparators with more hysteresis were tried and taken out: one made the
pair margin at ff, 85 C and 1.08 V much worse, one missed the threshold error, and three stopped
whole-circuit runs (comparator hysteresis note, `doc/notes/comparator-hysteresis.md`).

The project adds its own rows for the limits that the design review set, judged in the same run.
The second record is judged at ss_hot alone, where its slow crossing settles slowest, to spare CPU.

| Row | Limit | At tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| step_forward_bias | at most 300 mV | 866 mV | 930 mV (ff_cold) | schematic | open |
| step_reverse_current | at most 1 mA | 0.067 mA | 82.5 mA (ss_cold), 19.1 mA (ss_hot), met at ff_hot (0.94 mA) and ff_cold | schematic | open |
| step_handover_gap | at most 1.5 ns | 2.46 ns | 3.25 ns (ss_hot) | schematic | open |
| step_dead_time | 0.2 to 0.8 ns | 0.41 to 1.04 ns | 0.15 to 1.81 ns (ff_cold to ss_hot), met at ff_hot | schematic | open |
| step_offwell_forward_bias | at most 300 mV | 0.029 mV | 0.041 mV (ff_hot) | schematic | met |
| mixed_reverse_current | at most 1 mA | -0.034 mA | -0.023 mA (ss_cold) | schematic | met |
| record_forward_bias | at most 300 mV | 884 mV | 927 mV (ff_cold) | extracted bank | open |
| powerup_forward_bias | at most 300 mV | 251 mV | 287 mV (ff_cold) | extracted bank | met |
| comparator_pair_margin_070, _090 | at least 0 mV | 179 mV, 181 mV | 21.7 mV, 26.4 mV (ss_hot) | schematic comparator | met |
| comparator_delay_rise, _fall | at most 10 ns at ss_cold | | 0.68 ns, 5.59 ns | schematic comparator | met |
| settling_second_record | at most 30 ns at ss_hot, from the threshold crossing | | 30.8 ns (ss_hot) | extracted bank | missed |
| ramp_settling | at most 30 ns, from the threshold crossing | 29.9 ns | 34.5 ns (ss_hot, 0.5 mV/ns), 32.1 ns (ff_hot), 30.8 ns (ss_cold), met at ff_cold | extracted bank | missed |
| comparator_hysteresis_070, _080, _090 | at least 3 mV | 0.15, 0.15, 0.14 mV | none at ff_hot and ff_cold, 0.4 mV at best (ss_hot, ss_cold) | extracted bank | missed |

signoff prints "on the schematic" beside every row of this configuration, also where the run
simulates the extracted bank (each run's cells.spice names "comparator_bank, extracted by Magic").
The Netlist column above says what was simulated, and `signoff/pending` carries this as a 'tool:'
row.

`signoff run signoff/ortdss.toml` ends SIGNOFF OPEN: every row it misses is on the pending list.
Two faults are planted. The layout fault (`tests/faults/cap_strap_short.patch`, a capacitor strap
that stops short of its via) is caught by LVS. The power-path fault
(`tests/faults/rail_tie_release.patch`, the rail tie of switch 4 no longer released once a higher
rail is selected) is caught by mixed_reverse_current on the short mixed bench, which reads 27.2 mA
(ff_cold) in the faulted copy.

The drawn bank has its own configuration, `signoff/comparator_bank.toml`, judged in the same CI run.

| Check or row | Limit | Result | Worst corner |
|---|---|---|---|
| DRC (kit deck, density and antenna rules not run) | 0 errors | 0 | |
| LVS | match | match | |
| threshold_error_070 | within 15 mV, 3 sigma of 30 samples | -7.84 mV | ff_hot (tt, ss_cold, ff_hot run) |
| threshold_error_080 | within 15 mV, 3 sigma of 30 samples | -8.46 mV | ff_hot |
| threshold_error_090 | within 15 mV, 3 sigma of 30 samples | -6.49 mV | ff_hot |
| cell area | | 71277 um2 (519.5 by 138.8 um) | |

These figures come from `signoff run signoff/comparator_bank.toml` on the tree of commit 8a31c77.
This configuration ends SIGNOFF PASS. The drawing and the comparators' slower loops once extracted
are in the bank layout note (`doc/notes/bank-layout.md`), and the comparator's sizing, its
hysteresis and its delays from the threshold crossing in the comparator hysteresis note
(`doc/notes/comparator-hysteresis.md`).

![The 2 us record at tt: ENV with its thresholds, and OUT with the four n-wells](doc/record_tt.png)

The record picture was made by `python3 scripts/plot_record.py RECORD doc/record_tt.png` from the
record.dat of the record bench at tt in the `signoff run` of the tree of commit 8a31c77 (extracted bank). The dip
of VMAX2 near 410 ns is the middle level cancelled on a fast down-jump that the row
record_forward_bias misses.

![The comparator bank layout](doc/comparator_bank.png)

The layout picture is made by `make layout-png` from the GDS that `make layout` draws.

## Power-up

The power-up bench (`benches/powerup.sp`) raises VDD and VREF, then ramps the rails over 10 us
each, up ascending and down descending with ENV in band 1, then up descending and down ascending,
then the first order again with ENV in band 3 and RST_N asserted for 4 us with every rail up. A
switch counts as off from the first point at which its select is low and its gate is within 50 mV
of its n-well (or 20 ns after its select falls, if the gate never gets there), until its select
rises again. Its off current is read from the switch device over those spans. The bench prints a
run's figures only once that run has reached its end, so a run that stops gives no figure.

## Settling

Settling is timed from the moment ENV at its source crosses the threshold itself (0.70, 0.80 or
0.90 V) until OUT stays within 50 mV of the new level's settled output. A comparator trips only once
ENV has passed its threshold by half its hysteresis, so that wait is counted. The steps that a record
requires, and the level sequence, still come from the designed trip levels (threshold plus or minus
5 mV). Three benches time settling.

| Bench | Envelope |
|---|---|
| record | the committed 16-QAM record (seed 1750) |
| record_second | a second record of the same kind (seed 21, `tests/cases/record_second_2us.inc`), whose ENV rises through 0.90 V at 1.05 mV/ns into band 3 |
| ramp | linear ramps through each threshold at 0.5 mV/ns both ways, and through 0.90 V at 1 mV/ns both ways, each from 30 mV on one side to 30 mV on the other |

The hysteresis bench sweeps ENV up and back down in one DC sweep, in 0.05 mV steps within 15 mV
of each threshold, on the bank alone, and prints the static hysteresis of each comparator. Its rows
ask for at least 3 mV, and the comparators give 0 to 0.4 mV. More hysteresis would add its half
to the wait from the threshold.

## Quick start

You need ngspice 45, Yosys with read_slang built in, KLayout with the IHP SG13G2 kit under
`$PDK_ROOT`, `signoff` on your PATH, and Python 3. Two commands cover the usual work, and each
installs the Python packages of `requirements.txt` first.

```
make record    # check the tools, build, then play the 2 us record at tt (about 5 CPU-minutes)
make test      # unit tests of the project's own scripts
```

`make record` stops with a message that names the missing tool if ngspice, Yosys, KLayout or
`signoff` is not on your PATH, or if `$PDK_ROOT` holds no IHP SG13G2 kit.

`make` alone synthesizes the decoder, draws the comparator bank (`build/layout/`) and writes the
envelope records under `build/`. `make signoff` runs the whole sign-off of `signoff/ortdss.toml`.
`make crossings` runs each block's shortest bench at the corner crossings outside CI and rewrites
`doc/crossings.md`.

## Sign-off

The project needs `signoff`, a sign-off command installed on this machine (`signoff help`). It runs
the benches at the corners of `signoff/ortdss.limits.toml` (tt, ss_hot, ss_cold, ff_hot, ff_cold),
with a 30-sample fixed-seed mismatch run for the thresholds, and holds each figure to its row.
`signoff/comparator_bank.toml` adds DRC, LVS and the threshold rows of the drawn bank at tt, ss_cold
and ff_hot. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list, which CI prints.

CI (`.ci/run`) installs the Python packages, builds everything from source with `make`, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

Each whole-circuit bench (record, drop, quiescent) and each power-stage bench (step, mixed) prints
every decoder output, well and level-shifter latch at the start of its measured transient
(`benches/start.inc` and `benches/stage_start.inc`), and
`scripts/start_check.py` fails the run if one sits between its levels or disagrees with its input or
with the band of ENV. A failed operating point therefore gives no figure. The power-up bench starts
from zero supplies and takes no such check.

## CPU time

CPU-seconds of each ngspice run (one thread) in the clean-clone CI run of commit 9bdb95e on 8 cores
of this machine, read from the process table once a second. The run took 17.7 minutes of wall time.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Total (min) |
|---|---|---|---|---|---|---|
| record | 370 | 359 | 394 | 354 | 390 | 31.1 |
| record_second | | 341 | | | | 5.7 |
| ramp | 137 | 134 | 157 | 132 | 141 | 11.7 |
| hysteresis | 14 | 14 | 26 | 13 | 15 | 1.4 |
| powerup | 283 | 271 | 290 | 245 | 264 | 22.6 |
| step | 156 | 143 | 174 | 136 | 156 | 12.8 |
| mixed | 32 | 36 | 38 | 28 | 38 | 2.9 |
| drop | 63 | 59 | 64 | 55 | 63 | 5.1 |
| quiescent | 60 | | | | | 1.0 |
| threshold, 30 samples | 173 | | | | | 2.9 |
| comparator_cm | 2 | 2 | 3 | 2 | 2 | 0.2 |
| planted power-path fault (mixed) | 32 | 34 | 40 | 31 | 34 | 2.9 |
| comparator_bank threshold, 30 samples | 150 | | 194 | 158 | | 8.4 |
| all runs | | | | | | 108.3 |

The 108 CPU-minutes come to about 54 minutes of simulation on a 2-core machine of the same speed (not
run on one), and the longest run is the record at ss_cold with 6.6 CPU-minutes. Earlier clean-clone
CI runs took 72.2 CPU-minutes (commit 3ec77cc, before the second record, the ramp and the hysteresis
benches) and 224.1 CPU-minutes (commit 7b9ed82, on a machine that ran a lone mixed bench at tt in
62 s, against 29 s in the first run). The causes of the earlier cuts are in the CPU time note
(`doc/notes/cpu-time.md`).

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `ortdss.sp` is the top level |
| `layout/` | KLayout script that draws the comparator bank, and its picture script |
| `rtl/` | decoder in SystemVerilog |
| `benches/` | ngspice testbenches; `fixture.inc` holds the rails, loads and ammeters of the whole circuit, `stage.inc` those of the power-stage benches |
| `scripts/` | decoder synthesis, envelope generator and second-record search, record, ramp, hysteresis and power-up measurements, start check, crossings |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | the corner-crossing configuration, outside CI |
| `doc/` | design review table, corner crossings, design notes and pictures |

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD | 1.08 to 1.32 V | control supply |
| VSS | 0 V | ground and substrate |
| VR1 to VR4 | 3.2, 2.4, 2.0, 1.7 V, each within 3% | rails from the two converters |
| OUT | 0 to VR1 | PA drain, 25 ohm in parallel with 500 pF |
| ENV | 0.55 to 1.05 V | scaled envelope, 1 kohm source |
| VREF | 1.000 V | ladder reference, 100 ohm source |
| IBIAS | 10 uA into the pin | comparator bias |
| RST_N | 1.2 V logic | low turns every switch off |
