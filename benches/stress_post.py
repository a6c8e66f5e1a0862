#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress_post.py  largest npn13G2 Vce and junction bias while dividing
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


def main():
    parser = meas.ArgumentParser(description="Figures of stress.txt in $SIGNOFF_DIR.")
    parser.add_argument("--listing", default="run.log",
                        help="file in $SIGNOFF_DIR that holds the deck's 'listing e'")
    args = parser.parse_args()
    fin = meas.input_frequency()
    folder = meas.run_dir()
    table = meas.read_table(folder / "stress.txt")

    listing = folder / args.listing
    if not listing.is_file():
        raise meas.MeasureError(f"{listing} is missing")
    devices, others = meas.parse_listing(listing.read_text(errors="replace"))
    meas.check_coverage(table, devices)

    lock, lock_notes, (start, stop) = meas.lock_figures(
        table.real("time"), table.real("outp"), table.real("outn"), fin)
    if not meas.is_dividing(lock):
        reason = ", ".join(lock_notes) or (
            f"drift {lock['phase_drift_deg']:.1f} deg, swing {lock['swing_mvpp']:.0f} mVpp")
        raise meas.MeasureError(f"the divider was not dividing ({reason}), "
                                "so its Vce proves nothing")

    vce, device = meas.worst_vce(table, devices, start, stop)
    junction, junction_notes = meas.junction_figures(table, start, stop,
                                                     columns=meas.JUNCTION_NODES)

    notes = [f"{len(devices)} npn13G2 devices, worst {device} "
             f"(collector {devices[device][0]}, emitter {devices[device][1]})"]
    if others:
        notes.append("Q devices of other models left out: " + " ".join(sorted(others)))
    meas.report({"vce_max_v": vce,
                 "phase_drift_deg": lock["phase_drift_deg"],
                 "swing_mvpp": lock["swing_mvpp"]} | junction, notes + junction_notes)


if __name__ == "__main__":
    meas.run_command(main)
