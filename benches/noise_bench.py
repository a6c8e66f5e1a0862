#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_bench.py  added jitter and phase-noise floor of the divider
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from benches import noisemeas
from benches import noisenet
from benches import rfdmeas as meas

ROOT     = Path(__file__).resolve().parents[1]
TOP_CELL = ROOT / "cells" / "rfd_div2.spice"
TOP      = "rfd_div2"
INSTANCE = "xdut"

RUN_TIMEOUT_S = 1200
OP_VALUES     = "noise_op_values.txt"

# Noise samples and time grid
# The divider starts without noise, so that the noisy run divides in the
# reference run's phase; the sources come on at NOISE_ON_S, and crossings
# are paired from MEASURE_S on, once the phase has settled to its noisy
# spread. Both zero-amplitude runs carry the same sample points.
NOISE_SEED   = 2026
SAMPLE_S     = 1e-12
NOISE_ON_S   = 2.5e-9
MEASURE_S    = 3.0e-9
SPARE_EDGES  = 8
SAVE_FROM_S  = 2.9e-9
GRID_S       = 0.5e-12
OTHER_GRID_S = 0.35e-12

TOP_SHARES = 6


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

CIRCUIT = """\
vdut   vcc   0 {{vdd}}
vbench vccb  0 {{vdd}}
vnext  vccl  0 {{vdd}}
iref   vccb  iref  200u
irefl  vccl  irefl 200u
vpd    pd    0 0

* 100 ohm differential source as two 50 ohm halves
.param vpk = {{sqrt(800 * 10**(pin/10) * 1e-3)}}
vsrcp  srcp  0 {plus}
vsrcn  srcn  0 {minus}
rsrcp  srcp  inp 50
rsrcn  srcn  inn 50

xdut   vcc  0 inp inn outp outn iref pd          {top}{suffix}
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias
iimb   xdut.ldn xdut.ldp {imbalance}
"""


def head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def op_deck(title, header, netlist, copies, sources, f0):
    zero = {source.path: "dc 0" for source in sources}
    prints = []
    for source in sources:
        if source.kind == "npn":
            model = f"@{source.path}:npn13g2_nx_vbic"
            prints.append(f"print @{source.device}[ic] @{source.device}[gx]")
            prints.append(f"print {model}[rbx] {model}[re] {model}[xrb] {model}[xre] {model}[tnom]")
        else:
            prints.append(f"print @{source.device}[r_ac]")
    # into a file of their own: ngspice's warnings on stderr can land inside
    # a line of the log
    prints = [f"{line} {'>' if index == 0 else '>>'} {OP_VALUES}"
              for index, line in enumerate(prints)]
    circuit = CIRCUIT.format(plus="dc 0 ac 0.5", minus="dc 0 ac -0.5", top=TOP,
                             suffix=noisenet.NOISY_SUFFIX, imbalance="20u")
    return (head(title, header, netlist) + noisenet.render(copies, zero) + circuit
            + ".control\nset num_threads=1\nset filetype=ascii\nop\n"
            + "\n".join(prints)
            + f"\nnoise v(outp,outn) vsrcp lin 1 {f0:.9g} {f0:.9g} 1\n"
            + "setplot noise1\nwrite noise_op.raw\n.endc\n.end\n")


def tran_deck(title, header, netlist, copies, waves, tstop, grid, output):
    circuit = CIRCUIT.format(plus="sin(0 {vpk/2} {fin})", minus="sin(0 {-vpk/2} {fin})",
                             top=TOP, suffix=noisenet.NOISY_SUFFIX, imbalance="pwl(0 20u 1p 0)")
    return (head(title, header, netlist) + noisenet.render(copies, waves) + circuit
            + ".control\nset num_threads=1\noption method=gear reltol=1e-4\n"
            + "save v(outp) v(outn)\n"
            + f"tran {grid:.4g} {tstop:.6g} {SAVE_FROM_S:.6g} {grid:.4g}\n"
            + "set wr_singlescale\nset wr_vecnames\nlet diff = v(outp) - v(outn)\n"
            + f"wrdata {output} diff\n.endc\n.end\n")


def pwl(values, start, step):
    times = start + step * np.arange(values.size)
    pairs = " ".join(f"{time:.7e} {value:.5e}" for time, value in zip(times, values))
    return f"pwl(0 0 {pairs})"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_op_values(folder):
    path = folder / OP_VALUES
    if not path.is_file():
        raise meas.MeasureError(f"the operating point wrote no {OP_VALUES}")
    return path.read_text()


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = lockdeck.run_ngspice(folder, f"{name}.sp", name, RUN_TIMEOUT_S)
    return run.text, run.cpu_s


def source_densities(sources, values, temp_c):
    """Density of every source from the operating point.

    The base and emitter resistances follow VBIC's temperature rules from
    the model's tnom, in C; the intrinsic base resistance is the operating
    point's own, 1/gx.
    """
    kelvin = temp_c + noisemeas.ZERO_C
    densities = {}
    for source in sources:
        if source.kind == "npn":
            model = f"@{source.path}:npn13g2_nx_vbic"
            ic = noisemeas.need(values, f"@{source.device}[ic]")
            gx = noisemeas.need(values, f"@{source.device}[gx]")
            if not gx > 0:
                raise meas.MeasureError(f"{source.path} has an intrinsic base conductance of {gx} S")
            nominal = noisemeas.need(values, f"{model}[tnom]")
            ratio = kelvin / (nominal + noisemeas.ZERO_C)
            rbx = noisemeas.need(values, f"{model}[rbx]") * ratio ** noisemeas.need(values, f"{model}[xrb]")
            re_ = noisemeas.need(values, f"{model}[re]") * ratio ** noisemeas.need(values, f"{model}[xre]")
            densities[source.path] = noisemeas.base_density(abs(ic), rbx + 1 / gx + re_, temp_c)
        else:
            resistance = noisemeas.need(values, f"@{source.device}[r_ac]")
            densities[source.path] = noisemeas.resistor_density(resistance, temp_c)
    return densities


def noise_waves(sources, densities, count, scale):
    waves = {}
    for index, source in enumerate(sorted(sources, key=lambda item: item.path)):
        generator = np.random.default_rng([NOISE_SEED, index])
        sigma = noisemeas.sample_sigma(densities[source.path], SAMPLE_S)
        values = scale * sigma * generator.standard_normal(count)
        values[0] = 0.0
        waves[source.path] = pwl(values, NOISE_ON_S, SAMPLE_S)
    return waves


def read_crossings(folder, name):
    table = meas.read_table(folder / name)
    return noisemeas.crossings(table.real("time"), table.real("diff"))


def main():
    meas.ArgumentParser(description="Added jitter of the divider at the corner of $SIGNOFF_CORNER.").parse_args()
    header = lockdeck.environment_file("SIGNOFF_HEADER")
    netlist = lockdeck.environment_file("SIGNOFF_NETLIST")
    fin = meas.input_frequency()
    temp_c = meas.env_float("SIGNOFF_TEMP")
    f0 = fin / 2
    folder = meas.run_dir() / "noise"
    folder.mkdir(parents=True, exist_ok=True)

    # instrumented netlist
    text = netlist.read_text() + "\n" + TOP_CELL.read_text()
    copies, sources = noisenet.instrument(text, TOP, INSTANCE)
    title = "RFD2 noise testbench"

    # operating point and .noise
    _, op_seconds = run(folder, "noise_op", op_deck(title, header, netlist, copies, sources, f0))
    values = noisemeas.parse_prints(read_op_values(folder))
    densities = source_densities(sources, values, temp_c)
    spectrum = noisemeas.parse_ascii_raw((folder / "noise_op.raw").read_text())
    covered, shares = noisemeas.noise_shares(spectrum, sources, INSTANCE)

    # noisy run and the two zero-amplitude runs
    tstop = MEASURE_S + (noisemeas.MIN_CROSSINGS + SPARE_EDGES) / fin
    count = int(round((tstop - NOISE_ON_S) / SAMPLE_S)) + 1
    runs = {
        "noisy": (1.0, GRID_S),
        "zero":  (0.0, GRID_S),
        "other": (0.0, OTHER_GRID_S),
    }
    edges, seconds = {}, {"op": op_seconds}
    for name, (scale, grid) in runs.items():
        waves = noise_waves(sources, densities, count, scale)
        deck = tran_deck(title, header, netlist, copies, waves, tstop, grid, f"noise_{name}.txt")
        _, seconds[name] = run(folder, f"noise_{name}", deck)
        edges[name] = read_crossings(folder, f"noise_{name}.txt")

    added = noisemeas.crossing_offsets(edges["zero"], edges["noisy"], MEASURE_S)
    solver = noisemeas.crossing_offsets(edges["zero"], edges["other"], MEASURE_S)
    sigma = noisemeas.jitter(added)
    solver_sigma = noisemeas.jitter(solver)

    notes = [f"{len(sources)} sources: "
             f"{sum(source.kind == 'npn' for source in sources)} npn13G2 bases, "
             f"{sum(source.kind == 'res' for source in sources)} resistors",
             f"sources carry {100 * covered:.1f}% of the divider's .noise density at "
             f"{f0 / 1e9:.4g} GHz at the operating point"]
    notes += [f"share {path} {100 * share:.2f}%" for path, share in noisemeas.largest(shares, TOP_SHARES)]
    notes += [f"cpu {name} {value:.1f} s" for name, value in seconds.items()]
    meas.report({
        "floor_dbc_hz":        noisemeas.floor_dbc_hz(sigma, f0),
        "sigma_t_fs":          sigma * 1e15,
        "solver_floor_dbc_hz": noisemeas.floor_dbc_hz(solver_sigma, f0),
        "solver_sigma_fs":     solver_sigma * 1e15,
        "crossings":           float(added.size),
        "covered_pct":         100 * covered,
        "cpu_s":               sum(seconds.values()),
    }, notes)


if __name__ == "__main__":
    meas.run_command(main)
