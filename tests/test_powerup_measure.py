# Power-up measurement tests

from pathlib import Path

import numpy as np
import pytest

import powerup_measure as pm
from synthetic import US, powerup_record, write_powerup
from post_script import run_post

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def figures(columns):
    values, complete = pm.measure(columns, log=lambda text: print("  " + text))
    grouped = {}
    for name, value in values:
        grouped.setdefault(name, []).append(value)
    return grouped, complete


def add_pulse(columns, name, start_us, end_us, value):
    """Add value to a column over a span, with 10 ns edges."""
    time = columns["time"]
    shape = np.interp(time, [start_us * US, start_us * US + 10 * NS, end_us * US, end_us * US + 10 * NS],
                      [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)
    columns[name] = columns[name] + value * shape


# Healthy record

def test_healthy_record_prints_every_figure_near_zero():
    print("healthy power-up record")
    result, complete = figures(powerup_record())
    assert complete
    assert len(result["off_current_ma"]) == 12
    assert len(result["nwell_error_mv"]) == 16
    assert len(result["forward_bias_mv"]) == 24
    assert max(result["off_current_ma"]) == pytest.approx(0.0, abs=1e-9)
    assert max(result["nwell_error_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert max(result["forward_bias_mv"]) == pytest.approx(0.0, abs=1e-9)


# Off rule

def test_off_mask_follows_select_and_gate():
    time = np.arange(0.0, 100.0, 0.1) * NS
    select = np.where((time > 20 * NS) & (time < 50 * NS), 1.2, 0.0)
    well = np.full_like(time, 2.0)

    # Gate low from 22 ns, back within 0.1 V of the well at 55 ns
    gate = np.where((time > 22 * NS) & (time < 55 * NS), 0.0, 2.0)
    mask = pm.off_mask(time, select, gate, well)
    assert mask[time < 20 * NS].all()
    assert not mask[(time > 20.05 * NS) & (time < 55 * NS)].any()
    assert mask[time > 55.05 * NS].all()


@pytest.mark.parametrize("below", [0.15, 0.07])
def test_off_mask_counts_a_stuck_gate_after_the_late_limit(below):
    time = np.arange(0.0, 100.0, 0.1) * NS
    select = np.where((time > 20 * NS) & (time < 50 * NS), 1.2, 0.0)
    well = np.full_like(time, 2.0)
    gate = np.where(time > 22 * NS, 2.0 - below, 2.0)
    mask = pm.off_mask(time, select, gate, well)

    # Select fell at 50.0 ns and the gate stays below its well by more than 50 mV
    assert not mask[(time > 20.05 * NS) & (time < 69.95 * NS)].any()
    assert mask[time > 70.05 * NS].all()


def test_backward_current_of_an_off_switch_is_read():
    columns = powerup_record()
    add_pulse(columns, "ids2", 50.0, 51.0, 2.5e-3)
    result, _ = figures(columns)
    assert result["off_current_ma"][1] == pytest.approx(2.5, rel=1e-6)
    assert max(result["off_current_ma"][4:]) == pytest.approx(0.0, abs=1e-9)


def test_on_current_and_turn_off_edge_are_not_read():
    columns = powerup_record()
    time = columns["time"]

    # 15 mA while gate 3 is still 0.2 V below its well, 1.5 mA for 2 ns once it has reached it
    edge = time > 66.4 * US + 5 * NS
    below = columns["well3"] - columns["gate3"]
    before = edge & (below > 0.19) & (below < 0.21)
    after = (time > 66.4 * US + 7.05 * NS) & (time < 66.4 * US + 9 * NS)
    assert np.all(below[after] < 1e-9)
    assert before.any() and after.any()
    columns["ids3"] = np.where(before, -15e-3, columns["ids3"])
    columns["ids3"] = np.where(after, -1.5e-3, columns["ids3"])
    result, _ = figures(columns)
    assert result["off_current_ma"][2] == pytest.approx(1.5, rel=1e-6)


def test_switch_that_never_turns_off_is_read_after_the_late_limit():
    columns = powerup_record()
    time = columns["time"]

    # Gate 3 stays low and switch 3 keeps 80 mA for 1 us after its select falls at 66.4 us
    stuck = (time > 66.4 * US) & (time < 67.4 * US)
    columns["gate3"] = np.where(stuck, 0.0, columns["gate3"])
    columns["ids3"] = np.where(stuck, -80e-3, columns["ids3"])
    result, _ = figures(columns)
    assert result["off_current_ma"][2] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_off_current_in_both_orders(order):
    columns = powerup_record()
    first, second = (1.2e-3, 3.4e-3) if order == "small first" else (3.4e-3, 1.2e-3)
    add_pulse(columns, "ids4", 120.0, 121.0, first)
    add_pulse(columns, "ids4", 200.0, 201.0, -second)
    result, _ = figures(columns)
    assert result["off_current_ma"][4 + 3] == pytest.approx(3.4, rel=1e-6)


# n-well and forward bias

@pytest.mark.parametrize("offset", [0.030, -0.030])
def test_nwell_error_reads_distance_both_ways(offset):
    columns = powerup_record()
    add_pulse(columns, "well1", 59.0, 65.0, offset)
    result, _ = figures(columns)
    assert result["nwell_error_mv"][0] == pytest.approx(30.0, rel=1e-6)
    assert max(result["nwell_error_mv"][1:]) == pytest.approx(0.0, abs=1e-9)


def test_nwell_error_in_reset_window():
    columns = powerup_record()
    add_pulse(columns, "well2", 271.0, 273.95, -0.045)
    result, _ = figures(columns)

    # Run 3 prints its settled window, then the reset window
    assert result["nwell_error_mv"][8:12] == pytest.approx([0.0] * 4, abs=1e-9)
    assert result["nwell_error_mv"][12:16] == pytest.approx([0.0, 45.0, 0.0, 0.0], abs=1e-6)


@pytest.mark.parametrize("order", ["rail side worse", "output side worse"])
def test_forward_bias_worst_and_sign(order):
    columns = powerup_record()
    rail_side, out_side = (0.200, 0.120) if order == "rail side worse" else (0.120, 0.200)

    # Well 2 sags under its rail before PG rises in run 2, and the output rises over well 3 later
    add_pulse(columns, "well2", 150.0, 151.0, -rail_side)
    add_pulse(columns, "out3", 170.0, 171.0, columns["well3"][np.searchsorted(columns["time"], 170.5 * US)]
              - columns["out3"][np.searchsorted(columns["time"], 170.5 * US)] + out_side)
    result, _ = figures(columns)
    run2 = result["forward_bias_mv"][8:16]
    assert run2[2] == pytest.approx(rail_side * 1e3, rel=1e-6)
    assert run2[5] == pytest.approx(out_side * 1e3, rel=1e-6)
    assert max(result["forward_bias_mv"][:8] + result["forward_bias_mv"][16:]) == pytest.approx(0.0, abs=1e-9)


def test_reverse_bias_reads_negative():
    columns = powerup_record()
    for n in range(1, 5):
        columns[f"well{n}"] = columns[f"well{n}"] + 0.1
    result, _ = figures(columns)
    assert max(result["forward_bias_mv"]) == pytest.approx(-100.0, rel=1e-6)


def test_rails_not_up_fail():
    columns = powerup_record()
    add_pulse(columns, "rail2", 59.0, 65.0, -1.0)
    with pytest.raises(pm.PowerupError, match="rail 2 is not up"):
        figures(columns)


# Stopped runs

def test_stopped_transient_prints_complete_runs_only():
    result, complete = figures(powerup_record(end_us=150.0))
    assert not complete
    assert len(result["off_current_ma"]) == 4
    assert len(result["nwell_error_mv"]) == 4
    assert len(result["forward_bias_mv"]) == 8


# Files and command line

@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("powerup_garbled.dat", "not a number"),
    ("powerup_missing_column.dat", "header lacks"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(pm.RecordError, match=message):
        pm.read_record(CASES / name, pm.COLUMNS)


def run(folder):
    return run_post("scripts/powerup_measure.py", folder)


def test_command_prints_every_figure(tmp_path):
    write_powerup(tmp_path / "powerup.dat", powerup_record(), pm.COLUMNS)
    result = run(tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == (["off_current_ma"] * 4 + ["nwell_error_mv"] * 4 + ["forward_bias_mv"] * 8) * 2 \
        + ["off_current_ma"] * 4 + ["nwell_error_mv"] * 8 + ["forward_bias_mv"] * 8


def test_command_fails_on_a_stopped_transient(tmp_path):
    write_powerup(tmp_path / "powerup.dat", powerup_record(end_us=150.0), pm.COLUMNS)
    result = run(tmp_path)
    assert result.returncode != 0
    assert len(result.stdout.splitlines()) == 16
    assert "run 2 stopped" in result.stderr


def test_command_fails_without_data(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert run(None).returncode != 0
