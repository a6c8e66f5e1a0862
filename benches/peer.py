#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# peer.py  sensitivity against the resistive-load peer at 40 GHz
# ----------------------------------------------------------------------------

import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from model import model_bench
from benches import rfdmeas as meas
from model.rfdmodel import ModelError

ROOT = Path(__file__).resolve().parents[1]
LOG  = "peer_points.log"

# Search range and resolution
# The top stays at -5 dBm because the peer's lock at 0 dBm breaks into a
# jittered pattern at the typical and slow, cold corners, which the bisection
# would take for a failing point above the edge.
PIN_LOW_DBM  = -40.0
PIN_HIGH_DBM = -5.0
PIN_STEP_DB  = 0.25
PIN_SCAN_DB  = 5.0

# the model testbench searches its sensitivity at this input frequency
MODEL_FIN_HZ = 40e9

DIVIDERS = {
    "rfd_div2":     ["cells/rfd_div2.spice"],
    "rfd_div2_res": ["cells/rfd_rcore.spice", "cells/rfd_div2_res.spice"],
}


class SearchError(meas.MeasureError):
    pass


class Stopped(SearchError):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def lowest_dividing(divides, low=PIN_LOW_DBM, high=PIN_HIGH_DBM, step=PIN_STEP_DB):
    """Lowest power on the grid low, low + step, ... high at which divides(pin) holds.

    Both ends are run first, and the low end must fail. When the high end
    fails too, the grid is stepped down by PIN_SCAN_DB to the first dividing
    power, because a resistive-load core can lose division at high power;
    with none the search raises SearchError. Division is taken to hold at
    every power between the lowest one and the dividing power found.
    """
    if not high > low:
        raise ValueError(f"the search range {low} to {high} dBm is empty or reversed")
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high):
        raise ValueError(f"{low} to {high} dBm is not a whole number of {step} dB steps")

    def level(index):
        return low + index * step

    top_divides = divides(level(count))
    if divides(level(0)):
        raise SearchError(f"division already at the bottom of the search range, {low:g} dBm")
    passing = count if top_divides else None
    stride = max(1, round(PIN_SCAN_DB / step))
    index = count - stride
    while passing is None and index > 0:
        if divides(level(index)):
            passing = index
        index -= stride
    if passing is None:
        raise SearchError(f"no division in the search range, {low:g} to {high:g} dBm")

    failing = 0
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if divides(level(middle)):
            passing = middle
        else:
            failing = middle
    return level(passing)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

class PointLog:
    def __init__(self, path):
        self.path = Path(path)
        self.lock = threading.Lock()
        self.path.write_text(f"{'top':<14} {'pin_dbm':>8} {'drift_deg':>10} "
                             f"{'swing_mvpp':>11} {'divides':>8} {'seconds':>8}\n")

    def add(self, top, pin, figures, divides, seconds):
        line = (f"{top:<14} {pin:>8.2f} {figures['phase_drift_deg']:>10.3f} "
                f"{figures['swing_mvpp']:>11.1f} {'yes' if divides else 'no':>8} "
                f"{seconds:>8.1f}\n")
        with self.lock:
            with self.path.open("a") as handle:
                handle.write(line)

    def fail(self, top, pin, error):
        with self.lock:
            with self.path.open("a") as handle:
                handle.write(f"{top:<14} {pin:>8.2f} failed: {error}\n")


def divider_test(top, fin, run_dir, log, stopped):
    includes = [ROOT / name for name in DIVIDERS[top]]

    def divides(pin):
        if stopped.is_set():
            raise Stopped("stopped after the other search failed")
        folder = run_dir / f"{top}_pin{pin:+.2f}"
        started = time.monotonic()
        try:
            figures = lockdeck.lock_point(top, fin, pin, folder, includes)
        except meas.MeasureError as error:
            log.fail(top, pin, error)
            raise
        dividing = figures["phase_drift_deg"] <= meas.DIVIDING_DRIFT_DEG
        log.add(top, pin, figures, dividing, time.monotonic() - started)
        return dividing

    return divides


def search(top, fin, run_dir, log, stopped):
    try:
        return lowest_dividing(divider_test(top, fin, run_dir, log, stopped))
    except Stopped:
        raise
    except meas.MeasureError as error:
        stopped.set()
        raise meas.MeasureError(f"{top}: {error}") from None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def comparison(divider, peer, model):
    """Printed figures from the lowest dividing powers in dBm of the three.

    The advantage is positive when the divider needs less power than the
    peer, and the error is positive when the model needs more than the divider.
    """
    return {"sensitivity_dbm":       divider,
            "peer_sensitivity_dbm":  peer,
            "advantage_db":          peer - divider,
            "model_sensitivity_dbm": model,
            "sensitivity_error_db":  model - divider}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    meas.ArgumentParser(description="Lowest dividing input power of rfd_div2 and "
                        "rfd_div2_res at $SIGNOFF_FIN, in $SIGNOFF_DIR.").parse_args()
    fin = meas.input_frequency()
    run_dir = meas.run_dir()
    log = PointLog(run_dir / LOG)
    stopped = threading.Event()

    # two searches side by side, one ngspice process each
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {top: pool.submit(search, top, fin, run_dir, log, stopped)
                   for top in DIVIDERS}
        errors = [future.exception() for future in futures.values() if future.exception()]

    # the search that failed first names the cause, the other one only stopped
    if errors:
        raise min(errors, key=lambda error: isinstance(error, Stopped))

    divider = futures["rfd_div2"].result()
    peer = futures["rfd_div2_res"].result()

    # the model fitted at the same corner, against the divider's own search
    if fin != MODEL_FIN_HZ:
        raise meas.MeasureError(f"the model's sensitivity is searched at "
                                f"{MODEL_FIN_HZ / 1e9:g} GHz, not {fin / 1e9:g} GHz")
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    try:
        _, figures = model_bench.model_at_corner(run_dir / "model", corner)
    except (ModelError, meas.MeasureError) as error:
        raise meas.MeasureError(f"model: {error}") from None
    model = figures["sensitivity_40g_dbm"]

    meas.report(comparison(divider, peer, model))


if __name__ == "__main__":
    meas.run_command(main)
