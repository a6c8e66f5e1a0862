#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the testbenches' own runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from model import rfdmodel
from searches import simpoint
from plots.pngtext import add_text_chunk

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/divider.toml"
OUT     = ROOT / "build" / "plots"
POINTS  = ROOT / "build" / "margins" / "points.csv"
DOC     = ROOT / "doc"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue",
           "fast_cold": "tab:green"}

# The stamp names HEAD, so the plots are refused while any of these, which
# the plots and their runs are made from, differs from it.
GENERATOR = ("Makefile", "benches", "model", "searches", "plots", "cells", "layout", "signoff")

DIVIDES_DRIFT_DEG = 5.0
CURVE_FINS        = np.geomspace(10e9, 110e9, 90)
OUTPUT_WINDOW_S   = 200e-12
TOP_DBM           = 5.0


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(bench, corner, at):
    point = simpoint.point(bench, corner, **at)
    return simpoint.run_point(CONFIG, point, OUT)


def model_of(result):
    folders = sorted(result.folder.glob("spec/model/*/model"))
    if len(folders) != 1:
        raise meas.MeasureError(f"{result.folder}: {len(folders)} model folders, one expected")
    return rfdmodel.fit(rfdmodel.read_blocks(folders[0]), result.point.corner)


def lock_record(result):
    tables = sorted(result.folder.glob("spec/lock/*/lock.txt"))
    if len(tables) != 1:
        raise meas.MeasureError(f"{result.folder}: {len(tables)} lock records, one expected")
    return meas.read_table(tables[0])


# ----------------------------------------------------------------------------
# Transistor points of make margins
# ----------------------------------------------------------------------------

def read_points(path=POINTS):
    if not path.is_file():
        raise meas.MeasureError(f"{path} is missing: run make margins first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise meas.MeasureError(f"{path} is empty")
    points = {}
    for row in rows:
        try:
            key = (row["corner"], float(row["fin_hz"]), float(row["pin_dbm"]))
            points[key] = float(row["phase_drift_deg"]) <= DIVIDES_DRIFT_DEG
        except (KeyError, ValueError):
            raise meas.MeasureError(f"{path}: unreadable row {row}") from None
    return points


def transistor_marks(points, corner):
    """Lowest dividing power at each searched fin, and band edges at each power.

    Division is the lock rows' own test (drift at most 5 deg); make margins
    also asked for 300 mVpp of swing, which is not applied here.
    """
    marks = []
    fins = sorted({fin for c, fin, pin in points if c == corner})
    for fin in fins:
        pins = sorted(pin for c, f, pin in points if c == corner and f == fin)
        if len(pins) > 4:
            dividing = [pin for pin in pins if points[(corner, fin, pin)]]
            if dividing:
                marks.append((fin, min(dividing)))
    for pin in (-10.0, 0.0):
        row = sorted((fin, points[(c, fin, p)]) for c, fin, p in points
                     if c == corner and p == pin)
        band = [fin for fin, divides in row if divides]
        if not band:
            continue
        start = min(range(len(row)), key=lambda k: abs(row[k][0] - 40e9))
        low = high = start
        while low > 0 and row[low - 1][1]:
            low -= 1
        while high < len(row) - 1 and row[high + 1][1]:
            high += 1
        marks += [(row[low][0], pin), (row[high][0], pin)]
    return marks


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def model_curve(model):
    """Lowest dividing power against fin, NaN where the model never divides."""
    powers = []
    for fin in CURVE_FINS:
        try:
            powers.append(model.sensitivity(fin))
        except rfdmodel.ModelError:
            powers.append(math.nan)
    return CURVE_FINS, np.array(powers)


def model_ceiling(model, lowest):
    """Highest dividing power up to TOP_DBM, where the latch rule closes the curve."""
    ceiling = []
    for fin, low in zip(CURVE_FINS, lowest):
        top = math.nan
        if not math.isnan(low):
            for pin in np.arange(TOP_DBM, low, -0.25):
                if model.divides(fin, model.pin_amplitude(pin)):
                    top = pin if pin < TOP_DBM else math.nan
                    break
        ceiling.append(top)
    return np.array(ceiling)


def stamp(path, text):
    add_text_chunk(path, "Comment", text)


def sensitivity_plot(models, points, path, stamp_text):
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in CORNERS:
        fins, powers = model_curve(models[corner])
        axes.plot(fins / 1e9, powers, color=COLOURS[corner], lw=1.2, label=f"{corner} model")
        axes.plot(fins / 1e9, model_ceiling(models[corner], powers), color=COLOURS[corner],
                  lw=1.0, ls="--")
        marks = transistor_marks(points, corner)
        if marks:
            axes.plot([fin / 1e9 for fin, _ in marks], [pin for _, pin in marks], "o",
                      color=COLOURS[corner], ms=4, mfc="none")
    axes.plot([], [], "o", color="grey", mfc="none", ms=4, label="transistors")
    axes.axvspan(38, 40.5, color="0.9", zorder=0)
    axes.set_xscale("log")
    axes.set_xticks([10, 20, 30, 40, 60, 80, 100])
    axes.get_xaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlim(10, 110)
    axes.set_ylim(-30, 5)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("lowest dividing power (dBm)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    stamp(path, stamp_text)


def output_plot(table, fin, path, stamp_text):
    time = table.real("time")
    diff = table.real("outp") - table.real("outn")
    window = time >= time[-1] - OUTPUT_WINDOW_S
    figure, axes = plt.subplots(figsize=(5.2, 2.6), dpi=100)
    axes.plot((time[window] - time[window][0]) * 1e12, diff[window] * 1e3, color="black", lw=1)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"output at {fin / 2e9:g} GHz, input {fin / 1e9:g} GHz and -10 dBm",
                   fontsize=9)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    stamp(path, stamp_text)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots into doc/.")
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args()
    commit = simpoint.clean_commit(GENERATOR)
    points = read_points()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        model_jobs = {corner: pool.submit(run_bench, "model", corner, {"pin": 0.0})
                      for corner in CORNERS}
        lock_job = pool.submit(run_bench, "lock", "tt", {"fin": 40e9, "pin": -10.0})
        models = {corner: model_of(job.result()) for corner, job in model_jobs.items()}
        record = lock_record(lock_job.result())

    sensitivity_plot(models, points, DOC / "sensitivity.png",
                     f"make plots at {commit}: model curves from the model testbench, "
                     "transistor points from make margins (build/margins/points.csv), "
                     "extracted core")
    output_plot(record, 40e9, DOC / "output_40g.png",
                f"make plots at {commit}: lock testbench, tt, extracted core")
    print("wrote doc/sensitivity.png and doc/output_40g.png")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, simpoint.PointError, rfdmodel.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
