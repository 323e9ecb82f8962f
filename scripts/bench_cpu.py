"""Print the ngspice CPU time of each bench of a signoff run, from the rusage lines of its run logs.

Usage: bench_cpu.py [SPEC_FOLDER]   (default build/signoff/olesum/spec)
"""

import re
import sys
from pathlib import Path


def main(folder):
    benches = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not benches:
        raise SystemExit(f"no bench folders under {folder}")
    print(f"{'bench':<12} {'runs':>5} {'cpu_s':>10} {'longest_s':>10}")
    total = 0.0
    for bench in benches:
        times = []
        for log in sorted(bench.glob("*/run.log")):
            found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.]+)", log.read_text(errors="replace"))
            if found:
                times.append(float(found[-1]))
        if times:
            total += sum(times)
            print(f"{bench.name:<12} {len(times):>5} {sum(times):>10.0f} {max(times):>10.0f}")
        else:
            print(f"{bench.name:<12} {0:>5} {'no rusage':>10}")
    print(f"{'all':<12} {'':>5} {total:>10.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/olesum/spec")
