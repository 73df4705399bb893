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
ngspice 45 through `signoff sim signoff/ortdss.toml BENCH --corner tt` in this landing. Nothing is
extracted yet, and the model does not exist yet. The verdict at every corner is in the output of
`signoff run signoff/ortdss.toml`, and every row not met there is listed in `signoff/pending`.

| Row | Specification | At tt | Bench |
|---|---|---|---|
| function_typical | 0 missed or extra steps on the 2 us record | 0 (16 required, 3 optional steps) | record |
| function | 0 at every corner | 0 at tt | record |
| drop | at most 100 mV, worst rail | 53.8 mV | drop |
| settling | at most 30 ns | 15.0 ns | record |
| bbm_dip | at most 300 mV | 114 mV | record |
| efficiency | at least 88% at tt | 96.2% | record |
| threshold_error_070 | at most 15 mV, 3 sigma of 30 samples | 6.3 mV | threshold |
| threshold_error_080 | at most 15 mV, 3 sigma of 30 samples | 6.5 mV | threshold |
| threshold_error_090 | at most 15 mV, 3 sigma of 30 samples | 8.0 mV | threshold |
| quiescent | at most 0.5 mW at tt | 0.155 mW | quiescent |
| powerup_off_current | at most 1 mA | not measured | powerup |
| powerup_nwell | at most 50 mV | not measured | powerup |
| model_agreement | within 2 points | model not built | model |
| model_efficiency_20us | at least 93% (stretch) | model not built | model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | not built | flow |

The project adds its own rows for the limits that the design review set. These are forward bias at
most 0.3 V on every switch junction, backward current at most 1 mA through any off switch, a
handover gap of at most 1.5 ns, a dead time of 0.2 to 0.8 ns, and the comparator's input-pair
headroom and delay. Their figures are in `signoff/ortdss.toml` and `signoff/pending`.

## Quick start

You need the tools below on your PATH, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the
packages of `requirements.txt`.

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

One thread a run, measured with `signoff sim ... --corner tt -j 1` in this landing.

| Bench | What it runs | CPU at tt |
|---|---|---|
| record | whole circuit, band holds, lead-in and the 2 us record (2.5 us) | 195 s |
| drop | whole circuit, each band held 250 ns | 32 s |
| quiescent | whole circuit, each band held 200 ns | 30 s |
| powerup | whole circuit, three runs of 110 us | not yet complete |
| threshold | comparator bank, slow ramps through the thresholds | 5.5 s a sample |
| step | power stage, steps, jumps and staircase | 122 s |
| comparator_cm | one comparator, common-mode sweep and delay ramps | 5 s |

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
