"""Tests of the whole-circuit record readers and the side-by-side runs"""

import re
import shutil

import numpy as np
import pytest

from coastshaper import measure, record, runs

VDD = 1.2


def strobed_waves(gates, polarity=1.0):
    """Waves of a run with one strobe a clock, each gate difference held before it and decided after it."""
    time = np.arange(0, (len(gates) + 1) * record.CLOCK, 10e-12)
    strobe = np.zeros_like(time)
    gate = np.zeros_like(time)
    comp = np.zeros_like(time)
    for index, value in enumerate(gates):
        start = (index + 0.5) * record.CLOCK
        strobe[(time >= start) & (time < start + record.CLOCK / 2)] = VDD
        gate[(time >= start - record.CLOCK / 2) & (time < start + record.CLOCK / 2)] = value
        comp[(time >= start + 1e-9) & (time < start + record.CLOCK / 2 + 1e-9)] = VDD * (polarity * value > 0)
    waves = {name: np.zeros_like(time) for name in record.WAVES}
    waves.update(time=time, strobe=strobe, gatep=gate / 2, gaten=-gate / 2, comp_p=comp)
    return waves


def test_decisions_read_the_gate_before_and_the_latch_after_each_strobe():
    print("four strobes with -3, +2, -1 and +4 mV on the gates")
    gates = [-3e-3, 2e-3, -1e-3, 4e-3]
    strobes, inputs, decisions = record.decisions(strobed_waves(gates), VDD)
    assert strobes.size == 4
    assert inputs == pytest.approx(gates, abs=1e-9)
    assert list(decisions) == [-1, 1, -1, 1]


def test_decisions_of_an_inverted_latch_show_as_wrong():
    print("a latch that decides against the gates")
    gates = list(np.linspace(-5e-3, 5e-3, 10))
    _, inputs, decisions = record.decisions(strobed_waves(gates, polarity=-1.0), VDD)
    _, distance, wrong = measure.decision_threshold(inputs, decisions)
    assert wrong >= 5
    assert distance > 2e-3


def test_decisions_need_strobes():
    print("a record with no strobe")
    waves = strobed_waves([1e-3, -1e-3])
    waves["strobe"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        record.decisions(waves, VDD)


def test_stimulus_at_a_quarter_period():
    print("a 1 kHz tone a quarter period in, with and without 90 degrees of phase")
    assert record.stimulus([0.25e-3], 0.8, 1e3)[0] == pytest.approx(0.8)
    assert record.stimulus([0.25e-3], 0.8, 1e3, phase_degrees=90)[0] == pytest.approx(0.0, abs=1e-12)
    assert record.stimulus([0.0], 0.8, 1e3, offset=0.1)[0] == pytest.approx(0.1)


def test_waves_reject_a_garbled_or_missing_file(tmp_path):
    print("a waves file with too few columns, and none at all")
    (tmp_path / "waves.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasurementError):
        record.read_waves(tmp_path)
    with pytest.raises(OSError):
        record.read_waves(tmp_path / "absent")


def test_waves_read_in_the_deck_order(tmp_path):
    print("a waves file with each column numbered")
    rows = [[t] + [value for k in range(len(record.WAVES)) for value in (t, 10 * k + t)] for t in (0.0, 1.0)]
    np.savetxt(tmp_path / "waves.txt", [row[1:] for row in rows])
    waves = record.read_waves(tmp_path)
    assert waves["time"] == pytest.approx([0.0, 1.0])
    assert waves["gatep"] == pytest.approx([40.0, 41.0])
    assert waves["comp_p"] == pytest.approx([70.0, 71.0])


def test_codes_need_every_bit(tmp_path):
    print("a VCD with dvalid but no code bits")
    (tmp_path / "dout.vcd").write_text("$timescale 1ps $end\n$var wire 1 ! xadc.xlogic.dvalid $end\n"
                                       "$enddefinitions $end\n#0\n0!\n#2000\n1!\n")
    with pytest.raises(measure.MeasurementError):
        record.read_codes(tmp_path)


def test_deck_carries_the_parameters_and_links_the_logic(tmp_path):
    print("a segment deck with its phase, and the compiled logic linked beside it")
    if not (runs.ROOT / "build" / "rtl" / "sar_cosim.vvp").exists():
        pytest.fail("build/rtl/sar_cosim.vvp is missing: run make rtl first")
    deck = runs.whole_circuit_deck("Title", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                                   {"phase": 45, "tstop": "1u"})
    assert deck.splitlines()[0] == "Title"
    assert ".param phase=45 tstop=1u" in deck
    assert "$ROOT" not in deck
    assert 'sim_args=["./sar_cosim.vvp"]' in deck
    assert (tmp_path / "run" / "sar_cosim.vvp").resolve() == (runs.ROOT / "build" / "rtl" / "sar_cosim.vvp").resolve()


def test_inputs_need_signoff(monkeypatch):
    print("no SIGNOFF_HEADER in the environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runs.RunError):
        runs.signoff_inputs()


def test_a_failing_deck_fails_the_runs(tmp_path):
    print("two small decks side by side, one of them broken")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    good = "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    broken = "Broken\nv1 a 0 1\nx1 a b missing_cell\n.op\n.end\n"
    (tmp_path / "good").mkdir()
    (tmp_path / "broken").mkdir()
    logs = runs.run_side_by_side([(tmp_path / "good", good)], 1)
    assert re.search(r"v\(b\) = 5\.0+e-01", logs[0])
    with pytest.raises(runs.RunError):
        runs.run_side_by_side([(tmp_path / "good", good), (tmp_path / "broken", broken)], 2)



def write_conversions(folder, valid_times, codes):
    """A VCD of the form ngspice writes, with a dvalid strobe and a 16-bit code at each given time."""
    names = ["xadc.xlogic.dvalid"] + [f"xadc.xlogic.dout{k}" for k in range(15, -1, -1)]
    lines = ["$timescale 1ps $end"] + [f"$var wire 1 {chr(33 + k)} {name} $end" for k, name in enumerate(names)]
    lines += ["$enddefinitions $end", "#0"] + [f"0{chr(33 + k)}" for k in range(len(names))]
    for time, code in zip(valid_times, codes):
        bits = format(code & 0xFFFF, "016b")
        lines.append(f"#{round(time / 1e-12) - 1000}")
        lines += [f"{bit}{chr(34 + k)}" for k, bit in enumerate(bits)]
        lines += [f"#{round(time / 1e-12)}", "1!", f"#{round((time + record.CLOCK) / 1e-12)}", "0!"]
    (folder / "dout.vcd").write_text("\n".join(lines) + "\n")


def test_conversions_after_reset_are_read_in_order(tmp_path):
    print("three conversions from reset with codes 5, -7 and 32")
    times = [record.RESET_RELEASE + record.FRAME * (k + 1) for k in range(3)]
    write_conversions(tmp_path, times, [5, -7, 32])
    edges, codes = record.read_conversions(tmp_path, 3)
    assert edges == pytest.approx(times)
    assert list(codes) == [5, -7, 32]


def test_conversions_must_be_enough_and_follow_reset(tmp_path):
    print("two conversions where three are needed, then a first conversion long after reset")
    write_conversions(tmp_path, [record.RESET_RELEASE + record.FRAME * k for k in (1, 2)], [1, 2])
    with pytest.raises(measure.MeasurementError):
        record.read_conversions(tmp_path, 3)
    write_conversions(tmp_path, [record.RESET_RELEASE + record.FRAME * k for k in (5, 6)], [1, 2])
    with pytest.raises(measure.MeasurementError):
        record.read_conversions(tmp_path, 2)


def test_residue_is_read_before_the_valid_strobe():
    print("top plates holding -2 mV before a valid strobe and +5 mV after it")
    edge = 600e-9
    time = np.arange(0, 700e-9, 0.1e-9)
    top = np.where(time < edge, -2e-3, np.where(time < edge + record.CLOCK, 5e-3, 9e-3))
    waves = {"time": time, "topp": top / 2, "topn": -top / 2}
    assert record.residue_before_integration(waves, [edge])[0] == pytest.approx(-2e-3)


def test_pieces_are_read_as_the_mean_of_the_four_plates_after_integrate_opens(tmp_path):
    print("pieces holding 1, 2, 3 and 6 mV after a valid strobe, 0 before it")
    edge = 600e-9
    time = np.arange(0, 700e-9, 1e-9)
    after = time > edge + record.CLOCK
    columns = []
    for held in (1e-3, 2e-3, 3e-3, 6e-3):
        columns += [time, 0.45 + np.where(after, held / 2, 0.0), time, 0.45 - np.where(after, held / 2, 0.0)]
    np.savetxt(tmp_path / "pieces.txt", np.column_stack(columns))
    pieces = record.read_pieces(tmp_path)
    assert record.piece_voltage(pieces, [edge])[0] == pytest.approx(3e-3)
    assert record.piece_voltage(pieces, [edge - record.FRAME])[0] == pytest.approx(0.0)
    with pytest.raises(measure.MeasurementError):
        record.piece_voltage(pieces, [edge + record.FRAME])


def test_pieces_reject_a_garbled_or_missing_file(tmp_path):
    print("a pieces file with six columns, and none at all")
    (tmp_path / "pieces.txt").write_text("0 1 0 2 0 3\n1 1 1 2 1 3\n")
    with pytest.raises(measure.MeasurementError):
        record.read_pieces(tmp_path)
    with pytest.raises(OSError):
        record.read_pieces(tmp_path / "absent")
