# Logic testbenches in Icarus

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "logic"
CONTROL = ROOT / "rtl" / "sar_control.sv"
SEARCH = ROOT / "rtl" / "startup_search.sv"
COSIM = ROOT / "rtl" / "sar_cosim.sv"
BENCHES = ROOT / "tests" / "logic"
CASES = ["edges", "reset", "calibration", "decoder"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(top, sources):
    return compile_bench_as(top, top, sources)


def compile_bench_as(top, name, sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{name}.vvp"
    output.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    print(f"compiling {top}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0 or not output.exists():
        pytest.fail(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def run_bench(vvp, *plusargs):
    print(f"running {vvp.name} {' '.join(plusargs)}")
    result = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    if result.returncode != 0:
        pytest.fail(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


@pytest.fixture(scope="module")
def control_bench():
    return compile_bench("tb_sar_control", [BENCHES / "tb_sar_control.sv", SEARCH, CONTROL])


def check_case(bench, case):
    output = run_bench(bench, f"+case={case}")
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    assert not errors, "\n".join(errors)
    assert re.search(rf"^tb_sar_control {case}: PASS", output, re.M), \
        f"no PASS line for {case}"


@pytest.mark.parametrize("case", CASES)
def test_control(control_bench, case):
    check_case(control_bench, case)


def test_reset_unknowns():
    vvp = compile_bench("tb_sar_reset", [BENCHES / "tb_sar_reset.sv", SEARCH, CONTROL])
    output = run_bench(vvp)
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    assert not errors, "\n".join(errors)
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    assert len(found) == 1, "no reset_unknowns line"
    assert int(found[0]) == 0


def test_cosim_wrapper_compiles():
    compile_bench("sar_cosim", [COSIM, SEARCH, CONTROL])


@pytest.fixture(scope="module")
def netlist_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = BUILD / "sar_control_synth.v"
    netlist.unlink(missing_ok=True)
    print("synthesizing sar_control with yosys")
    script = f"read_slang {SEARCH} {CONTROL}; synth -top sar_control; write_verilog -noattr {netlist}"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                            cwd=ROOT, env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0 or not netlist.exists():
        pytest.fail(f"yosys failed:\n{result.stdout}{result.stderr}")
    cells = subprocess.run([tool("yosys-config"), "--datdir"], capture_output=True, text=True)
    simcells = Path(cells.stdout.strip()) / "simcells.v"
    return compile_bench_as("tb_sar_control", "tb_sar_control_synth",
                            [BENCHES / "tb_sar_control.sv", netlist, simcells])


# The synthesized netlist must pass the same cases, to catch logic that
# simulates in RTL but is removed or changed by synthesis.
@pytest.mark.parametrize("case", CASES)
def test_netlist(netlist_bench, case):
    check_case(netlist_bench, case)


# Reading the logic bench's testbench output
logic_bench = load_script("logic_bench")

GOOD_CASE = """tb_search nominal: 217 conversions, cal_en 1
tb_search nominal: mismatches = 0 over 217 conversions
"""


def test_case_output_read():
    assert logic_bench.case_mismatches(GOOD_CASE, "nominal") == 0


def test_case_mismatches_counted():
    output = ("MISMATCH at 35236.375 ns: conversion 69: dout -7, expected -8\n"
              "tb_search tie: mismatches = 79 over 217 conversions\n")
    assert logic_bench.case_mismatches(output, "tie") == 79


@pytest.mark.parametrize("output", [
    "",
    "tb_search nominal: 217 conversions, cal_en 1\n",
    "tb_search nominal: mismatches = over 217 conversions\n",
    "tb_search nominal: mismatches = 3 over 0 conversions\n",
    "tb_search nominal: mismatches = 0 over 217 conversions\ntb_search nominal: mismatches = 0 over 217 conversions\n",
    "ERROR: case nominal: no words line\n",
    GOOD_CASE + "ERROR: case nominal: conversion 12\n",
])
def test_bad_case_output_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_mismatches(output, "nominal")


def test_other_case_summary_not_taken():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_mismatches(GOOD_CASE, "tie")


def test_reset_output_read():
    assert logic_bench.reset_unknowns("reset test: 0 samples\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknowns = \n", "reset_unknowns = 0\nreset_unknowns = 0\n",
                                    "ERROR: outputs known before reset\nreset_unknowns = 0\n"])
def test_bad_reset_output_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns(output)


def test_every_case_listed():
    cases = sorted(path.stem for path in (ROOT / "tests" / "cases" / "logic").glob("*.txt"))
    assert cases == sorted(logic_bench.CASE_NAMES)


# The committed cases must be what the generator writes from the model today.
def test_cases_current():
    generator = load_script("logic_cases")
    for case in generator.all_cases():
        print(f"regenerating case {case.name}")
        conversions, words, cal_err, clock, _ = generator.run_case(case)
        text = generator.case_text(case, conversions, words, cal_err, clock)
        assert (generator.OUTPUT / f"{case.name}.txt").read_text() == text, f"{case.name} is stale"


@pytest.fixture(scope="module")
def search_bench():
    return compile_bench("tb_search", [BENCHES / "tb_search.sv", SEARCH, CONTROL])


def altered_case(name, change):
    lines = (ROOT / "tests" / "cases" / "logic" / "nominal.txt").read_text().splitlines()
    lines = change(lines)
    path = BUILD / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_search_bench_passes_nominal(search_bench):
    output = run_bench(search_bench, f"+case={ROOT / 'tests' / 'cases' / 'logic' / 'nominal.txt'}")
    assert logic_bench.case_mismatches(output, "nominal") == 0


def test_search_bench_sees_a_wrong_code_and_word(search_bench):
    def change(lines):
        for i, line in enumerate(lines):
            fields = line.split()
            if line.startswith("words "):
                lines[i] = "words " + " ".join([str(int(fields[1]) + 1)] + fields[2:])
            elif fields[0] == "100":
                lines[i] = " ".join(fields[:3] + [str(int(fields[3]) - 1)] + fields[4:])
        return lines

    output = run_bench(search_bench, f"+case={altered_case('wrong_code_and_word', change)}")
    assert logic_bench.case_mismatches(output, "nominal") == 2


def test_search_bench_sees_a_late_cal_done(search_bench):
    def change(lines):
        return [line.replace("cal_done_clock 3860", "cal_done_clock 3861") for line in lines]

    output = run_bench(search_bench, f"+case={altered_case('late_cal_done', change)}")
    assert logic_bench.case_mismatches(output, "nominal") == 1


def test_search_bench_stops_on_a_cut_case(search_bench):
    output = run_bench(search_bench, f"+case={altered_case('cut', lambda lines: lines[:50])}")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_mismatches(output, "nominal")
