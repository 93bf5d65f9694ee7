"""Coast-Shaper converter measurements"""

import math

import numpy as np

LSB_CODE = 32
FULL_SCALE_CODE = 17400


class MeasurementError(ValueError):
    """A measurement was given input it cannot use."""


def _finite_array(values, name, minimum):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < minimum:
        raise MeasurementError(f"{name}: need a 1-D series of at least {minimum} values, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name}: series holds a non-finite value")
    return data


def sndr_db(codes, signal_bin, band_bins):
    """SNDR of a coherently sampled tone, signal bin over every other bin from 1 to band_bins."""
    data = _finite_array(codes, "sndr", 8)
    if not 1 <= signal_bin <= band_bins < data.size // 2:
        raise MeasurementError(f"sndr: bins must satisfy 1 <= {signal_bin} <= {band_bins} < {data.size // 2}")
    spectrum = np.abs(np.fft.rfft(data - data.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:band_bins + 1].sum() - signal
    if signal <= 0:
        raise MeasurementError("sndr: no signal in the signal bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def fit_gain_offset(stimulus, codes):
    """Least-squares gain and offset of codes against the stimulus, and the residual error of each code."""
    x = _finite_array(stimulus, "fit stimulus", 3)
    y = _finite_array(codes, "fit codes", 3)
    if x.size != y.size:
        raise MeasurementError(f"fit: {x.size} stimulus values against {y.size} codes")
    if np.ptp(x) == 0:
        raise MeasurementError("fit: the stimulus does not move")
    design = np.column_stack([x, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    return gain, offset, y - (gain * x + offset)


def error_max_lsb(stimulus, codes):
    """Largest code error after a gain and offset fit, in LSB, for codes in LSB/32."""
    _, _, residual = fit_gain_offset(stimulus, codes)
    return float(np.max(np.abs(residual))) / LSB_CODE


def fit_tone(instants, codes, frequency):
    """Least-squares fit of codes to a sine of known frequency with its own amplitude, phase and offset.

    Returns the amplitude, the phase in radians of sin(2 pi f t + phase), the offset and the residual of
    each code. The phase absorbs a delay of the sampled value behind the stimulus.
    """
    t = _finite_array(instants, "tone instants", 4)
    y = _finite_array(codes, "tone codes", 4)
    if t.size != y.size:
        raise MeasurementError(f"tone: {t.size} instants against {y.size} codes")
    if not frequency > 0:
        raise MeasurementError(f"tone: frequency {frequency} is not positive")
    angle = 2 * math.pi * frequency * t
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(t)])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasurementError("tone: the instants do not determine amplitude, phase and offset")
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ np.array([in_phase, quadrature, offset])
    return math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), float(offset), residual


def full_scale_vpp(codes_per_volt):
    """Differential input range, peak to peak, that a gain in LSB/32 per volt maps onto the code range."""
    if not codes_per_volt > 0:
        raise MeasurementError(f"full scale: gain {codes_per_volt} is not positive")
    return 2 * FULL_SCALE_CODE / codes_per_volt


def crest_margin_lsb(codes_per_volt, offset, peak_volts):
    """Distance in LSB from the end code of a tone's crest on the side that the offset brings closer to it."""
    if not codes_per_volt > 0 or not peak_volts > 0:
        raise MeasurementError(f"crest margin: gain {codes_per_volt} and peak {peak_volts} must be positive")
    return (FULL_SCALE_CODE - codes_per_volt * peak_volts - abs(offset)) / LSB_CODE


def fit_ntf_zero(residue, integrated, initial=None):
    """Fit v[n] = a v[n-1] + b r[n] + c to the residue r and the integrated voltage v of each conversion.

    The constant c takes up a fixed charge injected at each integration, which would otherwise pull a. With
    the voltage held before the first conversion given as initial, the first conversion adds an equation.
    Returns a, b, c and the standard error of a.
    """
    r = _finite_array(residue, "ntf residue", 5)
    v = _finite_array(integrated, "ntf integrated", 5)
    if r.size != v.size:
        raise MeasurementError(f"ntf: {r.size} residues against {v.size} integrated values")
    if initial is not None:
        before = _finite_array([initial], "ntf initial", 1)
        previous = np.concatenate([before, v[:-1]])
    else:
        r, previous, v = r[1:], v[:-1], v[1:]
    design = np.column_stack([previous, r, np.ones(r.size)])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasurementError("ntf: residue and integrated series do not determine a, b and c")
    solution, *_ = np.linalg.lstsq(design, v, rcond=None)
    spread = np.sum((v - design @ solution) ** 2) / (design.shape[0] - 3)
    covariance = spread * np.linalg.inv(design.T @ design)
    a, b, c = (float(value) for value in solution)
    return a, b, c, float(math.sqrt(covariance[0, 0]))


def peak_code_lsb(codes):
    """Largest code magnitude in LSB, and whether any code sits at full scale."""
    data = _finite_array(codes, "peak", 1)
    peak = np.max(np.abs(data))
    return float(peak) / LSB_CODE, bool(peak >= FULL_SCALE_CODE)


def average_power_uw(time, supplies, start, stop):
    """Average power in uW drawn from each (volts, current series) supply over start to stop.

    The current is the one a source reports, positive into its positive node, so the power it delivers
    is minus volts times current.
    """
    t = _finite_array(time, "power time", 2)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"power: window {start} to {stop} is outside the record {t[0]} to {t[-1]}")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("power: time is not monotonic")
    total = 0.0
    for volts, current in supplies:
        i = _finite_array(current, "power current", 2)
        if i.size != t.size:
            raise MeasurementError("power: current and time differ in length")
        grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
        samples = np.interp(grid, t, i)
        charge = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))
        total += -volts * charge / (stop - start)
    return total * 1e6


def read_vcd(path):
    """Value changes of every scalar and vector signal in a VCD file, by signal name, as (time in s, text).

    Initial values that come before the first time stamp, as ngspice writes them, count from time zero.
    """
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    with open(path) as handle:
        tokens = handle.read().split()
    codes, changes = {}, {}
    timescale = None
    now = 0.0
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token == "$timescale":
            end = tokens.index("$end", position)
            text = "".join(tokens[position + 1:end])
            number = text.rstrip("munpfs")
            unit = text[len(number):]
            if unit not in scale or not number:
                raise MeasurementError(f"vcd: unreadable timescale '{text}'")
            timescale = float(number) * scale[unit]
            position = end + 1
        elif token == "$var":
            end = tokens.index("$end", position)
            fields = tokens[position + 1:end]
            if len(fields) < 4:
                raise MeasurementError(f"vcd: short $var declaration {fields}")
            codes.setdefault(fields[2], []).append(fields[3])
            changes[fields[3]] = []
            position = end + 1
        elif token.startswith("$"):
            if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
                position += 1
            else:
                position = tokens.index("$end", position) + 1
        elif token.startswith("#"):
            if timescale is None:
                raise MeasurementError("vcd: value changes before a timescale")
            now = int(token[1:]) * timescale
            position += 1
        elif token[0] in "bBrR":
            if position + 1 >= len(tokens) or tokens[position + 1] not in codes:
                raise MeasurementError(f"vcd: unreadable vector change at token {position}")
            for name in codes[tokens[position + 1]]:
                changes[name].append((now, token[1:]))
            position += 2
        elif token[0] in "01xXzZ":
            code = token[1:]
            if code not in codes:
                raise MeasurementError(f"vcd: change of an undeclared signal '{token}'")
            for name in codes[code]:
                changes[name].append((now, token[0]))
            position += 1
        else:
            raise MeasurementError(f"vcd: unreadable token '{token}'")
    if timescale is None or not changes:
        raise MeasurementError("vcd: no timescale or no signals")
    return changes


def value_at(changes, time):
    """The value a signal holds at a time, from its list of changes."""
    value = None
    for moment, text in changes:
        if moment > time:
            break
        value = text
    if value is None:
        raise MeasurementError(f"vcd: no value before {time}")
    return value


def rising_edges(changes):
    """Times at which a scalar signal rises to 1."""
    edges, previous = [], None
    for moment, text in changes:
        if text == "1" and previous != "1":
            edges.append(moment)
        previous = text
    return edges


def twos_complement(bits):
    """Integer from a string of bits, most significant first, read as two's complement."""
    if not bits or any(bit not in "01" for bit in bits):
        raise MeasurementError(f"code '{bits}' is not a string of known bits")
    value = int(bits, 2)
    if bits[0] == "1":
        value -= 1 << len(bits)
    return value


def crossings(time, wave, level, rising=True):
    """Times at which a waveform crosses a level, interpolated between samples."""
    t = _finite_array(time, "crossing time", 2)
    y = _finite_array(wave, "crossing wave", 2)
    if t.size != y.size:
        raise MeasurementError("crossing: time and wave differ in length")
    above = y > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def decision_threshold(inputs, decisions):
    """Threshold that leaves the fewest decisions on the wrong side, and the largest distance of those.

    A decision of +1 belongs above the threshold and -1 below it. Among thresholds with equally few
    wrong decisions, the one with the smallest largest distance wins, placed midway in its gap.
    """
    x = _finite_array(inputs, "decision inputs", 2)
    d = _finite_array(decisions, "decisions", 2)
    if x.size != d.size:
        raise MeasurementError(f"decisions: {x.size} inputs against {d.size} decisions")
    if not np.all(np.isin(d, (-1, 1))):
        raise MeasurementError("decisions: each decision must be +1 or -1")
    if np.all(d == d[0]):
        raise MeasurementError("decisions: all decisions have one sign, so no threshold can be fitted")

    # Count the wrong side for a threshold in each gap of the sorted inputs
    order = np.argsort(x, kind="stable")
    x, d = x[order], d[order]
    ups_below = np.concatenate([[0], np.cumsum(d > 0)])
    downs_above = np.concatenate([[0], np.cumsum((d < 0)[::-1])])[::-1]
    wrong = ups_below + downs_above
    edges = np.concatenate([[x[0] - 1.0], x, [x[-1] + 1.0]])
    gaps = np.nonzero(wrong == wrong.min())[0]

    # Keep the gap whose wrong decisions lie closest to it
    best = None
    for gap in gaps:
        threshold = (edges[gap] + edges[gap + 1]) / 2
        off = np.concatenate([threshold - x[d > 0][x[d > 0] < threshold], x[d < 0][x[d < 0] > threshold] - threshold])
        distance = float(off.max()) if off.size else 0.0
        if best is None or distance < best[1]:
            best = (float(threshold), distance, int(wrong[gap]))
    return best


def line_errors_lsb(inputs, codes, residues):
    """Error of each converted value after a gain and offset fit, in LSB, and the fitted volts per LSB.

    The converted value of each conversion is its code, in LSB/32, with the top-plate residue left
    after its last step added back. The residue is in volts, as is the input, so the input less the
    residue is fitted to the code, and the fitted volts per LSB turns the error into LSB.
    """
    x = _finite_array(inputs, "inl inputs", 4)
    r = _finite_array(residues, "inl residues", 4)
    if x.size != r.size:
        raise MeasurementError(f"inl: {x.size} inputs against {r.size} residues")
    volts_per_lsb, _, error = fit_gain_offset(np.asarray(codes, dtype=float) / LSB_CODE, x - r)
    if volts_per_lsb <= 0:
        raise MeasurementError("inl: the code falls as the input rises")
    return error / volts_per_lsb, float(volts_per_lsb)


def inl_max_lsb(inputs, codes, residues):
    """Largest error of the converted value, code plus residue, after a gain and offset fit, in LSB."""
    errors, _ = line_errors_lsb(inputs, codes, residues)
    return float(np.max(np.abs(errors)))


def code_errors_lsb(inputs, codes):
    """Error of each code alone after a gain and offset fit against the input, in LSB."""
    gain, _, residual = fit_gain_offset(inputs, np.asarray(codes, dtype=float) / LSB_CODE)
    if gain <= 0:
        raise MeasurementError("code error: the code falls as the input rises")
    return residual


def residue_max_lsb(inputs, codes, residues):
    """Largest residue left on the top plates after the last decision, in LSB of the fitted line."""
    _, volts_per_lsb = line_errors_lsb(inputs, codes, residues)
    return float(np.max(np.abs(np.asarray(residues, dtype=float)))) / volts_per_lsb
