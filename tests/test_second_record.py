# Second record tests

import shlex
from pathlib import Path

import numpy as np
import pytest

import envelope
import second_record
from record_measure import expected_steps
import record_schedule as schedule

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "record_second_2us.inc"
NS = 1e-9


def committed_command():
    """Arguments of envelope.py from the title line of the committed record."""
    title = RECORD.read_text().splitlines()[0]
    command = title.split("`")[1]
    words = shlex.split(command)
    assert words[:2] == ["python3", "scripts/envelope.py"]
    return words[2:]


def read_points(path):
    lines = path.read_text().splitlines()
    words = " ".join(line.lstrip("+") for line in lines[2:]).replace(")", " ").split()
    values = np.array([float(word) for word in words])
    return np.column_stack((values[0::2], values[1::2]))


def test_committed_record_is_regenerated(tmp_path):
    print("regenerate the second record from its title line")
    arguments = committed_command()
    out = arguments[arguments.index("--out") + 1]
    arguments[arguments.index("--out") + 1] = str(tmp_path)
    assert envelope.main(arguments) == 0
    name = arguments[arguments.index("--only-2us") + 1]
    assert sorted(p.name for p in tmp_path.iterdir()) == [name]

    # The title names the output folder given on the command line
    fresh = (tmp_path / name).read_text().splitlines()
    committed = RECORD.read_text().splitlines()
    assert fresh[0].replace(f"--out {tmp_path}", f"--out {out}") == committed[0]
    assert fresh[1:] == committed[1:]


def test_search_finds_the_committed_seed():
    arguments = committed_command()
    seed = int(arguments[arguments.index("--seed") + 1])
    found = second_record.search(log=lambda text: print("  " + text))
    assert found is not None
    assert found[0] == seed


def test_committed_record_holds_the_slow_step():
    points = read_points(RECORD)
    expected = expected_steps(points[:, 0], points[:, 1], schedule.hold_window_ns(0)[0] * NS)
    start = schedule.WINDOW_START_NS * NS
    assert expected.required_count(start, start + schedule.WINDOW_NS * NS) >= schedule.MIN_REQUIRED_STEPS
    steps = second_record.candidates(points, expected)
    fitting = [(when, slope, dwell) for when, slope, dwell in steps if second_record.fits(slope, dwell)]
    assert len(fitting) >= 1
    when, slope, dwell = fitting[0]
    print(f"0.90 V up at {when / NS:.2f} ns, {slope:.3f} mV/ns, above for {dwell:.1f} ns")
    assert 0.8 <= slope <= 1.2
    assert dwell >= 100.0


@pytest.mark.parametrize("slope, dwell, fits", [
    (1.0, 120.0, True), (0.79, 120.0, False), (1.21, 120.0, False), (1.0, 99.0, False), (1.0, None, False),
])
def test_fit_bounds(slope, dwell, fits):
    assert second_record.fits(slope, dwell) is fits


def test_slope_and_dwell_of_a_known_ramp():
    time = np.array([0.0, 100.0, 150.0, 300.0, 320.0]) * NS
    value = np.array([0.85, 0.95, 0.95, 0.95, 0.85])
    assert second_record.slope_at(time, value, 50 * NS) == pytest.approx(1.0)
    assert second_record.dwell_above(time, value, 0.90, 50 * NS) / NS == pytest.approx(260.0)
    assert second_record.dwell_above(time[:4], value[:4], 0.90, 50 * NS) is None
