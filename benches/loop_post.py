#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_post.py  phase margin of the active-load loop
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    meas.ArgumentParser(description="Figures of loop.txt in $SIGNOFF_DIR.").parse_args()
    table = meas.read_table(meas.run_dir() / "loop.txt")

    figures, notes = meas.loop_figures(table)
    meas.report(figures, notes)


if __name__ == "__main__":
    meas.run_command(main)
