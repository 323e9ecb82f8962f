import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from olesum import drift  # noqa: E402
from olesum.estimate import RecordError  # noqa: E402

CONFIG = "signoff/olesum.toml"
LIMITS = ROOT / "signoff/olesum.limits.toml"
DECK = ROOT / "benches/product.sp"
LOGIC = ROOT / "build/olesum_control.vvp"
CORNERS = ("typical", "slow", "fast")
LENGTHS = (1024, 128)
TWIN_MV = 3.0       # 1024-cycle estimate against its 128-cycle twin
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|Timestep too small|simulation\(s\) aborted")


class ProductError(RuntimeError):
    """A run is missing, unreadable or not the run that it should be."""


# MISMATCH SAMPLE

def largest_drift(mismatch_run):
    """(folder, drift_v) of the fast sample with the largest |drift_v|. Every fast sample must have one."""
    try:
        rows = drift.samples(mismatch_run).get("fast")
    except RecordError as error:
        raise ProductError(str(error)) from None
    if not rows:
        raise ProductError(f"no fast_sample_K folders in {mismatch_run}")
    _, _, worst, sample, _ = drift.summary(rows)
    return Path(mismatch_run) / f"fast_sample_{sample}", worst


def logical_lines(text):
    """Deck lines with their + continuations joined."""
    found = []
    for line in text.split("\n"):
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def product_lines(cycles, deck_text=None):
    """The product deck's parameter lines (cycles set) and its conversion sources by lower-case name."""
    text = deck_text if deck_text is not None else DECK.read_text()
    parameters, sources = [], {}
    for line in logical_lines(text):
        if line.lower().startswith(".param"):
            parameters.append(re.sub(r"(?i)(?<=\s)cycles=\S+", f"cycles={cycles}", line))
        elif re.match(r"(?i)v(n[0-3]|pix_reset|pix_image|soc)\s", line):
            sources[line.split()[0].lower()] = line
    if not any(f"cycles={cycles}" in line for line in parameters) or len(sources) != 7:
        raise ProductError("the product deck has no cycles parameter or lacks a conversion source")
    return parameters, sources


def sample_deck(run_text, cycles, deck_text=None):
    """A mismatch sample's run.sp with its own parameter lines and conversion sources replaced by the product's.

    Signoff's header, options, seed, cells and appended parameters are kept as they are.
    """
    parameters, sources = product_lines(cycles, deck_text)
    lines = logical_lines(run_text)
    own = [index for index, line in enumerate(lines)
           if re.match(r"(?i)\.param\s", line) and re.search(r"(?i)(?<!\w)(cycles|t_stop)\s*=", line)]
    if not own:
        raise ProductError("the sample's deck has no .param line with cycles or t_stop")
    named = {}
    for index, line in enumerate(lines):
        name = line.split()[0].lower() if line.split() else ""
        if name in sources:
            if name in named:
                raise ProductError(f"the sample's deck defines {name} twice")
            named[name] = index
    if missing := sorted(set(sources) - set(named)):
        raise ProductError(f"the sample's deck has no {', '.join(missing)}")
    result = []
    for index, line in enumerate(lines):
        if index == own[0]:
            result.extend(parameters)
        elif index in own:
            continue
        elif index in named.values():
            result.append(sources[line.split()[0].lower()])
        else:
            result.append(line)
    return "\n".join(result)


def prepare(sample, spiceinit, folder, text):
    """A run folder holding the deck, the sample's cells, signoff's start-up file and the logic link."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(sample / "cells.spice", folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")

    # The logic link points at this checkout's build. The unchanged rerun shows that it decides as the sample's did.
    for name in re.findall(r'sim_args\s*=\s*\[\s*"\./(\w+)"', text):
        (folder / name).symlink_to(LOGIC)


def ngspice(folder):
    """Run the deck in its folder; the log is run.log. A run with an ngspice error is void."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode or NGSPICE_ERROR.search((folder / "run.log").read_text(errors="replace")):
        raise ProductError(f"ngspice failed in {folder}; see its run.log")


def post(folder):
    with open(folder / "post.log", "w") as log:
        done = subprocess.run([sys.executable, "-m", "olesum.post", "product", str(folder)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ProductError(f"the product post failed in {folder}; see its post.log")


def run_sample(sample, spiceinit, out):
    """Rerun the sample unchanged and check its record, then run its product conversions one after another."""
    original = (sample / "run.sp").read_text()
    check = out / "repeat"
    prepare(sample, spiceinit, check, original)
    ngspice(check)
    if (check / "record.dat").read_bytes() != (sample / "record.dat").read_bytes():
        raise ProductError(f"the rerun of {sample.name} in {check} does not repeat its record, so the draw differs")
    (out / "repeat.ok").write_text(f"{sample}\n")
    for cycles in LENGTHS:
        folder = out / f"cycles_{cycles}"
        prepare(sample, spiceinit, folder, sample_deck(original, cycles))
        ngspice(folder)
        post(folder)


def run_corners(out, jobs):
    """signoff sim of the product bench at the three corners, all 1024-cycle runs first."""
    failed = False
    for cycles in LENGTHS:
        command = ["signoff", "sim", CONFIG, "product", "--corner", ",".join(CORNERS), "--at", f"cycles={cycles}",
                   "-j", str(jobs), "--out", str(out / f"cycles_{cycles}")]
        print(" ".join(command), flush=True)
        failed |= subprocess.run(command, cwd=ROOT).returncode != 0
    return not failed


# TABLE

def figures(folder):
    """{name: value} from a run folder's post.log and its ngspice time; {} where there is no post.log."""
    try:
        text = (folder / "post.log").read_text(errors="replace")
    except OSError:
        return {}
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ProductError(f"{folder}/post.log: {name} is not a number: {value}") from None
    try:
        elapsed = ELAPSED.findall((folder / "run.log").read_text(errors="replace"))
    except OSError:
        elapsed = []
    if elapsed:
        found["ngspice_s"] = float(elapsed[-1])
    return found


def corner_folder(out, corner, cycles):
    found = list((out / f"cycles_{cycles}" / "spec" / "product").glob(f"{corner}_*"))
    return found[0] if len(found) == 1 else out / f"cycles_{cycles}" / "missing"


def convert_limit(corner):
    """The tightest max of the convert rows that hold at this corner."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    limits = [row["max"] for row in rows if row.get("figure") == "convert.error_mv" and corner in row.get("corners", [corner])]
    if not limits:
        raise ProductError(f"no convert row holds at {corner}")
    return min(limits)


def judge(long, short, limit):
    """Reasons that a 1024-cycle run fails the product-mode budget; empty when it passes."""
    needed = ("tracks", "error_mv", "estimate_v")
    if missing := [name for name in needed if name not in long]:
        return [f"1024-cycle run unreadable (no {', '.join(missing)})"]
    reasons = []
    if long["tracks"] != 1:
        reasons.append("does not track")
    if long["error_mv"] > limit:
        reasons.append(f"error over {limit:g} mV")
    if "estimate_v" not in short:
        reasons.append("128-cycle twin unreadable")
    elif abs(long["estimate_v"] - short["estimate_v"]) * 1e3 > TWIN_MV:
        reasons.append(f"over {TWIN_MV:g} mV from its twin")
    return reasons


def shown(value, decimals=2):
    return "-" if value is None else f"{value:.{decimals}f}"


def pair(run, name):
    return " / ".join(shown(run.get(f"{name}_{half}_mv"), 1) for half in ("first", "second"))


def table(cases):
    """RST simple table of every case (name, corner, {cycles: figures}) and whether all pass."""
    header = ("Case", "N", "Error (mV)", "Largest read (mV)", "Bar (mV)", "Tracks", "1024 - 128 (mV)", "ngspice (s)", "Verdict")
    rows, clean = [], True
    for name, corner, runs in cases:
        long, short = runs[LENGTHS[0]], runs[LENGTHS[1]]
        reasons = judge(long, short, convert_limit(corner))
        clean &= not reasons
        difference = (long["estimate_v"] - short["estimate_v"]) * 1e3 if "estimate_v" in long and "estimate_v" in short else None
        for cycles, run in runs.items():
            if not run:
                cells = ["no run"] + [""] * 5
            else:
                tracks = run.get("tracks")
                cells = [shown(run.get("error_mv")), pair(run, "bucket_max"), pair(run, "bar"),
                         "-" if tracks is None else str(int(tracks)), "", shown(run.get("ngspice_s"), 0)]
            verdict = ""
            if cycles == LENGTHS[0]:
                cells[4] = shown(difference)
                verdict = "; ".join(reasons) or "pass"
            rows.append((name if cycles == LENGTHS[0] else "", str(cycles), *cells, verdict))
    widths = [max(len(row[column]) for row in (header, *rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule]), clean


def main(arguments=None):
    parser = argparse.ArgumentParser(description="1024-cycle conversions of 1.0 V and their 128-cycle twins at the "
                                     "corners and on the fast mismatch sample with the largest drift")
    parser.add_argument("--mismatch-run", required=True, help="folder with the fast_sample_K run folders of a mismatch run")
    parser.add_argument("--out", default="build/product")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one of them the sample's")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in OUT")
    options = parser.parse_args(arguments)
    out = Path(options.out).resolve()
    mismatch_run = Path(options.mismatch_run).resolve()
    failures = []

    try:
        sample, drift = largest_drift(mismatch_run)
    except ProductError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spiceinit = mismatch_run.parents[1] / "spice" / ".spiceinit"
    corner = sample.name.split("_sample_")[0]
    print(f"largest drift: {sample.name}, drift_v = {drift:g} V", flush=True)

    # RUNS
    # The sample's three runs go one after another beside the corner runs, so at most jobs runs are in flight.
    if not options.table_only:
        if not spiceinit.is_file() or not LOGIC.is_file():
            print(f"error: {spiceinit} or {LOGIC} is missing (make logic builds the latter)", file=sys.stderr)
            return 1
        started = time.monotonic()
        shutil.rmtree(out / "sample", ignore_errors=True)

        def sample_runs():
            try:
                run_sample(sample, spiceinit, out / "sample")
            except (OSError, ProductError) as error:
                failures.append(str(error))

        worker = threading.Thread(target=sample_runs)
        worker.start()
        if not run_corners(out, max(1, options.jobs - 1)):
            failures.append("signoff sim reported a failed run")
        worker.join()
        print(f"runs took {(time.monotonic() - started) / 60:.1f} min", flush=True)

    # TABLE
    repeated = (out / "sample" / "repeat.ok").is_file()
    try:
        cases = [(name, name, {cycles: figures(corner_folder(out, name, cycles)) for cycles in LENGTHS}) for name in CORNERS]
        sample_figures = {cycles: figures(out / "sample" / f"cycles_{cycles}") if repeated else {} for cycles in LENGTHS}
        cases.append((f"{sample.name.replace('_', ' ')} ({drift:+.3f} V)", corner, sample_figures))
        text, clean = table(cases)
    except ProductError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (out / "table.rst").parent.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(text + "\n")
    print(text)
    if not repeated:
        failures.append(f"{sample.name} was not repeated exactly from its own run folder, so its product runs are not judged")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 0 if clean and not failures else 1


if __name__ == "__main__":
    sys.exit(main())
