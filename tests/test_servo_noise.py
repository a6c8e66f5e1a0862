# ----------------------------------------------------------------------------
# test_servo_noise.py  servo noise density and quad-base phase sensitivity
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import qb_sensitivity
from benches import rfdmeas as meas
from benches import servo_noise_post
from tests.test_commands import assert_failed, run, write_wrdata

FIN = 40e9
T_IN = 1 / FIN
T_OUT = 2 / FIN

# 20 points a decade from 10 kHz to 1 GHz, as the deck sweeps
SWEEP = np.logspace(4, 9, 101)


def flicker(freq, white=12e-9, corner=2e5):
    """White density with a 1/f power corner, in V/rtHz."""
    return white * np.sqrt(1 + corner / freq)


# ----------------------------------------------------------------------------
# Spot density
# ----------------------------------------------------------------------------

def test_spot_density_on_the_grid():
    density = flicker(SWEEP)
    assert meas.spot_density(SWEEP, density, 1e6) == pytest.approx(12e-9 * math.sqrt(1.2), rel=1e-9)
    assert meas.spot_density(SWEEP, density, 1e5) == pytest.approx(12e-9 * math.sqrt(3.0), rel=1e-9)


def test_spot_density_is_exact_for_a_power_law_between_points():
    freq = np.logspace(4.1, 8.9, 9)
    density = 5e-9 * (freq / 1e6) ** -0.5
    assert meas.spot_density(freq, density, 1e6) == pytest.approx(5e-9, rel=1e-9)
    assert meas.spot_density(freq, density, 1e5) == pytest.approx(5e-9 * math.sqrt(10), rel=1e-9)


def test_spot_density_interpolates_in_log_log():
    # linear interpolation would give 50.5 nV/rtHz
    assert meas.spot_density([1e5, 1e7], [100e-9, 1e-9], 1e6) == pytest.approx(10e-9, rel=1e-9)


@pytest.mark.parametrize("frequency", [5e3, 2e9])
def test_frequency_outside_the_sweep_fails(frequency):
    with pytest.raises(meas.MeasureError, match="outside the sweep"):
        meas.spot_density(SWEEP, flicker(SWEEP), frequency)


def test_zero_density_fails():
    density = flicker(SWEEP)
    density[40] = 0
    with pytest.raises(meas.MeasureError, match="zero or negative"):
        meas.spot_density(SWEEP, density, 1e6)


def test_decreasing_frequency_fails():
    with pytest.raises(meas.MeasureError, match="increasing"):
        meas.spot_density(SWEEP[::-1], flicker(SWEEP[::-1]), 1e6)


# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

def spectrum(sense=4e-6, pair=2e-6, total=5e-6):
    return {"onoise_spectrum": total,
            "onoise_n.xservo.xrfp.nr1": sense / math.sqrt(2),
            "onoise_n.xservo.xrfn.nr1": sense / math.sqrt(2),
            "onoise_n.xservo.xm1a.nsg13_hv_nmos": pair / math.sqrt(2),
            "onoise_n.xservo.xm1b.nsg13_hv_nmos": pair / math.sqrt(2)}


def test_noise_share_known_answer():
    noise = spectrum()
    assert meas.noise_share(noise, servo_noise_post.SENSE) == pytest.approx(0.64)
    assert meas.noise_share(noise, servo_noise_post.PAIR) == pytest.approx(0.16)


def test_silent_resistor_fails():
    noise = spectrum()
    noise["onoise_n.xservo.xrfn.nr1"] = 0.0
    with pytest.raises(meas.MeasureError, match="makes no noise"):
        meas.noise_share(noise, servo_noise_post.SENSE)


def test_missing_generator_fails():
    noise = spectrum()
    del noise["onoise_n.xservo.xm1b.nsg13_hv_nmos"]
    with pytest.raises(meas.MeasureError, match="holds no onoise_n.xservo.xm1b"):
        meas.noise_share(noise, servo_noise_post.PAIR)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def write_raw(path, values):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(values) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density"
              for index, name in enumerate(values, start=1)]
    lines += ["Values:", " 0\t1.000000000000000e+06"]
    lines += [f"\t{value:.15e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder):
    write_wrdata(folder / "servo_noise.txt",
                 {"frequency": SWEEP, "inoise_spectrum": flicker(SWEEP),
                  "onoise_spectrum": 100 * flicker(SWEEP)})
    noise = spectrum()
    for device in ("xp2a", "xp2b", "xp3a", "xp3b"):
        noise[f"onoise_n.xservo.{device}.nsg13_hv_pmos"] = 1e-6 / 2
    write_raw(folder / "servo_contrib.raw", noise)


def test_post_script_figures(tmp_path):
    write_run(tmp_path)
    result, figures = run("servo_noise_post.py", tmp_path, fin=None)
    assert result.returncode == 0, result.stderr
    assert figures["input_noise_nv"] == pytest.approx(12 * math.sqrt(1.2), rel=1e-5)
    assert figures["input_noise_100k_nv"] == pytest.approx(12 * math.sqrt(3.0), rel=1e-5)
    assert figures["sense_share_pct"] == pytest.approx(64, rel=1e-5)
    assert figures["pair_share_pct"] == pytest.approx(16, rel=1e-5)
    assert figures["load_share_pct"] == pytest.approx(4, rel=1e-5)


def test_post_script_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "servo_noise.txt").write_text(
        " frequency  inoise_spectrum\n 1.0e+04  2.2O73658630e-08\n")
    result, _ = run("servo_noise_post.py", tmp_path, fin=None)
    assert_failed(result, "garbled")


def test_post_script_missing_contributions_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "servo_contrib.raw").unlink()
    result, _ = run("servo_noise_post.py", tmp_path, fin=None)
    assert_failed(result, "servo_contrib.raw is missing")


def test_post_script_garbled_contributions_fail(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "servo_contrib.raw"
    raw.write_text(raw.read_text().replace("e-06", "e-O6", 1))
    result, _ = run("servo_noise_post.py", tmp_path, fin=None)
    assert_failed(result, "unparsed value line")


# ----------------------------------------------------------------------------
# Output phase of a lock record
# ----------------------------------------------------------------------------

def lock_table(delay, output_frequency=FIN / 2, amplitude=0.4):
    """Output crossings delay after each rising input crossing, modulo T_IN."""
    time = np.arange(int(round(70 * T_OUT / T_IN * 50)) + 1) * (T_IN / 50)
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    vout = amplitude * np.sin(2 * np.pi * output_frequency * (time - delay))
    columns = {"time": time, "inp": 1.5 + vin / 2, "inn": 1.5 - vin / 2,
               "outp": 2.4 + vout / 2, "outn": 2.4 - vout / 2}
    text = " ".join(columns) + "\n" + "\n".join(
        " ".join(f"{values[row]:.12e}" for values in columns.values()) for row in range(time.size))
    return meas.parse_table(text, "lock.txt")


@pytest.mark.parametrize("delay", [3e-12, 7e-12, 11e-12])
def test_lock_phase_known_answer(delay):
    assert meas.lock_phase_deg(lock_table(delay), FIN) == pytest.approx(-180 * FIN * delay, abs=0.01)


def test_later_output_has_lower_phase():
    early, late = (meas.lock_phase_deg(lock_table(delay), FIN) for delay in (5e-12, 5.2e-12))
    assert late - early == pytest.approx(-1.44, abs=0.01)


def test_output_at_fin_fails():
    with pytest.raises(meas.MeasureError, match="does not divide"):
        meas.lock_phase_deg(lock_table(5e-12, output_frequency=FIN), FIN)


def test_small_swing_fails():
    with pytest.raises(meas.MeasureError, match="does not divide"):
        meas.lock_phase_deg(lock_table(5e-12, amplitude=0.1), FIN)


# ----------------------------------------------------------------------------
# Slopes and estimate
# ----------------------------------------------------------------------------

def test_slopes_known_answer():
    upper, lower, mean = meas.phase_slopes(-20.0, -20.8, -19.4, 2.0)
    assert upper == pytest.approx(-0.4)
    assert lower == pytest.approx(-0.3)
    assert mean == pytest.approx(-0.35)


def test_slopes_follow_the_sign():
    upper, lower, mean = meas.phase_slopes(-20.0, -19.2, -20.6, 2.0)
    assert (upper, lower, mean) == pytest.approx((0.4, 0.3, 0.35))


def test_slopes_wrap_at_half_an_output_cycle():
    upper, lower, _ = meas.phase_slopes(89.5, -89.9, 88.9, 2.0)
    assert upper == pytest.approx(0.3)
    assert lower == pytest.approx(0.3)


def test_zero_step_fails():
    with pytest.raises(meas.MeasureError, match="step"):
        meas.phase_slopes(0.0, 0.1, -0.1, 0.0)


def test_estimate_known_answer():
    # 0.36 deg/mV is 2 pi rad/V
    density = 1e-7 / (2 * math.pi)
    expected = -140 - 10 * math.log10(2)
    assert meas.phase_noise_estimate(0.36, density) == pytest.approx(expected, abs=1e-9)
    assert meas.phase_noise_estimate(-0.36, density) == pytest.approx(expected, abs=1e-9)
    assert meas.phase_noise_estimate(0.36, 2 * density) == pytest.approx(expected + 6.0206, abs=1e-4)


def test_estimate_without_sensitivity_fails():
    with pytest.raises(meas.MeasureError, match="zero"):
        meas.phase_noise_estimate(0.0, 15e-9)


def test_estimate_without_noise_fails():
    with pytest.raises(meas.MeasureError, match="not positive"):
        meas.phase_noise_estimate(0.36, 0.0)


# ----------------------------------------------------------------------------
# The bench's top cell
# ----------------------------------------------------------------------------

def instances(text, subckt):
    lines = text.split(f".subckt {subckt} ", 1)[1].split(f".ends {subckt}", 1)[0].splitlines()
    return [line.split() for line in lines[1:] if line.strip() and not line.startswith("*")]


def test_top_cell_is_the_divider_with_one_source():
    divider = instances((ROOT / "cells" / "rfd_div2.spice").read_text(), "rfd_div2")
    cell = qb_sensitivity.top_cell(2.0)
    bench = instances(cell, qb_sensitivity.TOP)
    source = [line for line in bench if line[0] == "voffset"]
    assert source == [["voffset", "cqbp", "qbp", "dc", "0.002"]]
    core = [["qbp" if node == "cqbp" else node for node in line]
            for line in bench if line[0] != "voffset"]
    assert core == divider
    assert "cqbp" in next(line for line in bench if line[0] == "xcore")


def test_lock_deck_uses_the_top_cell():
    deck = qb_sensitivity.lock_deck(-2.0, "header.spice", "netlist.spice")
    assert "voffset cqbp qbp dc -0.002" in deck
    duts = [line for line in deck.splitlines() if line.startswith("xdut")]
    assert len(duts) == 1 and duts[0].split()[-1] == qb_sensitivity.TOP
    assert ".include cells/" not in deck
