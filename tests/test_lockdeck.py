# ----------------------------------------------------------------------------
# test_lockdeck.py  shared deck builder and ngspice runner
# ----------------------------------------------------------------------------

import os
import shlex
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import lockdeck
from benches import rfdmeas as meas

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------------

def test_deck_keeps_its_title_and_includes_in_order(tmp_path):
    top = tmp_path / "top.spice"
    text = "Title line\n.include cells/rfd_div2.spice\nv1 a 0 1\n.end\n"
    deck = lockdeck.assemble(text, "/h.spice", "/n.spice", [top], parameters={"fin": "4e+10"})
    lines = deck.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:5] == [".include /h.spice", ".include /n.spice", f".include {top}",
                          ".param fin=4e+10"]
    assert "v1 a 0 1" in lines
    assert not any("cells/" in line for line in lines)


def test_deck_without_a_title_fails():
    for text in ("* no title\nv1 a 0 1\n", ".include x\n", ""):
        with pytest.raises(meas.MeasureError, match="title"):
            lockdeck.assemble(text, "/h.spice", "/n.spice")


def test_deck_without_top_keeps_its_own_divider():
    text = "title\nxdut vcc 0 inp inn outp outn iref pd rfd_div2\n"
    deck = lockdeck.assemble(text, "h", "n")
    assert "xdut vcc 0 inp inn outp outn iref pd rfd_div2" in deck.splitlines()


def test_power_down_deck_names_the_top_cell():
    deck = lockdeck.build_deck(lockdeck.PD_DECK.read_text(), "rfd_div2_res", 40e9, -10,
                               "/run/header.spice", "/run/cells.spice")
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert [dut[-1] for dut in duts] == ["rfd_div2_res"]
    assert ".param pin=-10" in deck.splitlines()


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(meas.MeasureError, match="SIGNOFF_HEADER is not set"):
        lockdeck.environment_file("SIGNOFF_HEADER")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(meas.MeasureError, match="missing"):
        lockdeck.environment_file("SIGNOFF_HEADER")


# ----------------------------------------------------------------------------
# Release time of the power-down deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("2.05n", 2.05e-9), ("2.05e-9", 2.05e-9),
                                         ("1meg", 1e6), ("3p", 3e-12), ("0.5U", 0.5e-6)])
def test_spice_numbers(text, value):
    assert lockdeck.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2.05x", "{a+b}", "n", ""])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(meas.MeasureError):
        lockdeck.spice_number(text)


def test_release_of_the_deck_is_that_of_its_post_script():
    with open(ROOT / "signoff" / "divider.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    words = shlex.split(benches["pd"]["post"])
    posted = float(words[words.index("--release") + 1])
    assert lockdeck.deck_release(lockdeck.PD_DECK.read_text()) == pytest.approx(posted)


@pytest.mark.parametrize("text", ["title\n", "title\n.param release = 1n\n.param release = 2n\n",
                                  "title\n.param release = {2n}\n"])
def test_missing_or_garbled_release_fails(text):
    with pytest.raises(meas.MeasureError):
        lockdeck.deck_release(text)


# ----------------------------------------------------------------------------
# Runner, on a stand-in for ngspice
# ----------------------------------------------------------------------------

@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """Writes a stand-in ngspice from shell lines and puts it first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(script):
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
        return tmp_path
    return write


def test_clean_run_keeps_its_log(simulator):
    folder = simulator("echo 'No. of Data Rows : 10'\n")
    run = lockdeck.run_ngspice(folder, "lock.sp", "lock", 30)
    assert "No. of Data Rows" in run.text
    assert (folder / "lock.log").read_text() == run.text
    assert run.retries == 0
    assert run.cpu_s >= 0


def test_error_line_fails(simulator):
    folder = simulator("echo 'Error: no such vector outp' >&2\n")
    with pytest.raises(meas.MeasureError, match="lock at 40 GHz: .*no such vector"):
        lockdeck.run_ngspice(folder, "lock.sp", "lock at 40 GHz", 30)


def test_exit_code_fails(simulator):
    folder = simulator("exit 3\n")
    with pytest.raises(meas.MeasureError, match="exit code 3"):
        lockdeck.run_ngspice(folder, "lock.sp", "lock", 30)


def test_run_over_time_fails(simulator):
    folder = simulator("exec sleep 20\n")
    with pytest.raises(meas.MeasureError, match="ran over 0.5 s"):
        lockdeck.run_ngspice(folder, "lock.sp", "lock", 0.5)


def test_retry_lines_answer_failed_points_only_when_asked(simulator):
    folder = simulator(f"cat {CASES / 'model_ac_retry.log'}\n")
    run = lockdeck.run_ngspice(folder, "model_ac.sp", "model_ac", 30,
                               retry_line="model_ac: retry:")
    assert run.retries == 1
    with pytest.raises(meas.MeasureError, match="Transient op failed"):
        lockdeck.run_ngspice(folder, "model_ac.sp", "model_ac", 30)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(meas.MeasureError, match="not installed"):
        lockdeck.run_ngspice(tmp_path, "lock.sp", "lock", 30)
