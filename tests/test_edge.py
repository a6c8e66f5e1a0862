# ----------------------------------------------------------------------------
# test_edge.py  edge search and model testbench plumbing
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import edge_bench
from model import model_bench
from benches import rfdmeas as meas
from model.rfdmodel import ModelError


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_upper_edge_of_a_known_band():
    calls = []

    def divides(fin):
        calls.append(fin)
        return 21.0e9 <= fin <= 77.0e9

    inside, outside = edge_bench.bisect_edge(divides, 46e9, 110e9)
    assert inside <= 77.0e9 < outside
    assert outside / inside - 1 <= edge_bench.TOLERANCE
    assert edge_bench.edge_of((inside, outside)) == pytest.approx(77.0e9, rel=0.005)
    assert len(calls) <= 12


def test_lower_edge_searches_downward():
    inside, outside = edge_bench.bisect_edge(lambda fin: fin >= 21.1e9, 27e9, 15e9)
    assert outside < 21.1e9 <= inside
    assert edge_bench.edge_of((inside, outside)) == pytest.approx(21.1e9, rel=0.005)


def test_bracket_that_does_not_divide_at_its_inside_end_fails():
    with pytest.raises(meas.MeasureError):
        edge_bench.bisect_edge(lambda fin: fin > 60e9, 46e9, 110e9)


def test_bracket_that_divides_at_its_outside_end_fails():
    with pytest.raises(meas.MeasureError):
        edge_bench.bisect_edge(lambda fin: True, 46e9, 110e9)


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert edge_bench.error_pct(80e9, 75e9) == pytest.approx(6.6667, rel=1e-4)
    assert edge_bench.error_pct(75e9, 80e9) == pytest.approx(6.25, rel=1e-4)
    with pytest.raises(meas.MeasureError):
        edge_bench.error_pct(75e9, 0.0)


# ----------------------------------------------------------------------------
# Model testbench plumbing
# ----------------------------------------------------------------------------

def test_testbench_figures_are_read():
    text = "grid_points = 10\ngrid_misses = 0\nmiss: 1e9 0.1 1\nupper_edge_hz = 7.7e10\n"
    figures, misses, failures = model_bench.parse_bench(text)
    assert figures["upper_edge_hz"] == 7.7e10
    assert figures["grid_points"] == 10
    assert misses == ["miss: 1e9 0.1 1"]
    assert failures == []


def test_garbled_testbench_figure_fails():
    with pytest.raises(ModelError):
        model_bench.parse_bench("upper_edge_hz = 7.7e10x\n")


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(meas.MeasureError, match="SIGNOFF_HEADER"):
        model_bench.block_runs(Path("/nonexistent"))
