"""Tests of the linearity bench's study settings"""

import numpy as np
import pytest

from script_loader import load_script


def load():
    return load_script("linearity")


def test_defaults_are_nine_levels_at_0v45(monkeypatch):
    print("no study variables set")
    for name in ("LINEARITY_LEVELS", "LINEARITY_VCM", "LINEARITY_WORKERS"):
        monkeypatch.delenv(name, raising=False)
    levels, common_mode, workers = load().settings()
    assert levels == pytest.approx(np.linspace(-0.79, 0.79, 9))
    assert common_mode == 0.45
    assert workers == 3


def test_seventeen_levels_hold_both_signs_of_the_dense_band(monkeypatch):
    print("17 levels at a 0.50 V common mode")
    monkeypatch.setenv("LINEARITY_LEVELS", "17")
    monkeypatch.setenv("LINEARITY_VCM", "0.50")
    levels, common_mode, _ = load().settings()
    assert levels.size == 17
    assert np.all(np.diff(levels) > 0)
    for level in (-0.30, -0.25, 0.0, 0.25, 0.30, 0.79):
        assert np.min(np.abs(levels - level)) < 1e-12
    assert common_mode == 0.50


@pytest.mark.parametrize("name, value", [("LINEARITY_LEVELS", "12"), ("LINEARITY_VCM", "0.9"),
                                         ("LINEARITY_VCM", "0.04")])
def test_a_setting_out_of_range_stops_the_bench(monkeypatch, name, value):
    print(f"{name} = {value}")
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        load().settings()
