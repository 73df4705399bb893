# PAPR tests

import numpy as np
import pytest

from envelope import EnvelopeError, papr_db


def test_single_tone_reads_zero_db():
    n = np.arange(4096)
    tone = np.exp(2j * np.pi * 37 * n / n.size)
    assert papr_db(tone) == pytest.approx(0.0, abs=1e-9)


def test_two_equal_tones_read_3_01_db():
    n = np.arange(4096)
    tones = np.exp(2j * np.pi * 37 * n / n.size) + np.exp(2j * np.pi * 101 * n / n.size)
    assert papr_db(tones) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert papr_db(tones) == pytest.approx(3.01, abs=0.005)


def test_unequal_tones_read_less():
    n = np.arange(4096)
    tones = np.exp(2j * np.pi * 37 * n / n.size) + 0.5 * np.exp(2j * np.pi * 101 * n / n.size)
    assert papr_db(tones) == pytest.approx(10 * np.log10(2.25 / 1.25), abs=1e-6)


@pytest.mark.parametrize("garbled", [
    [],
    np.array([]),
    np.array([1.0, np.nan, 2.0]),
    np.array([1.0, np.inf]),
    ["a", "b"],
    np.array([[1.0, 2.0], [3.0, 4.0]]),
    [[1.0, 2.0], [3.0]],
    None,
    np.zeros(8),
    np.array([True, False]),
], ids=["empty list", "empty array", "nan", "inf", "text", "two-dimensional", "ragged", "none",
        "zero power", "boolean"])
def test_garbled_input_fails(garbled):
    with pytest.raises(EnvelopeError):
        papr_db(garbled)
