# ortdss

ortdss is a four-level dynamic supply switching stage in IHP SG13G2 for the drain of a 1.75 GHz LTE
handset power amplifier. It steers the PA drain (OUT) to one of four external rails (3.2, 2.4, 2.0
and 1.7 V) as the scaled envelope (ENV) crosses 0.70, 0.80 and 0.90 V. Three continuous-time
comparators compare ENV with an rppd ladder, a synthesized decoder turns their thermometer code into
a one-hot select, and level shifters and tapered drivers operate four sg13_hv PMOS switch arrays.
Each switch sits in its own n-well, which a body selector holds at the higher of its rail and OUT.
A rail monitor keeps every switch off until all four rails are up.

The design carries the four-level DSS modulator of "Four-Level Dynamic Supply Switching Modulator
Using Two Single-Inductor Dual-Output DC-DC Converters for LTE Power Amplifier" (section II, circuit
design) from 0.18 um CMOS to SG13G2, with all four switches PMOS. The two converters that make the
rails are outside this IP.

## Block diagram

```
 ENV ──┬───────────────────────────┐
 VREF ─┴─ ladder ─ comparators x3 ─ T1..T3 ─┐
 VR1..VR4 ─ rail monitor ─ PG ──────────────┼─ decoder ─ SEL1..4, ABOVE2..4   (1.2 V)
                                  RST_N ────┘                 │
                                    level shifters x7 (0 to VMAXn)
                                                              │
  VRn ─┬─ body selector n ─ VMAXn ─ driver n ─ GATEn          │
       └──────── switch n (sg13_hv PMOS, n-well VMAXn) ────── OUT ── PA drain
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads), simulated by
ngspice 45 in the run `signoff run signoff/ortdss.toml` of this landing, at the corners tt, ss_hot,
ss_cold, ff_hot and ff_cold. Nothing is extracted yet, and the model does not exist yet. Every row
not met is listed with its reason in `signoff/pending`, which CI prints.

| Row | Specification | At tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical | 0 missed or extra steps on the 2 us record at tt | 0 (16 required, 3 optional) | | met |
| function | 0 at every corner | 0 | 0 at every corner | met |
| drop | at most 100 mV, worst rail | 53.8 mV | 68.5 mV (ss_hot) | met |
| settling | at most 30 ns | 14.9 ns | 18.2 ns (ss_hot) | met |
| bbm_dip | at most 300 mV | 116 mV | 154 mV (ff_hot) | met |
| efficiency | at least 88% at tt | 96.3% | | met |
| threshold_error_070 | within 15 mV, 3 sigma of 30 samples at tt | -6.3 mV | | met |
| threshold_error_080 | within 15 mV, 3 sigma of 30 samples at tt | -6.5 mV | | met |
| threshold_error_090 | within 15 mV, 3 sigma of 30 samples at tt | -8.0 mV | | met |
| quiescent | at most 0.5 mW at tt | 0.160 mW | | met |
| powerup_off_current | at most 1 mA | not measured | | open: the bench stops at the PG edge |
| powerup_nwell | at most 50 mV | not measured | | open: the bench stops at the PG edge |
| model_agreement | within 2 points | | | open: model not built |
| model_efficiency_20us | at least 93% (stretch) | | | open: model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | | | open: not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | | | open: not built |

The project adds its own rows for the limits that the design review set, judged in the same run.

| Row | Limit | At tt | Worst corner | Status |
|---|---|---|---|---|
| step_forward_bias | at most 300 mV | 469 mV | 692 mV (ss_hot) | open |
| step_reverse_current | at most 1 mA | 0.93 mA | 5.72 mA (ss_cold) | open |
| step_handover_gap | at most 1.5 ns | 3.60 ns | 5.94 ns (ss_hot) | open |
| step_dead_time | 0.2 to 0.8 ns | 0 to 0.79 ns | 0 to 3.30 ns | open |
| record_forward_bias | at most 300 mV | 178 mV | 469 mV (ff_cold) | open |
| powerup_forward_bias | at most 300 mV | not measured | | open |
| comparator_pair_margin_070, _090 | at least 0 mV | 156 mV, 158 mV | -5.1 mV, -0.4 mV (ss_hot) | open |
| comparator_delay_rise, _fall | at most 10 ns at ss_cold | | 3.1 ns, 7.6 ns | met |

![The 2 us record at tt: ENV with its thresholds, and OUT with the four n-wells](doc/record_tt.png)

The picture was made by `python3 scripts/plot_record.py RECORD doc/record_tt.png` from the
record.dat of the record bench at tt (schematic) in this landing.

## Quick start

You need ngspice 45, Yosys with read_slang built in, and `signoff` on your PATH, the IHP SG13G2
kit under `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt`.

```
make setup     # Python packages
make record    # build, then play the 2 us record at tt
make test      # unit tests of the project's own scripts
```

`make` alone synthesizes the decoder and writes the envelope records under `build/`. `make signoff`
runs the whole sign-off, every bench at every corner.

## Sign-off

The project needs `signoff`, a sign-off command installed on this machine (`signoff help`). It runs
the benches at the corners of `signoff/ortdss.limits.toml` (tt, ss_hot, ss_cold, ff_hot, ff_cold),
with a 30-sample fixed-seed mismatch run for the thresholds, and holds each figure to its row. Its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list, which CI prints.

CI (`.ci/run`) installs the Python packages, builds everything from source with `make`, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## CPU time

User CPU of one run at tt with one thread, measured with `signoff sim signoff/ortdss.toml BENCH
--corner tt -j 1` in this landing. A whole `.ci/run` on a clean clone took 6 minutes of wall time on 8 cores, almost all of it in
`signoff run`.

| Bench | What it runs | CPU at tt |
|---|---|---|
| record | whole circuit, 3 us power-on, band holds, lead-in and the 2 us record | 148 s |
| drop | whole circuit, 3 us power-on, each band held 250 ns | 38 s |
| quiescent | whole circuit, 3 us power-on, each band held 200 ns | 40 s |
| powerup | whole circuit, three runs of 110 us | 28 s until it stops at 44.2 us |
| threshold | comparator bank, slow ramps through the thresholds | 4.9 s a sample |
| step | power stage, steps, jumps and staircase | 85 s |
| comparator_cm | one comparator, common-mode sweep and delay ramps | 4 s |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `ortdss.sp` is the top level |
| `rtl/` | decoder in SystemVerilog |
| `benches/` | ngspice testbenches; `fixture.inc` holds the rails, loads and ammeters |
| `scripts/` | decoder synthesis, envelope generator, record measurement |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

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
