#!/usr/bin/env python3
# CPU time of each bench in a signoff run
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        sys.exit(f"cputime.py: {spec} is missing, so no bench time can be given")
    print(f"{'bench':10} {'runs':>5} {'cpu_min':>8} {'max_run_min':>12}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for log in sorted(bench.glob("*/run.log")):
            values = PATTERN.findall(log.read_text(errors="replace"))
            if not values:
                sys.exit(f"cputime.py: {log} has no analysis time; the run did not finish")
            runs.append(sum(float(value) for value in values) / 60)
        if not runs:
            sys.exit(f"cputime.py: {bench} holds no run log")
        total += sum(runs)
        print(f"{bench.name:10} {len(runs):5d} {sum(runs):8.1f} {max(runs):12.2f}")
    print(f"{'all':10} {'':5} {total:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/snapquad")
