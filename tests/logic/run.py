#!/usr/bin/env python3
"""Logic bench of the pointer: the self-checking testbench and the reset test in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "rtl" / "dwa_pointer.sv"
# Each testbench must report at least this many checks, so a run cut short can't pass.
BENCHES = (
    ("dwa_pointer_tb", {"failures": "checks"}, 1000),
    ("dwa_reset_tb", {"reset_unknowns": "reset_checks"}, 200),
)


class BenchError(Exception):
    pass


def summary(text, name):
    """The value of the last 'name = N' line, which must be there."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = N' line")
    return int(values[-1])


def run_bench(top, figures, least, folder):
    source = ROOT / "tests" / "logic" / f"{top}.sv"
    binary = folder / top
    print(f"logic: compiling {source.name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", top, str(source), str(DESIGN)],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise BenchError(f"{source.name} did not compile")

    print(f"logic: running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("logic:", "reset:")):
            print(line, flush=True)
    if run.returncode != 0:
        sys.stdout.write(run.stderr)
        raise BenchError(f"{top} stopped with exit code {run.returncode}")

    results = {}
    for figure, count in figures.items():
        checks = summary(run.stdout, count)
        if checks < least:
            raise BenchError(f"{top} ran {checks} checks, fewer than {least}")
        results[figure] = summary(run.stdout, figure)
    return results


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    try:
        for top, figures, least in BENCHES:
            results.update(run_bench(top, figures, least, folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
