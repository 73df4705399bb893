#!/usr/bin/env python3
# Power-up measurement

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record_measure import RecordError, read_record  # noqa: E402

US = 1e-6
NS = 1e-9
SWITCHES = (1, 2, 3, 4)
COLUMNS = ("time", "pg") + tuple(f"{name}{n}" for name in ("sel", "gate", "well", "rail", "out", "ids")
                                 for n in SWITCHES)

# Run spans and settled windows in deck time; they must follow the PWL sources of benches/powerup.sp
RUNS_US = ((0.0, 110.0), (110.0, 220.0), (220.0, 330.0))
SETTLED_US = ((60.0, 64.0), (170.0, 174.0), (280.0, 284.0))
RESET_SETTLED_US = ((2, 272.0, 273.9),)

# Off rule
SELECT_HIGH_V = 0.5
OFF_GATE_V = 0.1
OFF_LATE_NS = 20.0
RAIL_UP_FRACTION = 0.9


class PowerupError(RecordError):
    pass


def off_mask(time, select, gate, well):
    """True where a switch counts as off.

    A switch is off from the first point at which its select is low and its gate is within
    OFF_GATE_V of its well, or OFF_LATE_NS after its select fell if the gate never gets there,
    until its select rises again.
    """
    low = select < SELECT_HIGH_V
    near = (well - gate) < OFF_GATE_V
    mask = np.zeros(len(time), dtype=bool)
    edges = np.flatnonzero(np.diff(low.astype(np.int8))) + 1
    bounds = np.concatenate(([0], edges, [len(time)]))
    for first, last in zip(bounds[:-1], bounds[1:]):
        if not low[first]:
            continue
        late = time[first:last] >= time[first] + OFF_LATE_NS * NS
        start = np.flatnonzero(near[first:last] | late)
        if start.size:
            mask[first + start[0]:last] = True
    return mask


def in_span(time, start_us, end_us):
    return (time >= start_us * US) & (time <= end_us * US)


def run_complete(time, end_us):
    # Allow 1 ps of rounding at the end of the data
    return time[-1] >= end_us * US - 1e-12


def pg_edges(time, pg, start_us, end_us):
    inside = in_span(time, start_us, end_us)
    high = pg[inside] > SELECT_HIGH_V
    changes = np.flatnonzero(np.diff(high.astype(np.int8))) + 1
    return [("rise" if high[i] else "fall", time[inside][i]) for i in changes]


def off_current_ma(columns, n, start_us, end_us):
    time = columns["time"]
    mask = off_mask(time, columns[f"sel{n}"], columns[f"gate{n}"], columns[f"well{n}"])
    inside = in_span(time, start_us, end_us) & mask
    if not inside.any():
        raise PowerupError(f"switch {n} is never off between {start_us:g} and {end_us:g} us")
    current = np.abs(columns[f"ids{n}"][inside])
    worst = int(np.argmax(current))
    return current[worst] * 1e3, time[inside][worst]


def nwell_error_mv(columns, n, start_us, end_us):
    time = columns["time"]
    inside = in_span(time, start_us, end_us)
    if np.count_nonzero(inside) < 2:
        raise PowerupError(f"too few points between {start_us:g} and {end_us:g} us")
    rail = columns[f"rail{n}"][inside]
    if rail.min() < RAIL_UP_FRACTION * columns[f"rail{n}"].max():
        raise PowerupError(f"rail {n} is not up between {start_us:g} and {end_us:g} us")
    higher = np.maximum(rail, columns[f"out{n}"][inside])
    error = np.abs(columns[f"well{n}"][inside] - higher)
    return float(np.trapezoid(error, time[inside]) / (time[inside][-1] - time[inside][0])) * 1e3


def forward_bias_mv(columns, n, side, start_us, end_us):
    time = columns["time"]
    inside = in_span(time, start_us, end_us)
    bias = columns[f"{side}{n}"][inside] - columns[f"well{n}"][inside]
    worst = int(np.argmax(bias))
    return bias[worst] * 1e3, time[inside][worst]


def measure(columns, log=print):
    """Figures of every complete run, as (name, value) pairs, and whether every run completed."""
    time = columns["time"]
    figures = []
    complete = True
    for run, (start, end) in enumerate(RUNS_US):
        if not run_complete(time, end):
            log(f"run {run + 1} stopped at {time[-1] / US:.4f} us, before its end at {end:g} us: no figures")
            complete = False
            continue
        edges = ", ".join(f"{kind} at {when / US:.3f} us" for kind, when in pg_edges(time, columns["pg"], start, end))
        log(f"run {run + 1}: PG {edges or 'never changes'}")

        # Off current of every switch
        for n in SWITCHES:
            value, when = off_current_ma(columns, n, start, end)
            log(f"run {run + 1} switch {n}: off current {value:.4g} mA at {when / US:.4f} us")
            figures.append(("off_current_ma", value))

        # Settled n-wells with every rail up
        windows = [SETTLED_US[run]] + [(a, b) for index, a, b in RESET_SETTLED_US if index == run]
        for window in windows:
            for n in SWITCHES:
                value = nwell_error_mv(columns, n, *window)
                log(f"run {run + 1} switch {n}: n-well error {value:.4g} mV over {window[0]:g} to {window[1]:g} us")
                figures.append(("nwell_error_mv", value))

        # Forward bias of both junctions of every switch
        for n in SWITCHES:
            for side in ("rail", "out"):
                value, when = forward_bias_mv(columns, n, side, start, end)
                log(f"run {run + 1} switch {n} {side} junction: forward bias {value:.4g} mV at {when / US:.4f} us")
                figures.append(("forward_bias_mv", value))
    return figures, complete


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("powerup_measure: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        columns = read_record(Path(folder) / "powerup.dat", COLUMNS)
        figures, complete = measure(columns, log=lambda text: print(f"powerup_measure: {text}", file=sys.stderr))
    except RecordError as error:
        print(f"powerup_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if not complete:
        print("powerup_measure: error: the transient stopped before the last run ended", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
