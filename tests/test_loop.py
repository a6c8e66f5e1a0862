# ----------------------------------------------------------------------------
# test_loop.py  Tian loop gain and phase margin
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

# ----------------------------------------------------------------------------
# Closed form of the ideal loop in tian_toy.sp
# ----------------------------------------------------------------------------

GM1, GM2, R1, RX, RA, RB, CA, CB = 10e-3, 10e-3, 1e3, 2e3, 200.0, 200.0, 20e-15, 20e-15
C1 = {"bal": 30e-15, "pos": 15e-15, "neg": 60e-15}


def toy_poles(case):
    mode, state = case.split("_")
    first = R1 if mode == "cm" else 1 / (1 / R1 + 2 / RX)
    second = RA * RB / (RA + RB)
    gain = GM1 * GM2 * first * second
    return gain, 1 / (2 * math.pi * first * C1[state]), 1 / (2 * math.pi * second * (CA + CB))


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_margin(gain, pole1, pole2):
    a, b = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    lag = math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return crossing, 180 - lag


def test_toy_loop_gain_matches_closed_form():
    table = meas.read_table(CASES / "tian_toy_loop.txt")
    freq = table.real("frequency")
    for case in meas.LOOP_CASES:
        letters = [table.complex(f"{case}_{letter}") for letter in "abcd"]
        gain = meas.tian_loop_gain(*letters)
        assert gain == pytest.approx(two_pole(freq, *toy_poles(case)), rel=2e-4)


def test_toy_needs_both_runs():
    table = meas.read_table(CASES / "tian_toy_loop.txt")
    voltage_only = (1 - table.complex("dm_bal_d")) / table.complex("dm_bal_d")
    exact = two_pole(table.real("frequency"), *toy_poles("dm_bal"))
    assert np.all(np.abs(voltage_only / exact - 1) > 0.5)


def test_toy_margin_within_one_degree():
    figures, notes = meas.loop_figures(meas.read_table(CASES / "tian_toy_loop.txt"))
    expected = {case: two_pole_margin(*toy_poles(case)) for case in meas.LOOP_CASES}
    worst = min(expected, key=lambda case: expected[case][1])
    assert worst == "cm_pos"
    crossing, margin = expected[worst]
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["crossover_ghz"] == pytest.approx(crossing / 1e9, rel=0.01)
    assert notes[-1] == "worst case cm_pos"


# ----------------------------------------------------------------------------
# Synthetic cases
# ----------------------------------------------------------------------------

FREQ = np.logspace(8, 12, 161)


def letters_for(gain):
    """Probe readings at a node with unit self-admittance on both sides and forward transfer 2 T."""
    unit = 1 / (2 * (1 + gain))
    return -(2 * gain + 1) * unit, unit, unit, unit


def loop_table(gains):
    columns = {"frequency": FREQ}
    for case in meas.LOOP_CASES:
        for letter, values in zip("abcd", letters_for(gains[case])):
            columns[f"{case}_{letter}"] = values
    return meas.Table("loop.txt", columns, FREQ.size)


def test_letters_invert_the_formula():
    gain = two_pole(FREQ, 8.0, 3e9, 40e9)
    assert meas.tian_loop_gain(*letters_for(gain)) == pytest.approx(gain, rel=1e-9)


def test_two_pole_margin():
    crossing, margin = two_pole_margin(10.0, 5e9, 40e9)
    found = meas.margins(FREQ, two_pole(FREQ, 10.0, 5e9, 40e9))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossing, rel=0.01)
    assert found[0][1] == pytest.approx(margin, abs=0.1)


def test_three_pole_loop_has_negative_margin():
    gain = 30.0 / (1 + 1j * FREQ / 5e9) ** 3
    found = meas.margins(FREQ, gain)
    assert len(found) == 1 and found[0][1] < 0


MARGIN_ORDERS = [
    ("dm_bal", {"dm_bal": 30.0, "cm_bal": 3.0, "dm_pos": 5.0,
                "cm_pos": 8.0, "dm_neg": 12.0, "cm_neg": 16.0}),
    ("cm_neg", {"dm_bal": 3.0, "cm_bal": 16.0, "dm_pos": 5.0,
                "cm_pos": 8.0, "dm_neg": 12.0, "cm_neg": 30.0}),
]


@pytest.mark.parametrize("worst, dc_gains", MARGIN_ORDERS)
def test_smallest_margin_in_both_orders(worst, dc_gains):
    gains = {case: two_pole(FREQ, gain, 5e9, 40e9) for case, gain in dc_gains.items()}
    figures, notes = meas.loop_figures(loop_table(gains))
    crossing, margin = two_pole_margin(dc_gains[worst], 5e9, 40e9)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["crossover_ghz"] == pytest.approx(crossing / 1e9, rel=0.01)
    assert notes[-1] == f"worst case {worst}"


def test_case_without_crossover_counts_as_180():
    gains = {case: two_pole(FREQ, 10.0, 10e9, 40e9) for case in meas.LOOP_CASES}
    gains["cm_bal"] = two_pole(FREQ, 0.5, 10e9, 40e9)
    figures, notes = meas.loop_figures(loop_table(gains))
    assert figures["phase_margin_deg"] < 90
    assert any(note.startswith("cm_bal  no crossover") for note in notes)


def test_no_crossover_anywhere():
    gains = {case: two_pole(FREQ, 0.5, 10e9, 40e9) for case in meas.LOOP_CASES}
    figures, notes = meas.loop_figures(loop_table(gains))
    assert figures == {"phase_margin_deg": 180.0}
    assert "crossover_ghz is not defined" in notes[-2]


def test_gain_above_one_at_top_of_sweep_fails():
    gains = {case: two_pole(FREQ, 10.0, 10e9, 40e9) for case in meas.LOOP_CASES}
    gains["dm_neg"] = two_pole(FREQ, 1e6, 1e9, 1e11)
    with pytest.raises(meas.MeasureError, match="top of the sweep"):
        meas.loop_figures(loop_table(gains))


def test_missing_case_fails():
    gains = {case: two_pole(FREQ, 10.0, 10e9, 40e9) for case in meas.LOOP_CASES}
    table = loop_table(gains)
    del table.columns["cm_pos_c"]
    with pytest.raises(meas.MeasureError, match="cm_pos_c"):
        meas.loop_figures(table)


def test_real_letter_fails():
    gains = {case: two_pole(FREQ, 10.0, 10e9, 40e9) for case in meas.LOOP_CASES}
    table = loop_table(gains)
    table.columns["dm_pos_b"] = table.columns["dm_pos_b"].real
    with pytest.raises(meas.MeasureError, match="not complex"):
        meas.loop_figures(table)
