#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# return_loss_post.py  worst input return loss over the band
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    meas.ArgumentParser(description="Figures of return_loss.txt in $SIGNOFF_DIR.").parse_args()
    table = meas.read_table(meas.run_dir() / "return_loss.txt")

    figures, notes = meas.return_loss_figures(table)
    meas.report(figures, notes)


if __name__ == "__main__":
    meas.run_command(main)
