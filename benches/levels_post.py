#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# levels_post.py  tail headroom and forward base-collector bias
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    meas.ArgumentParser(description="Figures of levels.txt in $SIGNOFF_DIR.").parse_args()
    table = meas.read_table(meas.run_dir() / "levels.txt")

    figures, notes = meas.level_figures(table)
    meas.report(figures, notes)


if __name__ == "__main__":
    meas.run_command(main)
