# Bench start check

import pytest

import start_check as sc
from post_script import run_post
from synthetic import ENV_OF_BAND, START_WELLS, start_log, start_state


def check(values):
    starts = sc.read_start(start_log(values))
    assert len(starts) == 1
    return sc.check(starts[0])


# Clean starts

@pytest.mark.parametrize("band", [0, 1, 2, 3])
def test_clean_start_reads_its_band(band):
    assert check(start_state(band)) == band


def test_power_stage_start_without_env():
    assert check(start_state(1, whole=False)) == 1


@pytest.mark.parametrize("env, band", [(0.60, 0), (0.75, 1), (0.85, 2), (0.97, 3), (0.55, 0), (1.05, 3)])
def test_env_band(env, band):
    assert sc.env_band(env) == band


# Latches

def test_swapped_latch_fails():
    values = start_state(1)
    values["selh3"], values["selb3"] = values["selb3"], values["selh3"]
    with pytest.raises(sc.StartError, match="shifter sel3"):
        check(values)


def test_latch_with_both_outputs_high_fails():
    values = start_state(0)
    values["aboveh2"] = START_WELLS[2]
    with pytest.raises(sc.StartError, match="shifter above2"):
        check(values)


def test_metastable_latch_fails():
    values = start_state(2)
    values["selh2"] = 1.2
    values["selb2"] = 1.2
    with pytest.raises(sc.StartError, match="selh2 sits at 1.200 V"):
        check(values)


def test_latch_judged_against_its_well_not_vdd():
    values = start_state(3)
    values["selh1"] = 1.2
    with pytest.raises(sc.StartError, match="selh1"):
        check(values)


def test_well_down_fails():
    values = start_state(0)
    values["vmax2"] = 0.3
    values["selb2"] = 0.3
    with pytest.raises(sc.StartError, match="well 2"):
        check(values)


# Decoder

def test_two_selects_fail():
    values = start_state(1)
    values["sel4"] = 1.2
    with pytest.raises(sc.StartError, match="not one-hot"):
        check(values)


def test_no_select_fails():
    values = start_state(1)
    values["sel3"] = 0.0
    with pytest.raises(sc.StartError, match="not one-hot"):
        check(values)


def test_decoder_between_levels_fails():
    values = start_state(1)
    values["above4"] = 0.6
    with pytest.raises(sc.StartError, match="above4 sits"):
        check(values)


def test_above_against_select_fails():
    values = start_state(2)
    values["above2"] = 1.2
    values["aboveh2"] = START_WELLS[2]
    values["aboveb2"] = 0.0
    with pytest.raises(sc.StartError, match="above2 is 1 with switch 2 selected"):
        check(values)


@pytest.mark.parametrize("env_band, decoded", [(2, 1), (1, 2)])
def test_decoder_against_env_in_both_orders(env_band, decoded):
    values = start_state(decoded)
    values["env"] = ENV_OF_BAND[env_band]
    with pytest.raises(sc.StartError, match=f"band {env_band}, the decoder selects band {decoded}"):
        check(values)


def test_env_near_a_threshold_fails():
    values = start_state(1)
    values["env"] = 0.79
    with pytest.raises(sc.StartError, match="within 20 mV"):
        check(values)


def test_power_good_low_fails():
    values = start_state(0)
    values["pg"] = 0.0
    with pytest.raises(sc.StartError, match="pg is low"):
        check(values)


# Garbled and missing input

def test_missing_node_fails():
    values = start_state(0)
    del values["aboveb4"]
    with pytest.raises(sc.StartError, match="start 1 misses aboveb4"):
        check(values)


def test_env_without_pg_fails():
    values = start_state(0)
    del values["pg"]
    with pytest.raises(sc.StartError, match="pg"):
        check(values)


@pytest.mark.parametrize("line, message", [
    ("start_sel1_v = high", "is not a number"),
    ("start_sel1_v = nan", "not finite"),
    ("start_sel1_v 1.2", "is not 'start_NAME_v = VALUE'"),
    ("start_vdd_v = 1.2", "start 2 misses sel1"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(sc.StartError, match=message):
        sc.read_start(start_log(start_state(0)) + line + "\n")


def test_every_start_of_a_run_is_checked():
    good = start_log(start_state(1, whole=False))
    bad_values = start_state(1, whole=False)
    bad_values["selb3"] = bad_values["selh3"]
    bad = start_log(bad_values)
    assert sc.check_all(sc.read_start(good + good)) == [1, 1]
    for text in (good + bad, bad + good):
        with pytest.raises(sc.StartError, match="shifter sel3"):
            sc.check_all(sc.read_start(text))
    with pytest.raises(sc.StartError, match="start 2: shifter sel3"):
        sc.check_all(sc.read_start(good + bad))


def test_log_without_start_fails():
    with pytest.raises(sc.StartError, match="no start_NAME_v line"):
        sc.read_start("drop_mv = 53.2\n")


# Command line

def run(folder):
    return run_post("scripts/start_check.py", folder)


def test_command_passes_a_clean_start(tmp_path):
    (tmp_path / "run.log").write_text(start_log(start_state(2)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "start 1 in band 2" in result.stderr
    assert result.stdout == ""


def test_command_fails_a_bad_start(tmp_path):
    values = start_state(2)
    values["selh2"] = 0.0
    (tmp_path / "run.log").write_text(start_log(values))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "shifter sel2" in result.stderr


def test_command_fails_without_log(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert run(None).returncode == 2
