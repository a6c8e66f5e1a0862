#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qb_sensitivity.py  output phase per mV of quad-base offset
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from benches import rfdmeas as meas
from benches.servo_noise_post import SPOT_HZ

ROOT       = Path(__file__).resolve().parents[1]
LOCK_DECK  = ROOT / "benches" / "lock.sp"
NOISE_DECK = ROOT / "benches" / "servo_noise.sp"
TIMEOUT_S  = lockdeck.POINT_TIMEOUT_S

FIN_HZ  = 40e9
PIN_DBM = -10.0
STEP_MV = 2.0

TOP = "rfd_div2_qb_offset"

# The source sits between the buffer's qbp, which the servo senses, and the
# core's quad bases, so the servo cannot take the offset out.
TOP_CELL = """\
* ----------------------------------------------------------------------------
* Divider with a static offset on the core's quad bases
* ----------------------------------------------------------------------------
.subckt {top} vcc gnd inp inn outp outn iref pd
xbias   vcc gnd iref pd vbnh                                rfd_bias
xin     vcc gnd inp inn qbp qbn bp bn vbnh                  rfd_inbuf
xservo  vcc gnd qbp qbn bp bn vbnh                          rfd_servo
voffset cqbp qbp dc {offset_v:.6g}
xcore   vcc gnd cqbp qbn lbp lbn xp xn xp xn ldp ldn vbnh   rfd_core
xshift  vcc gnd ldp ldn lbp lbn vbnh                        rfd_shift
xout    vcc gnd ldp ldn outp outn vbnh                      rfd_outbuf
.ends {top}
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def top_cell(offset_mv):
    return TOP_CELL.format(top=TOP, offset_v=offset_mv / 1e3)


def lock_deck(offset_mv, header, netlist):
    lines = LOCK_DECK.read_text().splitlines()
    text = "\n".join([lines[0], top_cell(offset_mv), *lines[1:]]) + "\n"
    return lockdeck.build_deck(text, TOP, FIN_HZ, PIN_DBM, header, netlist)


def noise_deck(header, netlist):
    lines = NOISE_DECK.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def phase_at(offset_mv, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lock.txt").unlink(missing_ok=True)
    (folder / "lock.sp").write_text(lock_deck(offset_mv, header, netlist))
    where = f"{offset_mv:+g} mV on qb"
    lockdeck.run_ngspice(folder, "lock.sp", where, TIMEOUT_S)
    try:
        return meas.lock_phase_deg(meas.read_table(folder / "lock.txt"), FIN_HZ)
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{where}: {error}") from None


def servo_noise(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "servo_noise.txt").unlink(missing_ok=True)
    (folder / "servo_noise.sp").write_text(noise_deck(header, netlist))
    lockdeck.run_ngspice(folder, "servo_noise.sp", "servo noise", TIMEOUT_S)
    table = meas.read_table(folder / "servo_noise.txt")
    return meas.spot_density(table.real("frequency"), table.real("inoise_spectrum"), SPOT_HZ)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    meas.ArgumentParser(description="Output phase at 0 and +-2 mV of quad-base offset, "
                        "and the servo's in-band phase noise estimate, in $SIGNOFF_DIR.").parse_args()
    header = lockdeck.environment_file("SIGNOFF_HEADER")
    netlist = lockdeck.environment_file("SIGNOFF_NETLIST")
    folder = meas.run_dir()

    # two ngspice processes at a time
    offsets = {"zero": 0.0, "plus": STEP_MV, "minus": -STEP_MV}
    with ThreadPoolExecutor(max_workers=2) as pool:
        phases = {name: pool.submit(phase_at, offset, folder / f"offset_{name}", header, netlist)
                  for name, offset in offsets.items()}
        noise = pool.submit(servo_noise, folder / "servo_noise", header, netlist)
        phases = {name: job.result() for name, job in phases.items()}
        density = noise.result()

    upper, lower, mean = meas.phase_slopes(phases["zero"], phases["plus"], phases["minus"], STEP_MV)
    notes = [f"output phase {phases[name]:.4f} deg at {offset:+g} mV"
             for name, offset in offsets.items()]
    meas.report({"phase_per_mv_deg":   mean,
                 "slope_plus_deg_mv":  upper,
                 "slope_minus_deg_mv": lower,
                 "input_noise_nv":     1e9 * density,
                 "servo_pn_dbc_hz":    meas.phase_noise_estimate(mean, density)},
                notes)


if __name__ == "__main__":
    meas.run_command(main)
