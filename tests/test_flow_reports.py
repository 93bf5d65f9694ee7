"""Tests of the flow's report reader"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = ROOT / "flow" / "read_reports.py"

sys.path.insert(0, str(ROOT / "flow"))
import read_reports  # noqa: E402


# Figures of the sample run, the whole logic routed
EXPECTED = {
    "route_violations": 0,
    "setup_slack_slow_ns": 0.932,
    "hold_slack_slow_ns": 0.372,
    "setup_slack_fast_ns": 3.660,
    "hold_slack_fast_ns": 0.096,
    "logic_power_uw": 696.950,
}


def run_reader(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def reports(tmp_path):
    """A copy of the sample reports that a test can change."""
    folder = tmp_path / "reports"
    shutil.copytree(CASES, folder)
    return folder


def paths(text, kind):
    """The path blocks of one type in a timing report, each from its Startpoint line."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    return [block for block in blocks if f"Path Type: {kind}\n" in block]


def with_slack(block, value):
    """A path block with its slack line replaced."""
    state = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"^(\s*)\S+(\s+slack) \((MET|VIOLATED)\)$", rf"\g<1>{value:.3f}\2 ({state})", block,
                  flags=re.MULTILINE)


def test_the_sample_run_gives_its_figures():
    print("the reports of the committed sample run")
    result = run_reader(CASES)
    assert result.returncode == 0
    assert figures_of(result.stdout) == pytest.approx(EXPECTED, abs=1e-3)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_the_worst_of_two_slacks_is_taken_in_either_order(kind):
    print(f"two {kind} paths with slacks 2.5 and -0.25 ns, in both orders")
    sample = (CASES / "slow.rpt").read_text()
    block = paths(sample, kind)[0]
    other = "max" if kind == "min" else "min"
    rest = paths(sample, other)[0]
    good, bad = with_slack(block, 2.5), with_slack(block, -0.25)
    for text in (good + bad + rest, bad + good + rest):
        setup, hold = read_reports.worst_slacks(text)
        assert (setup if kind == "max" else hold) == -0.25


def test_route_counts_add_up():
    print("3 rule violations, 1 antenna net and 2 unrouted nets")
    text = "drc_violations 3\nantenna_nets 1\nunrouted_nets 2\n"
    assert read_reports.route_violations(text) == 6


def test_power_is_given_in_microwatts():
    print("a Total row of 150 uW in watts")
    text = "Total  1.0e-04  4.0e-05  1.0e-05  1.5e-04 100.0%\n"
    assert read_reports.total_power_uw(text) == pytest.approx(150.0)


@pytest.mark.parametrize("name", ["route.rpt", "slow.rpt", "fast.rpt", "typical.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    print(f"the sample run without {name}")
    folder = reports(tmp_path)
    (folder / name).unlink()
    result = run_reader(folder)
    assert result.returncode != 0
    assert " = " not in result.stdout


def garble(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert re.search(old, text, re.MULTILINE), f"{old} is not in {name}"
    path.write_text(re.sub(old, new, text, count=1, flags=re.MULTILINE))


GARBLED = [
    ("slow.rpt", r"^(\s*)(\S+)(\s+slack \(MET\))$", r"\g<1>1.2.3\3", "an unreadable slack"),
    ("slow.rpt", r"slack \(MET\)", "slack", "a path without its slack"),
    ("fast.rpt", r"^Path Type: min$", "Path Type: both", "a path without its type"),
    ("slow.rpt", r"(\s+)(\S+)(\s+slack) \(MET\)", r"\g<1>-1.000\3 (MET)", "a negative slack marked met"),
    ("slow.rpt", r"stdcell_slow_1p08V_125C", "stdcell_fast_1p32V_m40C", "the slow report made at the fast corner"),
    ("typical.rpt", r"^Total", "Sum", "a power report without its Total row"),
    ("typical.rpt", r"^(Total\s+)\S+", r"\g<1>nan", "a power of nan"),
    ("route.rpt", r"^antenna_nets \d+$", "antenna_nets", "an antenna count without its number"),
    ("route.rpt", r"^unrouted_nets \d+\n", "", "no unrouted count"),
    ("route.rpt", r"^drc_violations \d+$", "drc_violations 1.5", "a fractional count"),
]


@pytest.mark.parametrize("name, old, new, what", GARBLED, ids=[case[3] for case in GARBLED])
def test_a_garbled_report_fails(tmp_path, name, old, new, what):
    print(f"the sample run with {what}")
    folder = reports(tmp_path)
    garble(folder, name, old, new)
    result = run_reader(folder)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_a_report_without_hold_paths_fails(tmp_path):
    print("a slow report that lost its hold paths")
    folder = reports(tmp_path)
    text = (folder / "slow.rpt").read_text()
    for block in paths(text, "min"):
        text = text.replace(block, "")
    (folder / "slow.rpt").write_text(text)
    result = run_reader(folder)
    assert result.returncode != 0
    assert "no hold path" in result.stderr
