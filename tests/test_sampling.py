"""Tests of the sampled-value measurement"""

import numpy as np
import pytest

from coastshaper import measure, sampling

LSB = 1.5e-3


def bump(levels, peak_lsb, centre, width):
    """Sampled values of a line with gain 0.98 and offset 2 mV, less a Gaussian bump of the given peak in LSB."""
    x = np.asarray(levels, dtype=float)
    return 0.98 * x + 2e-3 - peak_lsb * LSB * np.exp(-0.5 * ((x - centre) / width) ** 2)


def test_grid_holds_the_nine_levels_and_is_dense_inside():
    print("grid: linearity's nine levels, 25 or more levels, 27.5 mV steps at most from 0.1 to 0.4 V")
    levels = sampling.grid()
    assert levels.size >= 25
    assert np.all(np.diff(levels) > 0)
    for level in sampling.LINEARITY_LEVELS:
        assert np.min(np.abs(levels - level)) < 1e-9
    for sign in (1, -1):
        inside = np.sort(np.abs(levels[(sign * levels >= 0.1) & (sign * levels <= 0.4)]))
        outside = np.sort(np.abs(levels[(sign * levels > 0.4)]))
        assert np.max(np.diff(inside)) <= 0.0275 + 1e-9
        assert np.max(np.diff(outside)) > 0.05
    assert levels[0] == pytest.approx(-0.79) and levels[-1] == pytest.approx(0.79)


def test_errors_of_a_known_bump_have_linearity_sign():
    print("bump of 0.3 LSB below the line at +0.2 V shows as +0.3 LSB, the line itself as zero")
    levels = np.linspace(-0.8, 0.8, 81)
    errors = sampling.static_errors(levels, bump(levels, 0.3, 0.2, 0.02) / LSB)
    index = sampling.worst(levels, errors)
    assert levels[index] == pytest.approx(0.2, abs=1e-9)
    # The fit takes a little of the bump's mean into the offset
    assert errors[index] == pytest.approx(0.3, abs=0.03)
    assert np.max(np.abs(sampling.static_errors(levels, bump(levels, 0.0, 0.2, 0.02) / LSB))) < 1e-9


def test_errors_scale_with_the_lsb():
    print("halving the LSB doubles every error")
    levels = np.linspace(-0.79, 0.79, 25)
    values = bump(levels, 0.4, -0.2, 0.05)
    assert sampling.static_errors(levels, values / (LSB / 2)) == pytest.approx(
        2 * sampling.static_errors(levels, values / LSB))


@pytest.mark.parametrize("first, second", [(0.25, -0.45), (-0.45, 0.25), (0.45, -0.25), (-0.25, 0.45)])
def test_worst_picks_the_larger_bump_in_either_order(first, second):
    print(f"bumps of {first} LSB at -0.2 V and {second} LSB at +0.2 V")
    levels = np.linspace(-0.8, 0.8, 81)
    values = bump(levels, first, -0.2, 0.03) + bump(levels, second, 0.2, 0.03) - bump(levels, 0, 0, 1)
    errors = sampling.static_errors(levels, values / LSB)
    index = sampling.worst(levels, errors)
    expected = -0.2 if abs(first) > abs(second) else 0.2
    assert levels[index] == pytest.approx(expected, abs=1e-9)
    assert np.sign(errors[index]) == np.sign(first if expected < 0 else second)


def test_worst_rejects_garbled_input():
    print("NaN, a short series, mismatched lengths")
    with pytest.raises(measure.MeasurementError):
        sampling.worst([0.0, 0.1, 0.2], [0.1, np.nan, 0.0])
    with pytest.raises(measure.MeasurementError):
        sampling.worst([0.0], [0.1])
    with pytest.raises(measure.MeasurementError):
        sampling.worst([0.0, 0.1, 0.2], [0.1, 0.2])


def test_spacing_takes_the_larger_gap_and_an_end_has_one():
    print("gaps of 25 and 5 mV beside a level, and an end level")
    levels = np.array([-0.1, 0.15, 0.175, 0.18, 0.3])
    assert sampling.spacing_at(levels, 2) == pytest.approx(0.025)
    assert sampling.spacing_at(levels[::-1] * -1, 2) == pytest.approx(0.025)
    assert sampling.spacing_at(levels, 0) == pytest.approx(0.25)
    assert sampling.spacing_at(levels, 4) == pytest.approx(0.12)
    with pytest.raises(measure.MeasurementError):
        sampling.spacing_at(levels[::-1], 2)


def test_levels_around_split_each_gap_nearest_first():
    print("gaps of 25 mV and 7 mV beside +0.2 V")
    added = sampling.levels_around(np.array([0.175, 0.2, 0.207]), 1)
    assert sorted(added) == pytest.approx([0.19, 0.195, 0.2035])
    print("nearest first across both sides")
    added = sampling.levels_around(np.array([0.1, 0.2, 0.207]), 1)
    assert list(added) == pytest.approx([0.2035, 0.195, 0.19])
    print("a gap of 5 mV needs nothing")
    assert sampling.levels_around(np.array([0.195, 0.2, 0.205]), 1).size == 0


def test_refinement_reaches_5_mV_around_a_narrow_bump():
    print("grid, then levels around the worst until 5 mV apart, for a bump off the grid")
    levels = sampling.grid()
    for _ in range(6):
        errors = sampling.static_errors(levels, bump(levels, 0.4, 0.211, 0.012) / LSB)
        index = sampling.worst(levels, errors)
        if sampling.spacing_at(levels, index) <= sampling.FINE_SPACING + 1e-6:
            break
        levels = sampling.merge(levels, sampling.levels_around(levels, index))
    assert sampling.spacing_at(levels, index) <= sampling.FINE_SPACING + 1e-6
    assert abs(levels[index] - 0.211) <= 0.0025 + 1e-9
    assert errors[index] > 0.3


def test_lsb_from_the_redundant_32_released_from_either_line():
    print("released from N it drops 48 mV, from P it rises 48 mV: 1.5 mV a decoded LSB")
    from_n = {sampling.REDUNDANT_BIT: -1}
    from_p = {sampling.REDUNDANT_BIT: 1}
    assert sampling.lsb_volts(0.001, 0.001 - 0.048, from_n) == pytest.approx(1.5e-3)
    assert sampling.lsb_volts(0.001, 0.001 + 0.048, from_p) == pytest.approx(1.5e-3)
    print("a step against its sign, no step, or a NaN fails")
    with pytest.raises(measure.MeasurementError):
        sampling.lsb_volts(0.001, 0.001 + 0.048, from_n)
    with pytest.raises(measure.MeasurementError):
        sampling.lsb_volts(0.001, 0.001 - 0.048, from_p)
    with pytest.raises(measure.MeasurementError):
        sampling.lsb_volts(0.001, 0.001, from_p)
    with pytest.raises(measure.MeasurementError):
        sampling.lsb_volts(0.001, float("nan"), from_p)


WEIGHTS = {10: 256, 9: 128, 8: 64, 7: 32, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1.15625, 0: 0.59375}


@pytest.mark.parametrize("level", [0.1975, -0.1975, 0.79, -0.79, 0.0, 0.3333])
def test_decide_leaves_a_residue_inside_the_redundant_32(level):
    print(f"ideal search of {level:+.4f} V")
    decisions, code = sampling.decide(level, WEIGHTS)
    assert sorted(decisions) == [6, 7, 8, 9, 10] and set(decisions.values()) <= {-1, 1}
    assert code == pytest.approx(sum(decisions[bit] * WEIGHTS[bit] for bit in decisions))
    assert abs(level / sampling.CODE_LSB - code) <= 32 + 1e-9
    assert decisions[10] == (1 if level >= 0 else -1)


def test_decide_mirrors_a_negative_level():
    print("+0.25 and -0.25 V give opposite decisions")
    plus, code = sampling.decide(0.25, WEIGHTS)
    minus, negative = sampling.decide(-0.25, WEIGHTS)
    assert negative == pytest.approx(-code)
    assert all(plus[bit] == -minus[bit] for bit in plus)


def test_static_errors_reject_a_falling_or_flat_line():
    print("inverted converted values, all zero")
    levels = np.linspace(-0.79, 0.79, 9)
    with pytest.raises(measure.MeasurementError):
        sampling.static_errors(levels, -levels / LSB)
    with pytest.raises(measure.MeasurementError):
        sampling.static_errors(levels, np.zeros(9))


def test_nine_level_errors_fit_the_nine_alone():
    print("a bump between linearity's levels leaves them on a line")
    levels = sampling.grid()
    nine = sampling.nine_level_errors(levels, bump(levels, 0.5, 0.3, 0.01) / LSB)
    assert nine.size == 9 and np.max(np.abs(nine)) < 0.01
    with pytest.raises(measure.MeasurementError):
        sampling.nine_level_errors(levels[1:], bump(levels[1:], 0.5, 0.3, 0.01) / LSB)


def pwl_changes(text, name):
    """(time, value) corners of the PWL source of a phase line in a deck."""
    line = next(row for row in text.splitlines() if row.startswith(f"v{name} "))
    numbers = line[line.index("pwl(") + 4:-1].replace("{vdd}", "1").split()
    return [(float(moment.rstrip("n")) * (1e-9 if moment.endswith("n") else 1), float(value))
            for moment, value in zip(numbers[0::2], numbers[1::2])]


def rises_and_falls(text, name):
    corners = pwl_changes(text, name)
    rises = [t0 for (t0, v0), (_, v1) in zip(corners, corners[1:]) if v0 == 0 and v1 == 1]
    falls = [t0 for (t0, v0), (_, v1) in zip(corners, corners[1:]) if v0 == 1 and v1 == 0]
    return rises, falls


def test_deck_tracks_78_ns_with_the_stack_closed_after_the_reset_state():
    print("phase edges of one level's deck")
    text = sampling.deck("Coast-Shaper test", "h.spice", "n.spice", 0.3, sampling.decide(0.3, WEIGHTS)[0])
    track_rises, track_falls = rises_and_falls(text, "track")
    stack_rises, stack_falls = rises_and_falls(text, "stack")
    assert track_rises == stack_rises == [pytest.approx(218.75e-9)]
    assert track_falls == [pytest.approx(296.875e-9)] and stack_falls == []
    assert track_falls[0] - track_rises[0] == pytest.approx(78.125e-9)
    for name in ("integ", "equal"):
        assert pwl_changes(text, name)[0] == (0.0, 1.0)
        assert rises_and_falls(text, name)[1] == [pytest.approx(187.5e-9)]
    assert rises_and_falls(text, "grst") == ([pytest.approx(187.5e-9)], [pytest.approx(203.125e-9)])
    assert sampling.READ - sampling.SAMPLE == pytest.approx(358.375e-9)


def test_deck_applies_the_code_at_decision_1_and_releases_the_redundant_32_after_the_read():
    print("code lines rise one clock after the sampling edge, the redundant 32 falls after the read when asked")
    decisions = sampling.decide(0.0, WEIGHTS)[0]
    stepped = sampling.deck("Coast-Shaper test", "h.spice", "n.spice", 0.0, decisions, lsb_step=True)
    assert rises_and_falls(stepped, "code") == ([pytest.approx(sampling.SAMPLE + 31.25e-9)], [])
    rises, falls = rises_and_falls(stepped, "redundant")
    assert rises == [pytest.approx(sampling.SAMPLE + 31.25e-9)]
    assert len(falls) == 1 and sampling.READ < falls[0] < sampling.READ + 2e-9
    plain = sampling.deck("Coast-Shaper test", "h.spice", "n.spice", 0.0, decisions)
    assert rises_and_falls(plain, "redundant")[1] == []
    assert sampling.stop_time(True) > falls[0] + sampling.STEP_SETTLE > sampling.stop_time(False)


def test_deck_splits_the_level_about_the_common_mode():
    print("-0.5 V differential: 0.2 V on VINP, 0.7 V on VINN")
    text = sampling.deck("Coast-Shaper test", "h.spice", "n.spice", -0.5, sampling.decide(-0.5, WEIGHTS)[0])
    assert "vinp vinp_s 0 0.2000000" in text and "vinn vinn_s 0 0.7000000" in text


def test_read_samples_gives_the_differential_and_rejects_bad_files(tmp_path):
    print("a two-column record, a missing file, a garbled file")
    path = tmp_path / "samples.txt"
    path.write_text("0 0.6 0 0.3\n1e-9 0.61 1e-9 0.29\n2e-9 0.62 2e-9 0.28\n")
    time, top = sampling.read_samples(path)
    assert top == pytest.approx([0.3, 0.32, 0.34])
    assert sampling.top_at(time, top, [1.5e-9])[0] == pytest.approx(0.33)
    with pytest.raises(measure.MeasurementError):
        sampling.top_at(time, top, [3e-9])
    with pytest.raises(measure.MeasurementError):
        sampling.read_samples(tmp_path / "none.txt")
    path.write_text("0 0.6 0 0.3\n1e-9 garbled\n")
    with pytest.raises(measure.MeasurementError):
        sampling.read_samples(path)
    path.write_text("0 0.6\n1e-9 0.61\n")
    with pytest.raises(measure.MeasurementError):
        sampling.read_samples(path)


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_deck_drives_every_line_through_a_kit_buffer_and_the_code_onto_its_lines(level):
    print(f"{level:+.1f} V: no control line is a source, and each decided line is on the code or redundant net")
    decisions = sampling.decide(level, WEIGHTS)[0]
    text = sampling.deck("Coast-Shaper test", "h.spice", "n.spice", level, decisions)
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("v")]
    driven = {row.split()[1] for row in text.splitlines() if row.startswith("xb") and row.endswith("sg13g2_buf_2")}
    for line in [*sampling.PHASES, "code", "redundant", "strobe", "idle"]:
        assert line not in sources and line in driven
    core = " ".join(row.lstrip("+ ") for row in text.splitlines() if row.startswith(("xcore", "+ "))).split()
    nets = dict(zip(sampling.DAC_LINES, core[5:27]))
    for bit, sign in decisions.items():
        high, low = (f"dp{bit}", f"dn{bit}") if sign > 0 else (f"dn{bit}", f"dp{bit}")
        assert nets[high] == ("redundant" if bit == sampling.REDUNDANT_BIT else "code")
        assert nets[low] == "idle"
    for bit in range(6):
        assert nets[f"dp{bit}"] == nets[f"dn{bit}"] == "idle"
    assert "rsp vinp_s vinp 200" in text and "rsn vinn_s vinn 200" in text
