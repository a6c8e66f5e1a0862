#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pd_post.py  power-down current and division after release
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    parser = meas.ArgumentParser(description="Figures of pd.txt in $SIGNOFF_DIR.")
    parser.add_argument("--release", type=meas.seconds, required=True,
                        help="time at which pd falls, in seconds")
    args = parser.parse_args()
    fin = meas.input_frequency()
    table = meas.read_table(meas.run_dir() / "pd.txt")
    time = table.real("time")

    idle = meas.idle_supply(time, table.real("isupply"), args.release)

    outp, outn = table.real("outp"), table.real("outn")
    after = time >= args.release
    figures, notes, _ = meas.lock_figures(time[after], outp[after], outn[after], fin)

    try:
        figures["release_cycles"] = meas.startup_cycles(time, outp, outn, fin, args.release)
    except meas.MeasureError as error:
        notes.append(f"release_cycles not measured: {error}")

    meas.report({"pd_supply_ua": 1e6 * idle, **figures}, notes)


if __name__ == "__main__":
    meas.run_command(main)
