"""Coast-Shaper loop model"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal import windows

from . import search
from .search import NOMINAL

DECISIONS = 11
NOMINAL_LSB = (256, 128, 64, 32, 32, 16, 8, 4, 2, 1, 0.5)
LSB_CODE = 32
REDUNDANT = 4

# Leakage time before each strobe and before integration
# The switches sample at fall 2, decision j is strobed at rise 2 + j and applied at the fall after it, and the
# pieces integrate at fall 14. The held value leaks only once decision 1 has moved the top plates away from the
# input, one clock after the sampling edge.
SAMPLE_RATE = 2e6
CLOCK = 31.25e-9
LEAK_BEFORE_DECISION = tuple(max(0.0, j - 0.5) * CLOCK for j in range(DECISIONS))
LEAK_BEFORE_INTEGRATION = 11 * CLOCK

# Signal band and the -1 dBFS tone of the 1.8 Vpp full scale
BAND = 62.5e3
FULL_SCALE_VPP = 1.8
TONE_DBFS = -1.0
TONE_NEAR = 10e3

# Half-width in bins of the Blackman-Harris main lobe, DC's and the tone's
LOBE = 4


class ModelError(ValueError):
    """The model was given parameters or records it cannot use."""


@dataclass
class Parameters:
    """Loop parameters, every level in LSB at the top plates, one LSB being the redundant 32's step over 32."""

    a: float = 0.8
    b: float = 0.2
    gain: float = 4.0
    weights: tuple = NOMINAL_LSB
    lsb_volts: float = FULL_SCALE_VPP / 1088
    gate_response: float = 1.0
    sampling_noise: float = 0.0
    integration_noise: float = 0.0
    comparator_noise: float = 0.0
    offset: float = 0.0
    error_levels: tuple = ()
    errors: tuple = ()
    droop_levels: tuple = ()
    droop_rates: tuple = ()

    def __post_init__(self):
        if len(self.weights) != DECISIONS:
            raise ModelError(f"{len(self.weights)} weights, {DECISIONS} expected")
        numbers = [self.a, self.b, self.gain, self.lsb_volts, self.gate_response,
                   self.sampling_noise, self.integration_noise, self.comparator_noise, self.offset, *self.weights]
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError("a loop parameter is not finite")
        if self.lsb_volts <= 0 or self.gate_response <= 0:
            raise ModelError("the LSB and the gate response must be positive")
        for levels, values, name in ((self.error_levels, self.errors, "static error"),
                                     (self.droop_levels, self.droop_rates, "droop")):
            if len(levels) != len(values) or (len(levels) and np.any(np.diff(levels) <= 0)):
                raise ModelError(f"the {name} curve needs sorted, distinct levels, one value each")

    def static_error(self, x):
        """Input less the sampled value at a level, in LSB."""
        return interpolate(x, self.error_levels, self.errors)

    def droop(self, x):
        """Drift of the held value at a level, in LSB a second."""
        return interpolate(x, self.droop_levels, self.droop_rates)

    def tone_peak(self):
        """Peak of the -1 dBFS tone in LSB, the input landing 1:1 on the top plates."""
        return FULL_SCALE_VPP / 2 * 10 ** (TONE_DBFS / 20) / self.lsb_volts


def interpolate(x, levels, values):
    """Piecewise-linear curve through the points, continued along its end segments, zero without points."""
    if not len(levels):
        return 0.0
    if len(levels) == 1:
        return float(values[0])
    if x < levels[0]:
        return float(values[0] + (x - levels[0]) * (values[1] - values[0]) / (levels[1] - levels[0]))
    if x > levels[-1]:
        return float(values[-1] + (x - levels[-1]) * (values[-1] - values[-2]) / (levels[-1] - levels[-2]))
    return float(np.interp(x, levels, values))


def ntf_zero(parameters):
    """Zero of NTF(z) = (1 - a z^-1) / (1 - p z^-1), which the network's a sets alone."""
    return parameters.a


def ntf_pole(parameters):
    return parameters.a - parameters.b * parameters.gain


def stack_responses(piece, middle=0.0, bypass=0.0, gate=0.0):
    """Gate response of one side's stack to its top plate and to the voltage v held on each piece.

    Two pieces sit in series from the top plate to the gate, with middle (C_X) from the node between them to
    ground, bypass (C_B) from the top plate to the gate and gate (C_g) from the gate to ground. Each island
    starts without charge, so the responses are the charge-conservation solution.
    """
    if piece <= 0 or min(middle, bypass, gate) < 0:
        raise ModelError("capacitances must be positive, the parasitics zero or more")

    # Balance the charge on the middle node and on the gate, top plate and v as sources
    system = np.array([[2 * piece + middle, -piece], [-piece, piece + bypass + gate]])
    solution = np.linalg.solve(system, np.array([[piece, 0.0], [bypass, piece]]))
    return float(solution[1, 0]), float(solution[1, 1])


def stack_gain(piece, middle=0.0, bypass=0.0, gate=0.0):
    """Passive gain G, the differential gate response to v over that to the residue."""
    to_top, to_piece = stack_responses(piece, middle, bypass, gate)
    return 2 * to_piece / to_top


class Loop:
    """Both CDAC sides, the integration network and the comparator, one conversion at a time."""

    def __init__(self, parameters=None, seed=1):
        self.parameters = parameters if parameters is not None else Parameters()
        self.weights_true = np.array(self.parameters.weights, dtype=float)
        self.random = np.random.default_rng(seed)
        self.reset()

    def reset(self, pieces=0.0):
        self.v = float(pieces)
        self.residue = 0.0

    def _normal(self, sigma, size=None):
        if sigma == 0:
            return 0.0 if size is None else np.zeros(size)
        return sigma * self.random.standard_normal(size)

    def convert(self, x, force=None, clear=False, preset=None):
        p = self.parameters
        weights = self.weights_true
        decisions = np.zeros(DECISIONS, dtype=int)

        # Release a bottom plate held at one sign while sampling, which adds its weight to the sample
        added = 0.0
        if preset is not None:
            index, sign = preset
            if not 0 <= index < DECISIONS or sign not in (1, -1):
                raise ModelError(f"preset {preset}: index 0 to {DECISIONS - 1} and sign +1 or -1")
            added = sign * weights[index]

        # Apply a forced decision, the higher ones neutral
        first = 0
        if force is not None:
            index, sign = force
            if not 0 <= index < DECISIONS or sign not in (1, -1):
                raise ModelError(f"force {force}: index 0 to {DECISIONS - 1} and sign +1 or -1")
            decisions[index] = sign
            first = index + 1

        # Sample the input with its static error and kT/C
        sampled = x - p.static_error(x) + added + self._normal(p.sampling_noise)
        rate = p.droop(x)
        residue = sampled - float(decisions[:first] @ weights[:first])
        noise = self._normal(p.comparator_noise, DECISIONS)

        # Convert the rest against the residue plus G times the integrated one
        # With clear the equalize switch shorts the top plates and the pieces, so the comparator sees only its
        # own offset and noise.
        fed_back = 0.0 if clear else p.gain * self.v
        for j in range(first, DECISIONS):
            seen = p.offset + noise[j] + (0.0 if clear else residue + rate * LEAK_BEFORE_DECISION[j] + fed_back)
            decisions[j] = 1 if seen >= 0 else -1
            residue -= decisions[j] * weights[j]

        # Share the residue, decision 11's step included, with the pieces
        self.residue = residue + rate * LEAK_BEFORE_INTEGRATION
        if clear:
            self.v = 0.0
        else:
            self.v = p.a * self.v + p.b * self.residue + self._normal(p.integration_noise)
        return decisions


def decoder_weights(words=(0, 0, 0, 0)):
    """Decoder weights in LSB/32, decision 1 first, with the correction words of w256, w128, w64 and w32."""
    if len(words) != 4 or any(int(word) != word or not -255 <= word <= 255 for word in words):
        raise ModelError(f"correction words {words}: four whole numbers within +-255")
    weights = np.array(NOMINAL, dtype=np.int64)
    weights[:4] += np.asarray(words, dtype=np.int64)
    return weights


def decode(decisions, words=(0, 0, 0, 0)):
    """Code of each conversion in LSB/32 from its decisions, one row a conversion."""
    return np.asarray(decisions, dtype=np.int64) @ decoder_weights(words)


def tone_bin(length, near=TONE_NEAR, rate=SAMPLE_RATE):
    """Odd bin nearest a frequency, so that a coherent tone visits every phase of the record."""
    nearest = int(round(near * length / rate))
    return nearest if nearest % 2 else nearest + 1


def band_bins(length, rate=SAMPLE_RATE):
    return int(math.floor(BAND * length / rate))


def tone_record(loop, peak, length, signal_bin, settle=64, phase=0.0):
    """Decisions of a coherent tone's record, after settle conversions from reset."""
    n = np.arange(-settle, length)
    inputs = peak * np.sin(2 * math.pi * signal_bin * n / length + phase)
    loop.reset()
    decisions = np.array([loop.convert(value) for value in inputs])
    return decisions[settle:]


def _spectrum(codes, band):
    data = np.asarray(codes, dtype=float)
    if data.ndim != 1 or data.size < 64 or not np.all(np.isfinite(data)):
        raise ModelError(f"spectrum: a finite 1-D record of 64 or more codes is needed, got shape {data.shape}")
    if not 2 * LOBE < band < data.size // 2:
        raise ModelError(f"spectrum: band of {band} bins in a record of {data.size}")
    window = windows.blackmanharris(data.size, sym=False)
    return np.abs(np.fft.rfft((data - data.mean()) * window)) ** 2


def _split(spectrum, signal_bin, band):
    if not 2 * LOBE <= signal_bin <= band - LOBE:
        raise ModelError(f"spectrum: tone bin {signal_bin} too close to DC or the band edge {band}")
    lobe = slice(signal_bin - LOBE + 1, signal_bin + LOBE)
    signal = spectrum[lobe].sum()
    noise = spectrum[LOBE:band + 1].sum() - signal
    if signal <= 0:
        raise ModelError("spectrum: no power at the tone")
    return signal, noise


def sndr_db(codes, signal_bin, band):
    """SNDR of a coherent tone over bins up to band, Blackman-Harris window, DC's and the tone's lobes apart."""
    signal, noise = _split(_spectrum(codes, band), signal_bin, band)
    return math.inf if noise <= 0 else 10 * math.log10(signal / noise)


def inband_noise(codes, signal_bin, band):
    """In-band rms of everything but the tone, in the codes' own unit."""
    spectrum = _spectrum(codes, band)
    signal, noise = _split(spectrum, signal_bin, band)
    window = windows.blackmanharris(len(codes), sym=False)
    return math.sqrt(2 * noise / (len(codes) * np.sum(window ** 2)))


def with_offset(parameters, sign):
    """The parameters with the offset taken at the given sign."""
    return replace(parameters, offset=sign * abs(parameters.offset))


def sampled_gain(parameters):
    """Slope of the sampled value against the input, from a line through the static error curve."""
    if len(parameters.error_levels) < 2:
        return 1.0
    x = np.asarray(parameters.error_levels, dtype=float)
    slope = np.polyfit(x, x - np.asarray(parameters.errors, dtype=float), 1)[0]
    if not slope > 0:
        raise ModelError(f"the sampled value falls as the input rises (slope {slope})")
    return float(slope)


@dataclass
class Outcome:
    """Figures of one evaluation, each the worse of the two offset signs."""

    sndr_db: float
    sndr_precal_db: float
    cal_clocks: int
    cal_error_lsb: float
    cal_err: bool
    full_scale_vpp: float
    crest_margin_lsb: float
    runs: list


def evaluate(parameters, seed, length=4096, settle=64, report=None):
    """Calibrate, then convert a -1 dBFS tone, once with each sign of the offset.

    Each run draws its noise from its own generator seeded with seed, so both signs see the same noise.
    """
    signal_bin, band = tone_bin(length), band_bins(length)
    gain = sampled_gain(parameters)
    reach = float(np.sum(parameters.weights))
    runs = []
    for sign in (1, -1):
        p = with_offset(parameters, sign)

        # Calibrate from reset
        loop = Loop(p, seed)
        result = search.run_search(loop)
        errors = search.calibration_error(result.words, loop.weights_true)
        words = result.register_words

        # Convert the tone and decode it with the nominal and the stored words
        decisions = tone_record(loop, p.tone_peak(), length, signal_bin, settle)
        codes = decode(decisions, words)
        run = {"sign": sign, "words": words, "cal_err": result.cal_err, "clocks": result.clocks,
               "cal_errors": [errors[index] for index in search.REGISTER_ORDER],
               "sndr_precal_db": sndr_db(decode(decisions), signal_bin, band),
               "sndr_db": sndr_db(codes, signal_bin, band),
               "peak_lsb": float(np.max(np.abs(codes))) / LSB_CODE}
        runs.append(run)
        if report:
            report(f"offset {sign * abs(p.offset):+.3f} LSB: words {words}, cal_err {int(result.cal_err)}, "
                   f"{result.clocks} clocks, calibration errors (LSB) "
                   + " ".join(f"{value:+.4f}" for value in run["cal_errors"])
                   + f"; SNDR {run['sndr_db']:.2f} dB, {run['sndr_precal_db']:.2f} dB before calibration, "
                     f"peak code {run['peak_lsb']:.2f} LSB")

    return Outcome(sndr_db=min(run["sndr_db"] for run in runs),
                   sndr_precal_db=min(run["sndr_precal_db"] for run in runs),
                   cal_clocks=max(run["clocks"] for run in runs),
                   cal_error_lsb=max(max(abs(value) for value in run["cal_errors"]) for run in runs),
                   cal_err=any(run["cal_err"] for run in runs),
                   full_scale_vpp=2 * reach * parameters.lsb_volts / gain,
                   crest_margin_lsb=reach - gain * parameters.tone_peak() - abs(parameters.offset),
                   runs=runs)
