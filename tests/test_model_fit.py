# ----------------------------------------------------------------------------
# test_model_fit.py  divider model fit and its rules
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import rfdmodel
from model.rfdmodel import Model, ModelError, Rational


def single_pole(pole_hz):
    return Rational((complex(-pole_hz, 0.0),), (complex(pole_hz, 0.0),))


def double_pole(pole_hz):
    # 1 / (1 + j f/fp)^2, its repeated pole split 0.1% apart for partial fractions
    first, second = -pole_hz * 0.999, -pole_hz * 1.001
    gain = first * second
    return Rational((complex(first, 0), complex(second, 0)),
                    (complex(gain / (first - second), 0), complex(gain / (second - first), 0)))


def closed_form_model(gain=math.pi, pole_hz=13e9, limit_v=None):
    """Hard-switching quad (or a linear one up to limit_v), one-pole loop."""
    if limit_v is None:
        offsets = np.array([0.0, 1e-6, 1.0])
        gains = np.array([0.0, gain, gain])
    else:
        offsets = np.array([0.0, limit_v, 10.0 * limit_v])
        gains = np.array([0.0, gain, gain])
    return Model(corner="test", gin_dc=1.0, gin_pole_hz=math.inf, source_gain=0.5,
                 offsets=offsets, gains=gains, loop=single_pole(pole_hz),
                 output=double_pole(pole_hz))


# ----------------------------------------------------------------------------
# Closed-form loop
# ----------------------------------------------------------------------------

def test_hard_switching_conversion_is_two_over_pi():
    model = closed_form_model(gain=5.0)
    assert model.conversion(0.3) == pytest.approx(2 * 5.0 / math.pi, rel=1e-3)


def test_linear_conversion_is_half_the_slope():
    model = closed_form_model(gain=4.0, limit_v=0.1)
    # g(v) = 40 v below 0.1 V, so K(a) = 20 a
    assert model.conversion(0.05) == pytest.approx(1.0, rel=1e-3)


def test_edges_of_a_one_pole_loop():
    pole = 13e9
    model = closed_form_model(gain=math.pi, pole_hz=pole)   # K = 2
    amplitude = 0.5
    # division: K / sqrt(1 + (f / 2fp)^2) = 1 at f = 2 fp sqrt(K^2 - 1)
    upper = 2 * pole * math.sqrt(3.0)
    # latch: 2 K^2 / (1 + (f/fp)^2) = 1 at f = fp sqrt(2 K^2 - 1)
    lower = pole * math.sqrt(7.0)
    assert model.edge(amplitude, upward=True) == pytest.approx(upper, rel=1e-3)
    assert model.edge(amplitude, upward=False) == pytest.approx(lower, rel=1e-3)


def test_harmonic_rule_of_a_two_pole_output():
    model = closed_form_model(pole_hz=13e9)
    # (1 + x^2) / (1 + 9 x^2) = 1/3 at x = f / 2fp = 1/sqrt(3)
    edge = 2 * 13e9 / math.sqrt(3.0)
    assert model.harmonic_ratio(edge * 1.01) < rfdmodel.HARMONIC_LIMIT
    assert model.harmonic_ratio(edge * 0.99) > rfdmodel.HARMONIC_LIMIT


def test_sensitivity_of_a_linear_quad():
    pole = 10e9
    model = closed_form_model(gain=4.0, pole_hz=pole, limit_v=0.1)
    fin = 30e9
    # K(a) |Hn(fin/2)| = 1 with K = 20 a, at the pins a = A, A = 0.5 Voc
    needed = math.sqrt(1 + (fin / 2 / pole) ** 2) / 20.0
    expected = rfdmodel.available_power(needed / 0.5)
    assert model.sensitivity(fin) == pytest.approx(expected, abs=0.02)


def test_search_fails_when_the_start_does_not_divide():
    model = closed_form_model(gain=math.pi, pole_hz=5e9)
    with pytest.raises(ModelError):
        model.edge(0.5, upward=True)


def test_pin_amplitude_convention():
    # -10 dBm available from 100 ohm is 0.283 V open-circuit peak
    assert rfdmodel.open_circuit_peak(-10.0) == pytest.approx(0.2828, abs=1e-4)
    assert rfdmodel.available_power(rfdmodel.open_circuit_peak(-7.5)) == pytest.approx(-7.5)
    with pytest.raises(ModelError):
        rfdmodel.available_power(0.0)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_vector_fit_recovers_a_rational_response():
    freq = np.geomspace(4e9, 200e9, 120)
    true = Rational((complex(-20e9, 35e9), complex(-20e9, -35e9), complex(-15e9, 0)),
                    (complex(3e9, -8e9), complex(3e9, 8e9), complex(12e9, 0)))
    fit = rfdmodel.vector_fit(freq, true(freq), 3)
    assert np.max(np.abs(fit(freq) - true(freq))) < 1e-6
    poles = sorted(fit.poles, key=lambda pole: (pole.real, pole.imag))
    assert poles[0] == pytest.approx(complex(-20e9, -35e9), rel=1e-6)


def test_fit_response_refuses_an_unreachable_error():
    freq = np.geomspace(4e9, 200e9, 60)
    noisy = np.random.default_rng(1).normal(size=freq.size) + 0j
    with pytest.raises(ModelError):
        rfdmodel.fit_response(freq, noisy, max_error=1e-3, orders=range(2, 4))


def test_input_fit_recovers_gain_and_pole():
    freq = np.geomspace(1e9, 200e9, 100)
    response = 0.8 / (1 + 1j * freq / 120e9)
    gain, pole = rfdmodel.fit_input(freq, response)
    assert gain == pytest.approx(0.8, rel=1e-6)
    assert pole == pytest.approx(120e9, rel=1e-6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_blocks(folder, gains=None, rows=None):
    offsets = np.linspace(0, 0.4, 12)
    gains = np.tanh(offsets / 0.05) * 7 if gains is None else gains
    (folder / "model_gain.txt").write_text("".join(
        f"1e9 {offset} {gain} 0\n" for offset, gain in zip(offsets, gains)))
    freq = np.geomspace(1e8, 2e11, 150)
    loop = 7 / (1 + 1j * freq / 30e9) ** 2
    lines = rows or [f"{f} {l.real} {l.imag} {5 * l.real} {5 * l.imag} 0.49 0 0.8 0\n"
                     for f, l in zip(freq, loop)]
    (folder / "model_loop.txt").write_text("".join(lines))


def test_blocks_read_and_fit(tmp_path):
    write_blocks(tmp_path)
    data = rfdmodel.read_blocks(tmp_path)
    model = rfdmodel.fit(data, "test")
    assert model.gains[-1] == pytest.approx(7, rel=1e-3)
    assert abs(model.loop(30e9)) == pytest.approx(0.5, rel=0.02)
    assert model.source_gain == pytest.approx(0.49)


def test_missing_block_file_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "model_loop.txt").unlink()
    with pytest.raises(ModelError):
        rfdmodel.read_blocks(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    write_blocks(tmp_path)
    text = (tmp_path / "model_gain.txt").read_text().replace("1e9", "1e9 x", 1)
    (tmp_path / "model_gain.txt").write_text(text)
    with pytest.raises(ModelError):
        rfdmodel.read_blocks(tmp_path)


def test_gain_of_wrong_sign_fails(tmp_path):
    write_blocks(tmp_path, gains=-np.tanh(np.linspace(0, 0.4, 12) / 0.05) * 7)
    with pytest.raises(ModelError):
        rfdmodel.fit(rfdmodel.read_blocks(tmp_path), "test")


def test_include_and_grid(tmp_path):
    model = closed_form_model()
    rfdmodel.write_include(model, tmp_path / "params.svh", "model/model_bench.py")
    text = (tmp_path / "params.svh").read_text()
    assert "Generated by model/model_bench.py" in text
    assert "localparam int    HN_POLES      = 1;" in text
    points = rfdmodel.grid_points(model)
    assert any(expected for _, _, expected in points)
    assert any(not expected for _, _, expected in points)
    # no kept point lies within the guard of the upper edge
    upper = model.edge(0.5, upward=True)
    assert not any(abs(fin / upper - 1) < 0.01 and amplitude > 0.1
                   for fin, amplitude, _ in points)
