# ----------------------------------------------------------------------------
# test_kick_levels.py  kick residual and headroom figures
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

KICK = 2e-9


# ----------------------------------------------------------------------------
# Kick
# ----------------------------------------------------------------------------

def decay(time, amplitude=0.2, tau=0.2e-9):
    after = np.clip(time - KICK, 0, None)
    return np.where(time >= KICK, amplitude * np.exp(-after / tau), 0.0)


def test_residual_from_one_ns_after_kick():
    time = np.linspace(0, 5e-9, 5001)
    diff = -decay(time)
    residual = meas.kick_residual(time, 1.2 + diff / 2, 1.2 - diff / 2, KICK)
    assert residual == pytest.approx(0.2 * math.exp(-5), rel=1e-3)


def test_late_bump_sets_the_residual():
    time = np.linspace(0, 5e-9, 5001)
    bump = 0.007 * np.exp(-(((time - 4e-9) / 50e-12) ** 2))
    residual = meas.kick_residual(time, decay(time) + bump, 0 * time, KICK)
    assert residual == pytest.approx(0.007, abs=2e-5)


def test_bump_before_the_window_is_ignored():
    time = np.linspace(0, 5e-9, 5001)
    bump = 0.05 * np.exp(-(((time - 2.9e-9) / 20e-12) ** 2))
    residual = meas.kick_residual(time, decay(time) + bump, 0 * time, KICK)
    assert residual == pytest.approx(0.2 * math.exp(-5), rel=1e-3)


def test_record_ending_before_the_window_fails():
    time = np.linspace(0, 2.9e-9, 100)
    with pytest.raises(meas.MeasureError, match="before kick"):
        meas.kick_residual(time, 0 * time, 0 * time, KICK)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def levels(**values):
    names = ["tail", "qbp", "qbn", "xp", "xn", "lbp", "lbn", "ep", "en"]
    header = " " + " ".join(f"{name:<17s}" for name in names)
    row = " " + " ".join(f"{values[name]: .10e}" for name in names)
    return meas.parse_table(header + "\n" + row + "\n", "levels.txt")


BASE = dict(tail=0.3, qbp=2.0, qbn=2.0, xp=2.1, xn=2.1, lbp=1.2, lbn=1.2, ep=1.1, en=1.1)


def test_levels_sample():
    figures, notes = meas.level_figures(meas.read_table(CASES / "levels_op.txt"))
    assert figures["tail_headroom_v"] == pytest.approx(0.30)
    assert figures["vbc_quad_max_v"] == pytest.approx(0.09)
    assert figures["vbc_lower_max_v"] == pytest.approx(0.19)
    assert notes == ["worst quad pair qbn-xn", "worst lower pair lbn-en"]


@pytest.mark.parametrize("changes, quad, pair", [
    (dict(qbp=2.15, xn=2.05), 0.10, "qbp-xn"),
    (dict(qbn=2.15, xp=2.05), 0.10, "qbn-xp"),
    (dict(qbp=2.18, qbn=2.16), 0.08, "qbp-xp"),
    (dict(qbp=2.16, qbn=2.18), 0.08, "qbn-xp"),
])
def test_quad_worst_pair_in_both_orders(changes, quad, pair):
    figures, notes = meas.level_figures(levels(**{**BASE, **changes}))
    assert figures["vbc_quad_max_v"] == pytest.approx(quad)
    assert notes[0] == f"worst quad pair {pair}"


@pytest.mark.parametrize("changes, lower, pair", [
    (dict(lbp=1.28, lbn=1.25), 0.18, "lbp-ep"),
    (dict(lbp=1.25, lbn=1.28), 0.18, "lbn-en"),
])
def test_lower_worst_pair_in_both_orders(changes, lower, pair):
    figures, notes = meas.level_figures(levels(**{**BASE, **changes}))
    assert figures["vbc_lower_max_v"] == pytest.approx(lower)
    assert notes[1] == f"worst lower pair {pair}"


def test_reverse_biased_quad_reads_negative():
    figures, _ = meas.level_figures(levels(**BASE))
    assert figures["vbc_quad_max_v"] == pytest.approx(-0.1)
    assert figures["vbc_lower_max_v"] == pytest.approx(0.1)


def test_levels_with_two_rows_fail():
    text = (CASES / "levels_op.txt").read_text()
    lines = text.splitlines()
    table = meas.parse_table("\n".join(lines + lines[1:]), "levels.txt")
    with pytest.raises(meas.MeasureError, match="2 rows"):
        meas.level_figures(table)


def test_levels_missing_node_fails():
    text = (CASES / "levels_op.txt").read_text().replace(" en ", " em ")
    with pytest.raises(meas.MeasureError, match="no column 'en'"):
        meas.level_figures(meas.parse_table(text, "levels.txt"))
