"""Tests of the loop model and its block readers"""

import math

import numpy as np
import pytest

from coastshaper import blocks, model, search, stitch

PLAN_LSB = 1.8 / 1088
DRAWN_WEIGHTS = (256, 128, 64, 32, 32, 16, 8, 4, 2, 37 / 32, 19 / 32)
PIECE = 1.2e-12


def plan_loop(**changes):
    """The plan's noiseless loop, a = 0.8, b = 0.2, G = 4, with the decoder's own weights."""
    return model.Parameters(**{"weights": DRAWN_WEIGHTS, "lsb_volts": PLAN_LSB, **changes})


def inband_uv(parameters, length=4096):
    signal_bin, band = model.tone_bin(length), model.band_bins(length)
    decisions = model.tone_record(model.Loop(parameters), parameters.tone_peak(), length, signal_bin)
    codes = model.decode(decisions) / model.LSB_CODE
    return model.inband_noise(codes, signal_bin, band) * parameters.lsb_volts * 1e6


def test_decision_11_step_leaves_shaped_quantization_noise():
    print("noiseless plan loop: 27 uV in band with the half-LSB step, about 170 uV without it")
    shaped = inband_uv(plan_loop())
    weights = list(DRAWN_WEIGHTS)
    weights[10] = 0.0
    unshaped = inband_uv(plan_loop(weights=tuple(weights)))
    print(f"with the step {shaped:.1f} uV, without {unshaped:.1f} uV")
    assert abs(20 * math.log10(shaped / 27)) < 1
    assert abs(20 * math.log10(unshaped / 170)) < 1.5


def test_middle_node_capacitance_raises_the_gain():
    print("G = 4 + 2 C_X / C_I for a parasitic on the middle stack node")
    assert model.stack_gain(PIECE) == pytest.approx(4.0)
    for middle in (3e-15, 32e-15):
        assert model.stack_gain(PIECE, middle=middle) == pytest.approx(4 + 2 * middle / PIECE, rel=1e-9)


def test_bypass_capacitor_lowers_the_gain_and_the_gate_does_not_set_it():
    print("G = 4 C_S / (C_S + C_B) with C_S = C_I / 2, whatever the gate capacitance")
    bypass = 35e-15
    series = PIECE / 2
    expected = 4 * series / (series + bypass)
    assert model.stack_gain(PIECE, bypass=bypass) == pytest.approx(expected, rel=1e-9)
    assert model.stack_gain(PIECE, bypass=bypass, gate=60e-15) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.stack_gain(0.0)


@pytest.mark.parametrize("pieces", [24.0, -24.0, 100.0, -100.0])
def test_charged_pieces_are_cleared_before_the_search(pieces):
    print(f"pieces preset to {pieces:+.0f} LSB: the clearing conversion empties them and the search is unchanged")
    parameters = plan_loop(a=0.68, b=0.158, gain=3.96, comparator_noise=0.2, sampling_noise=0.05)
    loop = model.Loop(parameters, seed=3)
    loop.reset(pieces=pieces)
    loop.convert(0.0, force=(3, 1), clear=True)
    assert loop.v == 0.0

    charged = model.Loop(parameters, seed=3)
    charged.reset(pieces=pieces)
    clean = model.Loop(parameters, seed=3)
    first, second = search.run_search(charged), search.run_search(clean)
    assert first.register_words == second.register_words
    assert not first.cal_err


def test_uncleared_pieces_reach_the_comparator():
    print("24 LSB on the pieces shows as G times 24 at the comparator, and clear leaves only the offset")
    loop = model.Loop(plan_loop(offset=-1.0))
    loop.reset(pieces=24.0)
    assert loop.convert(-90.0)[0] == 1
    loop.reset(pieces=24.0)
    assert loop.convert(-98.0)[0] == -1
    loop.reset(pieces=24.0)
    assert set(loop.convert(-90.0, clear=True)) == {-1}


def test_forced_decision_and_neutral_higher_ones():
    print("force (2, -1): decisions 0 and 1 neutral, 2 at -1, the rest decided")
    decisions = model.Loop(plan_loop()).convert(0.0, force=(2, -1))
    assert list(decisions[:3]) == [0, 0, -1]
    assert set(decisions[3:]) <= {1, -1}
    with pytest.raises(model.ModelError):
        model.Loop(plan_loop()).convert(0.0, force=(11, 1))


@pytest.mark.parametrize("sign", [1, -1])
def test_preset_adds_its_weight_to_the_sample(sign):
    print(f"decision 10 preset at {sign:+d}: the loop converts plus or minus its 1.3 LSB")
    weights = list(DRAWN_WEIGHTS)
    weights[9] = 1.3
    preset, sampled = model.Loop(plan_loop(weights=tuple(weights))), model.Loop(plan_loop(weights=tuple(weights)))
    for _ in range(5):
        found = preset.convert(0.0, force=(3, 1), preset=(9, sign))
        assert list(found) == list(sampled.convert(sign * 1.3, force=(3, 1)))
    assert preset.v == pytest.approx(sampled.v)
    with pytest.raises(model.ModelError):
        model.Loop(plan_loop()).convert(0.0, preset=(9, 0))


def segment_codes(parameters, start, count):
    """Decisions of count conversions from reset of the fs/128 tone, its phase at record position start."""
    loop = model.Loop(parameters)
    peak = parameters.tone_peak()
    position = np.arange(count) + start
    return np.array([loop.convert(value) for value in peak * np.sin(2 * math.pi * position / 128)])


@pytest.mark.parametrize("a, b, gain", [(0.8, 0.2, 4.0), (0.7, 0.16, 4.0)])
def test_stitched_record_against_a_continuous_one(a, b, gain):
    print(f"a {a}, b {b}, G {gain}: eight segments of 16 kept conversions after 8 from reset, "
          "against 136 continuous conversions")
    parameters = plan_loop(a=a, b=b, gain=gain)
    kept, lead_in = 16, 8
    continuous = segment_codes(parameters, 0, lead_in + 8 * kept)[lead_in:]
    segments = [segment_codes(parameters, segment * kept, lead_in + kept) for segment in range(8)]
    stitched = np.concatenate([decisions[lead_in:] for decisions in segments])

    # A state left from reset moves a code by the small weights' steps only, never by a whole LSB step of the tone
    difference = np.abs(model.decode(stitched) - model.decode(continuous)) / model.LSB_CODE
    print(f"{np.count_nonzero(difference)} of 128 codes differ, by {difference.max():.4f} LSB at most")
    assert difference.max() < 2
    assert np.count_nonzero(difference) <= 16
    comparison = stitch.compare([model.decode(decisions) for decisions in segments], kept, lead_in)
    print(f"lead-in against the kept codes before: {comparison.mismatches} of {comparison.pairs} pairs differ")
    assert comparison.difference_max_lsb < 2


def tone_with_noise(length, signal_bin, amplitude, sigma, seed=5):
    n = np.arange(length)
    noise = np.random.default_rng(seed).standard_normal(length) * sigma
    return amplitude * np.sin(2 * math.pi * signal_bin * n / length + 0.3) + noise


def test_sndr_of_a_known_tone_and_noise():
    print("tone of amplitude 1000 and white noise of 1 rms, the noise counted in the band less the two lobes")
    length, signal_bin = 65536, 327
    band = model.band_bins(length)
    share = (band - model.LOBE + 1 - (2 * model.LOBE - 1)) / (length / 2)
    expected = 10 * math.log10(1000 ** 2 / 2 / share)
    measured = model.sndr_db(tone_with_noise(length, signal_bin, 1000, 1.0), signal_bin, band)
    print(f"expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.2)
    doubled = model.sndr_db(tone_with_noise(length, signal_bin, 1000, 2.0), signal_bin, band)
    assert measured - doubled == pytest.approx(20 * math.log10(2), abs=0.2)
    rms = model.inband_noise(tone_with_noise(length, signal_bin, 1000, 1.0), signal_bin, band)
    assert rms == pytest.approx(math.sqrt(share), rel=0.03)


def test_sndr_counts_a_harmonic_in_band_and_not_out_of_it():
    print("a -60 dBc third harmonic inside the band gives 60 dB; outside it leaves the noise")
    length, signal_bin = 4096, 21
    n = np.arange(length)
    tone = 1000 * np.sin(2 * math.pi * signal_bin * n / length)
    inside = tone + np.sin(2 * math.pi * 3 * signal_bin * n / length)
    assert model.sndr_db(inside, signal_bin, model.band_bins(length)) == pytest.approx(60, abs=0.1)
    outside = tone + np.sin(2 * math.pi * 200 * n / length) + tone_with_noise(length, 1, 0, 0.01)
    assert model.sndr_db(outside, signal_bin, model.band_bins(length)) > 90


def test_sndr_rejects_garbled_records():
    print("NaN, a short record, a tone bin in the DC lobe")
    record = tone_with_noise(4096, 21, 1000, 1.0)
    record[5] = np.nan
    with pytest.raises(model.ModelError):
        model.sndr_db(record, 21, 128)
    with pytest.raises(model.ModelError):
        model.sndr_db(np.ones(16), 3, 4)
    with pytest.raises(model.ModelError):
        model.sndr_db(tone_with_noise(4096, 2, 1000, 1.0), 2, 128)


@pytest.mark.parametrize("shift", [55.0, -55.0])
def test_evaluation_keeps_the_worse_offset_sign(shift):
    print(f"a sampled value shifted by {shift:+.0f} LSB: the offset sign that adds to it clips first")
    parameters = plan_loop(a=0.68, b=0.158, gain=3.96, offset=30.0, comparator_noise=0.1,
                           error_levels=(-600.0, 600.0), errors=(shift, shift))
    outcome = model.evaluate(parameters, seed=2, length=2048)
    by_sign = {run["sign"]: run["sndr_db"] for run in outcome.runs}
    print(f"SNDR by offset sign {by_sign}")
    assert outcome.sndr_db == min(by_sign.values())
    assert abs(by_sign[1] - by_sign[-1]) > 3
    assert by_sign[-1 if shift > 0 else 1] == outcome.sndr_db


def test_calibration_recovers_a_planted_weight_error():
    print("w256 2.3 LSB high and w32 1.7 LSB low, comparator noise as dither: within 0.15 LSB")
    weights = list(DRAWN_WEIGHTS)
    weights[0] += 2.3
    weights[3] -= 1.7
    parameters = plan_loop(a=0.68, b=0.158, gain=3.96, weights=tuple(weights), comparator_noise=0.2)
    outcome = model.evaluate(parameters, seed=4, length=2048)
    print(f"calibration error {outcome.cal_error_lsb:.4f} LSB, SNDR {outcome.sndr_db:.2f} dB after and "
          f"{outcome.sndr_precal_db:.2f} dB before")
    assert outcome.cal_error_lsb < 0.15
    assert outcome.sndr_db > outcome.sndr_precal_db + 6


def test_static_error_and_droop_curves_continue_past_their_ends():
    print("an error line of slope 0.01 read at 530 LSB beyond its last level of 520 LSB")
    parameters = plan_loop(error_levels=(-520.0, 0.0, 520.0), errors=(-5.2, 0.0, 5.2))
    assert parameters.static_error(530.0) == pytest.approx(5.3)
    assert parameters.static_error(-530.0) == pytest.approx(-5.3)
    assert parameters.droop(100.0) == 0.0
    with pytest.raises(model.ModelError):
        plan_loop(error_levels=(1.0, 0.0), errors=(0.0, 0.0))


def test_ntf_zero_is_a_and_the_pole_follows_b_and_gain():
    parameters = plan_loop(a=0.68, b=0.158, gain=3.957)
    assert model.ntf_zero(parameters) == 0.68
    assert model.ntf_pole(parameters) == pytest.approx(0.68 - 0.158 * 3.957)


def test_read_figures_of_a_run_log(tmp_path):
    print("a log with figures, a repeated figure, and a scale prefix")
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\na = 0.680079\nb = 1.5818e-01\ngain = 3.95\ngain = 3.96\nlsb = 1.5m\n")
    figures = blocks.read_figures(log, ("a", "b", "gain", "lsb"))
    assert figures == {"a": 0.680079, "b": 0.15818, "gain": 3.96, "lsb": pytest.approx(1.5e-3)}


@pytest.mark.parametrize("text", ["a = 0.68\n", "a = 0.68\nb = nan\n", "a = 0.68\nb = 1.2.3\n", "a = 0.68\nb =\n",
                                  ""])
def test_read_figures_fails_on_a_missing_or_garbled_figure(tmp_path, text):
    print(f"log {text!r}")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(log, ("a", "b"))


def test_read_figures_fails_without_a_log(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(tmp_path / "run.log", ("a",))


def test_kit_laws_fail_for_an_unknown_kit(tmp_path):
    print("kit root 'nokit' holds no model files")
    with pytest.raises(blocks.BlockError):
        blocks.cmim_sigma(tmp_path / "nokit")
    with pytest.raises(blocks.BlockError):
        blocks.pmos_vth_sigma(tmp_path / "nokit")


def test_input_pair_offset_from_a_known_pair(tmp_path):
    print("two 4 um2 PMOS at a law of 2 mV um: sqrt(2) mV of offset")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt strongarm_comparator INP INN CLK OUTP OUTN VDDA VSS\n"
                       "XMinp dp INP tail VDDA sg13_lv_pmos w=8u l=0.5u ng=2 m=1\n"
                       "XMinn dn INN tail VDDA sg13_lv_pmos w=4u l=0.5u ng=1 m=2\n"
                       ".ends\n")
    assert blocks.input_pair(netlist) == {"INP": pytest.approx(4.0), "INN": pytest.approx(4.0)}
    kit = tmp_path / "kit" / "ihp-sg13g2/libs.tech/ngspice/models"
    kit.mkdir(parents=True)
    (kit / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_pmos_delvto_mm  = 0.002\n")
    (kit / "sg13g2_moslv_mod_mismatch.lib").write_text(
        "+ delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n")
    assert blocks.offset_sigma(tmp_path / "kit", netlist) == pytest.approx(math.sqrt(2) * 1e-3)
    netlist.write_text(".subckt strongarm_comparator INP INN CLK OUTP OUTN VDDA VSS\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.input_pair(netlist)


def test_weight_mismatch_follows_the_area_law():
    print("16 units of 4 um2 at 1 %/sqrt(um2): 0.125 % a weight")
    halves = {0: [(2.0, 2.0)] * 16, 1: [(2.0, 2.0)] * 4}
    draws = np.array([blocks.weight_mismatch(halves, 0.01, np.random.default_rng(seed)) for seed in range(2000)])
    spread = draws.std(axis=0)
    assert spread[0] == pytest.approx(0.01 / math.sqrt(64), rel=0.08)
    assert spread[1] == pytest.approx(0.01 / math.sqrt(16), rel=0.08)


def test_set_parameter_needs_its_line():
    deck = "title\n.param level = 0\nv1 a 0 {level}\n"
    assert ".param level = -0.79" in blocks.set_parameter(deck, "level", -0.79)
    with pytest.raises(blocks.BlockError):
        blocks.set_parameter(deck, "step", 1.0)
