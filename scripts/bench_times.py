#!/usr/bin/env python3
"""Bench run times of a signoff run"""

import sys
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coast_shaper/spec")
    runs = sorted(root.glob("*/*/run.log")) + sorted(root.glob("*/*/command.log"))
    if not runs:
        sys.exit(f"bench_times: no run logs under {root}")

    # Each run is one single-threaded ngspice or command process, so its elapsed time is its CPU time
    totals = {}
    print(f"{'bench':<20} {'run':<24} {'seconds':>8}")
    for log in runs:
        command = log.with_name(log.name + ".cmd")
        if not command.exists():
            sys.exit(f"bench_times: {command} is missing")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        bench, run = log.parent.parent.name, log.parent.name
        totals[bench] = totals.get(bench, 0.0) + seconds
        print(f"{bench:<20} {run:<24} {seconds:8.1f}")
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:<20} {'all runs':<24} {seconds:8.1f}")
    print(f"{'all benches':<20} {'':<24} {sum(totals.values()):8.1f} s, {sum(totals.values()) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()
