"""Tests of the side-by-side runs' report of each finished run"""

import shutil

import pytest

from coastshaper import runs

DIVIDER = "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 2u\n.control\nrun\n.endc\n.end\n"


def test_each_passed_run_is_reported_with_its_cpu_time(tmp_path):
    print("two small decks, each reported once as it ends")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    reported = []
    jobs = [(tmp_path / name, DIVIDER) for name in ("first", "second")]
    for folder, _ in jobs:
        folder.mkdir()
    runs.run_side_by_side(jobs, 2, lambda folder, cpu: reported.append((folder.name, cpu)))
    assert sorted(name for name, _ in reported) == ["first", "second"]
    assert all(0 < cpu < 60 for _, cpu in reported)


def test_a_failing_report_fails_the_runs(tmp_path):
    print("a report that cannot read its run")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run").mkdir()

    def unreadable(folder, cpu):
        raise ValueError(f"{folder}: no codes")

    with pytest.raises(runs.RunError, match="no codes"):
        runs.run_side_by_side([(tmp_path / "run", DIVIDER)], 1, unreadable)


def test_a_failed_run_is_not_reported(tmp_path):
    print("a broken deck, whose report must not be called")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "broken").mkdir()
    reported = []
    with pytest.raises(runs.RunError):
        runs.run_side_by_side([(tmp_path / "broken", "Broken\nv1 a 0 1\nx1 a b missing_cell\n.op\n.end\n")], 1,
                              lambda folder, cpu: reported.append(folder))
    assert reported == []

