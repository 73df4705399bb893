#!/usr/bin/env python3
# Record measurement

import itertools
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_schedule as schedule  # noqa: E402
import start_check  # noqa: E402

NS = 1e-9
COLUMNS = ("time", "env", "out", "p_load", "p_in",
           "vr1", "vr2", "vr3", "vr4", "vmax1", "vmax2", "vmax3", "vmax4")


class RecordError(Exception):
    pass


@dataclass
class Crossing:
    time: float
    comparator: int
    delta: int
    optional: bool = False
    partner: "Crossing | None" = None
    is_return: bool = False


@dataclass
class RequiredStep:
    time: float
    first_time: float
    level: int
    accepted: tuple
    size: int
    taken_after: tuple = ()
    threshold_time: float = math.nan


@dataclass
class Expected:
    crossings: list
    required: list
    initial_level: int
    cluster_middles: list = field(default_factory=list)

    def optional_count(self, start, end):
        rule_one = sum(1 for c in self.crossings if c.optional and start <= c.time <= end)
        middles = sum(1 for t in self.cluster_middles if start <= t <= end)
        return rule_one + middles

    def required_count(self, start, end):
        return sum(1 for step in self.required if start <= step.time <= end)


@dataclass
class MeasuredStep:
    time: float
    old: int
    new: int
    span_start: float
    span_end: float


# Record file

def read_record(path, names=COLUMNS):
    """Columns of an ngspice wrdata file, read by header name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record file not found: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: too short ({len(lines)} lines)")

    # Read the header
    header = [clean_name(word) for word in lines[0].split()]
    if len(set(header)) != len(header):
        raise RecordError(f"{path}: repeated column names in header {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: header lacks {', '.join(missing)} (has {' '.join(header)})")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: NaN or infinite values")
    columns = {name: data[:, header.index(name)] for name in names}
    if "time" in columns and np.any(np.diff(columns["time"]) < 0):
        raise RecordError(f"{path}: time is not increasing")
    return columns


def clean_name(word):
    word = word.strip().lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


# Expected steps

def pwl_crossings(time, value, up, down):
    """Crossings of one comparator with trips up and down, as (time, +1 or -1)."""
    midpoint = (up + down) / 2
    state = value[0] > midpoint
    events = []
    for i in range(len(time) - 1):
        v0, v1 = value[i], value[i + 1]
        if not state and v1 > up and v0 <= up:
            events.append((time[i] + (up - v0) / (v1 - v0) * (time[i + 1] - time[i]), 1))
            state = True
        elif state and v1 < down and v0 >= down:
            events.append((time[i] + (down - v0) / (v1 - v0) * (time[i + 1] - time[i]), -1))
            state = False
    return int(value[0] > midpoint), events


def threshold_crossings(time, value, level, rising):
    """Times at which a PWL signal crosses a level in one direction."""
    v0, v1 = value[:-1], value[1:]
    if rising:
        index = np.nonzero((v0 < level) & (v1 >= level))[0]
    else:
        index = np.nonzero((v0 > level) & (v1 <= level))[0]
    fraction = (level - v0[index]) / (v1[index] - v0[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def threshold_time(time, value, comparator, rising, before):
    """Last crossing of a comparator's threshold in one direction at or before a time."""
    level = schedule.THRESHOLDS_V[comparator - 1]
    times = threshold_crossings(time, value, level, rising)
    times = times[times <= before]
    if times.size == 0:
        raise RecordError(f"ENV crosses {level:.2f} V {'up' if rising else 'down'} nowhere before "
                          f"{before / NS:.2f} ns")
    return float(times[-1])


def excursion(time, value, start, end, rising):
    """Furthest envelope value between two crossing times."""
    inside = (time > start) & (time <= end)
    points = value[inside]
    if points.size == 0:
        return None
    return points.max() if rising else points.min()


def expected_steps(time, env, start=None):
    """Expected level steps of a PWL envelope through the designed trips."""
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    if start is not None:
        keep = time >= start
        first = np.interp(start, time, env)
        time = np.concatenate(([start], time[keep]))
        env = np.concatenate(([first], env[keep]))

    # Find crossings of every comparator
    crossings = []
    initial_level = 0
    for k, (up, down) in enumerate(zip(schedule.TRIP_UP_V, schedule.TRIP_DOWN_V), start=1):
        state, events = pwl_crossings(time, env, up, down)
        initial_level += state
        own = [Crossing(t, k, delta) for t, delta in events]

        # Mark shallow excursions optional with their return
        index = 0
        while index < len(own):
            crossing = own[index]
            following = own[index + 1].time if index + 1 < len(own) else time[-1]
            extreme = excursion(time, env, crossing.time, following, crossing.delta > 0)
            trip = up if crossing.delta > 0 else down
            depth = 0.0 if extreme is None else abs(extreme - trip)
            if depth < schedule.OPTIONAL_MARGIN_V:
                crossing.optional = True
                if index + 1 < len(own):
                    own[index + 1].optional = True
                    own[index + 1].is_return = True
                    crossing.partner = own[index + 1]
                index += 2
            else:
                index += 1
        crossings += own
    crossings.sort(key=lambda c: c.time)

    # Group the other crossings into clusters
    clusters = []
    for crossing in (c for c in crossings if not c.optional):
        if clusters and crossing.time - clusters[-1][-1].time < schedule.CLUSTER_GAP_NS * NS:
            clusters[-1].append(crossing)
        else:
            clusters.append([crossing])

    # Note the level after every crossing, optional ones included
    reached = {}
    running = initial_level
    for crossing in crossings:
        running += crossing.delta
        reached[id(crossing)] = running

    # Turn each cluster into one required step
    required = []
    middles = []
    level = initial_level
    near = schedule.MATCH_NS * NS
    top = len(schedule.THRESHOLDS_V)
    for cluster in clusters:
        middles += [c.time for c in cluster[:-1]]
        net = sum(c.delta for c in cluster)
        level += net
        if net == 0:
            continue
        when = cluster[-1].time
        active = [c.delta for c in crossings if c.optional and not c.is_return and c.time <= when
                  and (c.partner is None or when < c.partner.time)]
        accepted = {level + sum(subset) for n in range(len(active) + 1)
                    for subset in itertools.combinations(active, n)}

        # An optional excursion that opens within the match time, before or after, may be taken too
        nearby = [c for c in crossings if c.optional and not c.is_return and abs(c.time - when) <= near]
        accepted |= {reached[id(c)] for c in nearby}
        accepted = sorted(value for value in accepted if 0 <= value <= top)
        taken_after = tuple(c.time for c in nearby if c.time > when)

        # Time settling from the threshold of the last crossing comparator
        last = cluster[-1]
        reference = threshold_time(time, env, last.comparator, last.delta > 0, when)
        required.append(RequiredStep(when, cluster[0].time, level, tuple(accepted), net, taken_after, reference))
    return Expected(crossings, required, initial_level, middles)


# Measured steps

def settled_levels(time, out):
    """Settled output of each band hold."""
    levels = []
    for band in range(len(schedule.HOLD_LEVELS_V)):
        start, end = (value * NS for value in schedule.hold_window_ns(band))
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise RecordError(f"too few points in the hold of band {band}")
        levels.append(float(np.trapezoid(out[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    for band in range(1, len(levels)):
        if levels[band] - levels[band - 1] < 2 * schedule.LEVEL_BAND_V:
            raise RecordError("settled outputs are not in rising order with distinct levels: "
                              + ", ".join(f"{value:.3f} V" for value in levels))
    return levels


def band_edge(t0, v0, t1, v1, centre):
    """Time at which a segment crosses the band edge of a level."""
    edge = centre + schedule.LEVEL_BAND_V if max(v0, v1) > centre + schedule.LEVEL_BAND_V \
        else centre - schedule.LEVEL_BAND_V
    if v1 == v0:
        return t0
    return t0 + min(max((edge - v0) / (v1 - v0), 0.0), 1.0) * (t1 - t0)


def measured_steps(time, out, levels, start):
    """Level changes of the output that hold at least the minimum dwell."""
    index = np.full(len(time), -1)
    for level, centre in enumerate(levels):
        index[np.abs(out - centre) <= schedule.LEVEL_BAND_V] = level

    # Collect runs at one level with interpolated edges
    runs = []
    first = int(np.searchsorted(time, start))
    i = first
    while i < len(time):
        if index[i] < 0:
            i += 1
            continue
        j = i
        while j + 1 < len(time) and index[j + 1] == index[i]:
            j += 1
        level = index[i]
        entry = time[i] if i == first else band_edge(time[i - 1], out[i - 1], time[i], out[i], levels[level])
        leave = time[j] if j == len(time) - 1 else band_edge(time[j], out[j], time[j + 1], out[j + 1], levels[level])
        runs.append((level, entry, leave))
        i = j + 1

    # Keep held runs and merge repeats of one level
    held = []
    for level, entry, leave in runs:
        if leave - entry < schedule.MIN_DWELL_NS * NS:
            continue
        if held and held[-1][0] == level:
            held[-1] = (level, held[-1][1], leave)
        else:
            held.append((level, entry, leave))

    steps = []
    for before, after in zip(held, held[1:]):
        steps.append(MeasuredStep(after[1], before[0], after[0], before[2],
                                  after[1] + schedule.MIN_DWELL_NS * NS))
    return steps


# Figures

def sequence_errors(expected, measured, judge_start, data_end):
    """Missed required steps plus extra measured steps."""
    match = schedule.MATCH_NS * NS
    missed = []
    for step in expected.required:
        if step.time < judge_start or step.time + match + schedule.MIN_DWELL_NS * NS > data_end:
            continue
        hit = [m for m in measured if m.new in step.accepted and step.first_time <= m.time <= step.time + match]
        if not hit:
            missed.append(step)
    times = np.array([c.time for c in expected.crossings])
    extra = []
    for m in measured:
        if m.time < judge_start:
            continue
        if not np.any((times <= m.time) & (times >= m.time - match)):
            extra.append(m)
    return missed, extra


def settle_time(time, out, target, start, bound):
    """Time from start until the output stays within the band of a target up to bound."""
    inside = (time >= start) & (time <= bound)
    t = np.concatenate(([start], time[inside], [bound]))
    v = np.interp(t, time, out)
    outside = np.abs(v - target) > schedule.LEVEL_BAND_V
    if not outside.any():
        return 0.0
    if outside[-1]:
        return bound - start
    last = int(np.nonzero(outside)[0][-1])
    return band_edge(t[last], v[last], t[last + 1], v[last + 1], target) - start


def settling_times(time, out, levels, expected, measured, start, end):
    """Settling of every required step whose crossing lies in the span."""
    match = schedule.MATCH_NS * NS
    crossing_times = np.array([c.time for c in expected.crossings])
    results = []
    for step in expected.required:
        if not start <= step.time <= end:
            continue
        hit = [m for m in measured if m.new in step.accepted and step.first_time <= m.time <= step.time + match]
        target = levels[hit[-1].new if hit else step.level]
        # Read on past an optional excursion that the step may take
        later = crossing_times[(crossing_times > step.time) & ~np.isin(crossing_times, step.taken_after)]
        bound = min(later[0] if later.size else time[-1], time[-1])
        results.append((step, settle_time(time, out, target, step.threshold_time, bound)))
    return results


def dips(time, out, levels, measured, start, end):
    """Lower level's settled output minus the lowest output during each step."""
    results = []
    for m in measured:
        if not start <= m.time <= end:
            continue
        inside = (time >= m.span_start) & (time <= m.span_end)
        lowest = min(out[inside].min() if inside.any() else np.inf,
                     float(np.interp(m.span_start, time, out)), float(np.interp(m.span_end, time, out)))
        results.append((m, levels[min(m.old, m.new)] - lowest))
    return results


def integrate(time, value, start, end):
    """Trapezoid integral over [start, end] on a non-uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    # Allow 1 ps of rounding at the ends of the data
    if start < time[0] - 1e-12 or end > time[-1] + 1e-12 or end <= start:
        raise RecordError(f"integral span {start:.4g}..{end:.4g} s lies outside the data")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(y, t))


def efficiency(time, p_load, p_in, start, end):
    load = integrate(time, p_load, start, end)
    source = integrate(time, p_in, start, end)
    if source <= 0:
        raise RecordError(f"input energy {source:.4g} J is not positive; check the sign of p_in")
    return 100.0 * load / source


def forward_bias(columns):
    """Worst forward bias of any switch junction, in volts."""
    worst = -math.inf
    for n in range(1, 5):
        well = columns[f"vmax{n}"]
        worst = max(worst, float(np.max(columns["out"] - well)), float(np.max(columns[f"vr{n}"] - well)))
    return worst


def measure(columns, window_ns=schedule.WINDOW_NS, log=print):
    """All record figures as an ordered dict."""
    time = columns["time"]
    out = columns["out"]
    start = schedule.WINDOW_START_NS * NS
    end = start + window_ns * NS
    if time[-1] < end * (1 - 1e-9):
        raise RecordError(f"record ends at {time[-1] / NS:.1f} ns, before the window end at {end / NS:.1f} ns")

    levels = settled_levels(time, out)
    log("settled outputs " + " ".join(f"{value:.4f}" for value in levels) + " V")

    judge_start = schedule.hold_window_ns(0)[0] * NS
    expected = expected_steps(time, columns["env"], judge_start)
    required = expected.required_count(start, end)
    optional = expected.optional_count(start, end)
    log(f"window {start / NS:.0f}..{end / NS:.0f} ns: {required} required, {optional} optional steps")
    if required < schedule.MIN_REQUIRED_STEPS:
        raise RecordError(f"window holds {required} required steps, fewer than {schedule.MIN_REQUIRED_STEPS}")

    measured = measured_steps(time, out, levels, judge_start)
    missed, extra = sequence_errors(expected, measured, judge_start, time[-1])
    for step in missed:
        log(f"missed step to level {step.level} at {step.time / NS:.2f} ns")
    for step in extra:
        log(f"extra step {step.old} to {step.new} at {step.time / NS:.2f} ns")

    settles = settling_times(time, out, levels, expected, measured, start, end)
    step_dips = dips(time, out, levels, measured, start, end)
    if not settles or not step_dips:
        raise RecordError("no step in the window to judge settling and dip on")
    worst_settle = max(settles, key=lambda item: item[1])
    worst_dip = max(step_dips, key=lambda item: item[1])
    log(f"worst settling at {worst_settle[0].time / NS:.2f} ns, worst dip at {worst_dip[0].time / NS:.2f} ns")

    return {
        "sequence_errors": len(missed) + len(extra),
        "settle_ns": worst_settle[1] / NS,
        "dip_mv": worst_dip[1] * 1e3,
        "efficiency_pct": efficiency(time, columns["p_load"], columns["p_in"], start, end),
        "required_steps": required,
        "optional_steps": optional,
        "forward_bias_mv": forward_bias(columns) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("record_measure: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "record.dat"
    try:
        bands = start_check.check_folder(folder)
    except start_check.StartError as error:
        print(f"record_measure: start: {error}", file=sys.stderr)
        return 1
    print(f"record_measure: start in band {bands[0]}, decoder and shifter latches at clean levels", file=sys.stderr)
    try:
        columns = read_record(path)
        figures = measure(columns, log=lambda text: print(f"record_measure: {text}", file=sys.stderr))
    except RecordError as error:
        print(f"record_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
