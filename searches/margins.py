#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py  sensitivity and locking band of the divider per corner
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from searches import simpoint
from searches.simpoint import PointError

CONFIG   = "signoff/divider.toml"
OUT      = "build/margins"
DOC      = "doc/margins.rst"
COMMAND  = "make margins"

# Search ranges and resolution
SENSITIVITY_FINS = (38e9, 40.5e9)
BAND_PINS        = (-10.0, 0.0)
SPEC_PIN_DBM     = -10.0
PIN_LOW_DBM      = -30.0
PIN_HIGH_DBM     = 3.0
PIN_STEP_DB      = 0.5
FIN_START_HZ     = 40e9
FIN_LOW_HZ       = 10e9
FIN_HIGH_HZ      = 100e9
FIN_TOLERANCE    = 0.01
COARSE_STEPS     = 15


# ----------------------------------------------------------------------------
# Search results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """Last dividing value of a search; open when division reaches the range end."""
    value: float | None
    open:  bool = False


@dataclass(frozen=True)
class Band:
    start_divides: bool
    lower:         Edge = Edge(None)
    upper:         Edge = Edge(None)
    islands:       tuple = ()


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def lowest_power(divides, low=PIN_LOW_DBM, high=PIN_HIGH_DBM, step=PIN_STEP_DB):
    """Lowest input power on a grid of step from low to high that divides.

    divides takes a list of powers and returns a list of booleans. Division
    is taken to hold at every power above the lowest one.
    """
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high):
        raise ValueError(f"{low} to {high} is not a whole number of {step} steps")

    def level(index):
        return low + index * step

    at_low, at_high = divides([level(0), level(count)])
    if not at_high:
        return Edge(None)
    if at_low:
        return Edge(level(0), open=True)

    failing, passing = 0, count
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if divides([level(middle)])[0]:
            passing = middle
        else:
            failing = middle
    return Edge(level(passing))


def worst_power(edges):
    """The highest of several lowest powers, the one that sets the margin."""
    if any(edge.value is None for edge in edges):
        return Edge(None)
    worst = max(edges, key=lambda edge: edge.value)
    return Edge(worst.value, all(edge.open for edge in edges))


def input_margin(edge, spec_pin=SPEC_PIN_DBM):
    if edge.value is None:
        return Edge(None)
    return Edge(spec_pin - edge.value, edge.open)


# ----------------------------------------------------------------------------
# Locking band
# ----------------------------------------------------------------------------

def frequency_grid(start, low, high, tolerance):
    """Geometric grid through start with a ratio of 1 + tolerance, ends at low and high.

    Returns the grid and the index of start in it.
    """
    if not low <= start <= high:
        raise ValueError(f"start {start} lies outside {low} to {high}")
    ratio = 1.0 + tolerance
    down = math.floor(math.log(start / low) / math.log(ratio) + 1e-9)
    up = math.floor(math.log(high / start) / math.log(ratio) + 1e-9)
    grid = [start * ratio ** index for index in range(-down, up + 1)]

    # the range ends are searched exactly, a step of less than 1 + tolerance away
    if grid[0] > low * (1 + 1e-9):
        grid.insert(0, low)
        down += 1
    else:
        grid[0] = low
    if grid[-1] < high * (1 - 1e-9):
        grid.append(high)
    else:
        grid[-1] = high
    return grid, down


def coarse_indices(size, start, steps):
    indices = set(range(start, -1, -steps)) | set(range(start, size, steps))
    return sorted(indices | {0, size - 1})


def runs_of(indices, passing):
    """Stretches of consecutive coarse indices that all divide."""
    stretches, current = [], []
    for index in indices:
        if passing[index]:
            current.append(index)
        elif current:
            stretches.append(current)
            current = []
    if current:
        stretches.append(current)
    return stretches


def band(divides, start=FIN_START_HZ, low=FIN_LOW_HZ, high=FIN_HIGH_HZ,
         tolerance=FIN_TOLERANCE, steps=COARSE_STEPS):
    """Dividing band around start: its edges to tolerance, and any island beyond a gap.

    A coarse grid runs first, so a stretch that divides apart from the band
    around start is reported instead of being lost to the bisection.
    """
    grid, origin = frequency_grid(start, low, high, tolerance)
    coarse = coarse_indices(len(grid), origin, steps)
    passing = dict(zip(coarse, divides([grid[index] for index in coarse])))
    if not passing[origin]:
        islands = tuple((grid[run[0]], grid[run[-1]]) for run in runs_of(coarse, passing))
        return Band(False, islands=islands)

    stretches = runs_of(coarse, passing)
    main = next(run for run in stretches if origin in run)
    islands = tuple((grid[run[0]], grid[run[-1]]) for run in stretches if run is not main)

    def edge(inside, outside_position):
        if outside_position < 0 or outside_position >= len(coarse):
            return Edge(grid[inside], open=True)
        outside = coarse[outside_position]
        while abs(outside - inside) > 1:
            middle = (inside + outside) // 2
            if divides([grid[middle]])[0]:
                inside = middle
            else:
                outside = middle
        return Edge(grid[inside])

    with ThreadPoolExecutor(max_workers=2) as pool:
        lower = pool.submit(edge, main[0], coarse.index(main[0]) - 1)
        upper = pool.submit(edge, main[-1], coarse.index(main[-1]) + 1)
        return Band(True, lower.result(), upper.result(), islands)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def power_text(edge):
    if edge.value is None:
        return "none"
    return f"{'≤ ' if edge.open else ''}{edge.value:+.1f}"


def margin_text(edge):
    if edge.value is None:
        return "none"
    return f"{'≥ ' if edge.open else ''}{edge.value:.1f}"


def band_text(result):
    def ghz(value):
        return f"{value / 1e9:.1f}"

    if not result.start_divides:
        text = f"none at {ghz(FIN_START_HZ)} GHz"
    else:
        lower = ("≤ " if result.lower.open else "") + ghz(result.lower.value)
        upper = ("≥ " if result.upper.open else "") + ghz(result.upper.value)
        text = f"{lower} to {upper}"
    for first, last in result.islands:
        text += f", also at {ghz(first)}" if first == last else f", also {ghz(first)} to {ghz(last)}"
    return text


@dataclass
class CornerMargins:
    corner:    str
    powers:    dict
    bands:     dict


def table_rows(results):
    rows = []
    for result in results:
        worst = worst_power([result.powers[fin] for fin in SENSITIVITY_FINS])
        rows.append([result.corner,
                     *(power_text(result.powers[fin]) for fin in SENSITIVITY_FINS),
                     *(band_text(result.bands[pin]) for pin in BAND_PINS),
                     margin_text(input_margin(worst))])
    return rows


def table_headers():
    return ["Corner",
            *(f"Lowest pin at {fin / 1e9:g} GHz (dBm)" for fin in SENSITIVITY_FINS),
            *(f"Band at {pin:g} dBm (GHz)" for pin in BAND_PINS),
            f"Margin at {SPEC_PIN_DBM:g} dBm (dB)"]


def document(results, netlist, revision, day=None):
    title = "RFD2 input margins"
    lines = simpoint.generated_header(COMMAND, revision, day)
    lines += [title, "=" * len(title), "",
              f"These figures were generated by ``{COMMAND}`` from commit ``{revision}``. "
              f"They are {netlist} figures from the lock testbench, without mismatch, "
              f"and every point that was run is listed in ``{OUT}/points.csv``.",
              "",
              "1 Input margins",
              "---------------",
              "",
              f"The divider is taken to divide when the phase drift is at most "
              f"{meas.DIVIDING_DRIFT_DEG:g} deg and the output swing at least "
              f"{meas.DIVIDING_SWING_MVPP:g} mVpp. "
              f"The lowest input power is searched from {PIN_LOW_DBM:g} to {PIN_HIGH_DBM:+g} dBm "
              f"in {PIN_STEP_DB:g} dB steps. "
              f"The band is searched from {FIN_LOW_HZ / 1e9:g} to {FIN_HIGH_HZ / 1e9:g} GHz "
              f"around {FIN_START_HZ / 1e9:g} GHz, to {100 * FIN_TOLERANCE:g}% in fin, "
              f"after a coarse grid in steps of "
              f"{100 * ((1 + FIN_TOLERANCE) ** COARSE_STEPS - 1):.0f}%, "
              "and a stretch of the coarse grid that divides beyond a gap is listed "
              "after the band. "
              "A value marked ≤ or ≥ lies at the end of the searched range.",
              "",
              f"The table below gives the lowest input power that divides at each corner, "
              f"the band at {' and '.join(f'{pin:g}' for pin in BAND_PINS)} dBm, and the "
              f"margin of the higher of the two lowest powers against the specified "
              f"{SPEC_PIN_DBM:g} dBm.",
              ""]
    lines += simpoint.rst_table(table_headers(), table_rows(results))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Searches on the lock testbench
# ----------------------------------------------------------------------------

def corners_of(config):
    names = [corner["name"] for corner in simpoint.load_config(config)[0]]
    if not names:
        raise PointError(f"{config} names no corner")
    return names


def dividing(figures, where):
    missing = [name for name in ("phase_drift_deg", "swing_mvpp") if name not in figures]
    if missing:
        raise PointError(f"{where} printed no {' or '.join(missing)}")
    return meas.is_dividing(figures)


def corner_margins(runner, corner):
    def divides_at(fin=None, pin=None):
        def divides(values):
            points = [simpoint.point("lock", corner,
                                     fin=fin if fin is not None else value,
                                     pin=pin if pin is not None else value)
                      for value in values]
            return [dividing(result.figures, result.point.where())
                    for result in runner.run(points)]
        return divides

    with ThreadPoolExecutor(max_workers=len(SENSITIVITY_FINS) + len(BAND_PINS)) as pool:
        powers = {fin: pool.submit(lowest_power, divides_at(fin=fin))
                  for fin in SENSITIVITY_FINS}
        bands = {pin: pool.submit(band, divides_at(pin=pin)) for pin in BAND_PINS}
        return CornerMargins(corner,
                             {fin: future.result() for fin, future in powers.items()},
                             {pin: future.result() for pin, future in bands.items()})


def write_points(runner, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    results = sorted(runner.results.values(),
                     key=lambda result: (result.point.corner, result.point.at))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "fin_hz", "pin_dbm", "divides", "phase_drift_deg",
                         "swing_mvpp", "seconds", "run"])
        for result in results:
            at = dict(result.point.at)
            drift = result.figures.get("phase_drift_deg", "")
            swing = result.figures.get("swing_mvpp", "")
            divides = "" if "" in (drift, swing) else int(meas.is_dividing(result.figures))
            writer.writerow([result.point.corner, simpoint.format_value(at["fin"]),
                             simpoint.format_value(at["pin"]), divides, drift, swing,
                             f"{result.seconds:.1f}",
                             result.folder.relative_to(simpoint.ROOT)])


def main():
    parser = argparse.ArgumentParser(
        description="Lowest dividing input power and locking band at each corner.")
    simpoint.add_run_options(parser, "MARGINS_JOBS", "margins.py",
                             "corner to search (repeat or separate with commas); default every corner")
    args = simpoint.parse_run_options(parser)

    try:
        corners = simpoint.chosen_names(parser, args.corner, corners_of(CONFIG), "corner")
        revision = simpoint.commit()
    except (PointError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"margins.py: {error}", file=sys.stderr)
        return 1

    out = simpoint.ROOT / OUT
    runner = simpoint.Runner(CONFIG, out, args.jobs)
    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(corner_margins, runner, corner) for corner in corners]
            results, error = [], None
            for future in futures:
                try:
                    results.append(future.result())
                except PointError as failure:
                    error = error or failure
    finally:
        runner.close()
        write_points(runner, out / "points.csv")

    if error:
        print(f"margins.py: search stopped: {runner.error or error}", file=sys.stderr)
        print(f"margins.py: {DOC} is left as it was", file=sys.stderr)
        return 1

    netlist = simpoint.runner_netlist(runner, "margins.py", DOC)
    if netlist is None:
        return 1

    text = document(results, netlist, revision)
    (simpoint.ROOT / DOC).write_text(text)
    print("\n".join(simpoint.rst_table(table_headers(), table_rows(results))))
    print(f"wrote {DOC} and {OUT}/points.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
