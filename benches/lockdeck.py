# ----------------------------------------------------------------------------
# lockdeck.py  testbench decks and ngspice runs for any divider top cell
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lock_post
from benches import pd_post
from benches import rfdmeas as meas

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "lock.sp"
PD_DECK = ROOT / "benches" / "pd.sp"

POINT_TIMEOUT_S = 1800

CELL_INCLUDE = re.compile(r"^\s*\.include\s+['\"]?cells/", re.IGNORECASE)
DUT_LINE     = re.compile(r"^(xdut\s.*\s)(\S+)\s*$", re.IGNORECASE)
RELEASE_LINE = re.compile(r"^\s*\.param\s+release\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
LOG_ERROR    = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|"
                          r"timestep too small|unable to open|no such vector|"
                          r"undefined parameter|too (few|many) parameters for subcircuit|"
                          r"unknown subckt|could not find",
                          re.IGNORECASE | re.MULTILINE)

# A failed operating point prints these lines. A deck that runs such a point
# again echoes one retry line for each failed run, and only then are they
# excused, one failed point a retry line.
OP_FAILED      = "error: the operating point could not be simulated successfully."
OP_FAILED_LINE = re.compile(r"^error: transient op failed, timestep too small$|"
                            r"^doanalyses: \w+: +timestep too small|"
                            r"^\w+ simulation\(s\) aborted$")

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$",
                          re.IGNORECASE)
SPICE_SCALE  = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def assemble(text, header, netlist, includes=(), top=None, parameters=None):
    """A testbench deck behind the corner's header, the netlist and includes.

    The deck's own cell includes are dropped, as signoff drops them from a
    plain deck. With top, the one xdut line instantiates top. The parameters
    follow the header, because the last .param wins in ngspice.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise meas.MeasureError("the deck has no title line")

    body, duts = [], 0
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        match = DUT_LINE.match(line)
        if match:
            duts += 1
            if top is not None:
                line = match.group(1) + top
        body.append(line)
    if top is not None and duts != 1:
        raise meas.MeasureError(f"the deck holds {duts} xdut lines, one expected")

    head = [lines[0],
            f".include {header}",
            f".include {netlist}",
            *(f".include {Path(name).resolve()}" for name in includes),
            *(f".param {name}={value}" for name, value in (parameters or {}).items())]
    return "\n".join(head + body) + "\n"


def build_deck(text, top, fin, pin, header, netlist, includes=()):
    """The lock or power-down deck with top in place of the divider, at fin and pin."""
    return assemble(text, header, netlist, includes, top,
                    {"fin": f"{fin:.9g}", "pin": f"{pin:.6g}"})


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise meas.MeasureError(f"'{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALE[suffix]


def deck_release(text):
    """The time at which the power-down deck releases pd."""
    values = RELEASE_LINE.findall(text)
    if len(values) != 1:
        raise meas.MeasureError(f"the power-down deck sets release {len(values)} times, "
                                "once expected")
    return spice_number(values[0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    text:    str
    cpu_s:   float
    retries: int


def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def check_log(text, retry_line=None):
    """Refuse any error line of an ngspice log; returns the number of retries.

    With retry_line, each line that starts with it excuses one failed
    operating point. ngspice writes the errors to stderr and the deck's
    retry lines to stdout, so both are counted over the whole log, not
    matched by position.
    """
    lines = [line.strip() for line in text.splitlines()]
    retries = sum(line.startswith(retry_line) for line in lines) if retry_line else 0
    failed = 0
    for line in lines:
        if not LOG_ERROR.search(line):
            continue
        lowered = line.lower()
        if retries and lowered == OP_FAILED:
            failed += 1
        elif not (retries and OP_FAILED_LINE.match(lowered)):
            raise meas.MeasureError(f"ngspice reported '{line}'")
    if failed != retries:
        raise meas.MeasureError(f"{failed} failed operating points against {retries} retry lines")
    return retries


def run_ngspice(folder, deck_name, where, timeout_s, retry_line=None):
    """Run one deck in folder, keep its log beside it, and fail on any error line.

    The process is reaped with wait4 for its own CPU time, because several
    runs may share the bench's process.
    """
    folder = Path(folder)
    log = folder / (Path(deck_name).stem + ".log")
    expired = threading.Event()
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise meas.MeasureError("ngspice is not installed") from None

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout_s, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise meas.MeasureError(f"{where}: ngspice ran over {timeout_s} s, see {log}")
    text = log.read_text(errors="replace")

    try:
        retries = check_log(text, retry_line)
        if process.returncode != 0:
            raise meas.MeasureError(f"exit code {process.returncode}")
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{where}: ngspice failed ({error}), see {log}") from None
    return Run(text, usage.ru_utime + usage.ru_stime, retries)


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise meas.MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise meas.MeasureError(f"{name} names {path}, which is missing")
    return path


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def deck_point(deck, record, top, fin, pin, folder, includes=()):
    """Run deck with top at fin and pin in folder, through the signoff header and netlist.

    The record that the deck writes is removed first, so that a run that
    writes none leaves none. Returns (run, where).
    """
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    for name in includes:
        if not Path(name).is_file():
            raise meas.MeasureError(f"include file {name} is missing")
    deck = Path(deck)
    if not deck.is_file():
        raise meas.MeasureError(f"{deck} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / record).unlink(missing_ok=True)
    where = f"{deck.stem} deck, {top} at {fin / 1e9:g} GHz, {pin:g} dBm"
    try:
        text = build_deck(deck.read_text(), top, fin, pin, header, netlist, includes)
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{where}: {error}") from None
    (folder / deck.name).write_text(text)
    return run_ngspice(folder, deck.name, where, POINT_TIMEOUT_S), where


def read_figures(folder, fin):
    table = meas.read_table(Path(folder) / "lock.txt")
    figures, _, _ = meas.lock_figures(table.real("time"), table.real("outp"),
                                      table.real("outn"), fin,
                                      isupply=table.real("isupply"))
    return figures


def lock_point(top, fin, pin, folder, includes=()):
    """Lock figures of top at fin and pin, run in folder with the signoff header and netlist."""
    _, where = deck_point(DECK, "lock.txt", top, fin, pin, folder, includes)
    try:
        return read_figures(folder, fin)
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{where}: {error}") from None


# ----------------------------------------------------------------------------
# Start-up records
# ----------------------------------------------------------------------------

def need_division(notes, where):
    if notes:
        raise meas.MeasureError(f"{where} does not divide ({'; '.join(notes)})")


def read_startup(folder, fin):
    """start_cycles and delay_ps of a lock record that divides, as lock_post prints them."""
    table = meas.read_table(Path(folder) / "lock.txt")
    _, notes, window = meas.lock_figures(table.real("time"), table.real("outp"),
                                         table.real("outn"), fin)
    need_division(notes, "the lock record")
    figures, notes = lock_post.startup_figures(table, fin, window)
    need_division(notes, "the lock record")
    return figures


def read_release(folder, fin):
    """release_cycles of a power-down record that divides, as pd_post prints it.

    The release time is read from the deck that was run.
    """
    deck = Path(folder) / PD_DECK.name
    if not deck.is_file():
        raise meas.MeasureError(f"{deck} is missing")
    release = deck_release(deck.read_text())
    table = meas.read_table(Path(folder) / "pd.txt")
    figures, notes = pd_post.release_figures(table, fin, release)
    need_division(notes, "the power-down record")
    return figures
