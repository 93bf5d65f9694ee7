#!/usr/bin/env python3
# Logic reset bench

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "tb_sar_reset.sv", ROOT / "rtl" / "sar_control.sv"]


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_child(tool, arguments):
    """Run one tool to its end and report its own CPU time, which the bench-time report reads."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(arguments, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"logic_bench: {tool} CPU {cpu:.2f} s", file=sys.stderr)
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "tb_sar_reset.vvp"

    # Find the tools
    iverilog, runner = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or runner is None:
        fail("iverilog or vvp is not on PATH")
    for source in SOURCES:
        if not source.exists():
            fail(f"{source} is missing")

    # Compile the reset test
    print("logic_bench: compiling tb_sar_reset", file=sys.stderr)
    vvp.unlink(missing_ok=True)
    result = run_child("iverilog", [iverilog, "-g2012", "-Wall", "-s", "tb_sar_reset", "-o", str(vvp)]
                       + [str(source) for source in SOURCES])
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.exists():
        fail("iverilog failed")

    # Run it and pass on its figure
    print("logic_bench: running tb_sar_reset", file=sys.stderr)
    result = run_child("vvp", [runner, "-n", str(vvp)])
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode}")
    if re.search(r"^ERROR", result.stdout, re.M):
        fail("the reset test reported an error")
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    if len(found) != 1:
        fail("no reset_unknowns line in the output")
    print(f"reset_unknowns = {found[0]}")


if __name__ == "__main__":
    main()
