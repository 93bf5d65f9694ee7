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


def fit_ntf_zero(residue, integrated):
    """Fit v[n] = a v[n-1] + b r[n] to the residue r and the integrated voltage v of each conversion."""
    r = _finite_array(residue, "ntf residue", 4)
    v = _finite_array(integrated, "ntf integrated", 4)
    if r.size != v.size:
        raise MeasurementError(f"ntf: {r.size} residues against {v.size} integrated values")
    design = np.column_stack([v[:-1], r[1:]])
    if np.linalg.matrix_rank(design) < 2:
        raise MeasurementError("ntf: residue and integrated series do not determine a and b")
    (a, b), *_ = np.linalg.lstsq(design, v[1:], rcond=None)
    return float(a), float(b)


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


def inl_max_lsb(inputs, codes, residues):
    """Largest error of the converted value after a gain and offset fit, in LSB.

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
    return float(np.max(np.abs(error))) / volts_per_lsb
