# Hysteresis measurement tests

from pathlib import Path

import numpy as np
import pytest

import hysteresis_measure as hm
from post_script import run_post
from record_measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
THRESHOLDS = (0.70, 0.80, 0.90)
WIDTH_V = 0.1e-3


def deck_map():
    """Sweep index and ENV breakpoints of the hysteresis deck."""
    text = (ROOT / "benches" / "hysteresis.sp").read_text()
    body = text[text.index("pwl(v(index),") + len("pwl(v(index),"):].split(")", 1)[0]
    values = [float(word) for word in body.replace("+", " ").replace(",", " ").split()]
    return values[0::2], values[1::2]


def sweep(up, down, vdd=1.2, last=None):
    """Columns of a sweep whose comparators switch at the given up and down trips."""
    index = np.arange(0.0, (hm.SWEEP_LAST if last is None else last) + 1)
    env = np.interp(index, *deck_map())
    rising = np.arange(len(env)) <= int(np.argmax(env))
    columns = {"sweep": index, "env": env, "vdd": np.full_like(env, vdd)}
    for comparator, (trip_up, trip_down) in enumerate(zip(up, down), start=1):
        trip = np.where(rising, trip_up, trip_down)
        columns[f"t{comparator}"] = vdd / (1 + np.exp(np.clip((trip - env) / WIDTH_V, -50, 50)))
    return columns


def quiet(text):
    print("  " + text)


# Deck

def test_deck_sweep_matches_the_measurement():
    index, env = deck_map()
    text = (ROOT / "benches" / "hysteresis.sp").read_text()
    assert f"dc vindex 0 {hm.SWEEP_LAST} 1" in text
    assert index[-1] == hm.SWEEP_LAST
    assert (env[0], max(env), env[-1]) == (0.60, 1.00, 0.60)

    # Steps of 0.05 mV within 15 mV of every threshold, both ways
    steps = np.diff(env) / np.diff(index)
    for (x0, x1), step in zip(zip(index, index[1:]), steps):
        centre = np.interp((x0 + x1) / 2, index, env)
        if any(abs(centre - level) < 0.015 for level in THRESHOLDS):
            assert abs(step) == pytest.approx(hm.FINE_STEP_V, rel=1e-9)


# Known answers

def test_known_hysteresis_and_midpoints():
    up = (0.70015, 0.8050, 0.9031)
    down = (0.70000, 0.7950, 0.8969)
    figures = hm.measure(sweep(up, down), log=quiet)
    assert figures["hysteresis_070_mv"] == pytest.approx(0.15, abs=0.005)
    assert figures["hysteresis_080_mv"] == pytest.approx(10.0, abs=0.005)
    assert figures["hysteresis_090_mv"] == pytest.approx(6.2, abs=0.005)
    assert figures["static_error_070_mv"] == pytest.approx(0.075, abs=0.005)
    assert figures["static_error_080_mv"] == pytest.approx(0.0, abs=0.005)
    assert figures["static_error_090_mv"] == pytest.approx(0.0, abs=0.005)


def test_double_hysteresis_reads_double():
    single = hm.measure(sweep((0.7015, 0.8015, 0.9015), (0.6985, 0.7985, 0.8985)), log=quiet)
    double = hm.measure(sweep((0.7030, 0.8030, 0.9030), (0.6970, 0.7970, 0.8970)), log=quiet)
    for label in ("070", "080", "090"):
        assert single[f"hysteresis_{label}_mv"] == pytest.approx(3.0, abs=0.005)
        assert double[f"hysteresis_{label}_mv"] == pytest.approx(6.0, abs=0.005)


def test_swapped_trips_read_negative():
    figures = hm.measure(sweep((0.6990, 0.7990, 0.8990), (0.7010, 0.8010, 0.9010)), log=quiet)
    assert figures["hysteresis_070_mv"] == pytest.approx(-2.0, abs=0.005)
    assert figures["static_error_070_mv"] == pytest.approx(0.0, abs=0.005)


def test_half_supply_follows_vdd():
    # At 1.08 V the half-supply point is 0.54 V; a comparator curve centred there reads its trip
    figures = hm.measure(sweep((0.7005, 0.8005, 0.9005), (0.6995, 0.7995, 0.8995), vdd=1.08), log=quiet)
    assert figures["hysteresis_080_mv"] == pytest.approx(1.0, abs=0.005)


# Sweeps that cannot be judged

def test_stopped_sweep_fails():
    with pytest.raises(hm.SweepError, match="stopped at index 3000"):
        hm.measure(sweep((0.7005,) * 3, (0.6995,) * 3, last=3000), log=quiet)


def test_trip_outside_the_fine_span_fails():
    with pytest.raises(hm.SweepError, match="steps by 1.000 mV"):
        hm.measure(sweep((0.7005, 0.8300, 0.9005), (0.6995, 0.7995, 0.8995)), log=quiet)


def test_chattering_output_fails():
    columns = sweep((0.7005, 0.8005, 0.9005), (0.6995, 0.7995, 0.8995))
    near = np.abs(columns["env"] - 0.790) < 0.0005
    columns["t2"] = np.where(near & (np.arange(len(near)) < 1000), 1.2, columns["t2"])
    with pytest.raises(hm.SweepError, match="T2 crosses half supply 3 times on the way up"):
        hm.measure(columns, log=quiet)


def test_stuck_comparator_fails():
    columns = sweep((0.7005, 0.8005, 0.9005), (0.6995, 0.7995, 0.8995))
    columns["t3"] = np.zeros_like(columns["t3"])
    with pytest.raises(hm.SweepError, match="T3 sits at 0.000 V at the sweep top"):
        hm.measure(columns, log=quiet)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("record_garbled.dat", "header lacks"),
    ("hysteresis_garbled.dat", "not a number"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(RecordError, match=message):
        hm.read_record(CASES / name, hm.COLUMNS)


# Fresh solves in the run log

def run_log(alone, sweep):
    """Run log with the given fresh-solve notes after each marker."""
    lines = ["Circuit: * run at ss, 1.08 v, -40 c", hm.FIRST_MARK, "Using SPARSE 1.3 as Direct Linear Solver"]
    lines += ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"][:alone]
    lines += ["No. of Data Rows : 1", hm.SWEEP_MARK]
    lines += (["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"] * 2)[:sweep]
    lines += ["No. of Data Rows : 4221"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("alone, sweep", [(0, 0), (2, 2)])
def test_fresh_solves_of_the_first_point_pass(alone, sweep):
    assert hm.check_log(run_log(alone, sweep)) == alone


@pytest.mark.parametrize("alone, sweep", [(0, 2), (2, 4)])
def test_fresh_solve_after_the_first_point_fails(alone, sweep):
    with pytest.raises(hm.SweepError, match="a later point was solved from scratch"):
        hm.check_log(run_log(alone, sweep))


def test_source_stepping_and_transient_op_count_too():
    text = run_log(0, 0).replace("No. of Data Rows : 4221", "Note: Starting source stepping\nNote: Transient op started")
    assert hm.fresh_solves(text) == (0, 2)


def test_log_without_markers_fails():
    with pytest.raises(hm.SweepError, match="needs one"):
        hm.check_log("Circuit: * run at tt\nNo. of Data Rows : 4221\n")


# Command line

def write(path, columns, log=None):
    data = np.column_stack([columns[name] for name in hm.COLUMNS])
    np.savetxt(path, data, header=" ".join(hm.COLUMNS), comments="", fmt="%.9e")
    (path.parent / "run.log").write_text(run_log(0, 0) if log is None else log)


def test_command_prints_every_figure(tmp_path):
    write(tmp_path / "hysteresis.dat", sweep((0.7005, 0.8005, 0.9005), (0.6995, 0.7995, 0.8995)))
    result = run_post("scripts/hysteresis_measure.py", tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["hysteresis_070_mv", "static_error_070_mv", "hysteresis_080_mv", "static_error_080_mv",
                     "hysteresis_090_mv", "static_error_090_mv"]


def test_command_prints_nothing_for_a_stopped_sweep(tmp_path):
    write(tmp_path / "hysteresis.dat", sweep((0.7005,) * 3, (0.6995,) * 3, last=2500))
    result = run_post("scripts/hysteresis_measure.py", tmp_path)
    assert result.returncode == 1
    assert "did not converge" in result.stderr
    assert result.stdout == ""


def test_command_prints_nothing_after_a_fresh_solve(tmp_path):
    write(tmp_path / "hysteresis.dat", sweep((0.7005,) * 3, (0.6995,) * 3), log=run_log(2, 4))
    result = run_post("scripts/hysteresis_measure.py", tmp_path)
    assert result.returncode == 1
    assert "solved from scratch" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_data(tmp_path):
    (tmp_path / "run.log").write_text(run_log(0, 0))
    result = run_post("scripts/hysteresis_measure.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not found" in result.stderr
    assert run_post("scripts/hysteresis_measure.py", None).returncode != 0


def test_command_fails_without_log(tmp_path):
    write(tmp_path / "hysteresis.dat", sweep((0.7005,) * 3, (0.6995,) * 3))
    (tmp_path / "run.log").unlink()
    result = run_post("scripts/hysteresis_measure.py", tmp_path)
    assert result.returncode == 1
    assert "run.log is missing" in result.stderr
    assert result.stdout == ""
