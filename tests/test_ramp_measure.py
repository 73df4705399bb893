# Ramp measurement tests

from pathlib import Path

import numpy as np
import pytest

import ramp_measure as ramp
from post_script import run_post
from record_measure import RecordError
from synthetic import LEVELS, start_log, start_state

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def deck_points():
    """ENV points of the ramp deck's PWL source, in ns and volts."""
    text = (ROOT / "benches" / "ramp.sp").read_text()
    body = text[text.index("Venv ENV_SRC 0 PWL("):].split(")", 1)[0].split("PWL(", 1)[1]
    words = body.replace("+", " ").split()
    values = [float(word.rstrip("n")) for word in words]
    return list(zip(values[0::2], values[1::2]))


def ramp_starts(points):
    """Start time, start value and end value of every ramp through a threshold."""
    starts = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if any(min(v0, v1) < level < max(v0, v1) for level in (0.70, 0.80, 0.90)):
            starts.append((t0, v0, v1, t1))
    return starts


def output_for(points, offsets, ramp_ns=5.0):
    """Output that moves to each ramp's new level an offset after the ramp starts."""
    band = lambda v: sum(v > level for level in (0.70, 0.80, 0.90))  # noqa: E731
    out = [(0.0, LEVELS[0])]
    entered = []
    for (t0, v0, v1, _), offset in zip(ramp_starts(points), offsets):
        old, new = LEVELS[band(v0)], LEVELS[band(v1)]
        out += [(t0 + offset, old), (t0 + offset + ramp_ns, new)]
        entered.append(t0 + offset + ramp_ns * (1 - 0.05 / abs(new - old)))
    return out, entered


def columns_for(env_points, out_points, end=None, step=0.1):
    end = end or env_points[-1][0]
    time = np.arange(0.0, end + step / 2, step)
    return {"time": time * NS,
            "env": np.interp(time, *zip(*env_points)),
            "out": np.interp(time, *zip(*out_points))}


def write(path, columns):
    data = np.column_stack([columns[name] for name in ramp.COLUMNS])
    np.savetxt(path, data, header=" ".join(ramp.COLUMNS), comments="", fmt="%.9e")


def quiet(text):
    print("  " + text)


# Deck and schedule

def test_deck_ramps_match_the_schedule():
    points = deck_points()
    starts = ramp_starts(points)
    print(f"deck has {len(starts)} ramps")
    found = []
    for t0, v0, v1, t1 in starts:
        level = next(level for level in (0.70, 0.80, 0.90) if min(v0, v1) < level < max(v0, v1))
        slope = abs(v1 - v0) / (t1 - t0) * 1e3
        found.append((level, 1 if v1 > v0 else -1, round(slope, 6)))

        # Each ramp spans the threshold by 30 mV either side
        assert abs(v0 - level) == pytest.approx(0.030, abs=1e-9)
        assert abs(v1 - level) == pytest.approx(0.030, abs=1e-9)
    assert found == [(level, direction, slope) for level, direction, slope in ramp.RAMPS]


def test_deck_holds_and_fast_moves():
    points = deck_points()
    band = lambda v: sum(v > level for level in (0.70, 0.80, 0.90))  # noqa: E731
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == v1:
            assert t1 - t0 >= 80.0
        elif band(v0) == band(v1):
            assert t1 - t0 == pytest.approx(5.0)


# Known answers

def test_known_settling_of_every_ramp():
    print("output moves 10 to 45 ns after each ramp starts")
    points = deck_points()
    offsets = [70.0, 75.0, 80.0, 85.0, 40.0, 45.0, 78.0, 66.0]
    out, entered = output_for(points, offsets)
    results = ramp.measure(columns_for(points, out), log=quiet)
    assert len(results) == len(ramp.RAMPS)

    # Crossings sit 60 ns into a 0.5 mV/ns ramp and 30 ns into a 1 mV/ns ramp
    for (name, when, settle), (t0, _, _, _), slope, done in zip(results, ramp_starts(points),
                                                               [r[2] for r in ramp.RAMPS], entered):
        assert when / NS == pytest.approx(t0 + 30.0 / slope, abs=1e-6), name
        assert settle / NS == pytest.approx(done - when / NS, abs=0.01), name


def test_settling_of_each_direction():
    points = deck_points()
    out, _ = output_for(points, [70.0, 70.0, 70.0, 70.0, 40.0, 40.0, 70.0, 70.0])
    results = ramp.measure(columns_for(points, out), log=quiet)
    settles = [round(settle / NS, 3) for _, _, settle in results]

    # Up-steps move 0.3, 0.4 and 0.8 V and down-steps 0.8, 0.4 and 0.3 V in 5 ns
    up = [10.0 + 5.0 * (1 - 0.05 / 0.3), 10.0 + 5.0 * (1 - 0.05 / 0.4), 10.0 + 5.0 * (1 - 0.05 / 0.8)]
    assert settles[0:3] == pytest.approx(up, abs=0.01)
    assert settles[3] == pytest.approx(up[2], abs=0.01)
    assert settles[6:8] == pytest.approx([up[1], up[0]], abs=0.01)
    assert settles[4:6] == pytest.approx([up[2], up[2]], abs=0.01)


def test_fast_ramp_is_timed_from_its_own_crossing():
    # At 1 mV/ns the threshold is reached 30 ns into the ramp, at 0.5 mV/ns 60 ns
    points = deck_points()
    out, _ = output_for(points, [70.0] * 8)
    results = ramp.measure(columns_for(points, out), log=quiet)
    slow = results[2][2] / NS
    fast = results[4][2] / NS
    assert fast - slow == pytest.approx(30.0, abs=0.01)


def test_unsettled_ramp_reads_to_the_end_of_its_hold():
    points = deck_points()
    out, _ = output_for(points, [70.0] * 8)
    starts = ramp_starts(points)

    # The output stops 100 mV short of level 3 after ramp 5
    t0 = starts[4][0]
    out = [(t, v - 0.1 if t0 + 70.0 < t <= starts[5][0] + 70.0 else v) for t, v in out]
    out.insert(next(i for i, p in enumerate(out) if p[0] > t0 + 70.0), (t0 + 70.0 + 1e-3, LEVELS[3] - 0.1))
    results = ramp.measure(columns_for(points, out), log=quiet)
    hold_end = starts[5][0]
    assert results[4][2] / NS == pytest.approx(hold_end - (t0 + 30.0), abs=0.01)


# Bad records

def test_swapped_ramp_order_fails():
    points = deck_points()
    swapped = [(t, 1.8 - v) if 895.0 <= t <= 1175.0 else (t, v) for t, v in points]
    out, _ = output_for(points, [70.0] * 8)
    with pytest.raises(ramp.RampError):
        ramp.measure(columns_for(swapped, out), log=quiet)


def test_half_speed_ramp_fails():
    # Ramp 5 at 0.5 mV/ns instead of 1 mV/ns
    points = [(t + 60.0 if t >= 955.0 else t, v) for t, v in deck_points()]
    out, _ = output_for(deck_points(), [70.0] * 8)
    with pytest.raises(ramp.RampError, match="ramp 5 should cross 0.90 V up at 1.00 mV/ns"):
        ramp.measure(columns_for(points, out), log=quiet)


def test_missing_ramp_fails():
    points = [p for p in deck_points() if p[0] <= 1380.0]
    out, _ = output_for(points, [70.0] * 8)
    with pytest.raises(ramp.RampError, match="7 times"):
        ramp.measure(columns_for(points, out), log=quiet)


def test_stuck_output_fails():
    points = deck_points()
    with pytest.raises(ramp.RampError, match="rising order"):
        ramp.measure(columns_for(points, [(0.0, LEVELS[0]), (2000.0, LEVELS[0])]), log=quiet)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("record_garbled.dat", "not a number"),
    ("record_ragged.dat", "fields"),
    ("record_nan.dat", "NaN"),
    ("record_header_only.dat", "too short"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(RecordError, match=message):
        ramp.read_record(CASES / name, ramp.COLUMNS)


# Command line

def run(folder):
    return run_post("scripts/ramp_measure.py", folder)


def test_command_prints_one_settling_a_ramp(tmp_path):
    points = deck_points()
    out, _ = output_for(points, [70.0] * 8)
    write(tmp_path / "ramp.dat", columns_for(points, out))
    (tmp_path / "run.log").write_text(start_log(start_state(0)))
    result = run(tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == len(ramp.RAMPS)
    assert all(line.startswith("settle_ns = ") for line in lines)
    assert "ramp 5: 0.90 V up at 1.00 mV/ns" in result.stderr


def test_command_fails_on_a_bad_start(tmp_path):
    points = deck_points()
    out, _ = output_for(points, [70.0] * 8)
    write(tmp_path / "ramp.dat", columns_for(points, out))
    values = start_state(0)
    values["pg"] = 0.0
    (tmp_path / "run.log").write_text(start_log(values))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "pg is low" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_data(tmp_path):
    (tmp_path / "run.log").write_text(start_log(start_state(0)))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert result.stdout == ""
    assert run(None).returncode != 0


def test_command_fails_on_garbled_data(tmp_path):
    (tmp_path / "run.log").write_text(start_log(start_state(0)))
    (tmp_path / "ramp.dat").write_text((CASES / "record_garbled.dat").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
