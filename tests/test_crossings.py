# ----------------------------------------------------------------------------
# test_crossings.py  limit judging of the crossing runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from searches import crossings
from searches.crossings import Limit, Outcome

CORNERS = [{"name": "tt", "process": "tt"}, {"name": "slow_hot", "process": "ss"}]

ROWS = [
    {"name": "divide",     "figure": "lock.phase_drift_deg", "max": 5, "unit": "deg"},
    {"name": "wide",       "figure": "lock.phase_drift_deg", "max": 4, "unit": "deg"},
    {"name": "swing",      "figure": "lock.swing_mvpp",      "min": 300, "unit": "mV"},
    {"name": "supply",     "figure": "lock.supply_ma",       "max": 28, "corners": ["tt"]},
    {"name": "range",      "figure": "model.range_ratio",    "min": 2, "stretch": True},
    {"name": "headroom",   "figure": "levels.tail_headroom_v", "min": 0.25},
    {"name": "headroom_c", "figure": "levels.tail_headroom_v", "min": 0.3,
     "corners": ["tt", "slow_hot"]},
]


@pytest.fixture
def limits():
    return crossings.limits_of(ROWS, CORNERS)


def statuses(verdicts):
    return {verdict.figure: verdict.status for verdict in verdicts}


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_tightest_row_wins_in_either_order():
    for rows in (ROWS, ROWS[::-1]):
        limits = crossings.limits_of(rows, CORNERS)
        assert limits["lock.phase_drift_deg"].maximum == 4
        assert limits["levels.tail_headroom_v"].minimum == 0.3


def test_typical_and_stretch_rows_do_not_judge(limits):
    assert "lock.supply_ma" not in limits
    assert "model.range_ratio" not in limits


@pytest.mark.parametrize("value, status", [(299.9, "missed"), (300.0, "met"), (476.0, "met")])
def test_min_row(limits, value, status):
    verdicts = crossings.judge("lock", {"phase_drift_deg": 0.05, "swing_mvpp": value}, limits)
    assert statuses(verdicts)["swing_mvpp"] == status


@pytest.mark.parametrize("value, status", [(4.0, "met"), (4.01, "missed"), (360.0, "missed"),
                                           (float("nan"), "missed")])
def test_max_row(limits, value, status):
    verdicts = crossings.judge("lock", {"phase_drift_deg": value, "swing_mvpp": 400}, limits)
    assert statuses(verdicts)["phase_drift_deg"] == status


def test_min_and_max_in_one_limit():
    limit = Limit(("band",), minimum=1.0, maximum=2.0)
    assert [crossings.meets(value, limit) for value in (0.9, 1.0, 2.0, 2.1)] == \
        [False, True, True, False]


def test_missing_figure_fails(limits):
    verdicts = crossings.judge("lock", {"phase_drift_deg": 0.05, "supply_ma": 23.0}, limits)
    found = statuses(verdicts)
    assert found["swing_mvpp"] == "missing"
    assert found["supply_ma"] == ""
    assert [verdict.figure for verdict in verdicts if verdict.failed] == ["swing_mvpp"]


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_lists_failures(limits):
    corners = [{"name": "fast_hot_low", "process": "ff", "hbt": "bcs", "res": "bcs",
                "cap": "bcs", "temp": 125, "vdd": 3.0}]
    good = crossings.judge("lock", {"phase_drift_deg": 0.05, "swing_mvpp": 280.0}, limits)
    outcomes = {
        ("fast_hot_low", "lock", "lock 38 GHz, -10 dBm"): Outcome(good),
        ("fast_hot_low", "pd", "pd 40 GHz, -10 dBm"): Outcome([], "ngspice stopped"),
    }
    text, failed = crossings.document(outcomes, corners, "schematic", "45e82b6",
                                      day="2026-12-23")
    assert "make crossings" in text.splitlines()[0]
    assert any("swing_mvpp missed at 280" in line for line in failed)
    assert any("pd 40 GHz, -10 dBm: failed, ngspice stopped" in line for line in failed)
    row = next(line for line in text.splitlines()
               if line.startswith("lock 38 GHz, -10 dBm") and "swing_mvpp" in line)
    assert row.split()[-2:] == ["280", "missed"]
