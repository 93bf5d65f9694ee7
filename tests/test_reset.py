"""Tests of the readings of conversions after a reset during operation"""

from pathlib import Path

import numpy as np
import pytest

from coastshaper import measure, reset
from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]
reset_run = load_script("reset_run")


def test_codes_split_at_the_reset_and_none_while_it_is_low():
    print("strobes every 500 ns, RST_N low from 1.2 to 2.4 us")
    edges = np.array([0.2, 0.7, 1.1, 2.6, 3.1]) * 1e-6
    codes = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    before, after = reset.split_at_reset(edges, codes, 1.2e-6, 2.4e-6)
    assert list(before) == [1, 2, 3] and list(after) == [4, 5]
    with pytest.raises(measure.MeasurementError):
        reset.split_at_reset(edges, codes, 1.0e-6, 2.4e-6)
    with pytest.raises(measure.MeasurementError):
        reset.split_at_reset(edges, codes, 2.4e-6, 1.2e-6)
    with pytest.raises(measure.MeasurementError):
        reset.split_at_reset(edges, codes[:4], 1.2e-6, 2.4e-6)


def test_code_shifts_are_taken_from_the_steady_mean_with_their_sign():
    print("steady codes 100 and 102, then 135, 107 and 101")
    shifts = reset.code_shifts([100, 102], [135, 107, 101])
    assert list(shifts) == [34, 6, 0]
    assert list(reset.code_shifts([100, 102], [67, 95])) == [-34, -6]
    for steady, after in (([100], [101, 102]), ([100, 102], [101]), ([100, np.nan], [101, 102]), ([], [])):
        with pytest.raises(measure.MeasurementError):
            reset.code_shifts(steady, after)


def test_conversions_to_discard_count_up_to_the_last_one_outside():
    print("shifts of 34.9, 6.9, 0.4 and -0.3 LSB against 1 LSB")
    assert reset.conversions_to_discard([34.9, 6.9, 0.4, -0.3], 1.0) == 2
    assert reset.conversions_to_discard([-34.9, -6.9, 0.4, -0.3], 1.0) == 2
    assert reset.conversions_to_discard([0.4, -1.5, 0.2, 0.1], 1.0) == 2
    assert reset.conversions_to_discard([0.4, -0.9, 0.2, 0.1], 1.0) == 0
    assert reset.conversions_to_discard([0.4, -0.9, 0.2, 0.1], 0.5) == 2


def test_a_record_that_ends_outside_is_discarded_whole():
    print("codes held 12.6 LSB off through a four-conversion record")
    assert reset.conversions_to_discard([12.6, 12.6, 12.6, 12.6], 2.0) == 4
    assert reset.conversions_to_discard([0.3, 0.6, -2.5], 2.0) == 3


def test_conversions_to_discard_fail_on_garbled_input():
    for shifts, tolerance in (([], 1.0), ([0.1, np.nan], 1.0), ([0.1, 0.2], 0.0), ([[0.1, 0.2]], 1.0)):
        with pytest.raises(measure.MeasurementError):
            reset.conversions_to_discard(shifts, tolerance)


def test_shortest_clean_reset_in_either_order():
    print("lengths 100 ns to 4.1 us, clean from 1.1 us")
    lengths = np.array([100, 600, 1100, 2100, 4100]) * 1e-9
    discards = np.array([3, 1, 0, 0, 0])
    assert reset.shortest_clean_reset(lengths, discards) == pytest.approx(1100e-9)
    assert reset.shortest_clean_reset(lengths[::-1], discards[::-1]) == pytest.approx(1100e-9)
    assert reset.shortest_clean_reset(lengths, [0, 0, 0, 0, 0]) == pytest.approx(100e-9)


def test_shortest_clean_reset_fails_when_it_cannot_tell():
    lengths = np.array([100, 600, 1100]) * 1e-9
    for discards in ([3, 1, 1], [3, 0, 1], [0, 0]):
        with pytest.raises(measure.MeasurementError):
            reset.shortest_clean_reset(lengths, discards)
    with pytest.raises(measure.MeasurementError):
        reset.shortest_clean_reset(np.array([100, 100, 600]) * 1e-9, [1, 0, 0])


def test_the_deck_pulls_rst_n_low_once_more_and_keeps_the_frames_on_the_windows(tmp_path, dummy_inputs):
    print("deck of a 600 ns reset at +0.3 V on a dummy header and netlist")
    header, netlist = dummy_inputs
    assert (ROOT / "build" / "rtl" / "sar_cosim.vvp").is_file(), "run make rtl first"
    deck = reset_run.deck(header, netlist, tmp_path / "run", 0.3, 600e-9)
    assert "vrst rst_s 0 pwl(0 0 100n 0 100.1n {vdd} 2510.00n {vdd} 2510.10n 0 3110.00n 0 3110.10n {vdd})" in deck
    assert reset_run.BENCH_RESET not in deck
    assert ".param vdc=0.3 amplitude=0 " in deck
    assert "wrdata pieces.txt v(xadc.xcore.xnet_a1)" in deck
    assert deck.endswith(".end\n") and deck.count("\n.end\n") == 1

    # Each release sits at the bench's first release modulo a frame, 16 clocks of 31.25 ns, plus 10 ns
    for length in reset_run.LENGTHS:
        phase = (reset_run.FALL + length - 100e-9) % 500e-9
        assert phase == pytest.approx(10e-9, abs=1e-12)


def test_a_bench_without_its_reset_source_fails(tmp_path, dummy_inputs, monkeypatch):
    header, netlist = dummy_inputs
    monkeypatch.setattr(reset_run, "BENCH_RESET", "vrst rst_s 0 pwl(0 0 200n 0 200.1n {vdd})")
    with pytest.raises(reset_run.runs.RunError):
        reset_run.deck(header, netlist, tmp_path / "run", 0.3, 600e-9)
