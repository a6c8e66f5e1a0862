# ----------------------------------------------------------------------------
# test_spread.py  spread of a row over mismatch samples
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.rfdmeas import MeasureError
from searches import spread

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_known_sigma_and_largest(tmp_path):
    path = write(tmp_path, [
        "qb_offset,slow_hot sample 1,1.0,mV,schematic",
        "qb_offset,slow_hot sample 2,-3.0,mV,schematic",
        "qb_offset,slow_hot sample 3,2.0,mV,schematic",
        "qb_offset,slow_cold sample 1,0.5,mV,schematic",
        "qb_offset,slow_cold sample 2,0.5,mV,schematic",
        "other,slow_hot sample 1,99,mV,schematic",
        "qb_offset,slow_hot,50,mV,schematic",
    ])
    values = spread.sample_values(path, "qb_offset")
    count, mean, sigma, largest, sample = spread.spread(values["slow_hot"])
    assert (count, sample, largest) == (3, 2, -3.0)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.6458, abs=1e-4)
    assert spread.spread(values["slow_cold"])[2] == 0.0


@pytest.mark.parametrize("first, second, worst", [("4.0", "-5.0", 2), ("-5.0", "4.0", 1)])
def test_largest_magnitude_in_both_orders(tmp_path, first, second, worst):
    path = write(tmp_path, [f"r,tt sample 1,{first},mV,x", f"r,tt sample 2,{second},mV,x"])
    assert spread.spread(spread.sample_values(path, "r")["tt"])[4] == worst


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        spread.sample_values(tmp_path / "values.csv", "r")


def test_row_without_samples_fails(tmp_path):
    path = write(tmp_path, ["r,tt,1.0,mV,x"])
    with pytest.raises(MeasureError, match="no samples"):
        spread.sample_values(path, "r")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["r,tt sample 1,1.0.2,mV,x"])
    with pytest.raises(MeasureError, match="unparsed"):
        spread.sample_values(path, "r")


def test_one_sample_fails():
    with pytest.raises(MeasureError, match="two samples"):
        spread.spread({1: 1.0})
