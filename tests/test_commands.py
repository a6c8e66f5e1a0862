# ----------------------------------------------------------------------------
# test_commands.py  post scripts run as the benches run them
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPTS = ROOT / "benches"

FIN = 40e9
T = 2 / FIN


def run(script, folder, *args, fin=FIN):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if fin is not None:
        env["SIGNOFF_FIN"] = repr(fin)
    result = subprocess.run([sys.executable, str(SCRIPTS / script), *args], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result, figures


def assert_failed(result, reason):
    assert result.returncode == 1
    assert "=" not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert reason in lines[0]


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17s}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def division(periods=60, amplitude=0.2):
    time = np.arange(periods * 100 + 1) * (T / 100)
    diff = amplitude * np.sin(2 * np.pi * time / T + 0.3)
    return time, 2.4 + diff / 2, 2.4 - diff / 2


def junction_nodes(time):
    """Quad and lower-pair nodes whose largest bias is qbn-xp 0.33 V and lbn-en 0.22 V,
    with qbp 3 mV above qbn in the mean."""
    output = np.cos(2 * np.pi * time / T)
    carrier = np.cos(4 * np.pi * time / T)
    return {
        "qbp": 2.453 - 0.10 * carrier,
        "qbn": 2.45 + 0.10 * carrier,
        "xp":  2.37 - 0.15 * output,
        "xn":  2.39 - 0.15 * output,
        "lbp": 1.30 - 0.08 * output,
        "lbn": 1.30 + 0.08 * output,
        "ep":  1.20 - 0.03 * carrier,
        "en":  1.19 - 0.03 * carrier,
    }


# ----------------------------------------------------------------------------
# Missing and garbled data, every script
# ----------------------------------------------------------------------------

COMMANDS = [
    ("lock_post.py",   "lock.txt",   ()),
    ("pd_post.py",     "pd.txt",     ("--release", "2e-9")),
    ("kick_post.py",   "kick.txt",   ("--kick", "2e-9")),
    ("levels_post.py", "levels.txt", ()),
    ("stress_post.py", "stress.txt", ()),
    ("loop_post.py",   "loop.txt",   ()),
]


@pytest.mark.parametrize("script, data, args", COMMANDS)
def test_missing_data_file_fails(tmp_path, script, data, args):
    result, _ = run(script, tmp_path, *args)
    assert_failed(result, f"{data} is missing")


@pytest.mark.parametrize("script, data, args", COMMANDS)
def test_garbled_data_file_fails(tmp_path, script, data, args):
    (tmp_path / data).write_text(" time              outp\n 0.0000000000e+00  1.2O00000000e+00\n")
    result, _ = run(script, tmp_path, *args)
    assert_failed(result, "garbled")


# ----------------------------------------------------------------------------
# lock_post.py
# ----------------------------------------------------------------------------

# The output's first rising crossing is at (1 - 0.3 / 2 pi) T, 1.905 input
# periods, and every crossing lags a rising crossing of the input by 22.61 ps
# modulo the input period.
START_CYCLES = 2 * (1 - 0.3 / (2 * np.pi))
DELAY_PS = 1e12 * (T / 2 - 0.3 * T / (2 * np.pi))


def lock_record(folder, settling=None, drop=None, **options):
    time, outp, outn = division(**options)
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    columns = {"time": time, "inp": 1.5 + vin / 2, "inn": 1.5 - vin / 2, "outp": outp,
               "outn": outn, "isupply": 0.0243 + 0 * time}
    columns |= junction_nodes(time)
    if settling is not None:
        columns["xp"] = columns["xp"] - settling * (time < 10 * T)
    if drop is not None:
        del columns[drop]
    write_wrdata(folder / "lock.txt", columns)


def test_lock_command(tmp_path):
    lock_record(tmp_path)
    result, figures = run("lock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"phase_drift_deg", "period_error_pct", "swing_mvpp", "supply_ma",
                            "vbc_quad_dyn_v", "vbc_lower_dyn_v", "qb_dc_mv", "start_cycles",
                            "delay_ps"}
    assert figures["phase_drift_deg"] < 0.01
    assert figures["qb_dc_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["start_cycles"] == pytest.approx(START_CYCLES, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(DELAY_PS, abs=0.05)
    assert figures["swing_mvpp"] == pytest.approx(400, rel=0.01)
    assert figures["supply_ma"] == pytest.approx(24.3)
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.33, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.22, abs=1e-3)
    assert "worst quad pair qbn-xp in the lock window" in result.stdout
    assert "worst lower pair lbn-en in the lock window" in result.stdout


def test_lock_command_reports_no_division(tmp_path):
    lock_record(tmp_path, amplitude=0.03)
    result, figures = run("lock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_drift_deg"] == 360
    assert figures["period_error_pct"] == 100
    assert "start_cycles" not in figures and "delay_ps" not in figures
    assert "start_cycles and delay_ps not measured" in result.stdout
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.33, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.22, abs=1e-3)


def test_lock_command_ignores_bias_while_settling(tmp_path):
    lock_record(tmp_path, settling=0.5)
    result, figures = run("lock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.33, abs=1e-3)


@pytest.mark.parametrize("column", ["qbp", "xn", "lbn", "ep", "inp", "inn"])
def test_lock_command_without_junction_column(tmp_path, column):
    lock_record(tmp_path, drop=column)
    result, _ = run("lock_post.py", tmp_path)
    assert_failed(result, f"no column '{column}'")


def test_lock_command_with_garbled_junction_column(tmp_path):
    lock_record(tmp_path)
    path = tmp_path / "lock.txt"
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[-1] = fields[-1].replace("e", "x")
    lines[300] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run("lock_post.py", tmp_path)
    assert_failed(result, "garbled")


def test_lock_command_with_garbled_file(tmp_path):
    lock_record(tmp_path)
    path = tmp_path / "lock.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40] + "#" + lines[200][41:]
    path.write_text("\n".join(lines) + "\n")
    result, _ = run("lock_post.py", tmp_path)
    assert_failed(result, "garbled")


def test_lock_command_without_supply_column(tmp_path):
    time, outp, outn = division()
    write_wrdata(tmp_path / "lock.txt", {"time": time, "outp": outp, "outn": outn})
    result, _ = run("lock_post.py", tmp_path)
    assert_failed(result, "no column 'isupply'")


def test_lock_command_without_fin(tmp_path):
    lock_record(tmp_path)
    result, _ = run("lock_post.py", tmp_path, fin=None)
    assert_failed(result, "SIGNOFF_FIN is not set")


# ----------------------------------------------------------------------------
# pd_post.py and kick_post.py
# ----------------------------------------------------------------------------

def test_pd_command(tmp_path):
    release = 2e-9
    time, outp, outn = division(periods=140)
    off = time < release
    outp[off], outn[off] = 3.0, 3.0
    current = np.where(time < release + 0.2 * T, 4e-6, 0.024)
    write_wrdata(tmp_path / "pd.txt", {"time": time, "outp": outp, "outn": outn,
                                       "isupply": current})
    result, figures = run("pd_post.py", tmp_path, "--release", "2e-9")
    assert result.returncode == 0, result.stderr
    assert figures["pd_supply_ua"] == pytest.approx(4.0)
    assert figures["phase_drift_deg"] < 0.01
    # release at 40 output periods, first rising crossing 0.952 T later
    assert figures["release_cycles"] == pytest.approx(START_CYCLES, abs=0.01)
    assert figures["swing_mvpp"] == pytest.approx(400, rel=0.01)


def test_pd_command_without_release(tmp_path):
    result, _ = run("pd_post.py", tmp_path)
    assert_failed(result, "--release")


def test_kick_command(tmp_path):
    time = np.linspace(0, 5e-9, 2001)
    diff = np.where(time > 2e-9, 0.2 * np.exp(-(time - 2e-9) / 0.25e-9), 0)
    write_wrdata(tmp_path / "kick.txt", {"time": time, "outp": 1.2 + diff / 2,
                                         "outn": 1.2 - diff / 2})
    result, figures = run("kick_post.py", tmp_path, "--kick", "2e-9", fin=None)
    assert result.returncode == 0, result.stderr
    assert figures == {"residual_mv": pytest.approx(200 * np.exp(-4), rel=1e-3)}


def test_kick_command_with_short_record(tmp_path):
    time = np.linspace(0, 2.5e-9, 201)
    write_wrdata(tmp_path / "kick.txt", {"time": time, "outp": 0 * time, "outn": 0 * time})
    result, _ = run("kick_post.py", tmp_path, "--kick", "2e-9", fin=None)
    assert_failed(result, "before kick + 1 ns")


def test_kick_command_with_bad_time(tmp_path):
    result, _ = run("kick_post.py", tmp_path, "--kick", "soon", fin=None)
    assert_failed(result, "soon")


# ----------------------------------------------------------------------------
# levels_post.py
# ----------------------------------------------------------------------------

def test_levels_command(tmp_path):
    shutil.copy(CASES / "levels_op.txt", tmp_path / "levels.txt")
    result, figures = run("levels_post.py", tmp_path, fin=None)
    assert result.returncode == 0, result.stderr
    assert figures == {"tail_headroom_v": 0.3, "vbc_quad_max_v": 0.09, "vbc_lower_max_v": 0.19}
    assert "worst quad pair qbn-xn" in result.stdout


# ----------------------------------------------------------------------------
# stress_post.py
# ----------------------------------------------------------------------------

LISTING = """\
  1371 : q.xdut.x1.xq1.qnpn13g2 xdut.c1 xdut.b1 xdut.e1 xdut.x1.xq1.s1 xdut.x1.xq1.t xdut.x1.xq1:npn13g2_nx_vbic dtemp=0 m=1
  1371 : q.xdut.x2.xq1.qnpn13g2 xdut.c2 xdut.b2 0 xdut.x2.xq1.s1 xdut.x2.xq1.t xdut.x2.xq1:npn13g2_nx_vbic dtemp=0 m=1
"""


SAVED_NODES = {
    "qbp": "xdut.qbp",
    "qbn": "xdut.qbn",
    "xp":  "xdut.xp",
    "xn":  "xdut.xn",
    "lbp": "xdut.lbp",
    "lbn": "xdut.lbn",
    "ep":  "xdut.xcore.xmix_ep",
    "en":  "xdut.xcore.xmix_en",
}


def stress_record(folder, first, second, amplitude=0.2, drop=None):
    time, outp, outn = division(amplitude=amplitude)
    ripple = np.sin(2 * np.pi * FIN * time)
    columns = {"time": time, "outp": outp, "outn": outn,
               "xdut.c1": 2.0 + (first - 1.0) * ripple, "xdut.e1": 1.0 + 0 * time,
               "xdut.c2": 1.0 + (second - 1.0) * ripple}
    for device in ("x1", "x2"):
        columns[f"q.xdut.{device}.xq1.qnpn13g2#collci"] = 0 * time
    for node, values in junction_nodes(time).items():
        columns[SAVED_NODES[node]] = values
    if drop is not None:
        del columns[drop]
    write_wrdata(folder / "stress.txt", columns)
    (folder / "run.log").write_text(LISTING)


@pytest.mark.parametrize("first, second, device", [
    (1.45, 1.25, "xdut.x1.xq1"),
    (1.25, 1.45, "xdut.x2.xq1"),
])
def test_stress_command(tmp_path, first, second, device):
    stress_record(tmp_path, first, second)
    result, figures = run("stress_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vce_max_v"] == pytest.approx(1.45, rel=1e-3)
    assert figures["phase_drift_deg"] < 0.01
    assert figures["vbc_quad_dyn_v"] == pytest.approx(0.33, abs=1e-3)
    assert figures["vbc_lower_dyn_v"] == pytest.approx(0.22, abs=1e-3)
    assert f"worst {device} " in result.stdout
    assert "worst quad pair qbn-xp in the lock window" in result.stdout
    assert "worst lower pair lbn-en in the lock window" in result.stdout


def test_stress_command_without_junction_column(tmp_path):
    stress_record(tmp_path, 1.45, 1.25, drop="xdut.xcore.xmix_en")
    result, _ = run("stress_post.py", tmp_path)
    assert_failed(result, "no column 'xdut.xcore.xmix_en'")


def test_stress_command_refuses_a_silent_divider(tmp_path):
    stress_record(tmp_path, 1.45, 1.25, amplitude=0.12)
    result, _ = run("stress_post.py", tmp_path)
    assert_failed(result, "not dividing")


def test_stress_command_without_listing(tmp_path):
    stress_record(tmp_path, 1.45, 1.25)
    (tmp_path / "run.log").unlink()
    result, _ = run("stress_post.py", tmp_path)
    assert_failed(result, "run.log is missing")


def test_stress_command_with_unlisted_device(tmp_path):
    stress_record(tmp_path, 1.45, 1.25)
    (tmp_path / "run.log").write_text(LISTING.splitlines()[0] + "\n")
    result, _ = run("stress_post.py", tmp_path)
    assert_failed(result, "not in the listing: xdut.x2.xq1")


# ----------------------------------------------------------------------------
# loop_post.py
# ----------------------------------------------------------------------------

def test_loop_command(tmp_path):
    shutil.copy(CASES / "tian_toy_loop.txt", tmp_path / "loop.txt")
    result, figures = run("loop_post.py", tmp_path, fin=None)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"phase_margin_deg", "crossover_ghz"}
    assert figures["phase_margin_deg"] == pytest.approx(44.4, abs=1.0)
    assert "worst case cm_pos" in result.stdout


def test_loop_command_with_short_sweep(tmp_path):
    lines = (CASES / "tian_toy_loop.txt").read_text().splitlines()
    (tmp_path / "loop.txt").write_text("\n".join(lines[:5]) + "\n")
    result, _ = run("loop_post.py", tmp_path, fin=None)
    assert_failed(result, "top of the sweep")


def test_loop_command_without_run_folder(tmp_path):
    result, _ = run("loop_post.py", tmp_path / "absent", fin=None)
    assert_failed(result, "does not exist")
