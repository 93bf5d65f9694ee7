"""Tests of the converter measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from coastshaper import measure

CASES = Path(__file__).parent / "cases"


def tone(points=128, amplitude=1000.0, harmonics=()):
    n = np.arange(points)
    signal = amplitude * np.sin(2 * np.pi * n / points + 0.3)
    for bin_index, level in harmonics:
        signal = signal + level * np.sin(2 * np.pi * bin_index * n / points + 1.1)
    return signal


def test_sndr_of_a_known_harmonic():
    print("tone with a -60 dBc third harmonic")
    assert measure.sndr_db(tone(harmonics=[(3, 1.0)]), 1, 4) == pytest.approx(60.0, abs=0.01)


def test_sndr_sees_a_harmonic_twice_as_large():
    print("harmonic doubled: 6 dB less")
    assert measure.sndr_db(tone(harmonics=[(2, 2.0)]), 1, 4) == pytest.approx(53.98, abs=0.01)


def test_sndr_ignores_out_of_band_and_dc():
    print("tone plus DC and an out-of-band spur")
    codes = tone(harmonics=[(3, 1.0), (20, 300.0)]) + 500.0
    assert measure.sndr_db(codes, 1, 4) == pytest.approx(60.0, abs=0.01)


def test_sndr_rejects_bad_input():
    print("NaN, short record, bins outside the record")
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.full(128, np.nan), 1, 4)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db([1.0, 2.0], 1, 4)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(tone(), 5, 4)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.zeros(128), 1, 4)


def test_fit_recovers_gain_offset_and_sign():
    print("codes of a line with gain -3 and offset 5")
    x = np.linspace(-1, 1, 32)
    gain, offset, residual = measure.fit_gain_offset(x, -3.0 * x + 5.0)
    assert gain == pytest.approx(-3.0)
    assert offset == pytest.approx(5.0)
    assert np.max(np.abs(residual)) < 1e-9


@pytest.mark.parametrize("where", [0, 31])
def test_error_max_finds_a_planted_error_at_either_end(where):
    print(f"a 2 LSB error planted at code {where}")
    x = np.linspace(-1, 1, 32)
    codes = 1000.0 * x
    codes[where] += 2 * measure.LSB_CODE
    assert measure.error_max_lsb(x, codes) == pytest.approx(2.0, abs=0.25)


def test_error_max_picks_the_larger_of_two_errors_in_both_orders():
    print("errors of 1 and 3 LSB, in both orders")
    x = np.linspace(-1, 1, 64)
    for first, second in ((1, 3), (3, 1)):
        codes = 1000.0 * x
        codes[10] += first * measure.LSB_CODE
        codes[50] -= second * measure.LSB_CODE
        assert measure.error_max_lsb(x, codes) == pytest.approx(3.0, abs=0.2)


def test_fit_rejects_bad_input():
    print("length mismatch, a flat stimulus, NaN")
    with pytest.raises(measure.MeasurementError):
        measure.fit_gain_offset([0, 1, 2], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.fit_gain_offset([1, 1, 1], [0, 1, 2])
    with pytest.raises(measure.MeasurementError):
        measure.fit_gain_offset([0, 1, np.nan], [0, 1, 2])


def integrate_loop(a, b, residue):
    v = np.zeros(residue.size)
    for n in range(1, residue.size):
        v[n] = a * v[n - 1] + b * residue[n]
    return v


def test_ntf_fit_recovers_a_and_b():
    print("loop with a = 0.74 and b = 0.19")
    residue = np.random.default_rng(1).uniform(-1e-3, 1e-3, 64)
    a, b = measure.fit_ntf_zero(residue, integrate_loop(0.74, 0.19, residue))
    assert a == pytest.approx(0.74, abs=1e-9)
    assert b == pytest.approx(0.19, abs=1e-9)


def test_ntf_fit_tells_a_from_b():
    print("loop with a and b exchanged")
    residue = np.random.default_rng(2).uniform(-1e-3, 1e-3, 64)
    a, b = measure.fit_ntf_zero(residue, integrate_loop(0.19, 0.74, residue))
    assert a == pytest.approx(0.19, abs=1e-9)
    assert b == pytest.approx(0.74, abs=1e-9)


def test_ntf_fit_rejects_bad_input():
    print("length mismatch and an empty loop")
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(np.ones(8), np.ones(7))
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(np.zeros(8), np.zeros(8))


def test_peak_code_in_both_orders_and_full_scale():
    print("peak of 100 and -300 codes, both orders, and a full-scale code")
    assert measure.peak_code_lsb([100, -300]) == (300 / 32, False)
    assert measure.peak_code_lsb([-300, 100]) == (300 / 32, False)
    assert measure.peak_code_lsb([0, -measure.FULL_SCALE_CODE])[1] is True
    with pytest.raises(measure.MeasurementError):
        measure.peak_code_lsb([])


def test_power_of_known_supplies():
    print("10 uA from 1.2 V and 2 uA from 0.9 V")
    t = np.linspace(0, 1e-6, 101)
    supplies = [(1.2, np.full(t.size, -10e-6)), (0.9, np.full(t.size, -2e-6))]
    assert measure.average_power_uw(t, supplies, 0.2e-6, 0.8e-6) == pytest.approx(13.8, rel=1e-9)


def test_power_of_a_pulse_counts_only_the_window():
    print("a current pulse half inside the window")
    t = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([0, -1e-3, -1e-3, 0, 0])
    inside = measure.average_power_uw(t, [(1.0, current)], 2e-9, 4e-9)
    assert inside == pytest.approx(1e-3 * 0.5e-9 / 2e-9 * 1e6, rel=1e-9)


def test_power_rejects_bad_input():
    print("window outside the record, length mismatch, NaN")
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.average_power_uw(t, [(1.2, np.zeros(11))], 0, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.average_power_uw(t, [(1.2, np.zeros(10))], 0, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.average_power_uw(t, [(1.2, np.full(11, np.nan))], 0, 1e-6)


def test_vcd_reads_codes_at_each_valid_strobe():
    print("two codes strobed by dvalid")
    changes = measure.read_vcd(CASES / "small.vcd")
    edges = measure.rising_edges(changes["dvalid"])
    assert edges == [2e-9, 4e-9]
    codes = [measure.twos_complement(measure.value_at(changes["dout"], t)) for t in edges]
    assert codes == [-3, 3]


def test_vcd_rejects_a_garbled_file(tmp_path):
    print("a change of an undeclared signal, and a file with no header")
    text = (CASES / "small.vcd").read_text().replace('b0011 "', "b0011 #")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(text.replace("#4000\n1!", "#4000\n1?"))
    with pytest.raises(measure.MeasurementError):
        measure.read_vcd(garbled)
    empty = tmp_path / "empty.vcd"
    empty.write_text("#0\n1!\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_vcd(empty)


def test_twos_complement_rejects_unknown_bits():
    print("a code with an unknown bit")
    with pytest.raises(measure.MeasurementError):
        measure.twos_complement("01x1")
    assert measure.twos_complement("1111111111111111") == -1


def test_vcd_in_the_form_ngspice_writes():
    print("initial values before the first time stamp, and a '$' signal code")
    changes = measure.read_vcd(CASES / "ngspice_style.vcd")
    assert measure.rising_edges(changes["xadc.xlogic.dvalid"]) == [2e-9]
    bits = "".join(measure.value_at(changes[f"xadc.xlogic.dout{k}"], 2e-9) for k in (1, 0))
    assert measure.twos_complement(bits) == -2
    assert measure.value_at(changes["xadc.xlogic.dout0"], 0.0) == "0"


def test_crossings_of_a_ramp_on_the_right_edge():
    print("a triangle crossing 0.5 up at 0.5 and down at 1.5")
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, y, 0.5) == pytest.approx([0.5])
    assert measure.crossings(t, y, 0.5, rising=False) == pytest.approx([1.5])


def test_crossings_reject_bad_input():
    print("length mismatch and NaN")
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)


def test_threshold_of_clean_decisions_with_an_offset():
    print("decisions around a +2 mV offset, none wrong")
    x = np.linspace(-10e-3, 10e-3, 41)
    d = np.where(x > 2.1e-3, 1.0, -1.0)
    threshold, distance, wrong = measure.decision_threshold(x, d)
    assert threshold == pytest.approx(2.25e-3, abs=1e-9)
    assert distance == 0.0
    assert wrong == 0


def test_threshold_sees_a_swapped_decision_sign():
    print("every decision inverted: the fit cannot place them")
    x = np.linspace(-10e-3, 10e-3, 41)
    _, distance, wrong = measure.decision_threshold(x, np.where(x > 0, -1.0, 1.0))
    assert wrong >= 20
    assert distance > 5e-3


def test_threshold_reports_the_larger_wrong_decision_in_both_orders():
    print("wrong decisions 1 mV and 3 mV from zero, in both orders")
    x = np.linspace(-20e-3, 20e-3, 81)
    for first, second, largest in ((1e-3, 3e-3, 3.25e-3), (3e-3, 1e-3, 2.75e-3)):
        inputs = np.concatenate([x, [first, -second]])
        decisions = np.concatenate([np.where(x > 0, 1.0, -1.0), [-1.0, 1.0]])
        threshold, distance, wrong = measure.decision_threshold(inputs, decisions)
        assert wrong == 2
        assert threshold == pytest.approx(0.25e-3, abs=1e-9)
        assert distance == pytest.approx(largest, abs=1e-9)


def test_threshold_rejects_bad_input():
    print("length mismatch, a decision that is not a sign, one sign only, NaN")
    with pytest.raises(measure.MeasurementError):
        measure.decision_threshold([0.0, 1.0, 2.0], [1.0, -1.0])
    with pytest.raises(measure.MeasurementError):
        measure.decision_threshold([0.0, 1.0], [1.0, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.decision_threshold([0.0, 1.0], [1.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.decision_threshold([0.0, np.nan], [1.0, -1.0])


def converted(inputs, volts_per_lsb=1.65e-3, bend=0.0):
    """Codes and residues of an ideal converter whose input is bent by a cubic term of the given size in LSB."""
    x = np.asarray(inputs, dtype=float)
    bent = x + bend * volts_per_lsb * (x / np.max(np.abs(x))) ** 3
    codes = np.round(bent / volts_per_lsb * measure.LSB_CODE)
    return codes, bent - codes / measure.LSB_CODE * volts_per_lsb


def test_inl_of_a_straight_converter_is_zero():
    print("nine DC inputs on a straight converter")
    x = np.linspace(-0.79, 0.79, 9)
    codes, residues = converted(x)
    assert measure.inl_max_lsb(x, codes, residues) == pytest.approx(0.0, abs=1e-9)


def test_inl_sees_a_cubic_bend_and_its_double():
    print("a cubic bend of 0.4 LSB, then 0.8 LSB")
    x = np.linspace(-0.79, 0.79, 9)
    single = measure.inl_max_lsb(x, *converted(x, bend=0.4))
    double = measure.inl_max_lsb(x, *converted(x, bend=0.8))
    assert 0.05 < single < 0.4
    assert double == pytest.approx(2 * single, rel=0.02)


def test_inl_ignores_the_scale_of_the_lsb():
    print("the same bend at two LSB sizes")
    x = np.linspace(-0.79, 0.79, 9)
    small = measure.inl_max_lsb(x, *converted(x, 1.6e-3, bend=0.4))
    large = measure.inl_max_lsb(x, *converted(x, 1.7e-3, bend=0.4))
    assert small == pytest.approx(large, rel=1e-3)


def test_inl_rejects_bad_input():
    print("length mismatch, NaN, a falling code")
    x = np.linspace(-0.79, 0.79, 9)
    codes, residues = converted(x)
    with pytest.raises(measure.MeasurementError):
        measure.inl_max_lsb(x, codes, residues[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.inl_max_lsb(x, codes, np.full(9, np.nan))
    with pytest.raises(measure.MeasurementError):
        measure.inl_max_lsb(x, -codes, -residues)
