#!/usr/bin/env python3
# Ramp settling measurement

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_schedule as schedule  # noqa: E402
import start_check  # noqa: E402
from record_measure import NS, RecordError, read_record, settle_time, threshold_crossings  # noqa: E402

COLUMNS = ("time", "env", "out")

# Ramps of the deck in order: threshold, direction, slope in mV/ns
RAMPS = (
    (0.70, 1, 0.5), (0.80, 1, 0.5), (0.90, 1, 0.5), (0.90, -1, 0.5),
    (0.90, 1, 1.0), (0.90, -1, 1.0), (0.80, -1, 0.5), (0.70, -1, 0.5),
)
SLOPE_TOLERANCE = 0.05
SLOPE_SPAN_NS = 5.0
HOLD_MIN_NS = 50.0
HOLD_FLAT_V = 1e-5


class RampError(Exception):
    pass


def band_of(env):
    return sum(env > threshold for threshold in schedule.THRESHOLDS_V)


def holds(time, env):
    """Spans of at least HOLD_MIN_NS over which ENV stays flat, as (start, end, value)."""
    found = []
    i = 0
    while i < len(time) - 1:
        j = i
        while j + 1 < len(time) and abs(env[j + 1] - env[i]) <= HOLD_FLAT_V:
            j += 1
        if time[j] - time[i] >= HOLD_MIN_NS * NS:
            found.append((float(time[i]), float(time[j]), float(env[i])))
        i = j + 1 if j > i else i + 1
    return found


def settled_outputs(time, out, spans):
    """Settled output of each level, averaged over the end of the first hold in its band."""
    levels = {}
    for start, end, value in spans:
        band = band_of(value)
        if band in levels:
            continue
        inside = (time >= end - schedule.SETTLED_AVERAGE_NS * NS) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise RampError(f"too few points at the end of the hold at {start / NS:.1f} ns")
        levels[band] = float(np.trapezoid(out[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    bands = len(schedule.THRESHOLDS_V) + 1
    missing = [band for band in range(bands) if band not in levels]
    if missing:
        raise RampError("no hold in band " + ", ".join(str(band) for band in missing))
    ordered = [levels[band] for band in range(bands)]
    for band in range(1, bands):
        if ordered[band] - ordered[band - 1] < 2 * schedule.LEVEL_BAND_V:
            raise RampError("settled outputs are not in rising order with distinct levels: "
                            + ", ".join(f"{value:.3f} V" for value in ordered))
    return ordered


def ramp_crossings(time, env):
    """Threshold crossings of ENV in time order, as (time, threshold, direction, slope in mV/ns)."""
    found = []
    for threshold in schedule.THRESHOLDS_V:
        for direction in (1, -1):
            for when in threshold_crossings(time, env, threshold, direction > 0):
                span = SLOPE_SPAN_NS * NS
                rise = np.interp(when + span, time, env) - np.interp(when - span, time, env)
                found.append((float(when), threshold, direction, abs(rise) / (2 * span) * 1e3 * NS))
    return sorted(found)


def describe(threshold, direction, slope):
    return f"{threshold:.2f} V {'up' if direction > 0 else 'down'} at {slope:.2f} mV/ns"


def measure(columns, log=print):
    """Settling of every ramp in deck order, as (description, crossing time, settling) in seconds."""
    time, env, out = columns["time"], columns["env"], columns["out"]
    spans = holds(time, env)
    levels = settled_outputs(time, out, spans)
    log("settled outputs " + " ".join(f"{value:.4f}" for value in levels) + " V")

    # Match the crossings with the ramps of the deck
    crossings = ramp_crossings(time, env)
    if len(crossings) != len(RAMPS):
        raise RampError(f"ENV crosses a threshold {len(crossings)} times, the deck has {len(RAMPS)} ramps: "
                        + "; ".join(describe(*c[1:]) for c in crossings))
    results = []
    for number, (crossing, ramp) in enumerate(zip(crossings, RAMPS), start=1):
        when, threshold, direction, slope = crossing
        if (threshold, direction) != ramp[:2] or abs(slope / ramp[2] - 1) > SLOPE_TOLERANCE:
            raise RampError(f"ramp {number} should cross {describe(*ramp)}, ENV crosses {describe(*crossing[1:])} "
                            f"at {when / NS:.2f} ns")

        # Read until ENV leaves the hold that follows the ramp
        following = [span for span in spans if span[0] >= when]
        if not following:
            raise RampError(f"no hold after ramp {number} at {when / NS:.2f} ns")
        start, end, value = following[0]
        band = band_of(value)
        if band != band_of(threshold + direction * 1e-3):
            raise RampError(f"the hold after ramp {number} sits in band {band}")
        settle = settle_time(time, out, levels[band], when, end)
        log(f"ramp {number}: {describe(threshold, direction, slope)}, crossed at {when / NS:.2f} ns, "
            f"within 50 mV of {levels[band]:.4f} V after {settle / NS:.2f} ns")
        results.append((describe(*ramp), when, settle))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ramp_measure: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        bands = start_check.check_folder(folder)
    except start_check.StartError as error:
        print(f"ramp_measure: start: {error}", file=sys.stderr)
        return 1
    print(f"ramp_measure: start in band {bands[0]}, decoder and shifter latches at clean levels", file=sys.stderr)
    try:
        columns = read_record(Path(folder) / "ramp.dat", COLUMNS)
        results = measure(columns, log=lambda text: print(f"ramp_measure: {text}", file=sys.stderr))
    except (RecordError, RampError) as error:
        print(f"ramp_measure: error: {error}", file=sys.stderr)
        return 1
    for _, _, settle in results:
        print(f"settle_ns = {settle / NS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
