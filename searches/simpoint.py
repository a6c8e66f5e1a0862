# ----------------------------------------------------------------------------
# simpoint.py  one testbench point through signoff sim
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

POINT_TIMEOUT_S = 3600
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class PointError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def format_value(value):
    """Text of a parameter as passed to --at, and as the run folder shows it."""
    return f"{value:.6g}"


@dataclass(frozen=True)
class Point:
    bench:  str
    corner: str
    at:     tuple = ()

    @property
    def name(self):
        parts = [self.corner, self.bench]
        parts += [f"{key}{format_value(value)}" for key, value in self.at]
        return "_".join(parts).replace("+", "")

    def where(self):
        text = " ".join(f"{key}={format_value(value)}" for key, value in self.at)
        return f"{self.bench} {self.corner} {text}".strip()


def point(bench, corner, **at):
    return Point(bench, corner, tuple(at.items()))


@dataclass
class Result:
    point:   Point
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    folder:  Path | None = None


# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

def parse_figures(text, bench, corner):
    """Figures from the line 'BENCH CORNER where: a=1, b=2' that signoff sim prints.

    A run that failed prints its reason after the colon in place of the
    figures, and that reason is raised.
    """
    lines = [line for line in text.splitlines()
             if line.startswith(f"{bench} {corner} ") or line.startswith(f"{bench} {corner}:")]
    if not lines:
        raise PointError(f"signoff sim printed no figures for {bench} at {corner}")
    if len(lines) > 1:
        raise PointError(f"signoff sim printed {len(lines)} runs of {bench} at {corner}, "
                         "one expected")

    _, _, body = lines[0].partition(": ")
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise PointError(body.strip() or "the run printed no figures")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PointError(body.strip()) from None
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim_command(config, point, folder):
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(config), point.bench,
               "--corner", point.corner]
    for key, value in point.at:
        command += ["--at", f"{key}={format_value(value)}"]
    return command + ["--samples", "0", "-j", "1", "--out", str(folder)]


def run_point(config, point, out_root, timeout=POINT_TIMEOUT_S):
    folder = Path(out_root) / point.name
    command = sim_command(config, point, folder)
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise PointError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise PointError(f"{point.where()} timed out after {timeout} s") from None
    seconds = time.monotonic() - started

    # exit 1 also means a row was missed, which is no concern here
    if result.returncode not in (0, 1):
        tail = (result.stderr.strip() or result.stdout.strip()).splitlines()[-3:]
        raise PointError(f"{point.where()}: signoff sim exited with {result.returncode}: "
                         + " | ".join(tail))
    try:
        figures = parse_figures(result.stdout, point.bench, point.corner)
    except PointError as error:
        raise PointError(f"{point.where()}: {error}") from None
    return Result(point, figures, seconds, folder)


class Runner:
    """Pool of signoff sim processes with one result per distinct point.

    With stop_on_error, points not yet started are refused after the first
    error, so a search stops within one run time instead of finishing the queue.
    """

    def __init__(self, config, out_root, jobs, log=print, stop_on_error=True):
        self.config = config
        self.stop_on_error = stop_on_error
        self.out_root = Path(out_root)
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.log = log
        self.results = {}
        self.futures = {}
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.error = None

    def _run(self, point):
        if self.stopped.is_set():
            raise PointError("stopped after an earlier error")
        try:
            result = run_point(self.config, point, self.out_root)
        except PointError as error:
            with self.lock:
                self.error = self.error or error
            self.log(f"failed: {error}")
            if self.stop_on_error:
                self.stopped.set()
            raise
        with self.lock:
            self.results[point] = result
        self.log(f"{point.where()}: {describe(result.figures)} ({result.seconds:.1f} s)")
        return result

    def submit(self, point):
        with self.lock:
            if point not in self.futures:
                self.futures[point] = self.pool.submit(self._run, point)
            return self.futures[point]

    def run(self, points):
        futures = [self.submit(point) for point in points]
        return [future.result() for future in futures]

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def describe(figures):
    return ", ".join(f"{name}={value:.5g}" for name, value in figures.items())


def load_config(path, root=ROOT):
    """Corners and rows of a configuration and of every file that it includes."""
    with open(Path(root) / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, root)
        corners += more_corners
        rows += more_rows
    return corners, rows


# ----------------------------------------------------------------------------
# Netlist of a run
# ----------------------------------------------------------------------------

CORE             = "rfd_core"
SCHEMATIC_SUFFIX = ".schematic.spice"


def defines(path, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    try:
        return bool(pattern.search(path.read_text(errors="replace")))
    except OSError:
        return False


def netlist_kind(folder):
    """"schematic" or "extracted-core", from the netlists that signoff sim left in folder.

    A cell simulated from its schematic leaves netlists/CELL.schematic.spice,
    and an extracted one netlists/CELL.spice and cells/CELL/flat.spice. signoff
    empties the folder before a run, so any mixture of the two is refused.
    """
    folder = Path(folder)
    if not (folder / ".signoff").is_file():
        raise PointError(f"{folder} is not a signoff run folder")
    schematic, extracted = set(), set()
    for path in sorted((folder / "netlists").glob("*.spice")):
        if path.name.endswith(SCHEMATIC_SUFFIX):
            cell = path.name[:-len(SCHEMATIC_SUFFIX)]
            schematic.add(cell)
        else:
            cell = path.name[:-len(".spice")]
            extracted.add(cell)
        if not defines(path, cell):
            raise PointError(f"{path} does not define {cell}")

    if CORE not in schematic | extracted:
        raise PointError(f"{folder} holds no netlist of {CORE}")
    both = sorted(schematic & extracted)
    if both:
        raise PointError(f"{folder} holds both netlists of {', '.join(both)}")
    for cell in sorted(schematic | extracted):
        flat = (folder / "cells" / cell / "flat.spice").is_file()
        if flat != (cell in extracted):
            raise PointError(f"{folder}: the netlist of {cell} and its extraction disagree")

    if not extracted:
        return "schematic"
    if extracted == {CORE}:
        return "extracted-core"
    raise PointError(f"{folder}: no name for a run with {', '.join(sorted(extracted))} extracted")


def netlist_of(folders):
    """The netlist kind of several runs, refused unless they all agree."""
    kinds = {}
    for folder in folders:
        kinds.setdefault(netlist_kind(folder), folder)
    if not kinds:
        raise PointError("no run folder to take the netlist from")
    if len(kinds) > 1:
        found = ", ".join(f"{kind} in {folder}" for kind, folder in sorted(kinds.items()))
        raise PointError(f"the runs simulated different netlists: {found}")
    return next(iter(kinds))



def runner_netlist(runner, program, doc):
    """The netlist kind of a runner's runs, or None once the reason is printed."""
    try:
        return netlist_of(result.folder for result in runner.results.values())
    except PointError as error:
        print(f"{program}: {error}", file=sys.stderr)
        print(f"{program}: {doc} is left as it was", file=sys.stderr)
        return None

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def jobs_default(variable, program):
    value = os.environ.get(variable, "").strip()
    if not value:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise SystemExit(f"{program}: {variable} must be a positive whole number, not {value!r}")
    return int(value)


def parse_run_options(parser):
    """Parse the command line, refusing fewer than one simulation at a time."""
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def add_run_options(parser, variable, program, corner_help):
    parser.add_argument("--corner", action="append", help=corner_help)
    parser.add_argument("-j", "--jobs", type=int, default=jobs_default(variable, program),
                        help=f"simulations at a time (default ${variable}, else nproc)")


def chosen_names(parser, choices, known, what):
    """Names picked by --corner (repeated or comma separated), in known order."""
    if not choices:
        return list(known)
    chosen = [name for text in choices for name in text.split(",") if name]
    unknown = sorted(set(chosen) - set(known))
    if unknown:
        parser.error(f"unknown {what} {', '.join(unknown)} (known: {', '.join(known)})")
    return [name for name in known if name in chosen]


# ----------------------------------------------------------------------------
# Generated documents
# ----------------------------------------------------------------------------

def git(*arguments, root=ROOT):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True,
                                text=True, timeout=60)
    except FileNotFoundError:
        raise PointError("git is not installed") from None
    if result.returncode != 0:
        raise PointError(f"git {arguments[0]} failed: {result.stderr.strip()}")
    return result.stdout


def commit():
    revision = git("describe", "--always", "--dirty").strip()
    if not revision:
        raise PointError("git describe printed no revision")
    return revision


def clean_commit(paths, root=ROOT):
    """Short hash of HEAD, refused while any of paths differs from it or is untracked."""
    status = git("status", "--porcelain", "--", *paths, root=root)
    changed = [line[3:] for line in status.splitlines()]
    if changed:
        raise PointError(f"uncommitted changes in {', '.join(changed)}: commit them first, "
                         "so that the stamp names a commit that holds them")
    return git("rev-parse", "--short", "HEAD", root=root).strip()


def generated_header(command, revision, day=None):
    day = day or date.today().isoformat()
    return [f".. Generated by `{command}` from commit {revision} on {day}.",
            ".. Do not edit: run the command again.",
            ""]


def rst_table(headers, rows):
    """A simple reStructuredText table, every cell as text."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(headers):
            raise ValueError(f"table row has {len(row)} cells, {len(headers)} expected")
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule, *map(line, rows), rule]
