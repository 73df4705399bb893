#!/usr/bin/env python3
# Second record seed search

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import envelope  # noqa: E402
import record_schedule as schedule  # noqa: E402
from record_measure import NS  # noqa: E402

SEEDS = range(1, 301)
TOP_THRESHOLD_V = schedule.THRESHOLDS_V[-1]
SLOPE_MV_PER_NS = (0.8, 1.2)
DWELL_NS = 100.0


def slope_at(time, value, when):
    """Slope of the PWL segment that holds a time, in mV/ns."""
    segment = int(np.searchsorted(time, when, side="left")) - 1
    segment = min(max(segment, 0), len(time) - 2)
    return (value[segment + 1] - value[segment]) / (time[segment + 1] - time[segment]) * 1e3 * NS


def dwell_above(time, value, level, when):
    """Time for which a PWL signal stays above a level after a crossing, or None past its end."""
    after = np.nonzero((time > when) & (value <= level))[0]
    if after.size == 0:
        return None
    i = int(after[0])
    leave = time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1])
    return leave - when


def candidates(points, expected):
    """Band 2 to band 3 steps of the 2 us window as (time, slope in mV/ns, dwell in ns)."""
    start = schedule.WINDOW_START_NS * NS
    end = start + schedule.WINDOW_NS * NS
    time, value = points[:, 0], points[:, 1]
    found = []
    for step in expected.required:
        if not start <= step.time <= end or step.level != 3 or step.size != 1:
            continue
        dwell = dwell_above(time, value, TOP_THRESHOLD_V, step.threshold_time)
        found.append((step.threshold_time, slope_at(time, value, step.threshold_time),
                      None if dwell is None else dwell / NS))
    return found


def fits(slope, dwell):
    return SLOPE_MV_PER_NS[0] <= slope <= SLOPE_MV_PER_NS[1] and dwell is not None and dwell >= DWELL_NS


def search(seeds=SEEDS, log=print):
    """First seed whose 2 us window holds a slow band 2 to band 3 step that stays in band 3."""
    quiet = lambda text: None  # noqa: E731
    for seed in seeds:
        signal_time, volts = envelope.envelope(seed, quiet)
        try:
            index = envelope.choose_start(signal_time, volts, quiet)
        except envelope.EnvelopeError:
            log(f"seed {seed}: no usable window")
            continue
        window = schedule.WINDOW_NS * NS
        points = envelope.deck_points(signal_time, volts, signal_time[index], window)
        required, expected = envelope.window_quality(points, window)
        if required is None or required < schedule.MIN_REQUIRED_STEPS:
            log(f"seed {seed}: {required} required steps")
            continue
        for when, slope, dwell in candidates(points, expected):
            shown = "past the window" if dwell is None else f"{dwell:.1f} ns"
            verdict = "fits" if fits(slope, dwell) else "no"
            log(f"seed {seed}: 0.90 V up at {when / NS:.2f} ns, {slope:.3f} mV/ns, above for {shown}: {verdict}")
            if fits(slope, dwell):
                return seed, when, slope, dwell, required
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the seed of the second 16-QAM record.")
    parser.parse_args(argv)
    found = search(log=lambda text: print(f"second_record: {text}", flush=True))
    if found is None:
        print(f"second_record: error: no seed from {SEEDS.start} to {SEEDS.stop - 1} fits", file=sys.stderr)
        return 1
    seed, when, slope, dwell, required = found
    print(f"second_record: seed {seed}, {required} required steps, ENV up through 0.90 V at {when / NS:.2f} ns "
          f"at {slope:.3f} mV/ns and above it for {dwell:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
