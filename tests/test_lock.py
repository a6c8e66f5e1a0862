# ----------------------------------------------------------------------------
# test_lock.py  division figures on synthetic output records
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


def sampled(periods=60, per_period=100):
    return np.arange(int(periods * per_period) + 1) * (T / per_period)


def split(time, diff):
    common = 2.4 + 0.01 * np.sin(2 * np.pi * FIN * time)
    return common + diff / 2, common - diff / 2


def sine(time, amplitude=0.2, period=T, envelope=1.0):
    return amplitude * envelope * np.sin(2 * np.pi * time / period + 0.3)


def figures_of(time, diff, **options):
    outp, outn = split(time, diff)
    figures, notes, _ = meas.lock_figures(time, outp, outn, FIN, **options)
    return figures, notes


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------

def test_clean_division():
    time = sampled()
    figures, notes = figures_of(time, sine(time))
    assert figures["phase_drift_deg"] < 0.01
    assert figures["period_error_pct"] < 1e-4
    assert figures["swing_mvpp"] == pytest.approx(400, rel=0.01)
    assert notes == []


def test_wrong_period_drifts():
    time = sampled()
    figures, _ = figures_of(time, sine(time, period=1.01 * T))
    assert figures["phase_drift_deg"] > 5
    assert figures["period_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_output_at_input_frequency_drifts():
    time = sampled()
    figures, _ = figures_of(time, sine(time, period=T / 2))
    assert figures["phase_drift_deg"] > 5
    assert figures["period_error_pct"] == pytest.approx(50, abs=0.1)


def trapezoid(time, flip=False):
    """Rising zero crossings exactly at k T, falling ones moved by +-0.1 T."""
    ramp = 0.05 * T
    points, values = [], []
    for cycle in range(int(time[-1] / T) + 2):
        rise = cycle * T
        fall = rise + (0.5 + 0.1 * (-1) ** cycle) * T
        points += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
        values += [-0.2, 0.2, 0.2, -0.2]
    diff = np.interp(time, points, values)
    return -diff if flip else diff


def test_rising_edges_of_outp_minus_outn_are_used():
    time = sampled()
    figures, _ = figures_of(time, trapezoid(time))
    assert figures["phase_drift_deg"] < 1e-6

    outp, outn = split(time, trapezoid(time))
    swapped, _, _ = meas.lock_figures(time, outn, outp, FIN)
    assert swapped["phase_drift_deg"] == pytest.approx(72, abs=0.5)


def test_crossing_times_follow_the_sign():
    time = sampled(periods=5)
    diff = 0.2 * np.sin(2 * np.pi * (time - 0.1 * T) / T)
    rising = meas.rising_crossings(time, diff)
    assert rising == pytest.approx(np.arange(5) * T + 0.1 * T, abs=T * 1e-4)
    falling = meas.rising_crossings(time, -diff)
    assert falling == pytest.approx(np.arange(5) * T + 0.6 * T, abs=T * 1e-4)


# ----------------------------------------------------------------------------
# Records that do not show division
# ----------------------------------------------------------------------------

def test_decaying_output_is_not_division():
    time = sampled()
    envelope = np.exp(-time * np.log(1 / 0.8) / (40 * T))
    figures, notes = figures_of(time, sine(time, envelope=envelope))
    assert figures["phase_drift_deg"] == 360
    assert figures["period_error_pct"] == 100
    assert figures["swing_mvpp"] > 300
    assert "decays" in notes[0]


def test_slight_decay_still_divides():
    time = sampled()
    envelope = np.exp(-time * np.log(1 / 0.96) / (40 * T))
    figures, notes = figures_of(time, sine(time, envelope=envelope))
    assert figures["phase_drift_deg"] < 0.01
    assert notes == []


def test_small_output_is_not_division():
    time = sampled()
    figures, notes = figures_of(time, sine(time, amplitude=0.03))
    assert figures["phase_drift_deg"] == 360
    assert figures["period_error_pct"] == 100
    assert figures["swing_mvpp"] == pytest.approx(60, rel=0.01)
    assert "below" in notes[0]


def test_too_few_crossings_measures_the_last_40_periods():
    time = sampled()
    diff = np.where(time > time[-1] - 40 * T, 0.05, 0.3)
    current = np.where(time > time[-1] - 40 * T, 0.02, 0.05)
    figures, notes = figures_of(time, diff, isupply=current)
    assert figures["phase_drift_deg"] == 360
    assert figures["period_error_pct"] == 100
    assert figures["swing_mvpp"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_ma"] == pytest.approx(20, rel=0.01)
    assert "rising crossings" in notes[0]


# ----------------------------------------------------------------------------
# Supply current and bad records
# ----------------------------------------------------------------------------

def test_supply_is_time_weighted():
    dense = np.arange(0, 30 * T, T / 200)
    sparse = np.arange(30 * T, 60 * T + T / 40, T / 20)
    time = np.concatenate((dense, sparse))
    current = 0.01 + 0.2e9 * time
    outp, outn = split(time, sine(time))
    figures, _, (start, stop) = meas.lock_figures(time, outp, outn, FIN, isupply=current)
    expected = 1000 * (0.01 + 0.2e9 * (start + stop) / 2)
    assert figures["supply_ma"] == pytest.approx(expected, rel=1e-6)


def test_short_record_fails():
    time = sampled(periods=30)
    with pytest.raises(meas.MeasureError, match="shorter"):
        figures_of(time, 0.05 + 0 * time)


def test_sparse_record_fails():
    time = sampled(per_period=4)
    with pytest.raises(meas.MeasureError, match="too few points"):
        figures_of(time, sine(time))


def test_time_going_back_fails():
    time = sampled()
    time[100] = time[98]
    with pytest.raises(meas.MeasureError, match="not increasing"):
        figures_of(time, sine(time))


# ----------------------------------------------------------------------------
# Power-down release
# ----------------------------------------------------------------------------

def test_idle_supply_before_release():
    time = sampled(periods=200)
    release = 60 * T
    current = np.where(time < release + 0.2 * T, 5e-6 + 1e-6 * np.sin(2e11 * time), 0.02)
    assert 1e6 * meas.idle_supply(time, current, release) == pytest.approx(5, abs=0.05)


def test_idle_window_outside_record_fails():
    time = sampled()
    with pytest.raises(meas.MeasureError, match="does not cover"):
        meas.idle_supply(time, 0 * time, 0.5e-9)


# ----------------------------------------------------------------------------
# DC difference of the quad bases
# ----------------------------------------------------------------------------

def test_dc_difference_under_a_large_tone():
    time = np.linspace(0, 2e-9, 4001)
    tone = 0.15 * np.sin(2 * np.pi * 40e9 * time)
    positive, negative = 2.2 + 0.0015 + tone, 2.2 - 0.0015 - tone
    assert meas.dc_difference_mv(time, positive, negative, 0.5e-9, 1.5e-9) == pytest.approx(3.0, abs=1e-3)
    assert meas.dc_difference_mv(time, negative, positive, 0.5e-9, 1.5e-9) == pytest.approx(-3.0, abs=1e-3)


def test_dc_difference_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(meas.MeasureError, match="does not cover"):
        meas.dc_difference_mv(time, time, time, 0.5e-9, 1.5e-9)
