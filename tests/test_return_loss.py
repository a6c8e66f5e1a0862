# ----------------------------------------------------------------------------
# test_return_loss.py  reflection, band worst and return loss figures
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

# return_loss_rc.sp: 100 ohm across the pins, 79.577 fF from each to ground
CASE_CDIFF = 79.577e-15 / 2
FREQ = np.arange(30e9, 50e9 + 1, 0.25e9)


def shunt_rc_reflection(freq, capacitance=CASE_CDIFF):
    """100 ohm in parallel with C against 100 ohm: -jx / (2 + jx), x = w C 100."""
    x = 2 * math.pi * np.asarray(freq) * capacitance * 100
    return -1j * x / (2 + 1j * x)


def port_table(freq, impedance, columns=("vport", "iport")):
    """A return_loss.txt as the deck writes it, from a load impedance."""
    voltage = impedance / (impedance + 100)
    current = 1 / (impedance + 100)
    values = dict(zip(("vport", "iport"), (voltage, current)))
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    lines = [header]
    for index, frequency in enumerate(freq):
        fields = [f"{frequency:.10e}"]
        for name in ("vport", "iport"):
            fields += [f"{values[name][index].real:.10e}", f"{values[name][index].imag:.10e}"]
        lines.append(" " + " ".join(fields))
    return meas.parse_table("\n".join(lines) + "\n", "return_loss.txt")


# ----------------------------------------------------------------------------
# Reflection
# ----------------------------------------------------------------------------

def test_matched_load_reflects_nothing():
    assert meas.reflection(100.0) == 0
    assert meas.level_db(meas.reflection(100.0)) == meas.FLOOR_DB


@pytest.mark.parametrize("load, gamma", [(50.0, -1 / 3), (200.0, 1 / 3)])
def test_resistive_loads(load, gamma):
    reflected = meas.reflection(load)
    assert reflected.real == pytest.approx(gamma)
    assert reflected.imag == 0
    assert meas.level_db(reflected) == pytest.approx(-9.5424, abs=1e-4)


def test_shunt_capacitance_closed_form():
    # x = 1 at 40 GHz, so gamma = -j / (2 + j) = -0.2 - 0.4j
    capacitance = 1 / (2 * math.pi * 40e9 * 100)
    load = 1 / (1 / 100 + 2j * math.pi * 40e9 * capacitance)
    reflected = meas.reflection(load)
    assert reflected.real == pytest.approx(-0.2)
    assert reflected.imag == pytest.approx(-0.4)
    assert meas.level_db(reflected) == pytest.approx(-10 * math.log10(5))


def test_port_impedance_of_a_divider():
    voltage, current = np.array([0.4 + 0.1j]), np.array([0.006 - 0.001j])
    assert meas.port_impedance(voltage, current)[0] == pytest.approx(voltage[0] / current[0])


def test_zero_port_current_fails():
    with pytest.raises(meas.MeasureError, match="current is zero"):
        meas.port_impedance([0.5, 0.5], [0.005, 0])


def test_infinite_reflection_fails():
    with pytest.raises(meas.MeasureError, match="not finite"):
        meas.reflection(-100.0)


# ----------------------------------------------------------------------------
# Worst over the band
# ----------------------------------------------------------------------------

def test_worst_rising_across_the_band():
    values = np.linspace(-20, -10, FREQ.size)
    worst, at = meas.worst_over_band(FREQ, values, 38e9, 40.5e9)
    assert at == pytest.approx(40.5e9)
    assert worst == pytest.approx(values[42])


def test_worst_falling_across_the_band():
    values = np.linspace(-10, -20, FREQ.size)
    worst, at = meas.worst_over_band(FREQ, values, 38e9, 40.5e9)
    assert at == pytest.approx(38e9)
    assert worst == pytest.approx(values[32])


@pytest.mark.parametrize("peak_ghz", [38.5, 40.25])
def test_worst_inside_the_band(peak_ghz):
    values = np.full(FREQ.size, -20.0)
    values[np.isclose(FREQ, 38.25e9)] = -15.0
    values[np.isclose(FREQ, peak_ghz * 1e9)] = -12.0
    worst, at = meas.worst_over_band(FREQ, values, 38e9, 40.5e9)
    assert (worst, at) == (pytest.approx(-12.0), pytest.approx(peak_ghz * 1e9))


def test_worse_values_outside_the_band_are_ignored():
    values = np.full(FREQ.size, -20.0)
    values[np.isclose(FREQ, 37.75e9)] = -5.0
    values[np.isclose(FREQ, 40.75e9)] = -5.0
    values[np.isclose(FREQ, 39e9)] = -14.0
    assert meas.worst_over_band(FREQ, values, 38e9, 40.5e9)[0] == pytest.approx(-14.0)


@pytest.mark.parametrize("low, high", [(38e9, 40.5e9), (30e9, 40.5e9), (38e9, 50e9)])
def test_sweep_short_of_the_band_fails(low, high):
    inside = (FREQ > 38.1e9) & (FREQ < 40.4e9)
    with pytest.raises(meas.MeasureError, match="does not reach"):
        meas.worst_over_band(FREQ[inside], np.zeros(inside.sum()), low, high)


def test_band_edge_off_the_grid_fails():
    freq = np.arange(30.1e9, 50e9, 0.25e9)
    with pytest.raises(meas.MeasureError, match="no sample point at 38 GHz"):
        meas.worst_over_band(freq, np.zeros(freq.size), 38e9, 40.5e9)


def test_nan_value_fails():
    values = np.zeros(FREQ.size)
    values[40] = math.nan
    with pytest.raises(meas.MeasureError, match="not finite"):
        meas.worst_over_band(FREQ, values, 38e9, 40.5e9)


def test_value_at_a_sample_point():
    values = FREQ / 1e9
    assert meas.value_at(FREQ, values, 40.5e9) == pytest.approx(40.5)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_of_the_ngspice_case():
    table = meas.read_table(CASES / "return_loss_rc.txt")
    figures, notes = meas.return_loss_figures(table)
    expected = meas.level_db(shunt_rc_reflection([38e9, 40.5e9]))
    assert figures["return_loss_38g_db"] == pytest.approx(expected[0], abs=1e-4)
    assert figures["return_loss_40g5_db"] == pytest.approx(expected[1], abs=1e-4)
    assert figures["return_loss_db"] == figures["return_loss_40g5_db"]
    assert notes == ["worst |S11| in 38 to 40.5 GHz at 40.50 GHz"]


def test_ngspice_case_curve_matches_the_closed_form():
    freq, level = meas.return_loss_curve(meas.read_table(CASES / "return_loss_rc.txt"))
    assert level == pytest.approx(meas.level_db(shunt_rc_reflection(freq)), abs=1e-4)


def test_inductive_load_is_worst_at_38_ghz():
    inductance = 100 / (2 * math.pi * 40e9)
    load = 1 / (1 / 100 + 1 / (2j * math.pi * FREQ * inductance))
    figures, notes = meas.return_loss_figures(port_table(FREQ, load))
    assert figures["return_loss_db"] == pytest.approx(figures["return_loss_38g_db"])
    assert figures["return_loss_38g_db"] > figures["return_loss_40g5_db"]
    assert notes == ["worst |S11| in 38 to 40.5 GHz at 38.00 GHz"]


def test_swapped_port_current_is_caught():
    load = np.full(FREQ.size, 100.0 + 0j)
    table = port_table(FREQ, load)
    table.columns["iport"] = -table.columns["iport"]
    with pytest.raises(meas.MeasureError, match="not finite"):
        meas.return_loss_figures(table)


def test_missing_column_fails():
    load = np.full(FREQ.size, 60.0 + 0j)
    with pytest.raises(meas.MeasureError, match="no column 'iport'"):
        meas.return_loss_figures(port_table(FREQ, load, columns=("vport", "iport_x")))


def test_real_column_fails():
    text = (CASES / "return_loss_rc.txt").read_text().splitlines()
    header = text[0].split()
    header[3:5] = ["iport", "ireal"]
    garbled = " " + " ".join(header) + "\n" + "\n".join(text[1:]) + "\n"
    with pytest.raises(meas.MeasureError, match="'iport' of return_loss.txt is not complex"):
        meas.return_loss_figures(meas.parse_table(garbled, "return_loss.txt"))
