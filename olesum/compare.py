"""Row figures of a sign-off simulation under the column's tolerances beside the same rows under tight ones.

Usage: python3 -m olesum.compare COLUMN_VALUES.csv TIGHT_VALUES.csv [MORE_COLUMN.csv MORE_TIGHT.csv ...]
"""

import csv
import sys

# Largest difference allowed between the two runs, in the row's own unit
ALLOWED = {
    "offset_sigma": 0.2,
    "offset_sigma_stretch": 0.2,
    "gain_sigma": 0.001,
    "inl": 0.2,
}


class ValuesError(ValueError):
    """A values file is missing, garbled, or lacks a row that the other one has."""


def read_values(path):
    """{(row, corner): (value, unit)} from a values.csv that signoff sim leaves."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValuesError(str(error)) from None
    found = {}
    for line in rows:
        try:
            key = (line["row"], line["where"])
            found[key] = (float(line["value"]), line["unit"])
        except (KeyError, TypeError, ValueError):
            raise ValuesError(f"{path}: unreadable line {line}") from None
    if not found:
        raise ValuesError(f"{path}: no rows")
    return found


def compare(column, tight):
    """Lines (row, corner, column value, tight value, difference, allowed, agrees) for every allowed row."""
    lines = []
    for key in sorted(set(column) | set(tight)):
        row, corner = key
        if row not in ALLOWED:
            continue
        if key not in column or key not in tight:
            raise ValuesError(f"{row} at {corner} is in only one of the two runs")
        difference = tight[key][0] - column[key][0]
        lines.append((row, corner, column[key][0], tight[key][0], difference, ALLOWED[row],
                      abs(difference) <= ALLOWED[row]))
    if not lines:
        raise ValuesError("no row with an allowed difference in either run")
    return lines


def main(paths):
    if len(paths) < 2 or len(paths) % 2:
        raise SystemExit(__doc__)
    lines = []
    for column_path, tight_path in zip(paths[::2], paths[1::2]):
        lines += compare(read_values(column_path), read_values(tight_path))
    print(f"{'row':<22} {'corner':<8} {'column':>10} {'tight':>10} {'difference':>11} {'allowed':>8}")
    for row, corner, column, tight, difference, allowed, agrees in lines:
        verdict = "agrees" if agrees else "DIFFERS"
        print(f"{row:<22} {corner:<8} {column:>10.4g} {tight:>10.4g} {difference:>+11.4g} {allowed:>8.4g} {verdict}")
    return 0 if all(line[-1] for line in lines) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValuesError as error:
        raise SystemExit(f"compare: {error}")
