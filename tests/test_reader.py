# ----------------------------------------------------------------------------
# test_reader.py  wrdata reader on real and broken files
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches import rfdmeas as meas


def case_text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Real ngspice samples
# ----------------------------------------------------------------------------

def test_transient_sample():
    table = meas.read_table(CASES / "wrdata_tran.txt")
    assert table.rows == 5
    assert list(table.columns) == ["time", "outp", "outn", "isupply"]
    assert table.real("time")[1] == pytest.approx(1e-14)
    assert table.real("outp")[4] == pytest.approx(1.6450160139e-05)
    assert table.real("isupply")[3] == pytest.approx(3.9955079844e-06)


def test_ac_sample_pairs_complex_columns():
    table = meas.read_table(CASES / "wrdata_ac.txt")
    assert table.rows == 4
    assert table.real("frequency")[2] == pytest.approx(2.5118864315e9)
    gain = table.complex("gain")
    assert gain[0] == pytest.approx(9.8445412360e-01 - 1.2371015370e-01j)
    assert table.real("gain_db")[3] == pytest.approx(-9.7005999283e-01)
    with pytest.raises(meas.MeasureError, match="complex"):
        table.real("gain")
    with pytest.raises(meas.MeasureError, match="not complex"):
        table.complex("gain_db")


def test_operating_point_sample_repeats_its_scale():
    table = meas.read_table(CASES / "levels_op.txt")
    assert table.rows == 1
    assert table.real("tail")[0] == pytest.approx(0.30)
    assert table.real("en")[0] == pytest.approx(1.12)


def test_save_all_sample_repeats_time():
    table = meas.read_table(CASES / "stress_sample.txt")
    assert table.rows == 6
    assert "xdut.x1.x2.mid" in table
    assert "q.xq9.qnpn13g2#collci" in table
    assert np.all(np.diff(table.real("time")) > 0)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def broken(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, reason", [
    ("4.4920155958e-06", "4.49201x5958e-06", "garbled"),
    ("4.4920155958e-06", "nan", "non-finite"),
    ("4.4920155958e-06", "", "garbled|fields"),
    (" 3.9906429679e-09", "", "garbled|fields"),
])
def test_garbled_transient_fails(old, new, reason):
    text = broken(case_text("wrdata_tran.txt"), old, new)
    with pytest.raises(meas.MeasureError, match=reason):
        meas.parse_table(text, "lock.txt")


def test_truncated_last_line_fails():
    text = case_text("wrdata_tran.txt").rstrip()
    with pytest.raises(meas.MeasureError):
        meas.parse_table(text[:-30], "lock.txt")


def test_missing_header_fails():
    text = case_text("wrdata_tran.txt").split("\n", 1)[1]
    with pytest.raises(meas.MeasureError, match="header"):
        meas.parse_table(text, "lock.txt")


def test_header_without_rows_fails():
    text = case_text("wrdata_tran.txt").split("\n", 1)[0]
    with pytest.raises(meas.MeasureError, match="no data"):
        meas.parse_table(text, "lock.txt")


def test_empty_file_fails():
    with pytest.raises(meas.MeasureError, match="empty"):
        meas.parse_table("\n\n", "lock.txt")


def test_two_different_columns_with_one_name_fail():
    text = broken(case_text("wrdata_tran.txt"), "outn ", "outp ")
    with pytest.raises(meas.MeasureError, match="two different columns"):
        meas.parse_table(text, "lock.txt")


def test_missing_column_fails():
    table = meas.read_table(CASES / "wrdata_tran.txt")
    with pytest.raises(meas.MeasureError, match="no column 'vout'"):
        table["vout"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(meas.MeasureError, match="missing"):
        meas.read_table(tmp_path / "lock.txt")
