#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  transistor runs, model fit and Icarus sweep
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from benches import rfdmeas as meas
from model import rfdmodel
from model.rfdmodel import ModelError

ROOT       = Path(__file__).resolve().parents[1]
AC_DECK    = ROOT / "model" / "model_ac.sp"
TOP        = "rfd_div2"
TOP_CELL   = ROOT / "cells" / "rfd_div2.spice"
MODEL_SV   = ROOT / "model" / "rfd_div2.sv"
BENCH_SV   = ROOT / "model" / "tb_rfd_div2.sv"
GENERATOR  = "model/model_bench.py"

NGSPICE_TIMEOUT_S = 1200
ICARUS_TIMEOUT_S  = 1200
RETRY_LINE        = "model_ac: retry:"

# transistor runs for start-up and delay
STARTUP_FINS  = (38e9, 40e9, 40.5e9)
RELEASE_FIN   = 40e9
DELAY_FIN     = 40e9
STARTUP_PIN   = -10.0
SIMULATORS    = 2

# agreement of the Verilog model with the fit's own evaluation
EDGE_AGREEMENT    = 0.005
POWER_AGREEMENT_DB = 0.1

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Block AC runs
# ----------------------------------------------------------------------------

def block_runs(folder):
    header = lockdeck.environment_file("SIGNOFF_HEADER")
    netlist = lockdeck.environment_file("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    deck = lockdeck.assemble(AC_DECK.read_text(), header, netlist, [TOP_CELL])
    (folder / AC_DECK.name).write_text(deck)
    run = lockdeck.run_ngspice(folder, AC_DECK.name, "model_ac", NGSPICE_TIMEOUT_S,
                               retry_line=RETRY_LINE)
    return rfdmodel.read_blocks(folder), run


# ----------------------------------------------------------------------------
# Start-up and delay from the transistors
# ----------------------------------------------------------------------------

@dataclass
class Startup:
    starts:         dict
    delays_s:       dict
    release_cycles: float
    cpu_s:          float = 0.0

    @property
    def start_fin(self):
        if not self.starts:
            raise ModelError("no start-up counts")
        return max(self.starts, key=lambda fin: self.starts[fin])

    @property
    def start_cycles(self):
        return self.starts[self.start_fin]

    @property
    def delay_s(self):
        if DELAY_FIN not in self.delays_s:
            raise ModelError(f"no delay at {DELAY_FIN / 1e9:g} GHz")
        return self.delays_s[DELAY_FIN]


def figure(figures, name, where):
    if name not in figures:
        raise ModelError(f"{where} gave no {name}")
    value = figures[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise ModelError(f"{where} gave {name} = {value}")
    return value


def transistor_run(folder, deck, record, read, fin):
    """One start-up run of deck at fin; returns (figures, CPU seconds)."""
    name = f"{deck.stem}_{fin / 1e9:g}g"
    run, where = lockdeck.deck_point(deck, record, TOP, fin, STARTUP_PIN, folder / name,
                                     [TOP_CELL])
    try:
        return read(folder / name, fin), run.cpu_s
    except meas.MeasureError as error:
        raise ModelError(f"{where}: {error}") from None


def startup_of(lock, release):
    """Startup from {fin: lock figures} and the power-down figures."""
    starts = {fin: figure(figures, "start_cycles", f"the lock deck at {fin / 1e9:g} GHz")
              for fin, figures in lock.items()}
    delays = {fin: 1e-12 * figure(figures, "delay_ps", f"the lock deck at {fin / 1e9:g} GHz")
              for fin, figures in lock.items()}
    cycles = figure(release, "release_cycles", "the power-down deck")
    return Startup(starts, delays, cycles)


def run_all(folder):
    """Block AC runs and the start-up runs, two ngspice processes at a time.

    Returns (block data, Startup, CPU seconds of the block AC run).
    """
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=SIMULATORS) as pool:
        release = pool.submit(transistor_run, folder, lockdeck.PD_DECK, "pd.txt",
                              lockdeck.read_release, RELEASE_FIN)
        locks = {fin: pool.submit(transistor_run, folder, lockdeck.DECK, "lock.txt",
                                  lockdeck.read_startup, fin)
                 for fin in STARTUP_FINS}
        blocks = pool.submit(block_runs, folder)
        jobs = [release, *locks.values(), blocks]
        _, waiting = wait(jobs, return_when=FIRST_EXCEPTION)
        for job in waiting:
            job.cancel()
    errors = [job.exception() for job in jobs if not job.cancelled() and job.exception()]
    if errors:
        raise errors[0]

    data, ac_run = blocks.result()
    lock = {fin: job.result()[0] for fin, job in locks.items()}
    startup = startup_of(lock, release.result()[0])
    startup.cpu_s = sum(job.result()[1] for job in [*locks.values(), release])
    return data, startup, ac_run.cpu_s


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


def model_at_corner(folder, corner, startup=None, data=None):
    """Fit, generated include and grid, Icarus sweep.

    data are the block AC runs, run here when not given. Without startup,
    START_CYCLES and RELEASE_CYCLES are 1 and DELAY_S is the fit's estimate,
    which leaves the edges and sensitivities of the sweep as they are.
    Returns (model, figures), the figures being the Verilog model's own.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if data is None:
        data, _ = block_runs(folder)
    model = rfdmodel.fit(data, corner)
    estimate = model.delay_s
    if startup is None:
        model.notes.append(f"no start-up runs, so START_CYCLES and RELEASE_CYCLES are 1 and "
                           f"DELAY_S is the first-harmonic estimate, {1e12 * estimate:.3f} ps")
    else:
        model.start_cycles, model.release_cycles = rfdmodel.startup_counts(
            startup.start_cycles, startup.release_cycles)
        model.delay_s = startup.delay_s
        model.notes.append(f"START_CYCLES {model.start_cycles} and RELEASE_CYCLES "
                           f"{model.release_cycles} are the transistors' counts rounded up, "
                           f"the first-harmonic delay estimate is {1e12 * estimate:.3f} ps")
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


def startup_notes(startup, ac_cpu_s):
    starts = ", ".join(f"{cycles:.3f} at {fin / 1e9:g} GHz"
                       for fin, cycles in startup.starts.items())
    delays = ", ".join(f"{1e12 * delay:.3f} ps at {fin / 1e9:g} GHz"
                       for fin, delay in startup.delays_s.items())
    return [
        f"start_cycles, release_cycles and delay_ps from this run's transistors: the lock "
        f"deck at {', '.join(f'{fin / 1e9:g}' for fin in STARTUP_FINS)} GHz and the "
        f"power-down deck at {RELEASE_FIN / 1e9:g} GHz, {STARTUP_PIN:g} dBm",
        f"start-up cycles {starts}",
        f"delays {delays}",
        f"CPU of the start-up runs {startup.cpu_s:.1f} s, of the block AC run {ac_cpu_s:.1f} s",
    ]


def main():
    meas.ArgumentParser(description="Model of the divider at the corner of $SIGNOFF_CORNER.").parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    folder = meas.run_dir() / "model"
    data, startup, ac_cpu_s = run_all(folder)
    model, figures = model_at_corner(folder, corner, startup, data)

    upper = figures["upper_edge_hz"]
    lower = figures["lower_edge_hz"]
    for note in startup_notes(startup, ac_cpu_s) + model.notes:
        print(f"note: {note}")
    print(f"upper_edge_ghz = {upper / 1e9:.4f}")
    print(f"lower_edge_ghz = {lower / 1e9:.4f}")
    print(f"range_ratio = {upper / lower:.4f}")
    print(f"sensitivity_40g_dbm = {figures['sensitivity_40g_dbm']:.3f}")
    print(f"sensitivity_40g5_dbm = {figures['sensitivity_40g5_dbm']:.3f}")
    print(f"start_cycles = {startup.start_cycles:.3f}")
    print(f"release_cycles = {startup.release_cycles:.3f}")
    print(f"delay_ps = {1e12 * startup.delay_s:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, meas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
