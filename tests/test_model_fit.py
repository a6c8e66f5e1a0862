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


# ----------------------------------------------------------------------------
# Weight where the latch rule decides
# ----------------------------------------------------------------------------

def resonant_loop(freq):
    """Two real poles at 30 GHz and a resonance at 40 GHz (Q = 2): Re{Hn} turns
    negative near 30 GHz and comes back as a lobe of about 0.025 near 80 GHz,
    with a lead near 8 GHz that no low-order rational function follows."""
    x, y = freq / 30e9, freq / 40e9
    lead = 0.02 * np.exp(-np.log(freq / 8e9) ** 2 / 0.1)
    return 1 / ((1 + 1j * x) ** 2 * (1 - y ** 2 + 1j * y / 2)) + lead


LOBE_GAINS = np.array([0.0, 10.0])


def rising_crossing(response, level, low=40e9, high=150e9):
    freq = np.geomspace(low, high, 200001)
    value = response(freq).real - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    assert index.size == 1
    return freq[index[0]]


def test_latch_threshold_is_that_of_the_largest_gain():
    # K = 2 g / pi = 20 / pi, 1 / (2 K^2) = pi^2 / 800
    assert rfdmodel.latch_threshold(LOBE_GAINS) == pytest.approx(math.pi ** 2 / 800, rel=1e-12)
    assert rfdmodel.latch_threshold(np.array([0.0, 10.0, 4.0])) == pytest.approx(math.pi ** 2 / 800)
    assert rfdmodel.latch_threshold(np.array([0.0, 4.0, 10.0])) == pytest.approx(math.pi ** 2 / 800)


def test_latch_band_is_the_lobe_above_the_negative_region():
    freq = np.geomspace(4e9, 200e9, 85)
    threshold = rfdmodel.latch_threshold(LOBE_GAINS)
    band = rfdmodel.latch_band(freq, resonant_loop(freq), threshold)
    # Re{Hn} is near 1 at 4 GHz, yet the low band is not weighted
    assert not band[freq < 40e9].any()
    assert band.any()
    assert np.all(resonant_loop(freq[band]).real >= 0.5 * threshold)
    assert freq[band][0] == pytest.approx(59.6e9, rel=0.02)


def test_latch_band_is_empty_without_a_negative_region():
    freq = np.geomspace(4e9, 200e9, 85)
    assert not rfdmodel.latch_band(freq, 1 / (1 + 1j * freq / 30e9), 0.01).any()


def test_weighting_moves_the_error_out_of_the_latch_band():
    freq = np.geomspace(4e9, 200e9, 85)
    response = resonant_loop(freq)
    threshold = rfdmodel.latch_threshold(LOBE_GAINS)
    band = rfdmodel.latch_band(freq, response, threshold)
    limit = rfdmodel.LATCH_FIT_SHARE * threshold

    plain, plain_error, _ = rfdmodel.fit_response(freq, response, orders=range(2, 9))
    weighted, weighted_error, band_error = rfdmodel.fit_response(
        freq, response, orders=range(2, 9), band=band, band_error=limit)
    plain_band = np.max(np.abs((plain(freq) - response).real[band]))

    # both meet the overall tolerance at the same order
    assert plain.order == weighted.order == 4
    assert max(plain_error, weighted_error) <= rfdmodel.FIT_MAX_ERROR
    # unweighted, the band's error is about half the threshold
    assert plain_band > 0.3 * threshold
    assert band_error <= limit

    # the latch rule at full switching, 2 K^2 Re{Hn} = 1
    edge = rising_crossing(resonant_loop, threshold)
    assert rising_crossing(weighted, threshold) == pytest.approx(edge, rel=1e-3)
    assert abs(rising_crossing(plain, threshold) / edge - 1) > 5e-3


def test_weighted_band_must_hold_points():
    freq = np.geomspace(4e9, 200e9, 85)
    response = resonant_loop(freq)
    with pytest.raises(ModelError):
        rfdmodel.fit_response(freq, response, band=np.zeros(freq.size, dtype=bool),
                              band_error=1e-3)
    with pytest.raises(ModelError):
        rfdmodel.fit_response(freq, response, band=freq > 60e9, band_error=0.0)


def test_fit_weights_the_lobe_of_a_block_run(tmp_path):
    # Hn is normalised by its complex value at 1 GHz, which no real rational
    # function follows exactly, so the plain fit leaves an error in the lobe.
    def loop_of(freq):
        y = freq / 40e9
        return 1 / ((1 + 1j * freq / 25e9) * (1 + 1j * freq / 36e9) * (1 - y ** 2 + 1j * y / 2))

    offsets = np.linspace(0, 0.4, 12)
    gains = np.tanh(offsets / 0.05) * 10
    freq = np.geomspace(1e8, 2e11, 150)
    (tmp_path / "model_gain.txt").write_text("".join(
        f"1e9 {offset} {gain} 0\n" for offset, gain in zip(offsets, gains)))
    (tmp_path / "model_loop.txt").write_text("".join(
        f"{f} {l.real} {l.imag} {5 * l.real} {5 * l.imag} 0.49 0 0.8 0\n"
        for f, l in zip(freq, loop_of(freq))))
    model = rfdmodel.fit(rfdmodel.read_blocks(tmp_path), "test")
    assert any(note.startswith("Hn weighted on") for note in model.notes)

    reference = loop_of(np.array([1e9]))[0]
    threshold = rfdmodel.latch_threshold(model.gains)
    limit = rfdmodel.LATCH_FIT_SHARE * threshold
    fitted = (freq >= 4e9) & (freq <= 200e9)
    data = loop_of(freq[fitted]) / reference
    band = rfdmodel.latch_band(freq[fitted], data, threshold)
    plain, _, _ = rfdmodel.fit_response(freq[fitted], data)
    assert np.max(np.abs((plain(freq[fitted]) - data).real[band])) > 2 * limit
    assert np.max(np.abs((model.loop(freq[fitted]) - data).real[band])) <= limit

    # the latch rule at full switching: 63.4 GHz, the plain fit 1.4% low
    edge = rising_crossing(lambda f: loop_of(f) / reference, threshold)
    assert rising_crossing(model.loop, threshold) == pytest.approx(edge, rel=5e-3)
    assert abs(rising_crossing(plain, threshold) / edge - 1) > 1e-2


def test_include_and_grid(tmp_path):
    model = closed_form_model()
    model.start_cycles, model.release_cycles = 4, 391
    rfdmodel.write_include(model, tmp_path / "params.svh", "model/model_bench.py")
    text = (tmp_path / "params.svh").read_text()
    assert "Generated by model/model_bench.py" in text
    assert "localparam int    HN_POLES      = 1;" in text
    assert "localparam int    START_CYCLES  = 4;" in text
    assert "localparam int    RELEASE_CYCLES = 391;" in text
    points = rfdmodel.grid_points(model)
    assert any(expected for _, _, expected in points)
    assert any(not expected for _, _, expected in points)
    # no kept point lies within the guard of the upper edge
    upper = model.edge(0.5, upward=True)
    assert not any(abs(fin / upper - 1) < 0.01 and amplitude > 0.1
                   for fin, amplitude, _ in points)


# ----------------------------------------------------------------------------
# Start-up counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, release, counts", [(2.064, 258.132, (3, 259)),
                                                    (4.0, 390.27, (4, 391)),
                                                    (0.2, 1.0, (1, 1))])
def test_startup_counts_round_up(start, release, counts):
    assert rfdmodel.startup_counts(start, release) == counts


@pytest.mark.parametrize("start, release", [(0.0, 258.1), (2.1, 0.0), (-2.1, 258.1),
                                            (2.1, math.nan), (math.inf, 258.1)])
def test_impossible_startup_counts_fail(start, release):
    with pytest.raises(ModelError):
        rfdmodel.startup_counts(start, release)
