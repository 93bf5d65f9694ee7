"""Start-up search of the top four weights"""

from dataclasses import dataclass, field

import numpy as np

NOMINAL = (8192, 4096, 2048, 1024, 1024, 512, 256, 128, 64, 37, 19)
DECISIONS = len(NOMINAL)
ORDER = (3, 2, 1, 0)
LENGTHS = (64, 16, 16, 16)
SETTLING = 2
WORD_LIMIT = 255
FRACTION_BITS = 7
DITHER_INDEX = 9
DITHER_SEED = 1
DITHER_MASK = 0x7F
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
    dither: int = 0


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
    fractions: dict = field(default_factory=dict)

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


def rescale(value, bits, new_bits):
    """A fixed-point value with bits fraction bits given new_bits fraction bits, rounded down when bits are lost."""
    if new_bits >= bits:
        return value << (new_bits - bits)
    return value >> (bits - new_bits)


def carried_word(total, length, fraction):
    """Word, held flag and carried fraction of a weight, its sum started at L plus the fraction carried so far.

    The fraction is what the stored words of the weights measured so far lack, in LSB/32 with FRACTION_BITS
    fraction bits, because their codes enter every later sum. A held word adds nothing to it.
    """
    shift = shift_of(length)
    started = int(total) + length + rescale(fraction, FRACTION_BITS, shift)
    rounded = started >> shift
    if abs(rounded) > WORD_LIMIT:
        return (WORD_LIMIT if rounded > 0 else -WORD_LIMIT), True, fraction
    remainder = started - (rounded << shift) - length
    return rounded, False, fraction + rescale(remainder, shift, FRACTION_BITS)


def dither_signs(count, seed=DITHER_SEED):
    """Signs of the dither preset over a block.

    Each output bit of a 7-bit LFSR (x^7 + x^6 + 1) gives two conversions, +1 then -1 for a one and the
    reverse for a zero, so that the dither adds to zero over every pair.
    """
    state = seed
    signs = []
    while len(signs) < count:
        sign = 1 if state & 1 else -1
        signs += [sign, -sign]
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & DITHER_MASK
    return signs[:count]


def schedule(lengths=LENGTHS, dither=True):
    """Force, clear flag, counted flag and dither sign of every search conversion, the clearing one first.

    The dither sequence restarts with each block, so that both blocks of a weight carry the same one.
    """
    steps = [((ORDER[0], 1), True, False, 0)]
    for index, length in zip(ORDER, lengths):
        shift_of(length)
        signs = dither_signs(SETTLING + length) if dither else [0] * (SETTLING + length)
        for sign in (1, -1):
            for position in range(SETTLING + length):
                steps.append(((index, sign), False, position >= SETTLING, signs[position]))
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


def run_search(loop, lengths=LENGTHS, input_noise_lsb=0.0, seed=0, dither=True, carry=True):
    """Run the start-up search on a loop, bit for bit as startup_search does.

    The input switches are open and the top plates equalized while tracking, so every conversion samples zero
    plus the dither preset. A model whose convert() does not add its own sampling noise passes it as
    input_noise_lsb. Other lengths, no dither or no carried fraction are for studies only.
    """
    if len(lengths) != len(ORDER):
        raise SearchError(f"{len(lengths)} block lengths for {len(ORDER)} weights")
    rng = np.random.default_rng(seed)
    words = {index: 0 for index in ORDER}
    sums = {}
    clipped = {}
    saturated = {}
    fractions = {}
    conversions = []
    total = 0
    fraction = 0
    clip = False
    error = False
    steps = schedule(lengths, dither)
    last_of_weight = {}
    for number, ((index, _), _, _, _) in enumerate(steps):
        last_of_weight[index] = number

    for number, (force, clear, counted, preset_sign) in enumerate(steps):
        index, sign = force
        sample = float(input_noise_lsb * rng.standard_normal()) if input_noise_lsb else 0.0
        preset = (DITHER_INDEX, preset_sign) if preset_sign else None
        decisions = tuple(int(d) for d in loop.convert(sample, force=force, clear=clear, preset=preset))
        if len(decisions) != DECISIONS:
            raise SearchError(f"loop returned {len(decisions)} decisions")
        check_force(decisions, force)
        code = decode(decisions, words) - preset_sign * NOMINAL[DITHER_INDEX]
        conversions.append(Conversion(decisions, code, force, clear, counted, preset_sign))

        # Accumulate the counted codes, minus block positive
        if counted:
            total += code if sign < 0 else -code
            clip = clip or end_code(decisions, index)

        # Store the word at the end of the weight, and carry what its rounding left out
        if not clear and number == last_of_weight[index]:
            length = lengths[ORDER.index(index)]
            word, held, carried = carried_word(total, length, fraction)
            sums[index] = total + rescale(fraction, FRACTION_BITS, shift_of(length))
            clipped[index] = clip
            saturated[index] = held
            words[index] = 0 if clip else word
            if carry and not clip:
                fraction = carried
            fractions[index] = fraction
            error = error or clip or held
            total = 0
            clip = False

    return SearchResult(words, error, search_clocks(lengths), conversions, sums, clipped, saturated, fractions)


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
