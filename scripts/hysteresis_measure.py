#!/usr/bin/env python3
# Static hysteresis measurement

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_schedule as schedule  # noqa: E402
from record_measure import RecordError, read_record  # noqa: E402

COLUMNS = ("sweep", "env", "vdd", "t1", "t2", "t3")

# Sweep of the deck: index 0 to 4220, ENV from 0.60 V up to 1.00 V and back
SWEEP_LAST = 4220
ENV_ENDS_V = (0.60, 1.00)
ENV_MATCH_V = 1e-6
FINE_STEP_V = 0.05e-3
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9

# Run log markers and fresh-solve notes of ngspice
FIRST_MARK = "hysteresis_first_point"
SWEEP_MARK = "hysteresis_sweep"
FRESH_SOLVE = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


class SweepError(Exception):
    pass


def fresh_solves(text):
    """Fresh-solve notes in the run log for the first point alone and for the whole sweep."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(FIRST_MARK) != 1 or lines.count(SWEEP_MARK) != 1:
        raise SweepError(f"the run log needs one '{FIRST_MARK}' and one '{SWEEP_MARK}' line")
    first, sweep = lines.index(FIRST_MARK), lines.index(SWEEP_MARK)
    if sweep < first:
        raise SweepError("the run log shows the sweep before its first point")
    count = lambda part: sum(len(FRESH_SOLVE.findall(line)) for line in part)  # noqa: E731
    return count(lines[first + 1:sweep]), count(lines[sweep + 1:])


def check_log(text):
    """Refuse a sweep in which a point after the first was solved again from scratch."""
    alone, whole = fresh_solves(text)
    if whole > alone:
        raise SweepError(f"the sweep logs {whole} fresh-solve notes against {alone} for its first point "
                         "alone, so a later point was solved from scratch")
    return alone


def half_supply_crossings(env, output, half):
    """ENV at every crossing of half supply, as (env, +1 or -1)."""
    above = output > half
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (half - output[i]) / (output[i + 1] - output[i])
        step = abs(env[i + 1] - env[i])
        if step > FINE_STEP_V * 1.01:
            raise SweepError(f"ENV steps by {step * 1e3:.3f} mV where an output crosses half supply near "
                             f"{env[i]:.4f} V, more than {FINE_STEP_V * 1e3:.2f} mV")
        found.append((float(env[i] + fraction * (env[i + 1] - env[i])), 1 if above[i + 1] else -1))
    return found


def check_sweep(columns):
    """Refuse a sweep that stopped early or does not run up and back down; return the top index."""
    sweep, env = columns["sweep"], columns["env"]
    if len(sweep) != SWEEP_LAST + 1 or abs(sweep[-1] - SWEEP_LAST) > 1e-6:
        raise SweepError(f"the sweep stopped at index {sweep[-1]:g} of {SWEEP_LAST} (ENV {env[-1]:.4f} V), "
                         "so a point did not converge")
    if not np.allclose(np.diff(sweep), 1.0):
        raise SweepError("the sweep index does not step by one")
    top = int(np.argmax(env))
    low, high = ENV_ENDS_V
    for name, value, expected in (("start", env[0], low), ("top", env[top], high), ("end", env[-1], low)):
        if abs(value - expected) > ENV_MATCH_V:
            raise SweepError(f"ENV at the sweep {name} is {value:.6f} V, not {expected:.2f} V")
    if np.any(np.diff(env[:top + 1]) <= 0) or np.any(np.diff(env[top:]) >= 0):
        raise SweepError("ENV does not rise to its top and then fall")
    return top


def trips(columns, comparator, top):
    """Up and down trips of one comparator at half supply, in volts of ENV."""
    env, output = columns["env"], columns[f"t{comparator}"]
    vdd = float(np.median(columns["vdd"]))
    name = f"T{comparator}"
    for where, index, high in (("start", 0, False), ("top", top, True), ("end", -1, False)):
        level = output[index] / vdd
        if (high and level < LOGIC_HIGH) or (not high and level > LOGIC_LOW):
            raise SweepError(f"{name} sits at {output[index]:.3f} V at the sweep {where}")
    found = []
    for part, direction in ((slice(0, top + 1), 1), (slice(top, None), -1)):
        crossings = half_supply_crossings(env[part], output[part], vdd / 2)
        if len(crossings) != 1 or crossings[0][1] != direction:
            way = "up" if direction > 0 else "down"
            raise SweepError(f"{name} crosses half supply {len(crossings)} times on the way {way}, not once")
        found.append(crossings[0][0])
    return found


def measure(columns, log=print):
    """Hysteresis and static midpoint error of each comparator, in mV."""
    top = check_sweep(columns)
    figures = {}
    for comparator, threshold in enumerate(schedule.THRESHOLDS_V, start=1):
        up, down = trips(columns, comparator, top)
        label = f"{round(threshold * 100):03d}"
        log(f"T{comparator}: up trip {up:.5f} V, down trip {down:.5f} V")
        figures[f"hysteresis_{label}_mv"] = (up - down) * 1e3
        figures[f"static_error_{label}_mv"] = ((up + down) / 2 - threshold) * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hysteresis_measure: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise SweepError(f"{log} is missing")
        notes = check_log(log.read_text(errors="replace"))
        print(f"hysteresis_measure: {notes} fresh-solve notes, all from the first point", file=sys.stderr)
        columns = read_record(Path(folder) / "hysteresis.dat", COLUMNS)
        figures = measure(columns, log=lambda text: print(f"hysteresis_measure: {text}", file=sys.stderr))
    except (RecordError, SweepError) as error:
        print(f"hysteresis_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
