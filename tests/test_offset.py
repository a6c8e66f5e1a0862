# ----------------------------------------------------------------------------
# test_offset.py  device groups and offsets of the offset testbench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches import offset_bench as bench
from benches import rfdmeas as meas

LISTING = (CASES / "offset_listing.txt").read_text()


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def test_groups_by_base_net_and_block():
    groups = bench.hbt_groups(LISTING)
    assert groups["quad"] == ["q.xdut.xcore.x63.qnpn13g2", "q.xdut.xcore.x67.qnpn13g2"]
    assert groups["lower"] == ["q.xdut.xcore.x71.qnpn13g2"]
    assert groups["load"] == ["q.xdut.xcore.xload_xqan.qnpn13g2"]
    assert groups["shift"] == ["q.xdut.xshift.xqfp1.qnpn13g2"]
    assert groups["follower"] == ["q.xdut.xin.xqp1.qnpn13g2"]


def test_output_buffer_and_next_stage_stay_out():
    everything = [name for names in bench.hbt_groups(LISTING).values() for name in names]
    assert not any(".xout." in name or "xnext" in name for name in everything)


def test_missing_group_fails():
    lines = [line for line in LISTING.splitlines() if "xdut.lbp" not in line]
    with pytest.raises(meas.MeasureError, match="lower"):
        bench.hbt_groups("\n".join(lines))


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def test_offsets_in_millivolts_with_sign():
    figures = bench.offsets(bench.node_voltages(LISTING))
    assert figures["ld"] == pytest.approx(10.0, abs=1e-6)
    assert figures["lb"] == pytest.approx(7.0, abs=1e-6)
    assert figures["x"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["qb"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["shift"] == pytest.approx(3.0, abs=1e-6)


def test_swapped_halves_swap_the_sign():
    swapped = LISTING.replace("xdut.ldp)", "xdut.tmp)").replace("xdut.ldn)", "xdut.ldp)")
    swapped = swapped.replace("xdut.tmp)", "xdut.ldn)")
    assert bench.offsets(bench.node_voltages(swapped))["ld"] == pytest.approx(-10.0, abs=1e-6)


def test_missing_node_fails():
    text = "\n".join(line for line in LISTING.splitlines() if "v(xdut.lbn)" not in line)
    with pytest.raises(meas.MeasureError, match="lbn"):
        bench.node_voltages(text)


def test_garbled_value_fails():
    with pytest.raises(meas.MeasureError, match="unparsed"):
        bench.node_voltages(LISTING.replace("1.4730000000e+00", "1.47.3e+00"))


def test_share_is_the_whole_less_the_rest_in_both_orders():
    whole = {"ld": 30.0, "lb": 20.0}
    shares = bench.shares(whole, {"quad": {"ld": 10.0, "lb": 25.0},
                                  "load": {"ld": 25.0, "lb": 10.0}})
    assert shares["quad"] == {"ld": 20.0, "lb": -5.0}
    assert shares["load"] == {"ld": 5.0, "lb": 10.0}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_run_hands_on_the_log_text(tmp_path, monkeypatch):
    from benches import lockdeck
    monkeypatch.setattr(bench, "deck_text", lambda control: "* deck\n.end\n")
    monkeypatch.setattr(bench, "run_ngspice",
                        lambda folder, deck, where, timeout: lockdeck.Run(LISTING, 1.0, 0))
    text = bench.run(tmp_path, "offset_all", [])
    assert bench.offsets(bench.node_voltages(text))["qb"] == pytest.approx(-2.0, abs=1e-6)
