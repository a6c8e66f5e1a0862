# ----------------------------------------------------------------------------
# test_noise.py  noise sources, crossing jitter and the netlist transform
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import noisemeas as noise
from benches import noisenet
from benches.rfdmeas import MeasureError

F0   = 20e9
STEP = 0.5e-12


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(offsets, count=260, amplitude=0.2):
    """A divider output whose k-th crossing falls k/(2 F0) + offsets[k] after 0.1 ns."""
    nominal = 0.1e-9 + np.arange(count) / (2 * F0)
    edges = nominal + offsets
    time = np.arange(0, nominal[-1] - 0.25 / F0, STEP)
    phase = np.interp(time, edges, np.pi * np.arange(count), left=-np.pi / 2)
    return time, amplitude * np.sin(phase)


def clean(count=260):
    return record(np.zeros(count), count)


def offsets_of(reference, test, start=0.2e-9):
    return noise.crossing_offsets(noise.crossings(*reference), noise.crossings(*test), start)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_known_jitter_comes_back():
    drawn = np.random.default_rng(7).normal(0, 30e-15, 260)
    offsets = offsets_of(clean(), record(drawn))
    expected = float(np.std(drawn[4:4 + offsets.size]))
    assert offsets.size >= noise.MIN_CROSSINGS
    assert noise.jitter(offsets) == pytest.approx(expected, rel=0.03)
    assert noise.jitter(offsets) == pytest.approx(30e-15, rel=0.15)


def test_double_jitter_is_told_apart():
    drawn = np.random.default_rng(7).normal(0, 30e-15, 260)
    single = noise.jitter(offsets_of(clean(), record(drawn)))
    double = noise.jitter(offsets_of(clean(), record(2 * drawn)))
    assert double / single == pytest.approx(2.0, rel=0.03)


def test_offset_sign_is_test_less_reference():
    late = offsets_of(clean(), record(np.full(260, 40e-15)))
    early = offsets_of(clean(), record(np.full(260, -40e-15)))
    assert np.allclose(late, 40e-15, atol=1e-15)
    assert np.allclose(early, -40e-15, atol=1e-15)


def test_clean_records_give_no_jitter():
    assert noise.jitter(offsets_of(clean(), clean())) < 1e-18


def test_inverted_record_fails():
    time, signal = clean()
    with pytest.raises(MeasureError, match="same phase"):
        offsets_of((time, signal), (time, -signal))


def test_slipped_record_fails():
    slip = np.where(np.arange(260) > 150, 12e-12, 0.0)
    with pytest.raises(MeasureError, match="no partner"):
        offsets_of(clean(), record(slip))


def test_too_few_crossings_fail():
    offsets = offsets_of(clean(), clean(), start=6.2e-9)
    assert offsets.size < noise.MIN_CROSSINGS
    with pytest.raises(MeasureError, match="paired crossings"):
        noise.jitter(offsets)


def test_crossings_of_mismatched_record_fail():
    time, signal = clean()
    with pytest.raises(MeasureError):
        noise.crossings(time, signal[:-1])
    with pytest.raises(MeasureError):
        noise.crossings(time[::-1], signal)


def test_floor_of_plan_example():
    # 10 fs at 20.25 GHz is -161 dBc/Hz
    assert noise.floor_dbc_hz(10e-15, 20.25e9) == pytest.approx(-160.97, abs=0.01)
    assert noise.floor_dbc_hz(20e-15, 20.25e9) == pytest.approx(-160.97 + 6.02, abs=0.01)


def test_floor_rejects_bad_input():
    with pytest.raises(MeasureError):
        noise.floor_dbc_hz(0.0, F0)
    with pytest.raises(MeasureError):
        noise.floor_dbc_hz(10e-15, -F0)


# ----------------------------------------------------------------------------
# Source sizes
# ----------------------------------------------------------------------------

def test_base_density_of_shot_noise():
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    expected = vt * math.sqrt(2 * 1.602176634e-19 / 1e-3)
    assert noise.base_density(1e-3, 0.0, 27.0) == pytest.approx(expected, rel=1e-9)
    assert noise.base_density(1e-3, 0.0, 27.0) == pytest.approx(0.4629e-9, rel=1e-3)


def test_base_density_adds_resistance():
    shot = noise.base_density(1e-3, 0.0, 27.0)
    thermal = noise.resistor_density(100.0, 27.0)
    assert noise.base_density(1e-3, 100.0, 27.0) == pytest.approx(math.hypot(shot, thermal))


def test_resistor_density():
    # 1 kohm at 27 C: 4.07 nV/sqrt(Hz)
    assert noise.resistor_density(1e3, 27.0) == pytest.approx(4.071e-9, rel=1e-3)
    assert noise.resistor_density(1e3, 125.0) > noise.resistor_density(1e3, 27.0)


def test_source_sizes_reject_bad_values():
    for call in (lambda: noise.base_density(0.0, 10.0, 27.0),
                 lambda: noise.base_density(1e-3, -1.0, 27.0),
                 lambda: noise.resistor_density(0.0, 27.0),
                 lambda: noise.sample_sigma(1e-9, 0.0),
                 lambda: noise.thermal_voltage(-300.0)):
        with pytest.raises(MeasureError):
            call()


def test_samples_give_the_density():
    # linear interpolation of sample_sigma samples: one-sided density near 0 Hz
    density, step, fine = 2e-9, 1e-12, 8
    sigma = noise.sample_sigma(density, step)
    generator = np.random.default_rng(3)
    spectra = []
    for _ in range(40):
        samples = sigma * generator.standard_normal(1025)
        wave = np.interp(np.arange(1024 * fine) / fine, np.arange(1025), samples)
        spectrum = np.abs(np.fft.rfft(wave)) ** 2 * 2 * (step / fine) / wave.size
        spectra.append(spectrum[1:40])
    measured = math.sqrt(float(np.mean(spectra)))
    assert measured == pytest.approx(density, rel=0.05)


# ----------------------------------------------------------------------------
# Operating point and .noise output
# ----------------------------------------------------------------------------

def test_prints_are_read():
    values = noise.parse_prints("@q.xdut.xq1.qnpn13g2[ic] = 3.8e-04\nnoise\n"
                                "@n.xdut.xr1.nr1[r_ac] = 4.5e+02\n")
    assert noise.need(values, "@q.xdut.xq1.qnpn13g2[ic]") == pytest.approx(3.8e-4)
    assert noise.need(values, "@n.xdut.xr1.nr1[r_ac]") == pytest.approx(450)


def test_missing_print_fails():
    with pytest.raises(MeasureError, match="printed no"):
        noise.need(noise.parse_prints("@q.xdut.xq1.qnpn13g2[ic] = 3.8e-04\n"), "@q.xdut.xq2.qnpn13g2[ic]")


def test_garbled_print_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        noise.parse_prints("@q.xdut.xq1.qnpn13g2[ic] = 3.8e-0x4\n")
    with pytest.raises(MeasureError, match="non-finite"):
        noise.parse_prints("@q.xdut.xq1.qnpn13g2[ic] = nan\n")


def raw(entries):
    head = ["Title: toy", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(entries) + 1}", "No. Points: 1", "Variables:",
            "\t0\tfrequency\tfrequency"]
    head += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(entries, 1)]
    values = ["Values:", " 0\t2.0e+10"] + [f"\t{value:.6e}" for _, value in entries]
    return "\n".join(head + values) + "\n"


# Densities chosen so that every power is a whole number of 1e-18 V^2/Hz:
# q1 4 (ic 1, rbi 1, rbp 2), r1 3, m1 1, the next stage 9 (not the divider's)
TOY = [
    ("onoise_spectrum",                       math.sqrt(17e-18)),
    ("onoise_q.xdut.xq1.qnpn13g2",            2e-9),
    ("onoise_q.xdut.xq1.qnpn13g2_ic",         1e-9),
    ("onoise_q.xdut.xq1.qnpn13g2_rbi",        1e-9),
    ("onoise_q.xdut.xq1.qnpn13g2_rbp",        math.sqrt(2e-18)),
    ("onoise_n.xdut.xr1.nr1",                 math.sqrt(3e-18)),
    ("onoise_n.xdut.xr1.nr1_body thermal noise", math.sqrt(3e-18)),
    ("onoise_n.xdut.xm1.nsg13_hv_nmos",       1e-9),
    ("onoise_n.xdut.xm1.nsg13_hv_nmos_idid",  1e-9),
    ("onoise_q.xnext.xq1.qnpn13g2",           3e-9),
]


def toy_sources():
    return [noisenet.Source("xdut.xq1", "npn", "q.xdut.xq1.qnpn13g2"),
            noisenet.Source("xdut.xr1", "res", "n.xdut.xr1.nr1")]


def test_noise_shares_of_known_spectrum():
    spectrum = noise.parse_ascii_raw(raw(TOY))
    assert spectrum["onoise_n.xdut.xr1.nr1_body thermal noise"] == pytest.approx(math.sqrt(3e-18))
    covered, shares = noise.noise_shares(spectrum, toy_sources(), "xdut")
    assert covered == pytest.approx(5 / 8)
    assert shares == pytest.approx({"xdut.xq1": 0.5, "xdut.xr1": 0.375, "xdut.xm1": 0.125})


def test_noise_shares_need_every_source():
    spectrum = noise.parse_ascii_raw(raw(TOY))
    sources = toy_sources() + [noisenet.Source("xdut.xq2", "npn", "q.xdut.xq2.qnpn13g2")]
    with pytest.raises(MeasureError, match="xdut.xq2"):
        noise.noise_shares(spectrum, sources, "xdut")
    with pytest.raises(MeasureError, match="no device"):
        noise.noise_shares(spectrum, toy_sources(), "xother")


def test_garbled_noise_file_fails():
    text = raw(TOY)
    with pytest.raises(MeasureError, match="not an ASCII raw"):
        noise.parse_ascii_raw(text.replace("Values:", "Data:"))
    with pytest.raises(MeasureError, match="unparsed value"):
        noise.parse_ascii_raw(text.replace("1.000000e-09", "1.0e-0x9", 1))
    with pytest.raises(MeasureError, match="values for"):
        noise.parse_ascii_raw(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        noise.parse_ascii_raw("")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_shares_in_both_orders(order):
    shares = dict(list({"a": 0.1, "b": 0.5, "c": 0.3}.items())[::order])
    assert noise.largest(shares, 2) == [("b", 0.5), ("c", 0.3)]


# ----------------------------------------------------------------------------
# Netlist transform
# ----------------------------------------------------------------------------

EXTRACTED = """\
* core, extracted
.subckt core vcc gnd b1 c1 e1
X0 e1 vb gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u
X4 vcc c1 gnd rppd l=7.31u w=4.2u
X63 c1 b1 e1 gnd npn13g2 nx=1
Cw0 c1 gnd 2.8e-16
.ends
"""

SCHEMATIC = """\
.subckt buf vcc gnd in out
xq1 vcc in out gnd npn13G2 Nx=1
xr1 out gnd gnd rhigh w=8u
+ l=0.95u
.ends buf
.subckt top vcc gnd in out
xb vcc gnd in mid buf
xc vcc gnd mid out c1 core
.ends top
"""


def test_transform_instruments_flat_and_schematic_cells():
    copies, sources = noisenet.instrument(EXTRACTED + SCHEMATIC, "top", "xdut")
    paths = {source.path: source for source in sources}
    assert set(paths) == {"xdut.xb.xq1", "xdut.xb.xr1", "xdut.xc.x4", "xdut.xc.x63"}
    assert paths["xdut.xc.x63"].kind == "npn"
    assert paths["xdut.xc.x63"].device == "q.xdut.xc.x63.qnpn13g2"
    assert paths["xdut.xb.xr1"].device == "n.xdut.xb.xr1.nr1"

    waves = {path: f"dc {index}" for index, path in enumerate(sorted(paths))}
    text = noisenet.render(copies, waves)
    lines = text.splitlines()
    assert "X63 c1 nb_x63 e1 gnd npn13g2 nx=1" in lines
    assert f"vn_x63 nb_x63 b1 {waves['xdut.xc.x63']}" in lines
    assert "xr1 out nr_xr1 gnd rhigh w=8u l=0.95u" in lines
    assert f"vn_xr1 nr_xr1 gnd {waves['xdut.xb.xr1']}" in lines
    assert "xc vcc gnd mid out c1 core_noisy" in lines
    assert ".subckt top_noisy vcc gnd in out" in lines
    assert any(line.startswith("X0 e1 vb gnd gnd sg13_hv_nmos") for line in lines)
    assert "Cw0 c1 gnd 2.8e-16" in lines


def test_transform_on_project_schematics():
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in
                     ("rfd_bias", "rfd_inbuf", "rfd_servo", "rfd_mixer", "rfd_load",
                      "rfd_core", "rfd_shift", "rfd_outbuf", "rfd_div2"))
    _, sources = noisenet.instrument(text, "rfd_div2", "xdut")
    assert sum(source.kind == "npn" for source in sources) == 36
    assert sum(source.kind == "res" for source in sources) == 26
    assert "xdut.xcore.xmix.xqa1" in {source.path for source in sources}


def test_transform_without_bipolar_fails():
    text = ".subckt top a b\nxr1 a b gnd rppd w=1u l=1u\n.ends\n"
    with pytest.raises(MeasureError, match="no npn13G2"):
        noisenet.instrument(text, "top", "xdut")


def test_transform_without_top_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        noisenet.instrument(EXTRACTED, "top", "xdut")


def test_cell_placed_twice_fails():
    text = SCHEMATIC.replace("xc vcc gnd mid out c1 core", "xc vcc gnd mid out buf")
    with pytest.raises(MeasureError, match="placed twice"):
        noisenet.instrument(text, "top", "xdut")


def test_unclosed_subckt_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        noisenet.instrument(EXTRACTED.replace(".ends", ""), "core", "xdut")


def test_render_needs_every_wave_and_no_other():
    copies, sources = noisenet.instrument(EXTRACTED, "core", "xdut")
    waves = {source.path: "dc 0" for source in sources}
    noisenet.render(copies, waves)
    with pytest.raises(MeasureError, match="no waveform"):
        noisenet.render(copies, dict(list(waves.items())[1:]))
    with pytest.raises(MeasureError, match="not in the netlist"):
        noisenet.render(copies, waves | {"xdut.x99": "dc 0"})


# ----------------------------------------------------------------------------
# Operating-point deck
# ----------------------------------------------------------------------------

def test_op_prints_go_to_their_own_file(monkeypatch):
    from benches import noise_bench
    monkeypatch.setattr(noise_bench.noisenet, "render", lambda copies, waves: "")
    sources = [noisenet.Source("xdut.xin.xqp1", "npn", "q.xdut.xin.xqp1.qnpn13g2"),
               noisenet.Source("xdut.xin.xrterm", "res", "n.xdut.xin.xrterm.nr1")]
    deck = noise_bench.op_deck("* t", "h.spice", "n.spice", "", sources, 20e9)
    prints = [line for line in deck.splitlines() if line.startswith("print ")]
    assert len(prints) == 3
    assert prints[0].endswith(f"> {noise_bench.OP_VALUES}")
    assert all(line.endswith(f">> {noise_bench.OP_VALUES}") for line in prints[1:])


def test_missing_op_values_fail(tmp_path):
    from benches import noise_bench
    with pytest.raises(MeasureError, match="wrote no"):
        noise_bench.read_op_values(tmp_path)
