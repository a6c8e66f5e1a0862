#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netcaps.py  net totals and partner balance of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = ["qbp", "qbn", "xp", "xn", "lbp", "lbn", "ldp", "ldn", "fbp", "fbn",
        "xmix_ep", "xmix_en", "xmix_tail", "xload_em"]
PARTNERS = [("qbp", "qbn"), ("xp", "xn"), ("lbp", "lbn"), ("ldp", "ldn"),
            ("fbp", "fbn"), ("xmix_ep", "xmix_en")]
QB = ("qbp", "qbn")
LOOP_INPUTS = ("lbp", "lbn", "ldp", "ldn")

SUFFIX = {"": 1.0, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([pfa]?)f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_capacitors(path):
    """Capacitors of a netlist as (a, b, farads), names lowered."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    capacitors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: cannot read capacitor: {line.strip()}")
        try:
            value = farads(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot read capacitor: {line.strip()}") from None
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    return capacitors


def totals(capacitors):
    total = defaultdict(float)
    for a, b, value in capacitors:
        total[a] += value
        if b != a:
            total[b] += value
    return total


def mismatch_percent(first, second):
    """Difference of two totals in % of the smaller one."""
    return 100.0 * abs(first - second) / min(first, second)


def couplings(capacitors, group, others):
    found = defaultdict(float)
    for a, b, value in capacitors:
        if a in group and b in others:
            found[(a, b)] += value
        elif b in group and a in others:
            found[(b, a)] += value
    return dict(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Net capacitances of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=3.0,
                        help="largest partner difference in %% before a warning")
    args = parser.parse_args(argv)

    try:
        capacitors = read_capacitors(args.netlist)
    except NetlistError as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 2
    total = totals(capacitors)

    missing = [net for pair in PARTNERS for net in pair if net not in total]
    if missing:
        print(f"netcaps: partner nets missing from {args.netlist}: {' '.join(missing)}",
              file=sys.stderr)
        return 2

    # net totals
    print(f"{'net':<12} {'total fF':>9}")
    for net in NETS:
        if net in total:
            print(f"{net:<12} {total[net] * 1e15:9.3f}")

    # partner pairs
    print()
    print(f"{'pair':<20} {'diff %':>7}")
    for first, second in PARTNERS:
        diff = mismatch_percent(total[first], total[second])
        flag = "  over" if diff > args.limit else ""
        print(f"{first + '/' + second:<20} {diff:7.2f}{flag}")

    # qb couplings into the loop
    print()
    print(f"{'coupling':<20} {'fF':>7}")
    for (a, b), value in sorted(couplings(capacitors, QB, LOOP_INPUTS).items()):
        print(f"{a + '-' + b:<20} {value * 1e15:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
