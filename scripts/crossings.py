import argparse
import math
import re
import sys
from pathlib import Path

# A figure is an echoed 'name = number' line. Measure results are padded and are left out.
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
ERROR = re.compile(r"^(Error|PPerror|Fatal)\b|Timestep too small", re.MULTILINE)


class GarbledLog(ValueError):
    pass


def read_run(log):
    """(status, {name: value}) of one run log. A log with an ngspice error is void."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return "missing", {}
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise GarbledLog(f"{log}:{number}: {match[1]} is not a number: {match[2]}") from None
    errors = len(ERROR.findall(text))
    if errors:
        return f"void: {errors} error lines", figures
    if not figures:
        return "void: no figures", figures
    return "ok", figures


def shown(value):
    if value is None:
        return "-"
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def table(folder, corners, bench):
    """Markdown lines of one bench, and whether every run was ok."""
    runs = {corner: read_run(Path(folder) / bench / corner / "run.log") for corner in corners}
    names = list(dict.fromkeys(name for corner in corners for name in runs[corner][1]))
    lines = [f"### {bench}", "", "| figure | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 1) + "|",
             "| run | " + " | ".join(runs[corner][0] for corner in corners) + " |"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(shown(runs[corner][1].get(name)) for corner in corners) + " |")
    return lines, all(runs[corner][0] == "ok" for corner in corners)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    options = parser.parse_args(arguments)
    if not Path(options.folder).is_dir():
        print(f"no run folder {options.folder}", file=sys.stderr)
        return 1
    clean = True
    for bench in options.benches.split(","):
        try:
            lines, ok = table(options.folder, options.corners.split(","), bench)
        except GarbledLog as error:
            print(error, file=sys.stderr)
            return 1
        print("\n".join(lines) + "\n")
        clean = clean and ok
    if not clean:
        print("some runs are missing or void", file=sys.stderr)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
