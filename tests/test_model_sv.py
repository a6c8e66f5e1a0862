# ----------------------------------------------------------------------------
# test_model_sv.py  rfd_div2 model and its Icarus testbench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import model_bench
from model.rfdmodel import ModelError

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "rfd_div2_params.svh"
GRID = CASES / "rfd_div2_grid.txt"
PLANTED = CASES / "rfd_div2_grid_planted.txt"

# every grid point stays this far from each rule's threshold
MARGIN = 0.05


# ----------------------------------------------------------------------------
# The three rules in NumPy
# ----------------------------------------------------------------------------

def read_params(path):
    params = {}
    pattern = r"^(?:localparam\s+)?\w+\s+(\w+)\s*(?:\[\w+\])?\s*=\s*([^;]+);"
    for name, value in re.findall(pattern, path.read_text(), re.MULTILINE):
        value = value.strip()
        if value.startswith("'{"):
            params[name] = np.array([float(item) for item in value[2:-1].split(",")])
        elif value.startswith('"'):
            params[name] = value.strip('"')
        else:
            params[name] = float(value)
    return params


P = read_params(PARAMS)


def source_amplitude(pin_dbm):
    return P["SOURCE_GAIN"] * np.sqrt(800 * 10 ** (pin_dbm / 10) * 1e-3)


def conversion_gain(a, points=96):
    theta = (np.arange(points) + 0.5) * np.pi / points
    v = a * np.cos(theta)
    g = np.sign(v) * np.interp(np.abs(v), P["G_OFFSET_V"], P["G_GAIN"])
    return np.mean(g * np.cos(theta))


def response(f, prefix):
    poles = P[prefix + "_POLE_RE"] + 1j * P[prefix + "_POLE_IM"]
    residues = P[prefix + "_RES_RE"] + 1j * P[prefix + "_RES_IM"]
    return P[prefix + "_DIRECT"] + np.sum(residues / (1j * f - poles))


def rules(fin, amplitude):
    """Each rule as a ratio that must be at least 1 for the point to divide."""
    gin = P["GIN_DC"] / np.sqrt(1 + (fin / P["GIN_POLE_HZ"]) ** 2)
    k = conversion_gain(gin * amplitude)
    division = k * abs(response(fin / 2, "HN"))
    latch = 2 * k ** 2 * response(fin, "HN").real
    no_latch = 1 / latch if latch > 0 else np.inf
    lower = abs(response(fin / 2, "OUT")) / (3 * abs(response(1.5 * fin, "OUT")))
    return np.array([division, no_latch, lower])


def divides(fin, amplitude):
    ratios = rules(fin, amplitude)
    return ratios[0] >= 1 and ratios[1] > 1 and ratios[2] >= 1


def bisect(low, high, test, resolution):
    state = test(low)
    while abs(high - low) > resolution:
        middle = 0.5 * (low + high)
        if test(middle) == state:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def read_grid(path):
    points = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            fin, amplitude, expected = line.split()
            points.append((float(fin), float(amplitude), int(expected)))
    return points


# ----------------------------------------------------------------------------
# Testbench runs
# ----------------------------------------------------------------------------

def run_testbench(grid, folder):
    for tool in ("iverilog", "vvp", "make"):
        assert shutil.which(tool), f"{tool} is not installed"
    result = subprocess.run(["make", "--no-print-directory", "model-tb", f"MODEL_DIR={CASES}",
                             f"GRID={grid}", f"MODEL_TB_DIR={folder}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    return run_testbench(GRID, tmp_path_factory.mktemp("model_tb"))


def test_grid_expectations_follow_the_rules():
    points = read_grid(GRID)
    assert {expected for _, _, expected in points} == {0, 1}
    for fin, amplitude, expected in points:
        ratios = rules(fin, amplitude)
        assert divides(fin, amplitude) == bool(expected), (fin, amplitude)
        if expected:
            assert np.all(ratios >= 1 + MARGIN), (fin, amplitude, ratios)
        else:
            assert np.any(ratios <= 1 - MARGIN), (fin, amplitude, ratios)


def test_grid_covers_each_way_of_not_dividing():
    still = [rules(fin, amplitude) for fin, amplitude, expected in read_grid(GRID) if not expected]
    failing = [tuple(ratios < 1) for ratios in still]
    assert (True, False, False) in failing
    assert (False, True, False) in failing
    assert (False, False, True) in failing


def test_sample_grid_passes(sample_run):
    result, figures = sample_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert "miss:" not in result.stdout
    assert "search_failed" not in result.stdout
    assert figures["grid_points"] == len(read_grid(GRID))
    assert figures["grid_misses"] == 0
    assert figures["pd_check"] == 1
    assert figures["unknown_outputs"] == 0
    for check in ("unknown_check", "startup_check", "runt_check", "cache_check"):
        assert figures[check] == 1, check
    assert figures["runts"] == 0
    assert figures["decisions_per_burst"] <= 2


def test_no_compiler_warnings(sample_run):
    result, _ = sample_run
    assert "warning" not in result.stderr.lower(), result.stderr


def test_edges_match_the_rules(sample_run):
    _, figures = sample_run
    amplitude = source_amplitude(0.0)
    upper = bisect(40e9, 300e9, lambda fin: divides(fin, amplitude), 1e6)
    lower = bisect(40e9, 5e9, lambda fin: divides(fin, amplitude), 1e6)
    assert figures["upper_edge_hz"] == pytest.approx(upper, rel=2e-3)
    assert figures["lower_edge_hz"] == pytest.approx(lower, rel=2e-3)


@pytest.mark.parametrize("name, fin", [("sensitivity_40g_dbm", 40e9),
                                       ("sensitivity_40g5_dbm", 40.5e9)])
def test_sensitivity_matches_the_rules(sample_run, name, fin):
    _, figures = sample_run
    pin = bisect(10.0, -60.0, lambda pin: divides(fin, source_amplitude(pin)), 1e-3)
    assert figures[name] == pytest.approx(pin, abs=0.1)


def test_planted_expectation_is_caught(tmp_path):
    points = read_grid(PLANTED)
    planted = [point for point in points if divides(point[0], point[1]) != bool(point[2])]
    assert len(planted) == 1
    result, figures = run_testbench(PLANTED, tmp_path)
    assert result.returncode != 0
    assert figures["grid_misses"] == 1
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss:")]
    assert len(misses) == 1
    assert "expected 0" in misses[0]


# ----------------------------------------------------------------------------
# Planted model faults
# ----------------------------------------------------------------------------

MODEL = ROOT / "model" / "rfd_div2.sv"
BENCH = ROOT / "model" / "tb_rfd_div2.sv"


def cut(text, start, old, new):
    """text with the first old after start replaced by new."""
    where = text.index(old, text.index(start))
    return text[:where] + new + text[where + len(old):]


FAULTS = {
    # pd at X or Z counted as low
    "pd_unknown_as_low": (
        lambda text: cut(text, "always @(pd)", "      lose_power();", "      release_pd();"),
        "unknown_check"),
    # an edge from X divides
    "edge_from_unknown": (
        lambda text: cut(text, "always @(clock_in)", "      clock_was_low = 1'b0;\n      lose_clock();",
                         "      clock_was_low = 1'b1;"),
        "unknown_check"),
    # pd leaves the toggles in flight
    "pd_keeps_pending_edges": (
        lambda text: cut(text, "task power_down", "    generation++;\n", ""),
        "runt_check"),
    # pd drives the outputs high at once
    "pd_without_guard": (
        lambda text: cut(text, "task power_down", "if (wait_for > 0.0)", "if (0)"),
        "runt_check"),
    # release waits for no input cycles
    "release_at_once": (
        lambda text: cut(text, "task count_edge", "release_left == 0", "1'b1"),
        "startup_check"),
    # division from the first edge in the curve
    "start_at_once": (
        lambda text: cut(text, "task count_edge", "curve_left == 0", "1'b1"),
        "startup_check"),
    # a decision on every edge
    "no_cache": (
        lambda text: cut(cut(text, "always @(clock_in)", "if (amplitude_moved || input_period",
                             "if (1 || input_period"),
                         "function void decide", "stale = period > cached_high", "stale = 1 || period > cached_high"),
        "cache_check"),
}


def run_model(model_text, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    model = folder / "rfd_div2.sv"
    model.write_text(model_text)
    binary = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-o", str(binary), str(model),
                    str(BENCH)], check=True, capture_output=True, text=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(binary), f"+grid={GRID}"], capture_output=True,
                          text=True, timeout=300)


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_model_fault_is_caught(tmp_path, name):
    plant, check = FAULTS[name]
    original = MODEL.read_text()
    planted = plant(original)
    assert planted != original
    result = run_model(planted, tmp_path)
    assert result.returncode != 0
    figures, _, failures = model_bench.parse_bench(result.stdout)
    assert figures[check] == 0, result.stdout[-2000:]
    assert failures
    with pytest.raises(ModelError):
        model_bench.judge_bench(figures, [], failures, result.returncode)
