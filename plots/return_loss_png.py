#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# return_loss_png.py  input return loss curve for the datasheet
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from searches import simpoint
from plots.plots import COLOURS, CORNERS, GENERATOR, stamp

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = Path(__file__).resolve().parents[1]
PNG     = ROOT / "doc" / "input_return_loss.png"
LIMIT_DB = -10.0
NETLIST = {"extracted-core": "extracted core", "schematic": "schematic"}


def read_curves(folder):
    curves = {}
    for corner in CORNERS:
        table = meas.read_table(folder / "spec" / "return_loss" / corner / "return_loss.txt")
        curves[corner] = meas.return_loss_curve(table)
    return curves


def return_loss_plot(curves, path, stamp_text):
    low, high = meas.BAND_HZ
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0)
    for corner in CORNERS:
        freq, level = curves[corner]
        axes.plot(freq / 1e9, level, color=COLOURS[corner], lw=1.2, label=corner)
    axes.axhline(LIMIT_DB, color="grey", lw=1.0, ls="--", label="limit")
    axes.set_xlim(20, 60)
    axes.set_ylim(-25, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S11| against 100 ohm (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    stamp(path, stamp_text)


def main():
    parser = argparse.ArgumentParser(description="Input return loss curve from a signoff sim folder.")
    parser.add_argument("folder", type=Path, help="--out folder of signoff sim ... return_loss")
    parser.add_argument("--png", type=Path, default=PNG)
    args = parser.parse_args()
    commit = simpoint.clean_commit(GENERATOR)
    netlist = NETLIST[simpoint.netlist_kind(args.folder)]

    curves = read_curves(args.folder)
    return_loss_plot(curves, args.png,
                     f"make return-loss-png at {commit}: return_loss testbench at every "
                     f"corner, {netlist}")
    print(f"wrote {args.png}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, simpoint.PointError) as error:
        print(f"return_loss_png: {error}", file=sys.stderr)
        sys.exit(1)
