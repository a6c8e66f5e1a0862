# ----------------------------------------------------------------------------
# test_peer.py  peer search, figures, lock deck builder and record reader
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import lockdeck
from benches import peer
from benches import rfdmeas as meas

FIN = 40e9
T = 2 / FIN


class Divider:
    def __init__(self, predicate):
        self.predicate = predicate
        self.powers = []

    def __call__(self, pin):
        self.powers.append(pin)
        return self.predicate(pin)


def above(threshold):
    return Divider(lambda pin: pin >= threshold)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-39.9, -23.37, -20.0, -12.6, -0.1])
def test_search_lands_within_one_step_above_the_threshold(threshold):
    divides = above(threshold)
    found = peer.lowest_dividing(divides, -40.0, 0.0, 0.25)
    assert threshold <= found < threshold + 0.25
    assert (found + 40.0) % 0.25 == 0
    assert len(divides.powers) <= 2 + math.ceil(math.log2(160))


def test_search_runs_both_ends_first():
    divides = above(-17.0)
    peer.lowest_dividing(divides, -40.0, 0.0, 0.25)
    assert sorted(divides.powers[:2]) == [-40.0, 0.0]


@pytest.mark.parametrize("threshold", [-45.0, 2.0])
def test_search_that_cannot_bracket_fails(threshold):
    with pytest.raises(peer.SearchError, match="search range"):
        peer.lowest_dividing(above(threshold), -40.0, 0.0, 0.25)


def test_division_closed_at_high_power_is_found_below_the_top():
    divides = Divider(lambda pin: -31.3 <= pin <= -12.0)
    found = peer.lowest_dividing(divides, -40.0, 0.0, 0.25)
    assert -31.3 <= found < -31.3 + 0.25


def test_division_only_at_the_bottom_fails():
    with pytest.raises(peer.SearchError, match="bottom of the search range"):
        peer.lowest_dividing(Divider(lambda pin: pin < -20.0), -40.0, 0.0, 0.25)


def test_no_division_anywhere_fails():
    with pytest.raises(peer.SearchError, match="no division"):
        peer.lowest_dividing(Divider(lambda pin: False), -40.0, 0.0, 0.25)


def test_swapped_range_is_refused():
    with pytest.raises(ValueError, match="reversed"):
        peer.lowest_dividing(above(-20.0), 0.0, -40.0, 0.25)


def test_failing_point_stops_the_search():
    def broken(pin):
        raise meas.MeasureError("ngspice failed")

    with pytest.raises(meas.MeasureError, match="ngspice failed"):
        peer.lowest_dividing(broken, -40.0, 0.0, 0.25)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("divider, peer_power, advantage",
                         [(-19.75, -12.5, 7.25), (-12.5, -19.75, -7.25)])
def test_advantage_is_the_peer_power_above_the_divider(divider, peer_power, advantage):
    figures = peer.comparison(divider, peer_power, -19.0)
    assert figures["sensitivity_dbm"] == divider
    assert figures["peer_sensitivity_dbm"] == peer_power
    assert figures["advantage_db"] == pytest.approx(advantage)


@pytest.mark.parametrize("divider, model, error",
                         [(-19.75, -19.24, 0.51), (-19.24, -19.75, -0.51)])
def test_model_error_is_the_model_power_above_the_divider(divider, model, error):
    figures = peer.comparison(divider, -12.5, model)
    assert figures["model_sensitivity_dbm"] == model
    assert figures["sensitivity_error_db"] == pytest.approx(error)


# ----------------------------------------------------------------------------
# Deck builder
# ----------------------------------------------------------------------------

@pytest.fixture
def deck():
    return lockdeck.build_deck(lockdeck.DECK.read_text(), "rfd_div2_res", FIN, -12.25,
                               "/run/header.spice", "/run/cells.spice",
                               ["cells/rfd_rcore.spice", "cells/rfd_div2_res.spice"])


def test_deck_drops_the_cell_includes(deck):
    includes = [line.split()[1] for line in deck.splitlines()
                if line.lower().startswith(".include")]
    assert not any(name.startswith("cells/") for name in includes)
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert includes[2:] == [str(ROOT / "cells" / "rfd_rcore.spice"),
                            str(ROOT / "cells" / "rfd_div2_res.spice")]


def test_deck_names_the_top_cell(deck):
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert len(duts) == 1
    assert duts[0][-1] == "rfd_div2_res"
    next_stage = [line.split()[-1] for line in deck.splitlines() if line.startswith("xnext")]
    assert next_stage == ["rfd_inbuf"]


def test_deck_keeps_the_source_and_imbalance(deck):
    lines = deck.splitlines()
    assert lines[0] == "RFD2 lock testbench"
    for name in ("vsrcp", "vsrcn", "rsrcp", "rsrcn", "iimb"):
        assert sum(line.split()[:1] == [name] for line in lines) == 1
    assert lines.index(".param pin=-12.25") > lines.index(".include /run/header.spice")
    assert ".param fin=4e+10" in lines
    assert any(line.startswith("tran ") for line in lines)


def test_deck_without_a_divider_is_refused():
    with pytest.raises(meas.MeasureError, match="xdut"):
        lockdeck.build_deck("title\nvdut vcc 0 3.3\n", "rfd_div2", FIN, -10, "h", "n")


# ----------------------------------------------------------------------------
# Records and logs
# ----------------------------------------------------------------------------

def division(periods=60):
    time = np.arange(periods * 100 + 1) * (T / 100)
    diff = 0.4 * np.sin(2 * np.pi * time / T)
    return time, 2.4 + diff / 2, 2.4 - diff / 2


def write_wrdata(path, columns):
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_dividing_record_is_read(tmp_path):
    time, outp, outn = division()
    write_wrdata(tmp_path / "lock.txt",
                 {"time": time, "outp": outp, "outn": outn, "isupply": 0.022 + 0 * time})
    figures = lockdeck.read_figures(tmp_path, FIN)
    assert figures["phase_drift_deg"] < 0.01
    assert figures["supply_ma"] == pytest.approx(22.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(meas.MeasureError, match="missing"):
        lockdeck.read_figures(tmp_path, FIN)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "lock.txt").write_text(" time outp outn isupply\n 0 2.4 2.4\n 1e-12 2.4 x 0\n")
    with pytest.raises(meas.MeasureError):
        lockdeck.read_figures(tmp_path, FIN)


def test_record_without_a_column_fails(tmp_path):
    time, outp, _ = division()
    write_wrdata(tmp_path / "lock.txt", {"time": time, "outp": outp})
    with pytest.raises(meas.MeasureError, match="outn"):
        lockdeck.read_figures(tmp_path, FIN)


def test_ngspice_errors_are_found():
    log = ("Circuit: * lock\n"
           "Warning: singular matrix:  check node irefl\n"
           "Error: no such vector xdut.xcore.xmix_ep\n"
           "doAnalyses: TRAN:  Timestep too small\n")
    assert lockdeck.log_errors(log) == ["Error: no such vector xdut.xcore.xmix_ep",
                                        "doAnalyses: TRAN:  Timestep too small"]
    assert lockdeck.log_errors("Circuit: * lock\nNo. of Data Rows : 10001\n") == []
