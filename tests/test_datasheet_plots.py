"""Tests of the datasheet plots' own readings"""

import json

import numpy as np
import pytest

from coastshaper import model
from script_loader import load_script

plots = load_script("datasheet_plots")


@pytest.mark.parametrize("level_db", [0.0, -6.0, -20.0])
def test_a_coherent_tone_reads_its_level_in_dbfs(level_db):
    print(f"tone at {level_db} dBFS in bin 41 of 8192, codes in LSB/32")
    n = np.arange(8192)
    amplitude = sum(model.NOMINAL_LSB) * 10 ** (level_db / 20) * 32
    levels = plots.spectrum_dbfs(amplitude * np.sin(2 * np.pi * 41 * n / 8192))
    assert np.argmax(levels) == 41
    assert levels[41] == pytest.approx(level_db, abs=0.05)
    assert levels[200] < level_db - 100


def test_parameters_are_read_back_from_a_run(tmp_path):
    print("parameters.json written as the model bench writes it")
    parameters = model.Parameters(a=0.68, b=0.158, gain=3.957, errors=(0.1, -0.1), error_levels=(-300.0, 300.0))
    values = {"seed": 7, **{key: getattr(parameters, key) for key in parameters.__dataclass_fields__}}
    (tmp_path / "parameters.json").write_text(json.dumps(values))
    read, seed = plots.read_parameters(tmp_path)
    assert seed == 7 and read == parameters


def test_a_run_without_parameters_fails(tmp_path):
    print("a model run folder with no parameters.json")
    with pytest.raises(SystemExit, match="parameters.json is missing"):
        plots.read_parameters(tmp_path)
