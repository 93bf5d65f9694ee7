"""Tests of the search study on a model run's loops"""

import json
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from coastshaper import model
from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]
search_study = load_script("search_study")

DRAWN = (256, 128, 64, 32, 32, 16, 8, 4, 2, 37 / 32, 19 / 32)


def run_folder(place, w256_error=0.0, offset=0.0, seed=1):
    """A run folder holding the parameters of a noiseless loop with w256 off by an error."""
    weights = list(DRAWN)
    weights[0] += w256_error
    parameters = model.Parameters(weights=tuple(weights), lsb_volts=1.8 / 1088, offset=offset)
    place.mkdir(parents=True)
    (place / "parameters.json").write_text(json.dumps({"seed": seed, **asdict(parameters)}))
    return place


def worst_printed(folders, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "search_study.py"), *map(str, folders),
                             *options], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)_worst_lsb = (\S+)$", result.stdout, re.M)}


def test_loop_read_back(tmp_path):
    parameters, seed = search_study.load(run_folder(tmp_path / "a", 2.3, seed=7) / "parameters.json")
    assert seed == 7
    assert parameters.weights[0] == pytest.approx(258.3)
    assert parameters.weights[9] == pytest.approx(37 / 32)


@pytest.mark.parametrize("error, worst", [(0.0, 0.0), (2.0, 0.0), (2.3, 0.0125)])
def test_planted_error_known_answer(tmp_path, error, worst):
    print(f"noiseless loop with w256 {error:+.1f} LSB off: the nearest word leaves {worst * 32:.1f} LSB/32")
    own, _ = search_study.study([run_folder(tmp_path / "a", error) / "parameters.json"], "dithered", 0)
    assert own == [pytest.approx(worst, abs=1e-9)]


def test_worst_taken_in_either_order(tmp_path):
    large = run_folder(tmp_path / "large", 2.3, offset=3.0)
    small = run_folder(tmp_path / "small")
    print("the former rule leaves 0.144 LSB on the loop with an offset and nothing on the other")
    assert worst_printed([large, small])["former"] == pytest.approx(0.1438, abs=1e-4)
    assert worst_printed([small, large])["former"] == pytest.approx(0.1438, abs=1e-4)


def test_offset_scaled(tmp_path):
    print("with the offset scaled to zero the loop with w256 2.3 LSB high leaves 0.6 LSB/32")
    folder = run_folder(tmp_path / "a", 2.3, offset=3.0)
    assert worst_printed([folder], "--offset-scale", "0")["former"] == pytest.approx(0.0188, abs=1e-4)
    assert worst_printed([folder], "--offset-scale", "1")["former"] == pytest.approx(0.1438, abs=1e-4)


@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"seed": 1}', '{"seed": 1.5, "a": 0.8}'])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(search_study.StudyError):
        search_study.load(path)


@pytest.mark.parametrize("change", [{"seed": 1.5}, {"extra": 1}, {"weights": [1.0, 2.0]}, {"a": None}])
def test_wrong_fields_fail(tmp_path, change):
    folder = run_folder(tmp_path / "a")
    data = json.loads((folder / "parameters.json").read_text())
    data.update(change)
    (folder / "parameters.json").write_text(json.dumps(data))
    with pytest.raises(search_study.StudyError):
        search_study.load(folder / "parameters.json")


def test_missing_run_folder_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "search_study.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "search_study:" in result.stderr
