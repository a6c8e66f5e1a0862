#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kick_post.py  residual output after a kick with the input off
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    parser = meas.ArgumentParser(description="Figure of kick.txt in $SIGNOFF_DIR.")
    parser.add_argument("--kick", type=meas.seconds, required=True,
                        help="time of the kick, in seconds")
    args = parser.parse_args()
    table = meas.read_table(meas.run_dir() / "kick.txt")

    residual = meas.kick_residual(table.real("time"), table.real("outp"),
                                  table.real("outn"), args.kick)
    meas.report({"residual_mv": 1000.0 * residual})


if __name__ == "__main__":
    meas.run_command(main)
