#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# servo_noise_post.py  input-referred noise of the offset servo
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from benches.noisemeas import parse_ascii_raw

SPOT_HZ    = 1e6
FLICKER_HZ = 1e5

SENSE = ("onoise_n.xservo.xrfp.nr1", "onoise_n.xservo.xrfn.nr1")
PAIR  = ("onoise_n.xservo.xm1a.nsg13_hv_nmos", "onoise_n.xservo.xm1b.nsg13_hv_nmos")
LOAD  = ("onoise_n.xservo.xp2a.nsg13_hv_pmos", "onoise_n.xservo.xp2b.nsg13_hv_pmos",
         "onoise_n.xservo.xp3a.nsg13_hv_pmos", "onoise_n.xservo.xp3b.nsg13_hv_pmos")


def spectrum_figures(table):
    freq, density = table.real("frequency"), table.real("inoise_spectrum")
    return {"input_noise_nv":      1e9 * meas.spot_density(freq, density, SPOT_HZ),
            "input_noise_100k_nv": 1e9 * meas.spot_density(freq, density, FLICKER_HZ)}


def share_figures(spectrum):
    return {"sense_share_pct": 100 * meas.noise_share(spectrum, SENSE),
            "pair_share_pct":  100 * meas.noise_share(spectrum, PAIR),
            "load_share_pct":  100 * meas.noise_share(spectrum, LOAD)}


def read_contributions(path):
    if not path.is_file():
        raise meas.MeasureError(f"{path} is missing")
    return parse_ascii_raw(path.read_text())


def main():
    meas.ArgumentParser(description="Figures of servo_noise.txt and servo_contrib.raw "
                        "in $SIGNOFF_DIR.").parse_args()
    folder = meas.run_dir()
    figures = spectrum_figures(meas.read_table(folder / "servo_noise.txt"))
    figures |= share_figures(read_contributions(folder / "servo_contrib.raw"))
    meas.report(figures)


if __name__ == "__main__":
    meas.run_command(main)
