"""Drift of the mismatch samples at each corner: mean, RMS about zero and largest magnitude, against the headroom.

Usage: python3 -m olesum.drift MISMATCH_RUNS   (the folder that holds CORNER_sample_K run folders)
"""

import math
import re
import sys
from pathlib import Path

from .estimate import RecordError, largest

FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
NEEDED = ("drift_v", "headroom_v")
RATIO = 5.2   # headroom over the drift's RMS that the range condition asks for


def figures(path):
    """{name: value} of every 'name = number' line of a post log; a missing or unreadable one fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(str(error)) from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}: unreadable figure in '{line.strip()}'") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def samples(runs):
    """{corner: [(sample, drift_v, headroom_v)]} from the run folders of a mismatch run."""
    grouped = {}
    for folder in sorted(Path(runs).iterdir()) if Path(runs).is_dir() else []:
        match = FOLDER.match(folder.name)
        if not match:
            continue
        found = figures(folder / "post.log")
        grouped.setdefault(match["corner"], []).append((int(match["sample"]), found["drift_v"], found["headroom_v"]))
    if not grouped:
        raise RecordError(f"{runs}: no sample run folders")
    return {corner: sorted(rows) for corner, rows in grouped.items()}


def summary(rows):
    """(mean, RMS about zero, largest magnitude with its sign and sample, smallest headroom) of one corner."""
    drifts = [drift for _, drift, _ in rows]
    worst = largest(drifts)
    worst_sample = next(sample for sample, drift, _ in rows if drift == worst)
    mean = sum(drifts) / len(drifts)
    rms = math.sqrt(sum(drift * drift for drift in drifts) / len(drifts))
    return mean, rms, worst, worst_sample, min(headroom for _, _, headroom in rows)


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    try:
        grouped = samples(argv[0])
    except RecordError as error:
        raise SystemExit(f"drift: {error}")
    print(f"{'corner':<10} {'samples':>7} {'mean V':>9} {'RMS V':>9} {'largest V':>10} {'sample':>6} "
          f"{'headroom V':>10} {'headroom/RMS':>12}")
    for corner, rows in grouped.items():
        mean, rms, worst, worst_sample, room = summary(rows)
        ratio = room / rms if rms else math.inf
        print(f"{corner:<10} {len(rows):>7} {mean:>+9.4f} {rms:>9.4f} {worst:>+10.4f} {worst_sample:>6} "
              f"{room:>10.4f} {ratio:>12.2f}")
    print(f"The range condition asks for a headroom of at least {RATIO} times the RMS at every corner.")


if __name__ == "__main__":
    main(sys.argv[1:])
