"""Decisions of the same conversions in two records, cycle by cycle, and where they differ.

Usage: python3 -m olesum.decisions FIRST/record.dat SECOND/record.dat CYCLES
"""

import sys

from . import estimate as est


def decisions(path, cycles):
    """[d_1 .. d_N] of every conversion in the record, in time order."""
    record = est.read_record(path)
    return [est.reads(record, edges).decisions for edges in est.conversions(record, cycles)]


def differences(first, second):
    """(conversion, cycle) of every decision that differs; cycles count from 1."""
    if len(first) != len(second):
        raise est.RecordError(f"{len(first)} conversions against {len(second)}")
    found = []
    for conversion, (one, other) in enumerate(zip(first, second), 1):
        if len(one) != len(other):
            raise est.RecordError(f"conversion {conversion} has {len(one)} cycles against {len(other)}")
        found += [(conversion, cycle) for cycle, (a, b) in enumerate(zip(one, other), 1) if a != b]
    return found


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        cycles = int(argv[2])
        first, second = decisions(argv[0], cycles), decisions(argv[1], cycles)
        found = differences(first, second)
    except (ValueError, est.RecordError) as error:
        raise SystemExit(f"decisions: {error}")
    total = sum(len(one) for one in first)
    for conversion, one in enumerate(first, 1):
        print(f"conversion {conversion}: {''.join(str(d) for d in one)}")
    print(f"{len(found)} of {total} decisions differ" + (": " + ", ".join(f"{c}/{k}" for c, k in found) if found else ""))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
