# ----------------------------------------------------------------------------
# test_servo.py  servo loop gain and sense-filter corner
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches import rfdmeas as meas
from tests.test_loop import toy_poles, two_pole

FREQ = np.logspace(4, 10, 121)


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# ----------------------------------------------------------------------------
# Corner frequency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [2e6, 4e6, 150e6])
def test_one_pole_corner(pole):
    assert meas.corner_frequency(FREQ, one_pole(FREQ, 1.0, pole)) == pytest.approx(pole, rel=0.01)


def test_corner_ignores_flat_gain():
    assert meas.corner_frequency(FREQ, one_pole(FREQ, 0.3, 5e6)) == pytest.approx(5e6, rel=0.01)


def test_corner_is_the_first_of_two_poles():
    response = one_pole(FREQ, 1.0, 3e6) / (1 + 1j * FREQ / 300e6)
    assert meas.corner_frequency(FREQ, response) == pytest.approx(3e6, rel=0.02)


def test_rising_response_fails():
    with pytest.raises(meas.MeasureError, match="never falls"):
        meas.corner_frequency(FREQ, 1j * FREQ / 1e6)


def test_corner_above_the_sweep_fails():
    with pytest.raises(meas.MeasureError, match="never falls"):
        meas.corner_frequency(FREQ, one_pole(FREQ, 1.0, 1e12))


def test_zero_response_fails():
    response = one_pole(FREQ, 1.0, 1e6)
    response[5] = 0
    with pytest.raises(meas.MeasureError, match="zero or non-finite"):
        meas.corner_frequency(FREQ, response)


def test_decreasing_frequency_fails():
    with pytest.raises(meas.MeasureError, match="increasing"):
        meas.corner_frequency(FREQ[::-1], one_pole(FREQ[::-1], 1.0, 1e6))


# ----------------------------------------------------------------------------
# Loop gain at the lowest frequency
# ----------------------------------------------------------------------------

def test_low_frequency_gain_of_the_toy_loop():
    table = meas.read_table(CASES / "tian_toy_loop.txt")
    freq = table.real("frequency")
    for case in ("dm_bal", "cm_pos"):
        expected = abs(two_pole(freq[0], *toy_poles(case)))
        assert meas.low_frequency_gain(table, case) == pytest.approx(expected, rel=2e-4)


def test_low_frequency_gain_tells_cases_apart():
    table = meas.read_table(CASES / "tian_toy_loop.txt")
    gains = [meas.low_frequency_gain(table, case) for case in ("dm_bal", "cm_bal")]
    assert not math.isclose(*gains, rel_tol=0.1)


def test_low_frequency_gain_of_a_missing_case_fails():
    table = meas.read_table(CASES / "tian_toy_loop.txt")
    del table.columns["dm_neg_a"]
    with pytest.raises(meas.MeasureError, match="dm_neg_a"):
        meas.low_frequency_gain(table, "dm_neg")
