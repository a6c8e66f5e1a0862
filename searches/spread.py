#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spread.py  spread of a row's figure over mismatch samples
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.rfdmeas import MeasureError

SAMPLE = re.compile(r"^(\S+)\s.*\bsample (\d+)$")


def sample_values(path, row):
    """{corner: {sample: value}} of one row in a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            match = SAMPLE.match(record["where"])
            if not match:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}: unparsed value '{record['value']}' of {row}") from None
            corner, sample = match.group(1), int(match.group(2))
            found.setdefault(corner, {})[sample] = value
    if not found:
        raise MeasureError(f"{path} holds no samples of row {row}")
    return found


def spread(values):
    """(count, mean, sigma, largest magnitude, its sample) of {sample: value}."""
    if len(values) < 2:
        raise MeasureError("a spread needs at least two samples")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    worst = max(values, key=lambda sample: abs(values[sample]))
    return len(numbers), mean, sigma, values[worst], worst


def main():
    parser = argparse.ArgumentParser(description="Spread of rows over mismatch samples.")
    parser.add_argument("values", help="values.csv of a signoff sim run")
    parser.add_argument("rows", nargs="+", help="row names")
    args = parser.parse_args()
    try:
        print(f"{'row':<22} {'corner':<10} {'n':>4} {'mean':>9} {'sigma':>9} {'largest':>9} sample")
        for row in args.rows:
            for corner, values in sorted(sample_values(args.values, row).items()):
                count, mean, sigma, largest, sample = spread(values)
                print(f"{row:<22} {corner:<10} {count:>4} {mean:>9.4g} {sigma:>9.4g} "
                      f"{largest:>9.4g} {sample}")
    except MeasureError as error:
        print(f"spread.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
