#!/usr/bin/env python3
"""Bench run times of a signoff run"""

import re
import sys
from pathlib import Path

NGSPICE_CPU = re.compile(r"ngspice CPU ([0-9.]+) s")


def run_times(log):
    """Wall and CPU seconds of one run, from its log and the command file written when it started."""
    command = log.with_name(log.name + ".cmd")
    if not command.exists():
        sys.exit(f"bench_times: {command} is missing")
    wall = log.stat().st_mtime - command.stat().st_mtime
    if log.name == "run.log":
        # A deck is one ngspice process on one thread, so its CPU time is its wall time
        return wall, wall
    found = [float(seconds) for seconds in NGSPICE_CPU.findall(log.read_text(errors="replace"))]
    return wall, sum(found) if found else wall


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coast_shaper/spec")
    runs = sorted(root.glob("*/*/run.log")) + sorted(root.glob("*/*/command.log"))
    if not runs:
        sys.exit(f"bench_times: no run logs under {root}")

    # Report each run, then each bench
    totals = {}
    print(f"{'bench':<20} {'run':<24} {'wall s':>8} {'CPU s':>8}")
    for log in runs:
        wall, cpu = run_times(log)
        bench, run = log.parent.parent.name, log.parent.name
        previous = totals.get(bench, (0.0, 0.0))
        totals[bench] = (previous[0] + wall, previous[1] + cpu)
        print(f"{bench:<20} {run:<24} {wall:8.1f} {cpu:8.1f}")
    for bench, (wall, cpu) in sorted(totals.items()):
        print(f"{bench:<20} {'all runs':<24} {wall:8.1f} {cpu:8.1f}")
    cpu = sum(value[1] for value in totals.values())
    print(f"{'all benches':<20} {'':<24} {'':>8} {cpu:8.1f} s, {cpu / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()
