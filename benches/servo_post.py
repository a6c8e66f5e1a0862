#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# servo_post.py  phase margin, loop gain and sense filter of the offset servo
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas

DM_CASES = ("dm_bal", "dm_pos", "dm_neg")


def main():
    meas.ArgumentParser(description="Figures of loop.txt and filter.txt in $SIGNOFF_DIR.").parse_args()
    folder = meas.run_dir()
    table = meas.read_table(folder / "loop.txt")
    figures, notes = meas.loop_figures(table)

    # the servo has no common-mode loop, so its gain is the least over the
    # differential cases
    gains = {case: meas.low_frequency_gain(table, case) for case in DM_CASES}
    worst = min(gains, key=gains.get)
    figures["dc_loop_gain"] = gains[worst]
    notes.append(f"lowest DC loop gain in {worst}")

    sense = meas.read_table(folder / "filter.txt")
    pole = meas.corner_frequency(sense.real("frequency"), sense.complex("filter"))
    figures["filter_pole_mhz"] = pole / 1e6
    meas.report(figures, notes)


if __name__ == "__main__":
    meas.run_command(main)
