# Logic testbenches in Icarus

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
