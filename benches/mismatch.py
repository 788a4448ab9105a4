#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path


class SummaryError(Exception):
    pass


def read_row(path, row):
    """The values of one row in a signoff values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from error
    values = []
    for number, record in enumerate(records, 2):
        if record.get("row") != row:
            continue
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise SummaryError(f"{path}:{number}: no number in {record!r}") from error
        if not math.isfinite(value):
            raise SummaryError(f"{path}:{number}: not finite")
        values.append(value)
    if len(values) < 2:
        raise SummaryError(f"{path}: {len(values)} values of {row}, at least 2 needed")
    return values


def summary(values):
    """Worst (largest), mean and sample standard deviation."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return max(values), mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst, mean and sigma of one row over a mismatch run")
    parser.add_argument("values", type=Path)
    parser.add_argument("--row", default="duty_spread_mc")
    args = parser.parse_args(argv)
    try:
        values = read_row(args.values, args.row)
    except SummaryError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    worst, mean, sigma = summary(values)
    print(f"samples = {len(values)}")
    print(f"worst = {worst:.6g}")
    print(f"mean = {mean:.6g}")
    print(f"sigma = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
