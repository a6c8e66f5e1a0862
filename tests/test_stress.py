# ----------------------------------------------------------------------------
# test_stress.py  npn13G2 listing and worst Vce
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches import rfdmeas as meas

# Nodes of the sample deck, three subcircuit levels deep, and the Vce that
# the deck computed itself from hierarchical node names
SAMPLE_DEVICES = {
    "xdut.x1.x2.xq3": ("xdut.x1.a", "xdut.x1.x2.mid"),
    "xdut.x1.x3.xq3": ("out", "xdut.x1.x3.mid"),
    "xdut.x1.xq1":    ("vcc", "xdut.x1.e1"),
    "xq9":            ("c9", "0"),
}
SAMPLE_REFERENCE = {
    "xdut.x1.x2.xq3": "ref_x2q3",
    "xdut.x1.x3.xq3": "ref_x3q3",
    "xdut.x1.xq1":    "ref_xq1",
    "xq9":            "ref_xq9",
}


def sample_listing():
    return (CASES / "stress_run.log").read_text()


# ----------------------------------------------------------------------------
# Real listing and save-all record
# ----------------------------------------------------------------------------

def test_listing_gives_collector_and_emitter():
    devices, others = meas.parse_listing(sample_listing())
    assert devices == SAMPLE_DEVICES
    assert others == []


def test_listing_nodes_match_the_deck_vce():
    devices, _ = meas.parse_listing(sample_listing())
    table = meas.read_table(CASES / "stress_sample.txt")
    meas.check_coverage(table, devices)
    for device, (collector, emitter) in devices.items():
        vce = meas.node_voltage(table, collector) - meas.node_voltage(table, emitter)
        assert vce == pytest.approx(table.real(SAMPLE_REFERENCE[device]), abs=2e-6)


def test_sample_worst_device():
    devices, _ = meas.parse_listing(sample_listing())
    table = meas.read_table(CASES / "stress_sample.txt")
    vce, device = meas.worst_vce(table, devices, 0, 1)
    assert device == "xq9"
    assert vce == pytest.approx(table.real("ref_xq9").max())


def test_split_listing_line_fails_coverage():
    text = sample_listing().replace("q.xdut.x1.xq1.qnpn13g2 vcc in xdut.x1.e1",
                                    "q.xdut.x1.xq1.qnpn13g2 vcc in\nxdut.x1.e1")
    devices, others = meas.parse_listing(text)
    assert "xdut.x1.xq1" not in devices
    table = meas.read_table(CASES / "stress_sample.txt")
    with pytest.raises(meas.MeasureError, match="not in the listing: xdut.x1.xq1"):
        meas.check_coverage(table, devices)


def test_listing_without_npn13g2_fails():
    text = "\n".join(line for line in sample_listing().splitlines() if " : q." not in line)
    with pytest.raises(meas.MeasureError, match="no npn13G2"):
        meas.parse_listing(text)


def test_other_models_are_left_out():
    text = sample_listing() + "  1900 : q1 c1 b1 e1 genericnpn\n"
    devices, others = meas.parse_listing(text)
    assert devices == SAMPLE_DEVICES
    assert others == ["q1"]


def test_unsaved_node_fails():
    table = meas.read_table(CASES / "stress_sample.txt")
    with pytest.raises(meas.MeasureError, match="not saved"):
        meas.worst_vce(table, {"xq9": ("c8", "0")}, 0, 1)


# ----------------------------------------------------------------------------
# Worst device in both orders
# ----------------------------------------------------------------------------

def two_devices(first_peak, second_peak):
    time = np.linspace(0, 4e-9, 401)
    ripple = np.cos(2 * np.pi * 20e9 * time)
    columns = {
        "time": time,
        "ca": 1.0 + (first_peak - 1.0) * ripple,
        "ea": 0 * time,
        "cb": 2.0 + (second_peak - 1.0) * ripple,
        "eb": 1.0 + 0 * time,
    }
    table = meas.Table("stress.txt", columns, time.size)
    return table, {"xa": ("ca", "ea"), "xb": ("cb", "eb")}


@pytest.mark.parametrize("first, second, device, peak", [
    (1.4, 1.2, "xa", 1.4),
    (1.2, 1.4, "xb", 1.4),
])
def test_worst_device_in_both_orders(first, second, device, peak):
    table, devices = two_devices(first, second)
    assert meas.worst_vce(table, devices, 0, 4e-9) == (pytest.approx(peak, rel=1e-3), device)


def test_vce_outside_the_window_is_ignored():
    table, devices = two_devices(1.2, 1.3)
    time = table.real("time")
    table.columns["ca"] = np.where(time > 3.5e-9, 2.5, table.columns["ca"])
    assert meas.worst_vce(table, devices, 1e-9, 3e-9) == (pytest.approx(1.3, rel=1e-3), "xb")
    assert meas.worst_vce(table, devices, 1e-9, 4e-9) == (pytest.approx(2.5), "xa")
