#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock_post.py  division, swing, supply and junction bias of the lock testbench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    meas.ArgumentParser(description="Figures of lock.txt in $SIGNOFF_DIR.").parse_args()
    fin = meas.input_frequency()
    table = meas.read_table(meas.run_dir() / "lock.txt")

    figures, notes, (start, stop) = meas.lock_figures(
        table.real("time"), table.real("outp"), table.real("outn"), fin,
        isupply=table.real("isupply"))

    # junction bias is reported whether or not the window divides
    junction, junction_notes = meas.junction_figures(table, start, stop)
    meas.report(figures | junction, notes + junction_notes)


if __name__ == "__main__":
    meas.run_command(main)
