"""Weights bench on deliberately changed arrays"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PARTS = ["Makefile", "xschem", "spice", "benches", "signoff", "scripts", "coastshaper"]
FIGURE = re.compile(r"^(error_w\d+_lsb|error_d11_lsb|lsb_mv) = (\S+)$", re.MULTILINE)


def run_weights(tmp_path, patch=None):
    copy = tmp_path / "project"
    copy.mkdir(parents=True)
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            shutil.copy(source, copy / part)
    if patch:
        print(f"applying {patch.name}")
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True)
    print("building the netlists")
    subprocess.run(["make", "netlists"], cwd=copy, check=True)
    print("running the weights bench on the schematic at tt without mismatch")
    subprocess.run(["signoff", "sim", "signoff/coast_shaper.toml", "weights", "--corner", "tt", "--samples", "0",
                    "--schematic"],
                   cwd=copy, check=True, timeout=900)
    log = copy / "build/signoff/coast_shaper.sim.weights/spec/weights/tt/run.log"
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if len(figures) != 6:
        raise AssertionError(f"the weights bench printed {sorted(figures)}")
    print(figures)
    return figures


@pytest.mark.slow
def test_top_plate_capacitance_is_a_gain_not_a_weight_error(tmp_path):
    # Compare with the unchanged schematic, whose trimmed units read a few hundredths of an LSB off
    loaded = run_weights(tmp_path / "loaded", CASES / "cap_core_top_plate_5pct.patch")
    plain = run_weights(tmp_path / "plain")
    for weight in (256, 128, 64, 32):
        assert abs(loaded[f"error_w{weight}_lsb"] - plain[f"error_w{weight}_lsb"]) < 0.05
    assert loaded["lsb_mv"] < 0.97 * plain["lsb_mv"]


@pytest.mark.slow
def test_swapped_weights_read_64_lsb_apart(tmp_path):
    figures = run_weights(tmp_path, CASES / "cdac_swap_w128_w64.patch")
    assert figures["error_w128_lsb"] == pytest.approx(-64, abs=0.5)
    assert figures["error_w64_lsb"] == pytest.approx(64, abs=0.5)
    assert abs(figures["error_w256_lsb"]) < 0.5
