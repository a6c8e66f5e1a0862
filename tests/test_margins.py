# ----------------------------------------------------------------------------
# test_margins.py  margin searches on a known divider, and run folders
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from searches import margins
from searches import simpoint
from searches.margins import Band, Edge

GHZ = 1e9


def divider(predicate):
    def divides(values):
        return [predicate(value) for value in values]
    return divides


def above(threshold):
    return divider(lambda pin: pin >= threshold)


def between(*stretches):
    return divider(lambda fin: any(first <= fin <= last for first, last in stretches))


def broken(values):
    raise simpoint.PointError("lock tt fin=40e9 pin=-10: ngspice stopped")


# ----------------------------------------------------------------------------
# Lowest power
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-17.3, -29.8, 2.7, -10.0, -12.5001])
def test_lowest_power_within_one_step(threshold):
    edge = margins.lowest_power(above(threshold))
    assert not edge.open
    assert threshold <= edge.value < threshold + 0.5
    assert (edge.value + 30) % 0.5 == 0


def test_lowest_power_below_the_range():
    assert margins.lowest_power(above(-45)) == Edge(-30.0, open=True)


def test_no_division_up_to_the_top():
    assert margins.lowest_power(above(5)) == Edge(None)


def test_failing_run_stops_the_power_search():
    with pytest.raises(simpoint.PointError, match="ngspice stopped"):
        margins.lowest_power(broken)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_power_is_the_highest(order):
    edges = [Edge(-18.0), Edge(-15.5)][::order]
    assert margins.worst_power(edges) == Edge(-15.5)
    assert margins.input_margin(margins.worst_power(edges)) == Edge(5.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_power_with_one_open_edge(order):
    edges = [Edge(-30.0, open=True), Edge(-21.0)][::order]
    assert margins.worst_power(edges) == Edge(-21.0)
    assert margins.worst_power([Edge(None), Edge(-21.0)][::order]) == Edge(None)


# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------

def test_band_edges_within_tolerance():
    result = margins.band(between((31.7 * GHZ, 47.3 * GHZ)))
    assert result.start_divides and result.islands == ()
    lower, upper = result.lower.value, result.upper.value
    assert 31.7 * GHZ <= lower < 31.7 * GHZ * 1.01
    assert 47.3 * GHZ / 1.01 < upper <= 47.3 * GHZ
    assert not result.lower.open and not result.upper.open


def test_band_edges_on_the_grid():
    grid, origin = margins.frequency_grid(40 * GHZ, 10 * GHZ, 100 * GHZ, 0.01)
    assert grid[0] == 10 * GHZ and grid[-1] == 100 * GHZ and grid[origin] == 40 * GHZ
    assert max(b / a for a, b in zip(grid, grid[1:])) <= 1.01 + 1e-12

    first, last = grid[origin - 37], grid[origin + 23]
    result = margins.band(between((first, last)))
    assert (result.lower.value, result.upper.value) == (first, last)


def test_band_reaching_the_range_end():
    result = margins.band(between((5 * GHZ, 61 * GHZ)))
    assert result.lower == Edge(10 * GHZ, open=True)
    assert not result.upper.open and result.upper.value <= 61 * GHZ


def test_gap_is_reported():
    result = margins.band(between((30 * GHZ, 48 * GHZ), (70 * GHZ, 85 * GHZ)))
    assert result.upper.value <= 48 * GHZ
    assert len(result.islands) == 1
    first, last = result.islands[0]
    assert 70 * GHZ <= first < last <= 85 * GHZ
    assert "also" in margins.band_text(result)


def test_start_that_does_not_divide():
    result = margins.band(between((50 * GHZ, 60 * GHZ)))
    assert not result.start_divides
    assert margins.band_text(result).startswith("none at 40.0 GHz")


def test_failing_run_stops_the_band_search():
    with pytest.raises(simpoint.PointError, match="ngspice stopped"):
        margins.band(broken)


# ----------------------------------------------------------------------------
# Document and runs
# ----------------------------------------------------------------------------

def corner(name, low_38, low_40):
    return margins.CornerMargins(
        name, {38e9: Edge(low_38), 40.5e9: Edge(low_40)},
        {-10.0: Band(True, Edge(33.1 * GHZ), Edge(45.2 * GHZ)),
         0.0: Band(True, Edge(10 * GHZ, open=True), Edge(52.0 * GHZ))})


def test_document():
    text = margins.document([corner("tt", -21.0, -19.5), corner("slow_hot", -16.0, -17.0)],
                            "schematic", "45e82b6-dirty", day="2026-12-23")
    lines = text.splitlines()
    assert "make margins" in lines[0] and "45e82b6-dirty" in lines[0] and "2026-12-23" in lines[0]
    assert "schematic" in text
    row = next(line for line in lines if line.startswith("slow_hot"))
    assert row.split()[1:3] == ["-16.0", "-17.0"]
    assert row.split()[-1] == "6.0"
    assert "≤ 10.0 to 52.0" in row


def test_run_without_figures_is_an_error(tmp_path, monkeypatch):
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho 'Not a sign-off.'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(fake))
    with pytest.raises(simpoint.PointError, match="printed no figures"):
        simpoint.run_point("signoff/divider.toml",
                           simpoint.point("lock", "tt", fin=40e9, pin=-10), tmp_path)


def test_crashed_run_is_an_error(tmp_path, monkeypatch):
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho 'Traceback (most recent call last):' >&2\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(fake))
    with pytest.raises(simpoint.PointError, match="exited with 2"):
        simpoint.run_point("signoff/divider.toml",
                           simpoint.point("lock", "tt", fin=40e9, pin=-10), tmp_path)


def test_parse_figures():
    text = ("lock tt fin=40000000000.0 pin=-10.0: phase_drift_deg=0.050215, "
            "swing_mvpp=475.8, supply_ma=22.936\nrow divide, met\n")
    assert simpoint.parse_figures(text, "lock", "tt") == {
        "phase_drift_deg": 0.050215, "swing_mvpp": 475.8, "supply_ma": 22.936}
    failed = ("lock tt fin=0.0 pin=-10.0: the post of bench lock exited with 1: "
              "lock_post.py: SIGNOFF_FIN must be positive, not 0.0\n")
    with pytest.raises(simpoint.PointError, match="SIGNOFF_FIN must be positive"):
        simpoint.parse_figures(failed, "lock", "tt")


# ----------------------------------------------------------------------------
# Netlist of a run
# ----------------------------------------------------------------------------

EXTRACTED = CASES / "run_extracted"
SCHEMATIC = CASES / "run_schematic"


@pytest.fixture
def extracted(tmp_path):
    return Path(shutil.copytree(EXTRACTED, tmp_path / "run"))


def test_extracted_run_is_named():
    assert simpoint.netlist_kind(EXTRACTED) == "extracted-core"


def test_schematic_run_is_named():
    assert simpoint.netlist_kind(SCHEMATIC) == "schematic"


@pytest.mark.parametrize("order", [1, -1])
def test_runs_on_different_netlists_are_refused(order):
    with pytest.raises(simpoint.PointError, match="different netlists"):
        simpoint.netlist_of([EXTRACTED, SCHEMATIC][::order])
    assert simpoint.netlist_of([SCHEMATIC, SCHEMATIC]) == "schematic"


def test_no_run_is_refused():
    with pytest.raises(simpoint.PointError, match="no run folder"):
        simpoint.netlist_of([])


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(simpoint.PointError, match="not a signoff run folder"):
        simpoint.netlist_kind(tmp_path / "absent")


def test_folder_without_marker_is_refused(extracted):
    (extracted / ".signoff").unlink()
    with pytest.raises(simpoint.PointError, match="not a signoff run folder"):
        simpoint.netlist_kind(extracted)


def test_folder_without_netlists_is_refused(extracted):
    shutil.rmtree(extracted / "netlists")
    with pytest.raises(simpoint.PointError, match="no netlist of rfd_core"):
        simpoint.netlist_kind(extracted)


def test_extracted_netlist_without_extraction_is_refused(extracted):
    (extracted / "cells" / "rfd_core" / "flat.spice").unlink()
    with pytest.raises(simpoint.PointError, match="disagree"):
        simpoint.netlist_kind(extracted)


def test_schematic_netlist_beside_an_extraction_is_refused(extracted, tmp_path):
    schematic = Path(shutil.copytree(SCHEMATIC, tmp_path / "schematic"))
    shutil.copytree(extracted / "cells", schematic / "cells")
    with pytest.raises(simpoint.PointError, match="disagree"):
        simpoint.netlist_kind(schematic)


def test_both_netlists_of_the_core_are_refused(extracted):
    shutil.copy(SCHEMATIC / "netlists" / "rfd_core.schematic.spice", extracted / "netlists")
    with pytest.raises(simpoint.PointError, match="both netlists of rfd_core"):
        simpoint.netlist_kind(extracted)


def test_garbled_netlist_is_refused(extracted):
    (extracted / "netlists" / "rfd_core.spice").write_text("* rfd_core\nX0 a b c\x00\x17\n")
    with pytest.raises(simpoint.PointError, match="does not define rfd_core"):
        simpoint.netlist_kind(extracted)


def test_other_extracted_cell_has_no_name(extracted):
    netlists = extracted / "netlists"
    (netlists / "rfd_shift.schematic.spice").rename(netlists / "rfd_shift.spice")
    (extracted / "cells" / "rfd_shift").mkdir()
    (extracted / "cells" / "rfd_shift" / "flat.spice").write_text("* flat\n")
    with pytest.raises(simpoint.PointError, match="rfd_core, rfd_shift extracted"):
        simpoint.netlist_kind(extracted)
