"""Start-up search of the top four weights"""

from dataclasses import dataclass, field

import numpy as np

NOMINAL = (8192, 4096, 2048, 1024, 1024, 512, 256, 128, 64, 37, 19)
DECISIONS = len(NOMINAL)
ORDER = (3, 2, 1, 0)
LENGTHS = (32, 32, 16, 16)
SETTLING = 2
WORD_LIMIT = 255
CLOCKS_PER_CONVERSION = 16
RELEASE_CLOCKS = 4
REGISTER_ORDER = (0, 1, 2, 3)
WEIGHT_NAMES = {0: "w256", 1: "w128", 2: "w64", 3: "w32"}


class SearchError(RuntimeError):
    """A loop that does not keep to the forced decisions, or block lengths the logic cannot build."""


@dataclass
class Conversion:
    """One conversion of the search or after it, as the logic sees it."""

    decisions: tuple
    code: int
    force: tuple = None
    clear: bool = False
    counted: bool = False


@dataclass
class SearchResult:
    """Stored words (LSB/32) by decision index, flags and every conversion of the search."""

    words: dict
    cal_err: bool
    clocks: int
    conversions: list
    sums: dict = field(default_factory=dict)
    clipped: dict = field(default_factory=dict)
    saturated: dict = field(default_factory=dict)

    @property
    def register_words(self):
        """Words in the order of the correction registers: w256, w128, w64, w32."""
        return tuple(self.words[index] for index in REGISTER_ORDER)

    @property
    def words_by_weight(self):
        return {WEIGHT_NAMES[index]: self.words[index] for index in REGISTER_ORDER}


def decoder_weights(words):
    """Decoder weights in LSB/32 with the words of the top four added."""
    weights = list(NOMINAL)
    for index, word in words.items():
        weights[index] += word
    return weights


def decode(decisions, words):
    """Code of one conversion in LSB/32, a neutral decision adding nothing."""
    weights = decoder_weights(words)
    return int(sum(int(d) * w for d, w in zip(decisions, weights)))


def end_code(decisions, index):
    """True when every decision below the forced one has one sign."""
    lower = [int(d) for d in decisions[index + 1:]]
    return all(d == 1 for d in lower) or all(d == -1 for d in lower)


def shift_of(length):
    """Shift that divides a sum over both blocks by 2 L."""
    shift = (2 * length).bit_length() - 1
    if length < 1 or 2 * length != 1 << shift:
        raise SearchError(f"block length {length} is not a power of two")
    return shift


def round_word(total, length):
    """Word of a sum over both blocks: total / 2L to the nearest integer, ties upward, held within +-255.

    Returns the word and whether it was held at the limit.
    """
    shift = shift_of(length)
    rounded = (int(total) + length) >> shift
    if rounded > WORD_LIMIT:
        return WORD_LIMIT, True
    if rounded < -WORD_LIMIT:
        return -WORD_LIMIT, True
    return rounded, False


def schedule(lengths=LENGTHS):
    """Force, clear and counted flag of every search conversion, the clearing conversion first."""
    steps = [((ORDER[0], 1), True, False)]
    for index, length in zip(ORDER, lengths):
        shift_of(length)
        for sign in (1, -1):
            for position in range(SETTLING + length):
                steps.append(((index, sign), False, position >= SETTLING))
    return steps


def search_clocks(lengths=LENGTHS):
    """Rising clock edges from the release of RST_N to the one that raises CAL_DONE."""
    return RELEASE_CLOCKS + CLOCKS_PER_CONVERSION * len(schedule(lengths))


def check_force(decisions, force):
    index, sign = force
    if any(int(d) != 0 for d in decisions[:index]) or int(decisions[index]) != sign:
        raise SearchError(f"loop returned {list(decisions)} under force {force}")
    if any(int(d) not in (1, -1) for d in decisions[index + 1:]):
        raise SearchError(f"loop returned an undecided lower decision in {list(decisions)}")


def run_search(loop, lengths=LENGTHS, input_noise_lsb=0.0, seed=0):
    """Run the start-up search on a loop, bit for bit as startup_search does.

    The input switches are open and the top plates equalized while tracking, so every conversion samples zero.
    A model whose convert() does not add its own sampling noise passes it as input_noise_lsb.
    """
    if len(lengths) != len(ORDER):
        raise SearchError(f"{len(lengths)} block lengths for {len(ORDER)} weights")
    rng = np.random.default_rng(seed)
    words = {index: 0 for index in ORDER}
    sums = {}
    clipped = {}
    saturated = {}
    conversions = []
    total = 0
    clip = False
    error = False
    steps = schedule(lengths)
    last_of_weight = {}
    for number, ((index, _), _, _) in enumerate(steps):
        last_of_weight[index] = number

    for number, (force, clear, counted) in enumerate(steps):
        index, sign = force
        sample = float(input_noise_lsb * rng.standard_normal()) if input_noise_lsb else 0.0
        decisions = tuple(int(d) for d in loop.convert(sample, force=force, clear=clear))
        if len(decisions) != DECISIONS:
            raise SearchError(f"loop returned {len(decisions)} decisions")
        check_force(decisions, force)
        code = decode(decisions, words)
        conversions.append(Conversion(decisions, code, force, clear, counted))

        # Accumulate the counted codes, minus block positive
        if counted:
            total += code if sign < 0 else -code
            clip = clip or end_code(decisions, index)

        # Store the word at the end of the weight
        if not clear and number == last_of_weight[index]:
            length = lengths[ORDER.index(index)]
            word, held = round_word(total, length)
            sums[index] = total
            clipped[index] = clip
            saturated[index] = held
            words[index] = 0 if clip else word
            error = error or clip or held
            total = 0
            clip = False

    return SearchResult(words, error, search_clocks(lengths), conversions, sums, clipped, saturated)


def convert_normal(loop, x, words):
    """One conversion outside the search, with its code under the given words."""
    decisions = tuple(int(d) for d in loop.convert(x))
    if len(decisions) != DECISIONS or any(d not in (1, -1) for d in decisions):
        raise SearchError(f"loop returned {list(decisions)} in a normal conversion")
    return Conversion(decisions, decode(decisions, words))


def calibration_error(words, weights_true):
    """Stored weight minus true weight of each of the top four, in the decoded LSB array (LSB).

    The true weight is taken in units of the redundant 32's charge divided by 32, so a scale error of the
    whole LSB array is not counted.
    """
    weights_true = np.asarray(weights_true, dtype=float)
    unit = weights_true[4] / 32.0
    return {index: (NOMINAL[index] + words[index]) / 32.0 - weights_true[index] / unit for index in ORDER}
