#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# edge_bench.py  locking edges of the transistors against the model
# ----------------------------------------------------------------------------

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from model import model_bench
from benches import rfdmeas as meas
from model.rfdmodel import ModelError

TOP      = "rfd_div2"
TOP_CELL = Path(__file__).resolve().parents[1] / "cells" / "rfd_div2.spice"

# the lock rows' own test of division
DIVIDES_DRIFT_DEG = 5.0

# brackets: the wide and margin rows divide at 46 and 27 GHz
UPPER_BRACKET_HZ = (46e9, 110e9)
LOWER_BRACKET_HZ = (27e9, 15e9)
TOLERANCE        = 0.005


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect_edge(divides, inside, outside, tolerance=TOLERANCE):
    """Bracket of the edge between a dividing and a failing frequency.

    Both ends are tried first, and a bracket that does not hold fails. The
    bracket is halved on a log scale until it is within tolerance of its
    dividing end. Returns (inside, outside).
    """
    if not divides(inside):
        raise meas.MeasureError(f"no division at {inside / 1e9:g} GHz, the dividing end")
    if divides(outside):
        raise meas.MeasureError(f"division at {outside / 1e9:g} GHz, the failing end")
    while abs(outside - inside) > tolerance * inside:
        middle = math.sqrt(inside * outside)
        if divides(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def edge_of(bracket):
    """The edge as the geometric middle of the final bracket."""
    return math.sqrt(bracket[0] * bracket[1])


def error_pct(model, transistors):
    if transistors <= 0:
        raise meas.MeasureError("transistor edge must be positive")
    return 100.0 * abs(model - transistors) / transistors


# ----------------------------------------------------------------------------
# Transistor searches
# ----------------------------------------------------------------------------

class Transistors:
    def __init__(self, folder, pin, log):
        self.folder = folder
        self.pin = pin
        self.log = log

    def divides(self, fin):
        name = f"lock_fin{fin / 1e9:.4f}g"
        figures = lockdeck.lock_point(TOP, fin, self.pin, self.folder / name,
                                      includes=[TOP_CELL])
        drift = figures["phase_drift_deg"]
        verdict = drift <= DIVIDES_DRIFT_DEG
        self.log(f"{fin / 1e9:.4f} GHz {self.pin:g} dBm: drift {drift:.4g} deg, "
                 f"swing {figures['swing_mvpp']:.1f} mVpp, "
                 f"{'divides' if verdict else 'fails'}")
        return verdict

    def edge(self, bracket):
        return bisect_edge(self.divides, *bracket)


def main():
    parser = meas.ArgumentParser(description="Edges at 0 dBm, transistors and model.")
    parser.add_argument("--pin", type=float, default=None,
                        help="input power in dBm (default: $SIGNOFF_PIN)")
    args = parser.parse_args()
    pin = args.pin if args.pin is not None else meas.env_float("SIGNOFF_PIN")
    if pin != 0.0:
        raise meas.MeasureError("the model's edges are searched at 0 dBm only")
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    folder = meas.run_dir()

    log_path = folder / "edge_points.log"
    lines = []

    def log(text):
        lines.append(text)
        log_path.write_text("\n".join(lines) + "\n")

    # the two transistor searches side by side, the model meanwhile
    transistors = Transistors(folder / "transistors", pin, log)
    with ThreadPoolExecutor(max_workers=2) as pool:
        upper_job = pool.submit(transistors.edge, UPPER_BRACKET_HZ)
        lower_job = pool.submit(transistors.edge, LOWER_BRACKET_HZ)
        upper, lower = upper_job.result(), lower_job.result()

    _, figures = model_bench.model_at_corner(folder / "model", corner)

    upper_transistors, lower_transistors = edge_of(upper), edge_of(lower)
    upper_model, lower_model = figures["upper_edge_hz"], figures["lower_edge_hz"]
    print(f"edge_transistors_ghz = {upper_transistors / 1e9:.3f}")
    print(f"edge_model_ghz = {upper_model / 1e9:.3f}")
    print(f"error_pct = {error_pct(upper_model, upper_transistors):.3f}")
    print(f"lower_transistors_ghz = {lower_transistors / 1e9:.3f}")
    print(f"lower_model_ghz = {lower_model / 1e9:.3f}")
    print(f"lower_error_pct = {error_pct(lower_model, lower_transistors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, meas.MeasureError) as error:
        print(f"edge: {error}", file=sys.stderr)
        sys.exit(1)
