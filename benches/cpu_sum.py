#!/usr/bin/env python3
"""CPU time of a command and of the benches it ran"""

import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(cpu_s\w*) = ([0-9.]+)$")


def bench_seconds(folder):
    """Sum of the cpu_s figures that each bench's runs printed, by bench."""
    sums = {}
    logs = list(folder.glob("build/signoff/*/spec/*/**/run.log"))
    logs += list(folder.glob("build/signoff/*/spec/*/**/command.log"))
    for log in sorted(logs):
        bench = log.relative_to(folder / "build" / "signoff").parts[2]
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                sums[bench] = sums.get(bench, 0.0) + float(match.group(2))
    return sums


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_sum.py COMMAND ...")
    status = subprocess.call(sys.argv[1:])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sums = bench_seconds(ROOT)
    print("cpu: seconds printed by each bench (cpu_s figures)")
    for bench, seconds in sorted(sums.items()):
        print(f"cpu:   {bench:20s} {seconds:9.0f}")
    print(f"cpu: benches that print their time, together {sum(sums.values()):.0f} s")
    print(f"cpu: whole run, every process: {usage.ru_utime + usage.ru_stime:.0f} s (limit 12000)")
    sys.exit(status)


if __name__ == "__main__":
    main()
