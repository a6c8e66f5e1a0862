# ----------------------------------------------------------------------------
# lockdeck.py  lock testbench points for any divider top cell
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lock.sp"

POINT_TIMEOUT_S = 1800

CELL_INCLUDE = re.compile(r"^\s*\.include\s+['\"]?cells/", re.IGNORECASE)
DUT_LINE     = re.compile(r"^(xdut\s.*\s)(\S+)\s*$", re.IGNORECASE)
LOG_ERROR    = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|"
                          r"timestep too small|unable to open|no such vector|"
                          r"undefined parameter|too (few|many) parameters for subcircuit|"
                          r"unknown subckt|could not find",
                          re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(text, top, fin, pin, header, netlist, includes=()):
    """The lock deck with top in place of the divider, fed by header and netlist.

    The deck's own cell includes are dropped, as signoff drops them from a
    plain deck, and the corner header, the netlist and the extra files are
    included after the title line. fin and pin follow the header, because
    the last .param wins in ngspice.
    """
    lines = text.splitlines()
    if not lines:
        raise meas.MeasureError("the lock deck is empty")

    body, duts = [], 0
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        match = DUT_LINE.match(line)
        if match:
            line = match.group(1) + top
            duts += 1
        body.append(line)
    if duts != 1:
        raise meas.MeasureError(f"the lock deck holds {duts} xdut lines, one expected")

    head = [lines[0],
            f".include {header}",
            f".include {netlist}",
            *(f".include {Path(name).resolve()}" for name in includes),
            f".param fin={fin:.9g}",
            f".param pin={pin:.6g}"]
    return "\n".join(head + body) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def run_ngspice(folder, deck_name, where, timeout_s):
    """Run one deck in folder, keep its log beside it, and fail on any error line."""
    folder = Path(folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise meas.MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise meas.MeasureError(f"{where}: ngspice ran over {timeout_s} s") from None
    text = result.stdout + result.stderr
    log = folder / (Path(deck_name).stem + ".log")
    log.write_text(text)

    errors = log_errors(text)
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {result.returncode}"
        raise meas.MeasureError(f"{where}: ngspice failed ({reason}), see {log}")
    return text


def read_figures(folder, fin):
    table = meas.read_table(Path(folder) / "lock.txt")
    figures, _, _ = meas.lock_figures(table.real("time"), table.real("outp"),
                                      table.real("outn"), fin,
                                      isupply=table.real("isupply"))
    return figures


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise meas.MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise meas.MeasureError(f"{name} names {path}, which is missing")
    return path


def lock_point(top, fin, pin, folder, includes=()):
    """Lock figures of top at fin and pin, run in folder with the signoff header and netlist."""
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    for name in includes:
        if not Path(name).is_file():
            raise meas.MeasureError(f"include file {name} is missing")
    if not DECK.is_file():
        raise meas.MeasureError(f"{DECK} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lock.txt").unlink(missing_ok=True)
    deck = folder / "lock.sp"
    deck.write_text(build_deck(DECK.read_text(), top, fin, pin, header, netlist, includes))

    where = f"{top} at {fin / 1e9:g} GHz, {pin:g} dBm"
    run_ngspice(folder, deck.name, where, POINT_TIMEOUT_S)
    try:
        return read_figures(folder, fin)
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{where}: {error}") from None
