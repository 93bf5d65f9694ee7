"""Tests of the whole-circuit search run's own readings"""

from pathlib import Path

import numpy as np
import pytest

from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]
search_run = load_script("search_run")


def test_pulses_count_rising_crossings_inside_the_span():
    print("three 1.2 V pulses at 10, 30 and 50 ns, counted from 5 to 40 ns")
    time = np.arange(0, 60e-9, 0.1e-9)
    wave = np.where(((time % 20e-9) > 10e-9) & ((time % 20e-9) < 15e-9), 1.2, 0.0)
    assert search_run.pulses(time, wave, 0.6, 5e-9, 40e-9) == 2
    assert search_run.pulses(time, wave, 0.6, 40e-9, 60e-9) == 1
    assert search_run.pulses(time, 1.2 - wave, 0.6, 5e-9, 40e-9) == 2


def test_the_deck_sets_cal_en_and_writes_the_controls(tmp_path, dummy_inputs):
    print("deck of the first block on a dummy header and netlist")
    header, netlist = dummy_inputs
    assert (ROOT / "build" / "rtl" / "sar_cosim.vvp").is_file(), "run make rtl first"
    deck = search_run.deck(header, netlist, tmp_path / "search")
    assert ".param cal=1 " in deck
    assert "wrdata controls.txt v(xadc.track) v(xadc.equal)" in deck
    assert deck.endswith(".end\n") and deck.count("\n.end\n") == 1
    stop = float(deck.split("tstop=")[1].split("n")[0]) * 1e-9
    assert stop == pytest.approx(100e-9 + (search_run.BLOCK + 2) * 500e-9)
