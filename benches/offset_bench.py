#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_bench.py  static loop offsets and each device group's share
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import rfdmeas as meas
from benches.lockdeck import environment_file, run_ngspice

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches" / "offset.sp"
TOP_CELLS = [ROOT / "cells" / "rfd_div2.spice"]
TIMEOUT_S = 300

# HBT groups of the divider, by the net on their base or by their block
GROUPS = ("follower", "quad", "lower", "load", "shift")
BASE_GROUP = {"xdut.qbp": "quad", "xdut.qbn": "quad",
              "xdut.lbp": "lower", "xdut.lbn": "lower",
              "xdut.xp": "load", "xdut.xn": "load"}
NODES = ("ldp", "ldn", "lbp", "lbn", "xp", "xn", "qbp", "qbn")

_LISTING = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*v\(xdut\.(\w+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Device groups and offsets
# ----------------------------------------------------------------------------

def hbt_groups(listing):
    """HBT instance names of each group, from an expanded 'listing e'."""
    groups = {name: [] for name in GROUPS}
    for line in listing.splitlines():
        match = _LISTING.match(line)
        if not match or not match.group(1).lower().endswith(".qnpn13g2"):
            continue
        name, base = match.group(1).lower(), match.group(3).lower()
        if name.startswith("q.xdut.xshift."):
            groups["shift"].append(name)
        elif name.startswith("q.xdut.xin."):
            groups["follower"].append(name)
        elif base in BASE_GROUP and name.startswith("q.xdut.xcore."):
            groups[BASE_GROUP[base]].append(name)
    empty = [name for name, devices in groups.items() if not devices]
    if empty:
        raise meas.MeasureError(f"no HBT found for group {', '.join(empty)} in the listing")
    return groups


def node_voltages(log):
    """The divider's loop nodes that one operating point printed."""
    values = {}
    for line in log.splitlines():
        match = _PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise meas.MeasureError(f"unparsed line: {line.strip()}") from None
    missing = [node for node in NODES if node not in values]
    if missing:
        raise meas.MeasureError(f"the operating point printed no {', '.join(missing)}")
    return values


def offsets(values):
    """Differential offsets in mV: ld, lb, x, qb, and the level shift's own (ld - lb)."""
    ld = values["ldp"] - values["ldn"]
    lb = values["lbp"] - values["lbn"]
    return {"ld": 1e3 * ld, "lb": 1e3 * lb, "x": 1e3 * (values["xp"] - values["xn"]),
            "qb": 1e3 * (values["qbp"] - values["qbn"]), "shift": 1e3 * (ld - lb)}


def shares(whole, without):
    """Each group's share: the whole draw's offset less the offset without the group."""
    return {group: {key: whole[key] - rest[key] for key in whole}
            for group, rest in without.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(control):
    lines = DECK.read_text().splitlines()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in TOP_CELLS]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0]] + includes + body + control + [".end"]) + "\n"


def run(folder, name, control):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(control))
    return run_ngspice(folder, deck.name, name, TIMEOUT_S).text


def operating_point(folder, name, nominal=(), listing=False):
    control = [".control", "option method=gear reltol=1e-4"]
    if listing:
        control.append("listing e")
    control += [f"alter @{device}[area] = 1" for device in nominal]
    control += ["op", "print " + " ".join(f"v(xdut.{node})" for node in NODES), ".endc"]
    return run(folder, name, control)


def main():
    meas.ArgumentParser(description="Static offsets of the divider at $SIGNOFF_CORNER.").parse_args()
    folder = meas.run_dir()

    log = operating_point(folder, "offset_all", listing=True)
    groups = hbt_groups(log)
    whole = offsets(node_voltages(log))
    without = {group: offsets(node_voltages(operating_point(folder, f"offset_{group}",
                                                            devices)))
               for group, devices in groups.items()}
    every = [device for devices in groups.values() for device in devices]
    rest = offsets(node_voltages(operating_point(folder, "offset_rest", every)))

    figures = {"ld_offset_mv": whole["ld"], "lb_offset_mv": whole["lb"],
               "x_offset_mv": whole["x"], "qb_offset_mv": whole["qb"],
               "shift_offset_mv": whole["shift"]}
    for group, share in shares(whole, without).items():
        for node in ("ld", "lb", "qb"):
            figures[f"{node}_{group}_mv"] = share[node]
    # with every HBT nominal, what is left on qb is the servo's own offset
    for node in ("ld", "lb", "qb"):
        figures[f"{node}_rest_mv"] = rest[node]
    notes = [f"{group}: {len(devices)} HBTs" for group, devices in groups.items()]
    meas.report(figures, notes)


if __name__ == "__main__":
    meas.run_command(main)
