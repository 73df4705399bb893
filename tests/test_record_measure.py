# Record measurement tests

from pathlib import Path

import numpy as np
import pytest

import record_measure as rm
import record_schedule as schedule
from synthetic import (LEVELS, Output, crossing, hold_points, overshoot, record, staircase, start_log, start_state,
                       write)
from post_script import run_post

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
DELAY = 10.0

# Band values of the base staircase from 400 ns, one every 150 ns
BASE = [0.60, 0.75, 0.85, 0.97, 0.85, 0.75, 0.60, 0.75, 0.85, 0.97, 0.75, 0.60]
BASE_LEVELS = [0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 1, 0]


def base_output(ramps=None, dips=None, skip=()):
    """Output that follows the holds and the base staircase DELAY after each edge."""
    ramps = ramps or {}
    dips = dips or {}
    output = Output(0)
    for band in range(1, 4):
        output.move(band * 100.0 + DELAY, band)
    for index, level in enumerate(BASE_LEVELS):
        edge = 400.0 + 150.0 * index
        if edge in skip:
            continue
        output.move(edge + DELAY, level, ramp=ramps.get(edge, 5.0), dip=dips.get(edge, 0.0))
    return output


def base_env(extra=()):
    points = hold_points() + staircase(BASE) + [(2500.0, 0.60)]
    if extra:
        points = [p for p in points if not extra[0][0] <= p[0] <= extra[-1][0]] + list(extra)
        points.sort()
    return points


def figures(columns):
    return rm.measure(columns, log=lambda text: print("  " + text))


# Clean staircase

def test_clean_staircase_figures():
    print("clean staircase with one slow step and one deep dip")
    columns = record(base_env(), base_output(ramps={1600.0: 15.0}, dips={850.0: 0.150, 1750.0: 0.090}))
    result = figures(columns)
    assert result["sequence_errors"] == 0
    assert result["required_steps"] == 11
    assert result["optional_steps"] == 1

    # Step at 1600 ns: 0.80 V is crossed at 1601.0 ns, the output is within 50 mV of 2.4 V at 1623.125 ns.
    # The 0.805 V trip follows at 1601.1 ns, so settling reads 0.1 ns more than from the trip (22.025 ns).
    assert result["settle_ns"] == pytest.approx(22.125, abs=0.02)
    assert result["dip_mv"] == pytest.approx(150.0, abs=0.5)
    assert result["efficiency_pct"] == pytest.approx(90.0, abs=1e-6)
    assert result["forward_bias_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ["big first", "big last"])
def test_worst_is_picked_in_both_orders(order):
    first, last = (700.0, 1600.0) if order == "big first" else (1600.0, 700.0)
    ramps = {first: 15.0, last: 10.0}
    dips = {850.0: 0.150, 1750.0: 0.090} if order == "big first" else {850.0: 0.090, 1750.0: 0.150}
    result = figures(record(base_env(), base_output(ramps=ramps, dips=dips)))

    # Timed from the 0.80 V threshold, 0.1 ns before the trip
    assert result["settle_ns"] == pytest.approx(22.125, abs=0.02)
    assert result["dip_mv"] == pytest.approx(150.0, abs=0.5)


def test_unsettled_step_reads_until_the_next_crossing():
    output = base_output()
    output.points = [p for p in output.points if p[0] < 1600.0]
    output.points += [(1610.0, 2.0), (1615.0, 2.32), (1760.0, 2.32), (1765.0, 3.2)]
    for index, level in enumerate(BASE_LEVELS[10:], start=10):
        edge = 400.0 + 150.0 * index + DELAY
        output.points += [(edge, output.points[-1][1]), (edge + 5.0, LEVELS[level])]
    result = figures(record(base_env(), output))

    # Threshold at 1601.0 ns, next trip crossing at 1750.917 ns (149.817 ns from the 1601.1 ns trip)
    assert result["settle_ns"] == pytest.approx(149.917, abs=0.01)
    assert result["sequence_errors"] == 1


def test_missed_step_counts_once():
    # The output skips the 0 to 1 step at 1450 ns and jumps to level 2 after the 1600 ns edge
    columns = record(base_env(), base_output(skip=(1450.0,)))
    result = figures(columns)
    assert result["sequence_errors"] == 1


def test_spurious_step_counts_as_two_extra():
    output = Output(0)
    reference = base_output()
    output.points = [p for p in reference.points if p[0] < 2200.0]
    output.points += [(2200.0, 1.7), (2203.0, 2.0), (2250.0, 2.0), (2253.0, 1.7)]
    result = figures(record(base_env(), output))
    assert result["sequence_errors"] == 2


# Excursions

def excursion_env(length):
    plateau = length - 1.5
    return base_env([(2200.0, 0.60), (2202.0, 0.76), (2202.0 + plateau, 0.76), (2204.0 + plateau, 0.60)])


def test_excursion_crossing_times():
    up = crossing(2200.0, 0.60, 2202.0, 0.76, schedule.TRIP_UP_V[0])
    down = crossing(2227.5, 0.76, 2229.5, 0.60, schedule.TRIP_DOWN_V[0])
    assert down - up == pytest.approx(27.0)


@pytest.mark.parametrize("follows", [True, False], ids=["output follows", "output stays"])
def test_27_ns_excursion_is_no_step(follows):
    output = base_output()
    if follows:
        output.move(2212.0, 1, ramp=3.0)
        output.move(2238.0, 0, ramp=3.0)
    result = figures(record(excursion_env(27.0), output))
    assert result["required_steps"] == 11
    assert result["sequence_errors"] == 0


@pytest.mark.parametrize("follows, errors", [(True, 0), (False, 2)], ids=["output follows", "output stays"])
def test_33_ns_excursion_is_two_steps(follows, errors):
    output = base_output()
    if follows:
        output.move(2212.0, 1, ramp=3.0)
        output.move(2244.0, 0, ramp=3.0)
    result = figures(record(excursion_env(33.0), output))
    assert result["required_steps"] == 13
    assert result["sequence_errors"] == errors


# Reversal inside one cluster

def reversal_env():
    return base_env([(2200.0, 0.60), (2220.0, 0.86), (2230.0, 0.75), (2400.0, 0.75), (2402.0, 0.60)])


@pytest.mark.parametrize("path, errors", [
    ([(2215.0, 1)], 0),
    ([(2215.0, 1), (2225.0, 2), (2245.0, 1)], 0),
    ([(2215.0, 2)], 1),
], ids=["direct to 1", "through middle level 2", "stuck at 2"])
def test_reversal_needs_net_step(path, errors):
    expected = rm.expected_steps(*zip(*[(t * 1e-9, v) for t, v in reversal_env()]), start=80e-9)
    steps = [s for s in expected.required if s.time > 2100e-9]
    assert [(round(s.time * 1e9, 2), s.level) for s in steps] == [(2225.91, 1), (2400.73, 0)]

    output = base_output()
    for start, level in path:
        output.move(start, level, ramp=3.0)
    output.move(2410.0, 0, ramp=3.0)
    result = figures(record(reversal_env(), output))
    assert result["required_steps"] == 13
    assert result["sequence_errors"] == errors


# Grazing peak

def tangent_env():
    return base_env([(1200.0, 0.75), (1220.0, 0.806), (1240.0, 0.75)])


@pytest.mark.parametrize("follows", [True, False], ids=["output follows", "output stays"])
def test_1_mv_tangent_peak_is_optional(follows):
    output = Output(0)
    output.points = [p for p in base_output().points if p[0] < 1200.0]
    output.level = 1
    if follows:
        output.move(1226.0, 2, ramp=3.0)
        output.move(1240.0, 1, ramp=3.0)
    for index, level in enumerate(BASE_LEVELS[6:], start=6):
        output.move(400.0 + 150.0 * index + DELAY, level)
    result = figures(record(tangent_env(), output))
    assert result["required_steps"] == 11
    assert result["optional_steps"] == 3
    assert result["sequence_errors"] == 0


# Multi-level edge that grazes one more trip

def overshoot_case(direction):
    """Envelope, start time and levels of a fast edge 11 mV past one more trip, back 40 ns later."""
    if direction == "down":
        return base_env(overshoot(1900.0, 0.97, 0.684, 0.75) + [(2049.0, 0.75)]), 1900.0, 3, 1, 0
    return base_env(overshoot(1450.0, 0.60, 0.916, 0.85) + [(1602.0, 0.85)]), 1450.0, 0, 2, 3


@pytest.mark.parametrize("direction", ["down", "up"])
def test_overshoot_crossing_times(direction):
    env, start, _, _, _ = overshoot_case(direction)
    expected = rm.expected_steps(*zip(*[(t * NS, v) for t, v in env]), start=80e-9)
    near = [c for c in expected.crossings if start <= c.time / NS <= start + 100.0]
    assert [c.optional for c in near] == [False, False, True, True]
    assert [c.is_return for c in near] == [False, False, False, True]
    assert near[3].time / NS - near[2].time / NS == pytest.approx(39.9, abs=0.1)

    # The optional crossing follows the required step by 100 mV of a 4 ns edge
    step = [s for s in expected.required if start <= s.time / NS <= start + 10.0]
    assert len(step) == 1
    gap = {"down": 4.0 * 0.1 / 0.286, "up": 4.0 * 0.1 / 0.316}[direction]
    assert (near[2].time - step[0].time) / NS == pytest.approx(gap, abs=0.01)


@pytest.mark.parametrize("direction", ["down", "up"])
def test_overshoot_step_accepts_both_levels(direction):
    env, start, old, target, further = overshoot_case(direction)
    expected = rm.expected_steps(*zip(*[(t * NS, v) for t, v in env]), start=80e-9)
    step = [s for s in expected.required if start <= s.time / NS <= start + 10.0][0]
    assert step.level == target
    assert step.accepted == tuple(sorted((target, further)))


def overshoot_output(direction, path):
    """Base output with the edge's two steps replaced by the moves in path."""
    _, start, old, _, _ = overshoot_case(direction)
    skip = (1900.0,) if direction == "down" else (1450.0, 1600.0)
    reference = base_output(skip=skip)
    output = Output(0)
    output.points = [p for p in reference.points if p[0] < start]
    output.level = old
    for offset, level in path:
        output.move(start + offset, level, ramp=3.0)
    for index, level in enumerate(BASE_LEVELS):
        edge = 400.0 + 150.0 * index
        if edge > start and edge not in skip:
            output.move(edge + DELAY, level)
    return output


@pytest.mark.parametrize("direction, further, target", [("down", 0, 1), ("up", 3, 2)])
@pytest.mark.parametrize("path, errors", [
    ("further then back", 0),
    ("straight to the target", 0),
    ("one level short", 1),
])
def test_overshoot_sequence(direction, further, target, path, errors):
    short = target + 1 if direction == "down" else target - 1
    moves = {
        "further then back": [(10.0, further), (50.0, target)],
        "straight to the target": [(10.0, target)],
        "one level short": [(10.0, short)],
    }[path]
    env, _, _, _, _ = overshoot_case(direction)
    result = figures(record(env, overshoot_output(direction, moves)))

    # The up edge merges the base staircase's two up-steps into one
    assert result["required_steps"] == (11 if direction == "down" else 10)
    assert result["sequence_errors"] == errors


@pytest.mark.parametrize("direction", ["down", "up"])
def test_overshoot_settles_on_the_further_level(direction):
    env, start, _, target, further = overshoot_case(direction)
    output = overshoot_output(direction, [(10.0, further), (50.0, target)])
    columns = record(env, output)
    expected = rm.expected_steps(columns["time"], columns["env"], 80e-9)
    levels = rm.settled_levels(columns["time"], columns["out"])
    measured = rm.measured_steps(columns["time"], columns["out"], levels, 80e-9)
    settles = rm.settling_times(columns["time"], columns["out"], levels, expected, measured,
                                start * NS, (start + 10.0) * NS)
    assert len(settles) == 1

    # The output enters the band of the further level 3 ns after the move starts at start + 10 ns.
    # Settling counts from the 0.80 V threshold of the last required comparator, not from its trip.
    entered = 10.0 + 3.0 * (1 - 0.05 / abs(LEVELS[further] - LEVELS[3 if direction == "down" else 0]))
    _, peak = {"down": (0.97, 0.684), "up": (0.60, 0.916)}[direction]
    low = 0.97 if direction == "down" else 0.60
    crossed = crossing(0.0, low, 4.0, peak, 0.80)
    assert settles[0][0].threshold_time / NS - start == pytest.approx(crossed, abs=1e-6)
    assert settles[0][1] / NS == pytest.approx(entered - crossed, abs=0.02)


# Slow crossings

def slow_env(rise=None, fall=None):
    """Base envelope with the 1 to 0 step at 1300 ns and the 0 to 1 step at 1450 ns made slow ramps."""
    points = [(1300.0, 0.75)]
    if fall:
        points += [(1302.0, 0.72), (1302.0 + 50.0 / fall, 0.67), (1304.0 + 50.0 / fall, 0.60)]
    else:
        points += [(1302.0, 0.60)]
    if rise:
        points += [(1408.0, 0.60), (1410.0, 0.68), (1410.0 + 50.0 / rise, 0.73), (1412.0 + 50.0 / rise, 0.75)]
    else:
        points += [(1450.0, 0.60), (1452.0, 0.75)]
    return base_env(points + [(1512.0, 0.75)])


def slow_output(moves):
    """Output that moves over 10 ns at the given times and follows the base staircase elsewhere."""
    output = Output(0)
    for band in range(1, 4):
        output.move(band * 100.0 + DELAY, band)
    entered = {}
    for index, level in enumerate(BASE_LEVELS):
        edge = 400.0 + 150.0 * index
        if edge in moves:
            entered[edge] = output.move(moves[edge], level, ramp=10.0)
        else:
            output.move(edge + DELAY, level)
    return output, entered


def slow_steps(columns):
    expected = rm.expected_steps(columns["time"], columns["env"], 80e-9)
    return [s for s in expected.required if 1300e-9 <= s.time <= 1600e-9]


def test_half_mv_per_ns_crossing_is_timed_from_the_threshold():
    output, entered = slow_output({1450.0: 1470.0})
    columns = record(slow_env(rise=0.5), output)

    # 0.70 V is reached at 1450 ns and the 0.705 V trip at 1460 ns; the trip alone would give 18.333 ns
    assert entered[1450.0] == pytest.approx(1478.333, abs=1e-3)
    result = figures(columns)
    assert result["sequence_errors"] == 0
    assert result["settle_ns"] == pytest.approx(28.333, abs=0.02)


@pytest.mark.parametrize("slope", [1.0, 0.5])
@pytest.mark.parametrize("direction", ["up", "down"])
def test_threshold_leads_the_trip_by_5_mv_of_ramp(direction, slope):
    # The trip lies 25 mV into each ramp and the threshold 20 mV; the output moves 10 ns after the trip
    if direction == "up":
        edge, trip, threshold = 1450.0, 1410.0 + 25.0 / slope, 1410.0 + 20.0 / slope
        columns_env = slow_env(rise=slope)
    else:
        edge, trip, threshold = 1300.0, 1302.0 + 25.0 / slope, 1302.0 + 20.0 / slope
        columns_env = slow_env(fall=slope)
    output, entered = slow_output({edge: trip + 10.0})
    columns = record(columns_env, output)
    step = [s for s in slow_steps(columns) if abs(s.time / NS - trip) < 1.0]
    assert len(step) == 1
    assert step[0].time / NS == pytest.approx(trip, abs=1e-6)
    assert step[0].threshold_time / NS == pytest.approx(threshold, abs=1e-6)

    # 5 ns at 1 mV/ns and 10 ns at 0.5 mV/ns before the trip
    assert (step[0].time - step[0].threshold_time) / NS == pytest.approx(5.0 / slope, abs=1e-6)
    result = figures(columns)
    assert result["sequence_errors"] == 0
    assert result["settle_ns"] == pytest.approx(18.333 + 5.0 / slope, abs=0.02)
    assert result["settle_ns"] == pytest.approx(entered[edge] - threshold, abs=0.02)


def test_threshold_is_the_last_crossing_before_the_trip():
    # ENV passes 0.70 V up at 1430 ns, back down at 1434 ns and up again at 1438 ns, then reaches the trip at 1443 ns
    env = base_env([(1300.0, 0.75), (1302.0, 0.60), (1408.0, 0.60), (1410.0, 0.68), (1432.0, 0.702),
                    (1436.0, 0.698), (1468.0, 0.73), (1470.0, 0.75), (1512.0, 0.75)])
    output, entered = slow_output({1450.0: 1453.0})
    columns = record(env, output)
    step = [s for s in slow_steps(columns) if s.level == 1]
    assert len(step) == 1
    assert step[0].time / NS == pytest.approx(1443.0, abs=1e-6)
    assert step[0].threshold_time / NS == pytest.approx(1438.0, abs=1e-6)
    result = figures(columns)
    assert result["settle_ns"] == pytest.approx(entered[1450.0] - 1438.0, abs=0.02)


@pytest.mark.parametrize("order", ["slow fall", "slow rise"])
def test_worst_threshold_lead_is_picked_in_both_orders(order):
    # One step at 0.5 mV/ns and one at 1 mV/ns, each with its output 10 ns after its trip
    fall, rise = (0.5, 1.0) if order == "slow fall" else (1.0, 0.5)
    moves = {1300.0: 1302.0 + 25.0 / fall + 10.0, 1450.0: 1410.0 + 25.0 / rise + 10.0}
    output, _ = slow_output(moves)
    result = figures(record(slow_env(rise=rise, fall=fall), output))
    assert result["sequence_errors"] == 0
    assert result["settle_ns"] == pytest.approx(28.333, abs=0.02)


def test_threshold_without_a_crossing_fails():
    time = np.array([0.0, 10.0, 20.0]) * NS
    env = np.array([0.60, 0.60, 0.75])
    with pytest.raises(rm.RecordError, match="crosses 0.90 V up nowhere"):
        rm.threshold_time(time, env, 3, True, 20 * NS)


# Energy

def test_energy_integral_on_a_resistor():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 3e-6], rng.uniform(0, 3e-6, 5000))))

    # A ramp in volts across 25 ohm: the trapezoid must be exact on the linear power of a linear current
    current = 0.1 + 2e4 * time
    power = current * 2.5
    start, end = 0.5e-6, 2.5e-6
    exact = 2.5 * (0.1 * (end - start) + 1e4 * (end ** 2 - start ** 2))
    assert rm.integrate(time, power, start, end) == pytest.approx(exact, rel=1e-9)

    # Energy outside the window must not count
    source = power / 0.9 + np.where(time < 0.45e-6, 5.0, 0.0)
    assert rm.efficiency(time, power, source, start, end) == pytest.approx(90.0, rel=1e-9)

    with pytest.raises(rm.RecordError):
        rm.integrate(time, power, 0.5e-6, 4e-6)
    with pytest.raises(rm.RecordError):
        rm.efficiency(time, power, -source, start, end)


# Forward bias

@pytest.mark.parametrize("order", ["well 3 small", "well 3 large"])
def test_forward_bias_worst_in_both_orders(order):
    columns = record(base_env(), base_output())
    small, large = (0.120, 0.200) if order == "well 3 small" else (0.200, 0.120)
    near = np.abs(columns["time"] - 1000e-9) < 0.5e-9
    columns["vmax3"] = np.where(near, columns["out"] - small, columns["vmax3"])
    near = np.abs(columns["time"] - 2000e-9) < 0.5e-9
    columns["vmax2"] = np.where(near, columns["vr2"] - large, columns["vmax2"])
    expected = max(small, large) * 1e3
    assert rm.forward_bias(columns) * 1e3 == pytest.approx(expected, abs=1e-6)


def test_reverse_bias_reads_negative():
    columns = record(base_env(), base_output())
    for n in range(1, 5):
        columns[f"vmax{n}"] = columns[f"vmax{n}"] + 0.1
    assert rm.forward_bias(columns) * 1e3 == pytest.approx(-100.0, abs=1e-6)


# Bad records

def test_too_few_required_steps_fails():
    env = hold_points() + staircase([0.60, 0.75, 0.60]) + [(2500.0, 0.60)]
    output = Output(0)
    for band in range(1, 4):
        output.move(band * 100.0 + DELAY, band)
    for index, level in enumerate([0, 1, 0]):
        output.move(400.0 + 150.0 * index + DELAY, level)
    with pytest.raises(rm.RecordError, match="fewer than 8"):
        figures(record(env, output))


def test_stuck_output_fails():
    with pytest.raises(rm.RecordError, match="rising order"):
        figures(record(base_env(), Output(0)))


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("record_garbled.dat", "not a number"),
    ("record_missing_column.dat", "header lacks"),
    ("record_ragged.dat", "fields"),
    ("record_nan.dat", "NaN"),
    ("record_header_only.dat", "too short"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(rm.RecordError, match=message):
        rm.read_record(CASES / name)


def test_short_record_fails():
    columns = rm.read_record(CASES / "record_short.dat")
    with pytest.raises(rm.RecordError, match="before the window end"):
        figures(columns)


# Command line

def run(folder):
    return run_post("scripts/record_measure.py", folder)


def write_start(folder, band=0):
    (folder / "run.log").write_text(start_log(start_state(band)))


def test_command_prints_every_figure(tmp_path):
    write(tmp_path / "record.dat", record(base_env(), base_output()))
    write_start(tmp_path)
    result = run(tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sequence_errors", "settle_ns", "dip_mv", "efficiency_pct", "required_steps",
                     "optional_steps", "forward_bias_mv"]
    assert "sequence_errors = 0" in result.stdout


def test_command_fails_without_record(tmp_path):
    write_start(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert run(None).returncode != 0


def test_command_fails_on_a_bad_start(tmp_path):
    write(tmp_path / "record.dat", record(base_env(), base_output()))
    values = start_state(0)
    values["sel4"] = 0.0
    (tmp_path / "run.log").write_text(start_log(values))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not one-hot" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_start(tmp_path):
    write(tmp_path / "record.dat", record(base_env(), base_output()))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "run.log is missing" in result.stderr
