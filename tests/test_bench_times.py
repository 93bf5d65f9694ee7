"""Tests of the bench-time report"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench_times"
SCRIPT = ROOT / "scripts" / "bench_times.py"


def spec_folder(tmp_path, *parts, wall=100.0):
    """A copy of the named fixture runs, each log written the given seconds after its command file."""
    spec = tmp_path / "spec"
    for part in parts:
        shutil.copytree(CASES / part, spec, dirs_exist_ok=True)
    for command in spec.glob("*/*/*.cmd"):
        log = command.with_name(command.name[:-len(".cmd")])
        os.utime(command, (1e9, 1e9))
        os.utime(log, (1e9 + wall, 1e9 + wall))
    return spec


def report(spec):
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def row(text, bench, run):
    """Wall and CPU seconds of one row of the report."""
    for line in text.splitlines():
        if line.startswith(bench) and run in line:
            return [float(value) for value in line.split()[-2:]]
    pytest.fail(f"no row for {bench} {run}")


def test_a_deck_reports_its_own_cpu_not_its_wall_time(tmp_path):
    print("a deck's log with 3.27 CPU-seconds, written 100 s after it started")
    result = report(spec_folder(tmp_path, "deck"))
    assert result.returncode == 0
    assert row(result.stdout, "comparator_noise", "tt_temp_105") == [100.0, 3.3]


def test_a_command_bench_adds_up_its_children(tmp_path):
    print("two segments of 1204.5 and 1190.25 CPU-seconds, and a logic bench of 0.04 and 0.06")
    result = report(spec_folder(tmp_path, "command", wall=1400.0))
    assert result.returncode == 0
    assert row(result.stdout, "adc_typical", "tt") == [1400.0, 2394.8]
    assert row(result.stdout, "logic", "tt") == [1400.0, 0.1]


def test_the_flow_reports_its_own_cpu(tmp_path):
    print("a flow of 512.3 CPU-seconds")
    result = report(spec_folder(tmp_path, "flow", wall=420.0))
    assert result.returncode == 0
    assert row(result.stdout, "flow", "tt") == [420.0, 512.3]


def test_benches_add_up(tmp_path):
    print("the deck and the command benches together")
    result = report(spec_folder(tmp_path, "deck", "command"))
    assert result.returncode == 0
    assert "2398.1 s, 40.0 CPU-minutes" in result.stdout


@pytest.mark.parametrize("change", ["removed", "garbled", "doubled", "not ngspice"])
def test_a_deck_without_one_readable_cpu_line_fails(tmp_path, change):
    print(f"the deck's CPU line {change}")
    spec = spec_folder(tmp_path, "deck")
    log = spec / "comparator_noise" / "tt_temp_105" / "run.log"
    line = "ngspice CPU 3.27 s"
    replacement = {"removed": "", "garbled": "ngspice CPU 3.2.7 s", "doubled": f"{line}\n{line}",
                   "not ngspice": "vvp CPU 3.27 s"}[change]
    log.write_text(log.read_text().replace(line, replacement))
    result = report(spec)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_a_command_bench_without_a_cpu_line_fails(tmp_path):
    print("a segment log that gives only its wall time")
    spec = spec_folder(tmp_path, "command")
    log = spec / "adc_typical" / "tt" / "command.log"
    lines = [line for line in log.read_text().splitlines() if "ngspice CPU" not in line]
    log.write_text("\n".join(lines) + "\n")
    result = report(spec)
    assert result.returncode != 0
    assert "command.log" in result.stderr


def test_a_missing_command_file_or_log_fails(tmp_path):
    print("a run without its command file, and a folder without runs")
    spec = spec_folder(tmp_path, "deck")
    (spec / "comparator_noise" / "tt_temp_105" / "run.log.cmd").unlink()
    assert report(spec).returncode != 0
    assert report(tmp_path / "empty").returncode != 0
