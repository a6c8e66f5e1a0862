#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_table.py  transistor start-up cycles and delay for the model
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import rfdmodel
from model.rfdmodel import ModelError

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/divider.toml"
GENERATOR = "model/startup_table.py"

CORNERS   = ("tt", "slow_hot", "slow_cold", "fast_cold")
LOCK_FINS = (38e9, 40e9, 40.5e9)
PD_FIN    = 40e9
PIN_DBM   = -10.0
JOBS      = 3
RUN_TIMEOUT_S = 3600

# the circuit and its testbenches; a change here makes the table stale
SOURCES = ("cells", "layout", "benches", "signoff/divider.toml")

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_figures(text, where):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{where}: unparsed figure line '{line.strip()}'") from None
    return figures


def run_folder(out, bench):
    """The one run folder that signoff sim left for bench under out."""
    folders = [path for path in (out / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise ModelError(f"{out}: {len(folders)} run folders of {bench}, one expected")
    return folders[0]


def core_kind(out):
    netlists = out / "netlists"
    if (netlists / "rfd_core.spice").is_file():
        return "extracted"
    if (netlists / "rfd_core.schematic.spice").is_file():
        return "schematic"
    raise ModelError(f"{out}: no rfd_core netlist")


def run_point(signoff, bench, corner, fin, out):
    """One signoff sim run; returns (figures of the post script, core kind)."""
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", f"fin={fin:.6g}", "--at", f"pin={PIN_DBM:g}", "-j", "1",
               "--out", str(out)]
    where = f"{bench} at {corner}, {fin / 1e9:g} GHz"
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{signoff} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{where}: signoff sim ran over {RUN_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise ModelError(f"{where}: signoff sim exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-300:]}")
    post = run_folder(out, bench) / "post.log"
    if not post.is_file():
        raise ModelError(f"{where}: no post.log in the run folder")
    return read_figures(post.read_text(), where), core_kind(out)


def figure(figures, name, where):
    if name not in figures:
        raise ModelError(f"{where}: the post script printed no {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def worst_start(starts):
    """The largest start-up count of {fin: cycles}, with its fin."""
    if not starts:
        raise ModelError("no start-up counts")
    fin = max(starts, key=lambda key: starts[key])
    return starts[fin], fin


def corner_row(corner, lock, pd):
    """Table row from {fin: lock figures} and the pd figures at one corner."""
    starts = {fin: figure(figures, "start_cycles", f"lock at {corner}, {fin / 1e9:g} GHz")
              for fin, figures in lock.items()}
    start, _ = worst_start(starts)
    delays = [figure(lock[fin], "delay_ps", f"lock at {corner}, {fin / 1e9:g} GHz")
              for fin in LOCK_FINS]
    release = figure(pd, "release_cycles", f"pd at {corner}")
    return [corner, start, release, *delays]


def source_state():
    """Commit of the runs, marked -dirty when the circuit or testbenches differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    return commit + ("-dirty" if changed else "")


def write_table(rows, path, commit, kind):
    widths = (10, 13, 15, 13, 13, 14)
    lines = [
        "# " + "-" * 76,
        "# rfd_startup.txt  transistor start-up cycles and delay at each corner",
        "# " + "-" * 76,
        f"# Generated by {GENERATOR} (make model-startup) from signoff sim runs of",
        f"# the lock and pd testbenches at {PIN_DBM:g} dBm, {kind} core, commit {commit}.",
        "# Do not edit. start_cycles is the worst of 38, 40 and 40.5 GHz, counted",
        "# from input on. release_cycles is at 40 GHz, counted from pd release.",
        "# Delays are from a rising crossing of inp - inn to a crossing of",
        "# outp - outn, modulo the input period.",
        "".join(name.ljust(width) for name, width in zip(rfdmodel.STARTUP_COLUMNS, widths)).rstrip(),
    ]
    for row in rows:
        cells = [row[0]] + [f"{value:.3f}" for value in row[1:]]
        lines.append("".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Measure the start-up table of the model.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "startup",
                        help="folder for the signoff sim runs")
    parser.add_argument("--table", type=Path, default=rfdmodel.STARTUP_TABLE)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    commit = source_state()

    jobs = [("lock", corner, fin) for corner in CORNERS for fin in LOCK_FINS]
    jobs += [("pd", corner, PD_FIN) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {job: pool.submit(run_point, args.signoff, *job,
                                    args.out / f"{job[0]}_{job[1]}_{job[2] / 1e9:g}g")
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    kinds = {kind for _, kind in results.values()}
    if len(kinds) != 1:
        raise ModelError(f"the runs simulated different cores: {', '.join(sorted(kinds))}")
    rows = []
    for corner in CORNERS:
        lock = {fin: results[("lock", corner, fin)][0] for fin in LOCK_FINS}
        rows.append(corner_row(corner, lock, results[("pd", corner, PD_FIN)][0]))
    write_table(rows, args.table, commit, kinds.pop())
    rfdmodel.read_startup(args.table)
    print(args.table.read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"startup_table: {error}", file=sys.stderr)
        sys.exit(1)
