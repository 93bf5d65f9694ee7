# Start-up search on small loops

import numpy as np
import pytest

from coastshaper import search

DRAWN = (256, 128, 64, 32, 32, 16, 8, 4, 2, 37 / 32, 19 / 32)
W256, W128, W64, W32 = 0, 1, 2, 3


class SmallLoop:
    """The loop equations with the plan's a = 0.8, b = 0.2 and G = 4, noiseless unless told."""

    def __init__(self, weights, offset=0.0, noise=0.0, seed=1, a=0.8, b=0.2, gain=4.0):
        self.weights_true = np.array(weights, dtype=float)
        self.offset = offset
        self.noise = noise
        self.a, self.b, self.gain = a, b, gain
        self.random = np.random.default_rng(seed)
        self.v = 0.0

    def reset(self, pieces=0.0):
        self.v = float(pieces)

    def convert(self, x, force=None, clear=False, preset=None):
        decisions = np.zeros(11, dtype=int)
        first = 0
        if force is not None:
            decisions[force[0]] = force[1]
            first = force[0] + 1
        if clear:
            self.v = 0.0
        if preset is not None:
            x += preset[1] * self.weights_true[preset[0]]
        residue = x - decisions @ self.weights_true
        for j in range(first, 11):
            noise = self.noise * self.random.standard_normal() if self.noise else 0.0
            decisions[j] = 1 if residue + self.gain * self.v + self.offset + noise >= 0 else -1
            residue -= decisions[j] * self.weights_true[j]
        self.v = 0.0 if clear else self.a * self.v + self.b * residue
        return decisions


class UnclearedLoop(SmallLoop):
    """A loop whose pieces keep their charge through the clearing conversion."""

    def convert(self, x, force=None, clear=False, preset=None):
        return super().convert(x, force, False, preset)


class ScriptedLoop:
    """Returns set lower decisions, so that the w32 sum lands exactly on a tie.

    The plus block of w32 converts to -8 LSB/32 and the minus block alternates +8 and +46, which gives
    2240 over 64 conversions a sign, 17.5 times 2L. The dither preset moves no decision, and its subtraction
    cancels between the blocks because both carry the same sequence.
    """

    weights_true = np.array(DRAWN)

    def __init__(self):
        self.position = {}

    def reset(self, pieces=0.0):
        pass

    def convert(self, x, force=None, clear=False, preset=None):
        index, sign = force
        key = (index, sign)
        position = self.position.get(key, 0)
        if not clear:
            self.position[key] = position + 1
        decisions = [0] * 11
        decisions[index] = sign
        if index == W32:
            if sign > 0:
                lower = [-1, -1, 1, 1, 1, 1, 1]
            else:
                lower = [1, 1, -1, -1, -1, -1, 1 if position % 2 else -1]
        else:
            lower = [(-1) ** j * -sign for j in range(10 - index)]
        decisions[index + 1:] = lower
        return np.array(decisions)


def planted(errors):
    weights = list(DRAWN)
    for index, error in errors.items():
        weights[index] += error
    return weights


def worst_error(result, weights):
    return max(abs(error) for error in search.calibration_error(result.words, weights).values())


@pytest.mark.parametrize("errors", [{W256: 2.3, W32: -1.7}, {W256: -2.3, W32: 1.7}])
def test_planted_errors_recovered(errors):
    weights = planted(errors)
    result = search.run_search(SmallLoop(weights))
    errors_found = search.calibration_error(result.words, weights)
    print(f"words {result.words_by_weight}, errors {errors_found}")
    assert not result.cal_err
    assert worst_error(result, weights) <= 0.05
    assert abs(result.words[W256] - 32 * errors[W256]) <= 2
    assert abs(result.words[W32] - 32 * errors[W32]) <= 2


def alternating_search(loop, lengths=search.LENGTHS):
    """The same sums with the forced sign changed every conversion."""
    words = {index: 0 for index in search.ORDER}
    loop.convert(0.0, force=(search.ORDER[0], 1), clear=True)
    for index, length in zip(search.ORDER, lengths):
        total = 0
        for n in range(2 * (length + search.SETTLING)):
            sign = 1 if n % 2 == 0 else -1
            code = search.decode(loop.convert(0.0, force=(index, sign)), words)
            if n >= 2 * search.SETTLING:
                total += code if sign < 0 else -code
        words[index] = search.carried_word(total, length, 0)[0]
    return words


def test_alternating_sign_does_worse():
    weights = planted({W256: 2.3, W32: -1.7})
    blocks = search.calibration_error(search.run_search(SmallLoop(weights)).words, weights)
    alternating = search.calibration_error(alternating_search(SmallLoop(weights)), weights)
    print(f"blocks {blocks}, alternating {alternating}")
    assert max(map(abs, blocks.values())) <= 0.05
    assert max(map(abs, alternating.values())) >= 0.2


def test_scale_of_the_lsb_array_not_counted():
    weights = [1.05 * weight for weight in DRAWN]
    result = search.run_search(SmallLoop(weights))
    print(f"words {result.words_by_weight}")
    assert result.register_words == (0, 0, 0, 0)
    assert worst_error(result, weights) <= 0.05
    assert (search.NOMINAL[W256] + result.words[W256]) / 32 - weights[W256] == pytest.approx(-12.8)


def test_calibration_error_known_answer():
    weights = planted({W256: 2.3})
    words = {W256: 74, W128: 0, W64: 0, W32: 0}
    assert search.calibration_error(words, weights)[W256] == pytest.approx(0.0125)
    assert search.calibration_error(words, [2 * weight for weight in weights])[W256] == pytest.approx(0.0125)


@pytest.mark.parametrize("total, length, word", [
    (32, 32, 1), (31, 32, 0), (-32, 32, 0), (-33, 32, -1), (95, 32, 1), (96, 32, 2),
    (16, 16, 1), (-16, 16, 0), (-17, 16, -1), (63, 32, 1), (-1120, 32, -17), (64, 64, 1), (-64, 64, 0)])
def test_word_rounded_ties_upward(total, length, word):
    assert search.carried_word(total, length, 0)[:2] == (word, False)


@pytest.mark.parametrize("total, word", [(64 * 300, 255), (-64 * 300, -255), (64 * 255, 255), (-64 * 255, -255)])
def test_word_held_at_the_limit(total, word):
    found, held, fraction = search.carried_word(total, 32, 6)
    assert found == word
    assert held == (abs(total) > 64 * 255)
    assert fraction == (6 if held else 6 + 2 * (total + 3 - 64 * word))


@pytest.mark.parametrize("total, length, fraction, word, carried", [
    (100, 64, 0, 1, -28), (-100, 64, 0, -1, 28), (100, 64, 28, 1, 28), (10, 16, 0, 0, 40), (10, 16, -28, 0, -16),
    (10, 16, -29, 0, -21), (-16, 16, 64, 0, 64)])
def test_fraction_carried(total, length, fraction, word, carried):
    print(f"sum {total} over {length} a sign, {fraction}/128 carried in: word {word}, {carried}/128 carried out")
    assert search.carried_word(total, length, fraction) == (word, False, carried)


def test_block_length_must_be_a_power_of_two():
    with pytest.raises(search.SearchError):
        search.carried_word(100, 24, 0)
    with pytest.raises(search.SearchError):
        search.run_search(SmallLoop(DRAWN), lengths=(32, 24, 16, 16))


def test_tie_stored_rounded_upward():
    result = search.run_search(ScriptedLoop())
    print(f"w32 sum {result.sums[W32]}, words {result.words_by_weight}")
    assert result.sums[W32] == 2240
    assert result.words[W32] == 18
    assert not result.clipped[W32]


def test_rounding_of_w32_carried_into_w64():
    result = search.run_search(ScriptedLoop())
    counted = [c for c in result.conversions if c.counted and c.force[0] == W64]
    raw = sum(c.code if c.force[1] < 0 else -c.code for c in counted)
    print(f"w32 fraction {result.fractions[W32]}/128, w64 raw sum {raw}, sum {result.sums[W64]}")
    assert result.fractions[W32] == -64
    assert result.sums[W64] == raw - 16


def test_dither_sequence():
    signs = search.dither_signs(508)
    assert signs[:14] == [1, -1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, 1, -1]
    assert signs[254:] == signs[:254]
    assert all(signs[n] == -signs[n + 1] for n in range(0, 508, 2))
    assert signs[::2].count(1) == 128
    assert len(search.dither_signs(7)) == 7


def test_dither_subtracted_and_restarted_with_each_block():
    result = search.run_search(SmallLoop(planted({W256: 2.3, W32: -1.7})))
    words = {index: 0 for index in search.ORDER}
    position = 0
    for previous, conversion in zip([None] + result.conversions, result.conversions):
        if conversion.clear:
            assert conversion.dither == 0
            continue
        position = 0 if previous.clear or previous.force != conversion.force else position + 1
        assert conversion.dither == search.dither_signs(position + 1)[position]
        if conversion.force[0] == W32:
            expected = search.decode(conversion.decisions, words) - conversion.dither * 37
            assert conversion.code == expected
    assert position == search.SETTLING + search.LENGTHS[-1] - 1


class MisweightedPreset(SmallLoop):
    """A loop whose dither preset moves the top plates by more or less than decision 10's own weight."""

    def __init__(self, weights, extra):
        super().__init__(weights)
        self.extra = extra

    def convert(self, x, force=None, clear=False, preset=None):
        if preset is not None:
            x += preset[1] * self.extra
        return super().convert(x, force, clear, preset)


@pytest.mark.parametrize("extra", [0.3, -0.3])
@pytest.mark.parametrize("errors", [{W256: 2.3, W32: -1.7}, {W256: -2.3, W32: 1.7}])
def test_dither_weight_error_cancels(errors, extra):
    weights = planted(errors)
    result = search.run_search(MisweightedPreset(weights, extra))
    print(f"preset {extra:+.1f} LSB off: words {result.words_by_weight}")
    assert not result.cal_err
    assert worst_error(result, weights) <= 0.05


@pytest.mark.parametrize("errors", [{W256: 4.0, W128: 4.0, W64: -4.0, W32: -4.0},
                                    {W256: -4.0, W128: -4.0, W64: 4.0, W32: 4.0}])
@pytest.mark.parametrize("offset", [10.0, -10.0])
def test_row_limits_with_offset(errors, offset):
    weights = planted(errors)
    result = search.run_search(SmallLoop(weights, offset=offset))
    print(f"offset {offset}: words {result.words_by_weight}")
    assert not result.cal_err
    assert worst_error(result, weights) <= 0.05
    assert result.words[W256] == 128 * np.sign(errors[W256])


def test_clipped_block_keeps_the_nominal_weight():
    weights = planted({W256: 36.0, W128: -1.0})
    result = search.run_search(SmallLoop(weights, offset=10.0))
    errors = search.calibration_error(result.words, weights)
    print(f"words {result.words_by_weight}, clipped {result.clipped}")
    assert result.cal_err
    assert result.clipped == {W32: False, W64: False, W128: False, W256: True}
    assert result.words[W256] == 0
    assert abs(errors[W128]) <= 0.05
    assert abs(errors[W32]) <= 0.05


def test_end_code():
    assert search.end_code([0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1], 3)
    assert search.end_code([0, 0, 0, 1, -1, -1, -1, -1, -1, -1, -1], 3)
    assert not search.end_code([0, 0, 0, 1, -1, -1, -1, -1, -1, -1, 1], 3)
    assert not search.end_code([1, 1, 1, 1, 1, 1, 1, 1, 1, 1, -1], 0)


@pytest.mark.parametrize("pieces", [24.0, -24.0, 100.0, -100.0])
def test_charged_pieces_cleared(pieces):
    weights = planted({W256: 2.3, W32: -1.7})
    reference = search.run_search(SmallLoop(weights))
    loop = SmallLoop(weights)
    loop.reset(pieces)
    result = search.run_search(loop)
    assert [c.decisions for c in result.conversions] == [c.decisions for c in reference.conversions]
    assert result.words == reference.words
    assert not result.cal_err


def test_uncleared_pieces_spoil_the_search():
    weights = planted({W256: 2.3, W32: -1.7})
    loop = UnclearedLoop(weights)
    loop.reset(-100.0)
    result = search.run_search(loop)
    print(f"words {result.words_by_weight}, cal_err {result.cal_err}")
    assert result.cal_err or worst_error(result, weights) > 0.15


def test_clock_count():
    result = search.run_search(SmallLoop(DRAWN))
    assert len(result.conversions) == 241
    assert result.conversions[0].clear and not any(c.clear for c in result.conversions[1:])
    assert sum(c.counted for c in result.conversions) == 2 * sum(search.LENGTHS) == 224
    assert result.clocks == 4 + 16 * 241 == 3860
    assert result.clocks <= 4096


def test_codes_follow_the_words():
    weights = planted({W256: 2.3, W32: -1.7})
    result = search.run_search(SmallLoop(weights))
    last = result.conversions[-1]
    words = dict(result.words)
    words[W256] = 0
    assert last.code == search.decode(last.decisions, words) - last.dither * 37
    assert search.decode([1] * 11, {W256: 5, W128: 0, W64: 0, W32: -3}) == 17400 + 2
    assert search.decode([0, 0, 0, -1] + [1] * 7, {}) == -1024 + 2040


def test_loop_that_ignores_the_force_fails():
    class Unforced(SmallLoop):
        def convert(self, x, force=None, clear=False, preset=None):
            return super().convert(x, None, clear, preset)

    with pytest.raises(search.SearchError):
        search.run_search(Unforced(DRAWN))


def test_loop_with_wrong_decision_count_fails():
    class Short(SmallLoop):
        def convert(self, x, force=None, clear=False, preset=None):
            return super().convert(x, force, clear, preset)[:10]

    with pytest.raises(search.SearchError):
        search.run_search(Short(DRAWN))
