#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  every divider testbench at the range crossings
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from searches import simpoint
from searches.simpoint import PointError

CONFIG   = "searches/crossings.toml"
LIMITS   = "signoff/divider.toml"
OUT      = "build/crossings"
DOC      = "doc/crossings.rst"
COMMAND  = "make crossings"

# Points of each testbench
# Every point also runs at the crossing's own supply and temperature.
POINTS = (
    ("levels", {}),
    ("loop",   {}),
    ("kick",   {}),
    ("pd",     {"fin": 40e9,   "pin": -10.0}),
    ("lock",   {"fin": 38e9,   "pin": -10.0}),
    ("lock",   {"fin": 40.5e9, "pin": -10.0}),
    ("lock",   {"fin": 30e9,   "pin": 0.0}),
    ("lock",   {"fin": 46e9,   "pin": 0.0}),
    ("stress", {"fin": 40e9,   "pin": -10.0}),
    ("stress", {"fin": 40e9,   "pin": 0.0}),
)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    rows:    tuple
    minimum: float | None = None
    maximum: float | None = None
    unit:    str = ""

    def text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"≥ {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"≤ {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def limits_of(rows, corners):
    """The bound on each figure, tightest over the rows that name it.

    A stretch row gates nothing, and a row held at typical corners alone
    states a typical figure, so neither judges a crossing.
    """
    typical = {corner["name"] for corner in corners if corner.get("process") == "tt"}
    found = {}
    for row in rows:
        if row.get("stretch"):
            continue
        named = row.get("corners")
        if named and set(named) <= typical:
            continue
        figure = row["figure"]
        minimum, maximum = row.get("min"), row.get("max")
        if figure in found:
            old = found[figure]
            found[figure] = Limit(old.rows + (row["name"],),
                                  tighter(max, minimum, old.minimum),
                                  tighter(min, maximum, old.maximum), old.unit)
        else:
            found[figure] = Limit((row["name"],), minimum, maximum, row.get("unit", ""))
    return found


def tighter(pick, *bounds):
    values = [value for value in bounds if value is not None]
    return pick(values) if values else None


def meets(value, limit):
    if not math.isfinite(value):
        return False
    if limit.minimum is not None and value < limit.minimum:
        return False
    if limit.maximum is not None and value > limit.maximum:
        return False
    return True


@dataclass(frozen=True)
class Verdict:
    figure: str
    value:  float | None
    limit:  Limit | None
    status: str

    @property
    def failed(self):
        return self.status in ("missed", "missing")


def judge(bench, figures, limits):
    """Verdicts on what a run printed, and a missing verdict for every figure it owes."""
    verdicts = []
    for name, value in figures.items():
        limit = limits.get(f"{bench}.{name}")
        if limit is None:
            status = ""
        else:
            status = "met" if meets(value, limit) else "missed"
        verdicts.append(Verdict(name, value, limit, status))
    for figure, limit in limits.items():
        owner, _, name = figure.partition(".")
        if owner == bench and name not in figures:
            verdicts.append(Verdict(name, None, limit, "missing"))
    return verdicts


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def point_label(bench, at):
    parts = []
    if "fin" in at:
        parts.append(f"{at['fin'] / 1e9:g} GHz")
    if "pin" in at:
        parts.append(f"{at['pin']:g} dBm")
    return " ".join([bench, ", ".join(parts)]).strip()


def cell_text(verdict):
    if verdict is None:
        return "-"
    if verdict.value is None:
        return verdict.status
    text = f"{verdict.value:.4g}"
    return f"{text} {verdict.status}" if verdict.status else text


@dataclass
class Outcome:
    """What one testbench point gave at one crossing: verdicts, or the reason it failed."""
    verdicts: list
    reason:   str = ""
    seconds:  float = 0.0


def figure_rows(outcomes, crossings):
    """Table rows of every figure at every point, a column per crossing.

    outcomes maps (crossing, bench, point label) to an Outcome.
    """
    rows = []
    for bench, at in POINTS:
        label = point_label(bench, at)
        found = {crossing: outcomes.get((crossing, bench, label)) for crossing in crossings}
        names, limits = [], {}
        for outcome in found.values():
            for verdict in outcome.verdicts if outcome else ():
                if verdict.figure not in names:
                    names.append(verdict.figure)
                limits.setdefault(verdict.figure, verdict.limit)
        for name in names:
            cells = []
            for crossing in crossings:
                outcome = found[crossing]
                if outcome is None:
                    cells.append("not run")
                elif outcome.reason:
                    cells.append("failed")
                else:
                    cells.append(cell_text(next(
                        (verdict for verdict in outcome.verdicts if verdict.figure == name), None)))
            limit = limits[name]
            rows.append([label, name, limit.text() if limit else "", *cells])
        if not names:
            cells = ["failed" if found[crossing] else "not run" for crossing in crossings]
            rows.append([label, "(none)", "", *cells])
    return rows


def failures(outcomes):
    lines = []
    for (crossing, _, label), outcome in outcomes.items():
        if outcome.reason:
            lines.append(f"{crossing}, {label}: failed, {outcome.reason}")
        for verdict in outcome.verdicts:
            if verdict.failed:
                value = "" if verdict.value is None else f" at {verdict.value:.4g}"
                lines.append(f"{crossing}, {label}: {verdict.figure} {verdict.status}{value} "
                             f"(limit {verdict.limit.text()}, rows {', '.join(verdict.limit.rows)})")
    return lines


def crossing_rows(corners):
    return [[corner["name"], corner["process"], corner["hbt"], corner["res"], corner["cap"],
             f"{corner['temp']:g}", f"{corner['vdd']:g}"] for corner in corners]


def document(outcomes, corners, netlist, revision, day=None):
    crossings = [corner["name"] for corner in corners]
    title = "RFD2 at the crossings of the specified ranges"
    lines = simpoint.generated_header(COMMAND, revision, day)
    lines += [title, "=" * len(title), "",
              f"These figures were generated by ``{COMMAND}`` from commit ``{revision}``. "
              f"They are {netlist} figures, without mismatch, and each run is kept in "
              f"``{OUT}/CROSSING_BENCH_POINT``.",
              "",
              "1 Crossings",
              "-----------",
              "",
              "The corners of the sign-off leave out these combinations of the specified "
              "process, temperature and supply ranges.",
              ""]
    lines += simpoint.rst_table(["Crossing", "Process", "hbt", "res", "cap", "Temp (C)",
                                 "Supply (V)"], crossing_rows(corners))
    lines += ["",
              "2 Figures",
              "---------",
              "",
              "The table below gives every figure that each testbench printed at each "
              "crossing. Every point runs at the crossing's own supply and temperature. "
              "A figure is judged against the tightest limit of the divider's rows that name "
              "it, except rows held at the typical corner alone, and a figure with no such "
              "row is given without a verdict.",
              ""]
    lines += simpoint.rst_table(["Point", "Figure", "Limit", *crossings],
                                figure_rows(outcomes, crossings))
    failed = failures(outcomes)
    lines += ["", "3 Failures", "----------", ""]
    if failed:
        lines += ["These runs failed or missed a limit.", ""]
        lines += [f"- {line}" for line in failed]
    else:
        lines += ["Every run finished and met every limit that applies."]
    return "\n".join(lines) + "\n", failed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def crossing_corners(config):
    with open(simpoint.ROOT / config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise PointError(f"{config} names no crossing")
    return corners


def main():
    parser = argparse.ArgumentParser(
        description="Every testbench of the divider at the crossings of the specified ranges.")
    simpoint.add_run_options(parser, "CROSSINGS_JOBS", "crossings.py",
                             "crossing to run (repeat or separate with commas); default every one")
    args = simpoint.parse_run_options(parser)

    try:
        corners = crossing_corners(CONFIG)
        chosen = simpoint.chosen_names(parser, args.corner,
                                       [corner["name"] for corner in corners], "crossing")
        corners = [corner for corner in corners if corner["name"] in chosen]
        divider_corners, rows = simpoint.load_config(LIMITS)
        limits = limits_of(rows, divider_corners)
        revision = simpoint.commit()
    except (PointError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    # runs
    runner = simpoint.Runner(CONFIG, simpoint.ROOT / OUT, args.jobs, stop_on_error=False)
    futures = {}
    for corner in corners:
        for bench, at in POINTS:
            where = {"vdd": corner["vdd"], "temp": corner["temp"], **at}
            key = (corner["name"], bench, point_label(bench, at))
            futures[key] = runner.submit(simpoint.point(bench, corner["name"], **where))

    outcomes = {}
    try:
        for key, future in futures.items():
            bench = key[1]
            try:
                result = future.result()
            except PointError as error:
                outcomes[key] = Outcome([], str(error))
                continue
            outcomes[key] = Outcome(judge(bench, result.figures, limits),
                                    seconds=result.seconds)
    finally:
        runner.close()

    # the netlist is read from the runs that printed figures
    netlist = simpoint.runner_netlist(runner, "crossings.py", DOC)
    if netlist is None:
        return 1

    text, failed = document(outcomes, corners, netlist, revision)
    (simpoint.ROOT / DOC).write_text(text)
    print(f"wrote {DOC}")
    if failed:
        print(f"crossings.py: {len(failed)} failures", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
