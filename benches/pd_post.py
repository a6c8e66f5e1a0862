#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pd_post.py  power-down current and division after release
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def release_figures(table, fin, release):
    """Division after release and the input cycles it took, with notes where it fails."""
    time, outp, outn = table.real("time"), table.real("outp"), table.real("outn")
    after = time >= release
    figures, notes, _ = meas.lock_figures(time[after], outp[after], outn[after], fin)
    try:
        figures["release_cycles"] = meas.startup_cycles(time, outp, outn, fin, release)
    except meas.MeasureError as error:
        notes.append(f"release_cycles not measured: {error}")
    return figures, notes


def main():
    parser = meas.ArgumentParser(description="Figures of pd.txt in $SIGNOFF_DIR.")
    parser.add_argument("--release", type=meas.seconds, required=True,
                        help="time at which pd falls, in seconds")
    args = parser.parse_args()
    fin = meas.input_frequency()
    table = meas.read_table(meas.run_dir() / "pd.txt")

    idle = meas.idle_supply(table.real("time"), table.real("isupply"), args.release)
    figures, notes = release_figures(table, fin, args.release)
    meas.report({"pd_supply_ua": 1e6 * idle, **figures}, notes)


if __name__ == "__main__":
    meas.run_command(main)
