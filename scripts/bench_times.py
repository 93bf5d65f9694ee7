#!/usr/bin/env python3
"""Bench run times of a signoff run"""

import math
import re
import sys
from pathlib import Path

# Lines in which a run reports the CPU time of its own simulator process or flow, as the child's rusage gives it
CHILD_CPU = re.compile(r"(ngspice|iverilog|vvp|flow) CPU (\S+) s\b")


class TimeError(RuntimeError):
    """A run log that does not give the run's CPU time."""


def child_cpu(text, deck):
    """CPU seconds of the simulator processes that a run log reports, one ngspice process for a deck."""
    found = CHILD_CPU.findall(text)
    if not found:
        raise TimeError("no line gives the simulator's CPU time")
    if deck and (len(found) != 1 or found[0][0] != "ngspice"):
        raise TimeError(f"{len(found)} CPU lines in a deck's log, which must hold exactly one from ngspice")
    total = 0.0
    for tool, number in found:
        try:
            seconds = float(number)
        except ValueError:
            raise TimeError(f"unreadable {tool} CPU time '{number}'") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise TimeError(f"{tool} CPU time of {number} s")
        total += seconds
    return total


def run_times(log):
    """Wall and CPU seconds of one run, from its log and the command file written when it started."""
    command = log.with_name(log.name + ".cmd")
    if not command.exists():
        raise TimeError(f"{command} is missing")
    wall = log.stat().st_mtime - command.stat().st_mtime
    try:
        cpu = child_cpu(log.read_text(errors="replace"), deck=log.name == "run.log")
    except TimeError as error:
        raise TimeError(f"{log}: {error}") from None
    return wall, cpu


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coast_shaper/spec")
    runs = sorted(root.glob("*/*/run.log")) + sorted(root.glob("*/*/command.log"))
    if not runs:
        sys.exit(f"bench_times: no run logs under {root}")

    # Report each run, then each bench
    totals = {}
    print(f"{'bench':<20} {'run':<24} {'wall s':>8} {'CPU s':>8}")
    for log in runs:
        try:
            wall, cpu = run_times(log)
        except TimeError as error:
            sys.exit(f"bench_times: {error}")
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
