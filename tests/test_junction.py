# ----------------------------------------------------------------------------
# test_junction.py  base-collector bias of the quad and lower pair
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import rfdmeas as meas

FIN = 40e9
T = 2 / FIN
STOP = 60 * T


def sampled(per_period=100):
    return np.arange(60 * per_period + 1) * (T / per_period)


def junction_table(columns):
    time = columns["time"]
    return meas.Table("lock.txt", dict(columns), time.size)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
# Every term of qbp - xn and of lbp - ep peaks at t = k T, so the largest
# bias is the sum of the offsets and amplitudes: 0.37 V for the quad and
# 0.30 V for the lower pair. Collector minus base peaks at 0.15 V in the
# quad and stays below zero in the lower pair.

def divider_nodes(time):
    output = np.cos(2 * np.pi * time / T)
    carrier = np.cos(4 * np.pi * time / T)
    return {
        "time": time,
        "qbp":  2.45 + 0.10 * carrier,
        "qbn":  2.45 - 0.10 * carrier,
        "xp":   2.35 - 0.15 * output,
        "xn":   2.33 - 0.15 * output,
        "lbp":  1.30 + 0.10 * output,
        "lbn":  1.30 - 0.10 * output,
        "ep":   1.15 - 0.05 * carrier,
        "en":   1.16 - 0.05 * carrier,
    }


def test_known_answer():
    table = junction_table(divider_nodes(sampled()))
    figures, notes = meas.junction_figures(table, 0, STOP)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.37, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.30, abs=1e-3)
    assert notes == ["worst quad pair qbp-xn in the lock window",
                     "worst lower pair lbp-ep in the lock window"]


def test_swapped_base_and_collector_reads_low():
    nodes = divider_nodes(sampled())
    swapped = {"time": nodes["time"]}
    for base, collector in (("qbp", "xp"), ("qbn", "xn"), ("lbp", "ep"), ("lbn", "en")):
        swapped[base], swapped[collector] = nodes[collector], nodes[base]
    figures, _ = meas.junction_figures(junction_table(swapped), 0, STOP)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.15, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] < 0


def test_columns_under_saved_names():
    nodes = divider_nodes(sampled())
    saved = {"time": nodes["time"]}
    saved |= {meas.JUNCTION_NODES[node]: nodes[node] for node in meas.JUNCTION_NODES}
    figures, notes = meas.junction_figures(junction_table(saved), 0, STOP,
                                           columns=meas.JUNCTION_NODES)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.37, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.30, abs=1e-3)
    assert notes[0] == "worst quad pair qbp-xn in the lock window"


# ----------------------------------------------------------------------------
# Worst pair in both orders
# ----------------------------------------------------------------------------
# Every base sits 0.2 V below every collector. A pulse raises one base and
# lowers one collector by half its height each, so only that pair sees the
# whole height.

def flat_nodes(time):
    nodes = {"time": time}
    nodes |= {node: 2.4 + 0 * time for node in ("qbp", "qbn", "lbp", "lbn")}
    nodes |= {node: 2.6 + 0 * time for node in ("xp", "xn", "ep", "en")}
    return nodes


def pulse(nodes, pair, height, center):
    base, collector = pair
    shape = height / 2 * np.exp(-(((nodes["time"] - center) / (0.05 * T)) ** 2))
    nodes[base] = nodes[base] + shape
    nodes[collector] = nodes[collector] - shape


@pytest.mark.parametrize("worst, other", [
    (("qbp", "xn"), ("qbn", "xp")),
    (("qbn", "xp"), ("qbp", "xn")),
    (("qbp", "xp"), ("qbn", "xn")),
    (("qbn", "xn"), ("qbp", "xp")),
])
def test_quad_worst_pair_in_both_orders(worst, other):
    nodes = flat_nodes(sampled())
    pulse(nodes, worst, 0.55, 20 * T)
    pulse(nodes, other, 0.45, 40 * T)
    figures, notes = meas.junction_figures(junction_table(nodes), 0, STOP)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(-0.2, abs=1e-6)
    assert notes[0] == f"worst quad pair {worst[0]}-{worst[1]} in the lock window"


@pytest.mark.parametrize("worst, other", [
    (("lbp", "ep"), ("lbn", "en")),
    (("lbn", "en"), ("lbp", "ep")),
])
def test_lower_worst_pair_in_both_orders(worst, other):
    nodes = flat_nodes(sampled())
    pulse(nodes, worst, 0.55, 20 * T)
    pulse(nodes, other, 0.45, 40 * T)
    figures, notes = meas.junction_figures(junction_table(nodes), 0, STOP)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(-0.2, abs=1e-6)
    assert notes[1] == f"worst lower pair {worst[0]}-{worst[1]} in the lock window"


# ----------------------------------------------------------------------------
# Window and bad records
# ----------------------------------------------------------------------------

def test_bias_outside_the_window_is_ignored():
    nodes = divider_nodes(sampled())
    pulse(nodes, ("qbn", "xp"), 0.8, 5 * T)
    pulse(nodes, ("lbn", "en"), 0.8, 5 * T)
    table = junction_table(nodes)

    figures, notes = meas.junction_figures(table, 20 * T, STOP)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.37, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.30, abs=1e-3)

    figures, notes = meas.junction_figures(table, 0, STOP)
    assert figures["vbc_quad_dyn_v"] > 0.6
    assert notes == ["worst quad pair qbn-xp in the lock window",
                     "worst lower pair lbn-en in the lock window"]


def test_missing_node_fails():
    nodes = divider_nodes(sampled())
    del nodes["en"]
    with pytest.raises(meas.MeasureError, match="no column 'en'"):
        meas.junction_figures(junction_table(nodes), 0, STOP)


def test_missing_saved_node_fails():
    nodes = divider_nodes(sampled())
    saved = {"time": nodes["time"]}
    saved |= {meas.JUNCTION_NODES[node]: nodes[node] for node in meas.JUNCTION_NODES}
    del saved["xdut.xcore.xmix_ep"]
    with pytest.raises(meas.MeasureError, match="no column 'xdut.xcore.xmix_ep'"):
        meas.junction_figures(junction_table(saved), 0, STOP, columns=meas.JUNCTION_NODES)


def test_window_without_samples_fails():
    table = junction_table(divider_nodes(sampled()))
    with pytest.raises(meas.MeasureError, match="no samples"):
        meas.junction_figures(table, STOP + T, STOP + 2 * T)
