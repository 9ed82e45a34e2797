"""Ranges and spreads of mismatch rows from signoff's values.csv files.

Usage: python3 -m jalstim.spread SAMPLES VALUES.CSV [VALUES.CSV ...]
Each file must hold SAMPLES values of every row in it."""

import csv
import math
import sys

from .waveforms import WaveformError


def read_records(path):
    """(row, where, value) of every line of a values.csv, in file order."""
    records = []
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                    found = (record["row"], record["where"], value)
                except (KeyError, TypeError, ValueError) as error:
                    raise WaveformError(f"{path}: unreadable value in {record}") from error
                if not math.isfinite(value) or None in found:
                    raise WaveformError(f"{path}: value that is not a number in {record}")
                records.append(found)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not records:
        raise WaveformError(f"{path}: no values")
    return records


def read_values(path):
    """Values by row name from one values.csv, in file order."""
    rows = {}
    for row, _, value in read_records(path):
        rows.setdefault(row, []).append(value)
    return rows


def summary(values):
    """Count, least, greatest, mean and sample standard deviation."""
    count = len(values)
    if count < 2:
        raise WaveformError("a spread needs at least two values")
    mean = sum(values) / count
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"count": count, "least": min(values), "greatest": max(values),
            "mean": mean, "sd": deviation}


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        samples = int(argv[1])
    except ValueError:
        print(f"not a sample count: {argv[1]}", file=sys.stderr)
        return 2
    lines = []
    try:
        for path in argv[2:]:
            for row, values in read_values(path).items():
                if len(values) != samples:
                    raise WaveformError(f"{path}: {row} has {len(values)} values, not {samples}")
                figures = summary(values)
                lines.append(f"{path} {row}: {figures['count']} samples, {figures['least']:.3f} to "
                             f"{figures['greatest']:.3f}, mean {figures['mean']:.3f}, sd {figures['sd']:.3f}")
    except WaveformError as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
