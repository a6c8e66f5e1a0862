#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block AC runs, model fit and Icarus sweep
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from model import rfdmodel
from model.rfdmodel import ModelError

ROOT       = Path(__file__).resolve().parents[1]
AC_DECK    = ROOT / "model" / "model_ac.sp"
TOP_CELLS  = [ROOT / "cells" / "rfd_div2.spice"]
MODEL_SV   = ROOT / "model" / "rfd_div2.sv"
BENCH_SV   = ROOT / "model" / "tb_rfd_div2.sv"
GENERATOR  = "model/model_bench.py"

NGSPICE_TIMEOUT_S = 1200
ICARUS_TIMEOUT_S  = 1200

# agreement of the Verilog model with the fit's own evaluation
EDGE_AGREEMENT    = 0.005
POWER_AGREEMENT_DB = 0.1

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Block AC runs
# ----------------------------------------------------------------------------

def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise ModelError(f"{name} names a missing file: {path}")
    return path


def build_deck(template, header, netlist, extra=TOP_CELLS):
    """A deck of the template behind the corner's header and the cells."""
    lines = Path(template).read_text().splitlines()
    if not lines or lines[0].startswith("*") or lines[0].startswith("."):
        raise ModelError(f"{template} has no title line")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in extra]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def run_ngspice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice timed out after {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    try:
        check_log(text)
    except ModelError as error:
        raise ModelError(f"{name}: {error} (see {log})") from None
    return log


# A failed operating point prints these errors; the deck then runs the point
# again and echoes one retry line for each failed run.
RETRY_LINE     = "model_ac: retry:"
OP_FAILED      = "error: the operating point could not be simulated successfully."
OP_FAILED_WHY  = ("error: transient op failed, timestep too small",)


def check_log(text):
    """Reject every ngspice error except one failed operating point a retry.

    ngspice writes the errors to stderr and the deck's retry lines to stdout,
    so the two are counted over the whole log, not matched by position.
    """
    lines = [line.strip() for line in text.splitlines()]
    retries = sum(line.startswith(RETRY_LINE) for line in lines)
    failed = 0
    for line in lines:
        lowered = line.lower()
        if lowered == OP_FAILED:
            failed += 1
        elif lowered.startswith("error") and not (retries and lowered in OP_FAILED_WHY):
            raise ModelError(f"ngspice reported '{line}'")
    if failed != retries:
        raise ModelError(f"{failed} failed operating points against {retries} retry lines")
    return retries


def block_runs(folder):
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    run_ngspice(build_deck(AC_DECK, header, netlist), folder, "model_ac")
    return rfdmodel.read_blocks(folder)


# ----------------------------------------------------------------------------
# Icarus sweep
# ----------------------------------------------------------------------------

# lines of tb_rfd_div2.sv that report a failure
FAILURE_PREFIXES = ("search_failed:", "grid_failed:", "start_failed:", "unknown:",
                    "startup:", "runt:", "pd:", "cache:")


def parse_bench(text):
    """Figures and misses that tb_rfd_div2.sv prints."""
    figures, misses, failures = {}, [], []
    for line in text.splitlines():
        if line.startswith("miss:"):
            misses.append(line)
        elif line.startswith(FAILURE_PREFIXES):
            failures.append(line)
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unparsed testbench line: {line}") from None
    return figures, misses, failures


BENCH_FIGURES = ("grid_points", "grid_misses", "pd_check", "unknown_outputs",
                 "upper_edge_hz", "lower_edge_hz", "sensitivity_40g_dbm",
                 "sensitivity_40g5_dbm", "unknown_check", "startup_check", "runt_check",
                 "cache_check", "runts")

# checks of the testbench that print 1 when they pass
BENCH_CHECKS = ("pd_check", "unknown_check", "startup_check", "runt_check", "cache_check")


def run_icarus(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    binary = folder / "tb_rfd_div2.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       str(MODEL_SV), str(BENCH_SV)]
    result = subprocess.run(compile_command, capture_output=True, text=True,
                            timeout=ICARUS_TIMEOUT_S)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[:300]}")
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+grid={folder / 'grid.txt'}"],
                                capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the Icarus sweep timed out after {ICARUS_TIMEOUT_S} s") from None
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    figures, misses, failures = parse_bench(result.stdout)
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the Icarus sweep printed no {', '.join(missing)}")
    judge_bench(figures, misses, failures, result.returncode)
    return figures


def judge_bench(figures, misses, failures, returncode):
    if returncode != 0 or failures:
        raise ModelError("the Icarus sweep failed: "
                         + " | ".join(failures[:5] or [f"vvp exit {returncode}"]))
    if figures["grid_misses"] or misses:
        raise ModelError(f"the Verilog model missed {int(figures['grid_misses'])} of "
                         f"{int(figures['grid_points'])} grid points: {misses[:3]}")
    if figures["unknown_outputs"]:
        raise ModelError(f"the Verilog model drove {int(figures['unknown_outputs'])} "
                         "unknown outputs")
    if figures["runts"]:
        raise ModelError(f"the Verilog model drove {int(figures['runts'])} runt pulses")
    failed = [name for name in BENCH_CHECKS if figures[name] != 1]
    if failed:
        raise ModelError(f"the Verilog model failed {', '.join(failed)}")


# ----------------------------------------------------------------------------
# The model at one corner
# ----------------------------------------------------------------------------

def agree(name, verilog, python, tolerance, relative):
    error = abs(verilog - python) / abs(python) if relative else abs(verilog - python)
    if error > tolerance:
        raise ModelError(f"{name}: the Verilog model gives {verilog:.6g}, the fit "
                         f"{python:.6g}")


def model_at_corner(folder, corner):
    """Block runs, fit, generated include and grid, Icarus sweep.

    Returns (model, figures), the figures being the Verilog model's own.
    """
    folder.mkdir(parents=True, exist_ok=True)
    data = block_runs(folder)
    model = rfdmodel.fit(data, corner)
    estimate = model.delay_s
    model.start_cycles, model.release_cycles, model.delay_s = rfdmodel.startup_parameters(corner)
    model.notes.append(f"START_CYCLES, RELEASE_CYCLES and DELAY_S from "
                       f"{rfdmodel.STARTUP_TABLE.name}, the first-harmonic delay estimate "
                       f"is {1e12 * estimate:.3f} ps")
    rfdmodel.write_include(model, folder / "rfd_div2_params.svh", GENERATOR)
    points = rfdmodel.grid_points(model)
    rfdmodel.write_grid(points, folder / "grid.txt")
    figures = run_icarus(folder)

    # the Verilog model against the fit's own evaluation of the same rules
    amplitude = model.pin_amplitude(0.0)
    agree("upper edge", figures["upper_edge_hz"], model.edge(amplitude, True),
          EDGE_AGREEMENT, True)
    agree("lower edge", figures["lower_edge_hz"], model.edge(amplitude, False),
          EDGE_AGREEMENT, True)
    agree("sensitivity at 40 GHz", figures["sensitivity_40g_dbm"],
          model.sensitivity(40e9), POWER_AGREEMENT_DB, False)
    agree("sensitivity at 40.5 GHz", figures["sensitivity_40g5_dbm"],
          model.sensitivity(40.5e9), POWER_AGREEMENT_DB, False)
    return model, figures


def main():
    meas.ArgumentParser(description="Model of the divider at the corner of $SIGNOFF_CORNER.").parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    folder = meas.run_dir() / "model"
    model, figures = model_at_corner(folder, corner)

    upper = figures["upper_edge_hz"]
    lower = figures["lower_edge_hz"]
    for note in model.notes:
        print(f"note: {note}")
    print(f"upper_edge_ghz = {upper / 1e9:.4f}")
    print(f"lower_edge_ghz = {lower / 1e9:.4f}")
    print(f"range_ratio = {upper / lower:.4f}")
    print(f"sensitivity_40g_dbm = {figures['sensitivity_40g_dbm']:.3f}")
    print(f"sensitivity_40g5_dbm = {figures['sensitivity_40g5_dbm']:.3f}")
    print(f"delay_ps = {1e12 * model.delay_s:.3f}")
    print(f"start_cycles = {model.start_cycles}")
    print(f"release_cycles = {model.release_cycles}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, meas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
