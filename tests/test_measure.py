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


def integrate_loop(a, b, residue, constant=0.0):
    v = np.zeros(residue.size)
    for n in range(1, residue.size):
        v[n] = a * v[n - 1] + b * residue[n] + constant
    return v


def test_ntf_fit_recovers_a_and_b():
    print("loop with a = 0.74 and b = 0.19")
    residue = np.random.default_rng(1).uniform(-1e-3, 1e-3, 64)
    a, b, constant, spread = measure.fit_ntf_zero(residue, integrate_loop(0.74, 0.19, residue))
    assert a == pytest.approx(0.74, abs=1e-9)
    assert b == pytest.approx(0.19, abs=1e-9)
    assert constant == pytest.approx(0.0, abs=1e-12)
    assert spread < 1e-9


def test_ntf_fit_tells_a_from_b():
    print("loop with a and b exchanged")
    residue = np.random.default_rng(2).uniform(-1e-3, 1e-3, 64)
    a, b, _, _ = measure.fit_ntf_zero(residue, integrate_loop(0.19, 0.74, residue))
    assert a == pytest.approx(0.19, abs=1e-9)
    assert b == pytest.approx(0.74, abs=1e-9)


LOOP_LSB = 1.515e-3


def closed_loop(conversions, constant=0.0, noise=0.0, kick_lsb=0.0, seed=3):
    """Residue and integrated voltage of the loop at a = 0.680, b = 0.158, G = 3.957 converting a tone at fs/8.

    The loop starts cleared. The search leaves the comparator input within a quarter LSB, so r[n] is -G v[n-1]
    plus that error, except in the first conversion, which a kick can drive the given distance past full scale.
    Both readings carry white noise of the given rms.
    """
    a, b, gain = 0.680, 0.158, 3.957
    rng = np.random.default_rng(seed)
    step = LOOP_LSB / 2
    residue, integrated, held = np.zeros(conversions), np.zeros(conversions), 0.0
    for n in range(conversions):
        sampled = 0.80224 * math.sin(2 * math.pi * n / 8 + 0.3) + gain * held
        residue[n] = sampled - step * round(sampled / step) - gain * held
        if n == 0:
            residue[n] += kick_lsb * LOOP_LSB
        held = a * held + b * residue[n] + constant
        integrated[n] = held
    return residue + rng.normal(0, noise, conversions), integrated + rng.normal(0, noise, conversions)


def test_ntf_fit_takes_up_a_constant_injection():
    print("closed loop with 2 uV injected at each integration")
    a, b, constant, _ = measure.fit_ntf_zero(*closed_loop(12, constant=2e-6), initial=0.0)
    assert a == pytest.approx(0.680, abs=1e-6)
    assert b == pytest.approx(0.158, abs=1e-6)
    assert constant == pytest.approx(2e-6, rel=1e-4)


@pytest.mark.parametrize("seed", [3, 4, 5, 6, 7])
def test_ntf_fit_holds_a_after_a_kick_with_an_injection_and_reading_noise(seed):
    print(f"closed loop of 12 conversions, a 30 LSB kick, 2 uV injection, 5 uV rms reading noise, seed {seed}")
    residue, integrated = closed_loop(12, 2e-6, 5e-6, 30.0, seed)
    a, _, _, spread = measure.fit_ntf_zero(residue, integrated, initial=np.random.default_rng(seed).normal(0, 5e-6))
    assert a == pytest.approx(0.680, abs=0.02)
    assert spread < 0.01


def test_ntf_fit_of_an_unexcited_record_is_loose_and_says_so():
    print("closed loop of 12 conversions, no kick, 5 uV rms reading noise, 20 seeds")
    results = [measure.fit_ntf_zero(*closed_loop(12, 2e-6, 5e-6, seed=seed), initial=0.0) for seed in range(20)]
    spreads = np.array([spread for _, _, _, spread in results])
    errors = np.array([abs(a - 0.680) for a, _, _, _ in results])
    assert np.median(spreads) > 0.02
    assert np.mean(errors < 3 * spreads) >= 0.9


def test_ntf_fit_rejects_bad_input():
    print("length mismatch, an empty loop, a short record and NaN")
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(np.ones(8), np.ones(7))
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(np.zeros(8), np.zeros(8))
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(np.ones(4), np.ones(4))
    residue = np.random.default_rng(6).uniform(-1e-3, 1e-3, 16)
    integrated = integrate_loop(0.7, 0.2, residue)
    integrated[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(residue, integrated)
    with pytest.raises(measure.MeasurementError):
        measure.fit_ntf_zero(residue, integrate_loop(0.7, 0.2, residue), initial=np.nan)


def sampled_tone(delay=0.0, amplitude=17000.0, offset=0.0, frequency=250e3, count=8):
    instants = 1.734375e-6 + np.arange(count) * 0.5e-6
    codes = offset + amplitude * np.sin(2 * np.pi * frequency * (instants - delay) + 0.4172)
    return instants, codes


def test_tone_fit_takes_a_delay_up_in_its_phase():
    print("a tone at fs/8 sampled 1.5 ns late, amplitude 17000, offset -250")
    instants, codes = sampled_tone(delay=1.5e-9, offset=-250.0)
    amplitude, phase, offset, residual = measure.fit_tone(instants, codes, 250e3)
    assert amplitude == pytest.approx(17000.0, rel=1e-9)
    assert offset == pytest.approx(-250.0, abs=1e-6)
    assert phase == pytest.approx(0.4172 - 2 * np.pi * 250e3 * 1.5e-9, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-6


def test_plain_fit_would_read_the_same_delay_as_code_error():
    print("the same delayed tone against the stimulus at the sampling instant")
    instants, codes = sampled_tone(delay=1.5e-9)
    stimulus = np.sin(2 * np.pi * 250e3 * instants + 0.4172)
    assert measure.error_max_lsb(stimulus, codes) > 1.0


def test_tone_fit_finds_the_larger_of_two_planted_errors_in_both_orders():
    print("errors of +1 and -3 LSB on a fitted tone, in both orders")
    instants, clean = sampled_tone(count=16)
    for first, second in ((1, -3), (-3, 1)):
        codes = clean.copy()
        codes[2] += first * measure.LSB_CODE
        codes[11] += second * measure.LSB_CODE
        *_, residual = measure.fit_tone(instants, codes, 250e3)
        worst = int(np.argmax(np.abs(residual)))
        assert worst == (11 if second == -3 else 2)
        assert 2.3 < np.max(np.abs(residual)) / measure.LSB_CODE < 3.0


def test_tone_fit_rejects_bad_input():
    print("length mismatch, NaN, too few codes, a frequency of zero, instants a period apart")
    instants, codes = sampled_tone()
    with pytest.raises(measure.MeasurementError):
        measure.fit_tone(instants, codes[:-1], 250e3)
    with pytest.raises(measure.MeasurementError):
        measure.fit_tone(instants, np.where(np.arange(8) == 3, np.nan, codes), 250e3)
    with pytest.raises(measure.MeasurementError):
        measure.fit_tone(instants[:3], codes[:3], 250e3)
    with pytest.raises(measure.MeasurementError):
        measure.fit_tone(instants, codes, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.fit_tone(np.arange(8) * 4e-6, codes, 250e3)


def test_full_scale_of_a_known_gain():
    print("a gain of 21000 codes a volt, then twice that")
    assert measure.full_scale_vpp(21000.0) == pytest.approx(2 * 17400 / 21000.0)
    assert measure.full_scale_vpp(42000.0) == pytest.approx(measure.full_scale_vpp(21000.0) / 2)
    with pytest.raises(measure.MeasurementError):
        measure.full_scale_vpp(-21000.0)
    with pytest.raises(measure.MeasurementError):
        measure.full_scale_vpp(float("nan"))


def test_crest_margin_takes_the_side_that_clips_first_for_either_sign():
    print("a 0.8 V crest at 21000 codes a volt with an offset of +64 and then -64 codes")
    expected = (17400 - 21000 * 0.8 - 64) / 32
    assert measure.crest_margin_lsb(21000.0, 64.0, 0.8) == pytest.approx(expected)
    assert measure.crest_margin_lsb(21000.0, -64.0, 0.8) == pytest.approx(expected)
    assert measure.crest_margin_lsb(23000.0, 0.0, 0.8) < 0
    with pytest.raises(measure.MeasurementError):
        measure.crest_margin_lsb(0.0, 0.0, 0.8)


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


def test_code_errors_see_a_residue_that_the_line_hides():
    print("a 25 LSB error in one code, carried back by its residue, at either end")
    x = np.linspace(-0.79, 0.79, 9)
    for where in (1, 7):
        codes, residues = converted(x)
        codes[where] -= 25 * measure.LSB_CODE
        residues[where] += 25 * 1.65e-3
        assert measure.inl_max_lsb(x, codes, residues) < 0.05
        alone = measure.code_errors_lsb(x, codes)
        assert int(np.argmax(np.abs(alone))) == where
        leverage = 1 / x.size + x[where] ** 2 / np.sum(x ** 2)
        assert alone[where] == pytest.approx(-25 * (1 - leverage), rel=0.02)
        assert measure.residue_max_lsb(x, codes, residues) == pytest.approx(25.0, abs=0.6)


def test_residue_max_picks_the_larger_of_two_in_both_orders():
    print("residues of 2 and -5 LSB, in both orders")
    x = np.linspace(-0.79, 0.79, 9)
    for first, second in ((2, -5), (-5, 2)):
        codes, residues = converted(x)
        codes[2] -= first * measure.LSB_CODE
        residues[2] += first * 1.65e-3
        codes[6] -= second * measure.LSB_CODE
        residues[6] += second * 1.65e-3
        assert measure.residue_max_lsb(x, codes, residues) == pytest.approx(5.0, abs=0.6)


def test_residue_and_code_errors_reject_bad_input():
    print("length mismatch, NaN, a falling code")
    x = np.linspace(-0.79, 0.79, 9)
    codes, residues = converted(x)
    with pytest.raises(measure.MeasurementError):
        measure.residue_max_lsb(x, codes, residues[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.residue_max_lsb(x, codes, np.where(np.arange(9) == 4, np.nan, residues))
    with pytest.raises(measure.MeasurementError):
        measure.code_errors_lsb(x, -codes)
    with pytest.raises(measure.MeasurementError):
        measure.code_errors_lsb(x[:-1], codes)
