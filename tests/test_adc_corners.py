"""Tests of the whole-circuit corner bench's deck"""

from pathlib import Path

from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]
adc_corners = load_script("adc_corners")


def test_the_deck_body_drops_the_title_the_common_include_and_the_end():
    print("body of benches/adc_corners.sp")
    body = adc_corners.deck_body(adc_corners.WHOLE_DECK)
    assert "adc_common.spice" not in body and "$ROOT" not in body
    assert ".param ftone=250000 phase=153.28125 kick=0.87" in body
    assert not body.rstrip().endswith(".end")
    assert str(ROOT / "scripts" / "ngspice_cpu.py") in body


def test_the_whole_deck_keeps_the_kick_after_the_common_defaults(tmp_path, dummy_inputs):
    print("whole deck on a dummy header and netlist")
    header, netlist = dummy_inputs
    assert (ROOT / "build" / "rtl" / "sar_cosim.vvp").is_file(), "run make rtl first"
    deck = adc_corners.whole_deck(header, netlist, tmp_path / "whole")
    assert deck.count("\n.end\n") == 1 and deck.endswith(".end\n")
    assert deck.index(" kick=0 ") < deck.index(" kick=0.87 ")
    assert "wrdata pieces.txt" in deck and "wrdata waves.txt" in deck
