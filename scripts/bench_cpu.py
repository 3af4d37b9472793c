#!/usr/bin/env python3
"""Analysis seconds of every ngspice run of a sign-off run, summed by bench."""

import re
import sys
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
# The project's command benches print the CPU time of their own ngspice runs.
COMMAND_TOTAL = re.compile(r"^ngspice_cpu_s = ([0-9.eE+-]+)\s*$", re.M)
LOGS = {"run.log": TOTAL, "command.log": COMMAND_TOTAL}


class CostError(ValueError):
    """A run folder whose cost can't be read."""


def run_seconds(log):
    """The run's analysis seconds, or None where ngspice never printed them (an aborted run)."""
    found = LOGS[Path(log).name].findall(Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def bench_seconds(spec_folder):
    """{bench: (runs, seconds, runs without a figure)} over the run.log or command.log of spec_folder/BENCH/RUN."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise CostError(f"{spec_folder}: no such folder")
    totals = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        logs = sorted(log for name in LOGS for log in bench.glob(f"*/{name}"))
        if not logs:
            continue
        seconds = [run_seconds(log) for log in logs]
        known = [value for value in seconds if value is not None]
        totals[bench.name] = (len(logs), sum(known), len(seconds) - len(known))
    if not totals:
        raise CostError(f"{spec_folder}: no run logs")
    return totals


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cpu.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        totals = bench_seconds(argv[1])
    except (OSError, CostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for bench, (runs, seconds, unknown) in totals.items():
        note = f", {unknown} with no cost line" if unknown else ""
        print(f"{bench}: {runs} runs, {seconds:.0f} s of analysis{note}")
    print(f"all benches: {sum(item[1] for item in totals.values()):.0f} s of analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
