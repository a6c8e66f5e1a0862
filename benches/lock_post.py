#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock_post.py  division, swing, supply and junction bias of the lock testbench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas


# the source starts at time zero
INPUT_ON_S = 0.0


def startup_figures(table, fin, window):
    """Start-up cycles and delay, or a note where the record does not divide."""
    time, outp, outn = table.real("time"), table.real("outp"), table.real("outn")
    inp, inn = table.real("inp"), table.real("inn")
    try:
        cycles = meas.startup_cycles(time, outp, outn, fin, INPUT_ON_S)
        delay = meas.output_delay(time, inp, inn, outp, outn, fin, window)
    except meas.MeasureError as error:
        return {}, [f"start_cycles and delay_ps not measured: {error}"]
    return {"start_cycles": cycles, "delay_ps": 1e12 * delay}, []


def main():
    meas.ArgumentParser(description="Figures of lock.txt in $SIGNOFF_DIR.").parse_args()
    fin = meas.input_frequency()
    table = meas.read_table(meas.run_dir() / "lock.txt")

    figures, notes, (start, stop) = meas.lock_figures(
        table.real("time"), table.real("outp"), table.real("outn"), fin,
        isupply=table.real("isupply"))

    # junction bias and the quad's DC drive are reported whether or not the
    # window divides
    junction, junction_notes = meas.junction_figures(table, start, stop)
    junction["qb_dc_mv"] = meas.dc_difference_mv(table.real("time"), table.real("qbp"),
                                                 table.real("qbn"), start, stop)
    startup, startup_notes = startup_figures(table, fin, (start, stop))
    meas.report(figures | junction | startup, notes + junction_notes + startup_notes)


if __name__ == "__main__":
    meas.run_command(main)
