# ----------------------------------------------------------------------------
# test_netcaps.py  net totals and partner balance on small netlists
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netcaps"
sys.path.insert(0, str(ROOT))
from layout import netcaps


def totals_ff(name):
    total = netcaps.totals(netcaps.read_capacitors(CASES / name))
    return {net: value * 1e15 for net, value in total.items()}


def test_totals_and_suffixes():
    total = totals_ff("known.spice")
    assert total["qbp"] == pytest.approx(10.15)
    assert total["qbn"] == pytest.approx(10.27)
    assert total["lbp"] == pytest.approx(3.0)
    assert total["xp"] == pytest.approx(7.5)
    assert total["xmix_ep"] == pytest.approx(7.5)
    assert total["ldp"] == pytest.approx(1.72)


def test_partner_difference_in_both_orders():
    total = totals_ff("known.spice")
    # xp above xn, lbn above lbp
    assert netcaps.mismatch_percent(total["xp"], total["xn"]) == pytest.approx(100 * 0.1 / 7.4)
    assert netcaps.mismatch_percent(total["lbp"], total["lbn"]) == pytest.approx(5.0)
    assert netcaps.mismatch_percent(total["lbn"], total["lbp"]) == pytest.approx(5.0)


def test_qb_couplings_keep_their_nets():
    capacitors = netcaps.read_capacitors(CASES / "known.spice")
    found = netcaps.couplings(capacitors, netcaps.QB, netcaps.LOOP_INPUTS)
    assert found[("qbp", "lbp")] == pytest.approx(0.15e-15)
    assert found[("qbn", "lbn")] == pytest.approx(0.05e-15)
    assert found[("qbn", "ldp")] == pytest.approx(0.02e-15)
    assert ("qbp", "lbn") not in found


def test_report_flags_the_unequal_pair(capsys):
    assert netcaps.main([str(CASES / "known.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    flagged = [line.split()[0] for line in lines if line.endswith("over")]
    assert flagged == ["lbp/lbn"]


def test_garbled_line_fails(capsys):
    assert netcaps.main([str(CASES / "garbled.spice")]) != 0
    assert "cannot read capacitor" in capsys.readouterr().err


def test_missing_partner_fails(capsys):
    assert netcaps.main([str(CASES / "no_fbp.spice")]) != 0
    assert "fbp" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    assert netcaps.main([str(CASES / "absent.spice")]) != 0
    assert "no such file" in capsys.readouterr().err
