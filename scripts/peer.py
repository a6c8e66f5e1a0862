#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# peer.py  sensitivity against the resistive-load peer at 40 GHz
# ----------------------------------------------------------------------------

import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockdeck
import rfdmeas as meas

ROOT = Path(__file__).resolve().parents[1]
LOG  = "peer_points.log"

# Search range and resolution
# The top stays at -5 dBm because the peer's lock at 0 dBm breaks into a
# jittered pattern at the typical and slow, cold corners, which the bisection
# would take for a failing point above the edge.
PIN_LOW_DBM  = -40.0
PIN_HIGH_DBM = -5.0
PIN_STEP_DB  = 0.25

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

    Both ends are run first: the low end must fail and the high end must
    divide, or the search raises SearchError. Division is taken to hold at
    every power above the lowest one.
    """
    if not high > low:
        raise ValueError(f"the search range {low} to {high} dBm is empty or reversed")
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high):
        raise ValueError(f"{low} to {high} dBm is not a whole number of {step} dB steps")

    def level(index):
        return low + index * step

    if not divides(level(count)):
        raise SearchError(f"no division at the top of the search range, {high:g} dBm")
    if divides(level(0)):
        raise SearchError(f"division already at the bottom of the search range, {low:g} dBm")

    failing, passing = 0, count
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
    meas.report({"sensitivity_dbm":      divider,
                 "peer_sensitivity_dbm": peer,
                 "advantage_db":         peer - divider})


if __name__ == "__main__":
    meas.run_command(main)
