#!/usr/bin/env python3
# Logic reset test and start-up search cases

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "startup_search.sv", ROOT / "rtl" / "sar_control.sv"]
RESET_BENCH = ROOT / "tests" / "logic" / "tb_sar_reset.sv"
SEARCH_BENCH = ROOT / "tests" / "logic" / "tb_search.sv"
CASES = ROOT / "tests" / "cases" / "logic"
CASE_NAMES = ("cal_en_low", "nominal", "limits_high_first", "limits_low_first", "offset_plus", "offset_minus",
              "clipped_w256", "clipped_w32", "tie")


class BenchError(RuntimeError):
    """A testbench that could not run or whose output could not be read."""


def reset_unknowns(output):
    """The reset test's count of output bits that were ever unknown."""
    if re.search(r"^ERROR", output, re.M):
        raise BenchError("the reset test reported an error")
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    if len(found) != 1:
        raise BenchError("no single reset_unknowns line in the reset test's output")
    return int(found[0])


def case_mismatches(output, name):
    """Mismatches that tb_search reports for one case."""
    if re.search(r"^ERROR", output, re.M):
        raise BenchError(f"case {name} could not run")
    found = re.findall(rf"^tb_search {re.escape(name)}: mismatches = (\d+) over (\d+) conversions$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"case {name} printed no single summary line")
    mismatches, conversions = (int(value) for value in found[0])
    if conversions < 1:
        raise BenchError(f"case {name} ran no conversion")
    return mismatches


def run_child(tool, arguments):
    """Run one tool to its end and report its own CPU time, which the bench-time report reads."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(arguments, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"logic_bench: {tool} CPU {cpu:.2f} s", file=sys.stderr)
    return result


def compile_bench(iverilog, top, sources, work):
    vvp = work / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    print(f"logic_bench: compiling {top}", file=sys.stderr)
    result = run_child("iverilog", [iverilog, "-g2012", "-Wall", "-s", top, "-o", str(vvp)]
                       + [str(source) for source in sources])
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed on {top}")
    return vvp


def simulate(runner, vvp, *plusargs):
    result = run_child("vvp", [runner, "-n", str(vvp), *plusargs])
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {vvp.name} {' '.join(plusargs)}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        # Find the tools and sources
        iverilog, runner = shutil.which("iverilog"), shutil.which("vvp")
        if iverilog is None or runner is None:
            raise BenchError("iverilog or vvp is not on PATH")
        cases = [CASES / f"{name}.txt" for name in CASE_NAMES]
        for source in RTL + [RESET_BENCH, SEARCH_BENCH] + cases:
            if not source.exists():
                raise BenchError(f"{source} is missing")

        # Run the reset test
        vvp = compile_bench(iverilog, "tb_sar_reset", [RESET_BENCH] + RTL, work)
        print("logic_bench: running tb_sar_reset", file=sys.stderr)
        unknowns = reset_unknowns(simulate(runner, vvp))

        # Run every search case
        vvp = compile_bench(iverilog, "tb_search", [SEARCH_BENCH] + RTL, work)
        failures = 0
        for name, path in zip(CASE_NAMES, cases):
            print(f"logic_bench: running case {name}", file=sys.stderr)
            found = case_mismatches(simulate(runner, vvp, f"+case={path}"), name)
            print(f"logic_bench: case {name}, {found} mismatches", file=sys.stderr)
            failures += found
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
