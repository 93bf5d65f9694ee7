"""Coast-Shaper sampled-value linearity"""

import math
from pathlib import Path

import numpy as np

from . import measure

HALF_CLOCK = 15.625e-9
EDGE = 100e-12
COMMON_MODE = 0.45
SOURCE_OHMS = 200

# Phase edges of the first conversion after reset in the whole circuit, from rest
RESET_END = 187.5e-9
TRACK_START = RESET_END + 2 * HALF_CLOCK
SAMPLE = TRACK_START + 5 * HALF_CLOCK

# Apply the code when a conversion applies decision 1, and read the residue when linearity reads it
CODE_TIME = SAMPLE + 2 * HALF_CLOCK
READ = SAMPLE + 23 * HALF_CLOCK - 1e-9
SETTLE_CHECK = 100e-9
STEP_SETTLE = 100e-9
MAX_STEP = 5e-9

LINEARITY_LEVELS = np.linspace(-0.79, 0.79, 9)
FINE_SPACING = 0.005
REDUNDANT_WEIGHT = 32
REDUNDANT_BIT = 6

# Decide only the weights built of whole units (256 to the redundant 32) and leave the others neutral.
# Their ratios hold across the corners far better than those of the small cmims, whose fringe the capacitor
# corners do not scale, so the code adds little of the array's error to that of the sampled value.
CODE_BITS = (10, 9, 8, 7, 6)

# Pick each level's code with an LSB inside the corners' 1.48 to 1.51 mV
CODE_LSB = 1.495e-3
DAC_LINES = [f"d{side}{bit}" for side in "pn" for bit in range(10, -1, -1)]

# Each phase line as (time, level) changes, starting low
PHASES = {
    "track": [(TRACK_START, 1), (SAMPLE, 0)],
    "stack": [(TRACK_START, 1)],
    "integ": [(0.0, 1), (RESET_END, 0)],
    "grst": [(RESET_END, 1), (RESET_END + HALF_CLOCK, 0)],
    "equal": [(0.0, 1), (RESET_END, 0)],
}

# Columns of samples.txt, in the order of the deck's wrdata
WAVES = ("topp", "topn")


def grid():
    """DC levels of the first sweep: linearity's nine, 0.05, 0.5 and 0.7 V, and 25 mV steps from 0.1 to 0.4 V,
    of either sign."""
    dense = np.arange(0.100, 0.4001, 0.025)
    dense = np.where(np.isclose(dense, 0.2), 0.1975, dense)
    dense = np.where(np.isclose(dense, 0.4), 0.395, dense)
    outer = np.array([0.05, 0.5, 0.7])
    positive = np.concatenate([dense, outer, np.abs(LINEARITY_LEVELS[LINEARITY_LEVELS > 0])])
    return merge([0.0], positive, -positive)


def merge(*groups):
    """Sorted union of level groups, with levels closer than 0.1 mV taken as one."""
    levels = np.sort(np.round(np.concatenate([np.atleast_1d(np.asarray(group, dtype=float)) for group in groups]), 6))
    keep = np.concatenate([[True], np.diff(levels) > 1e-4]) if levels.size else levels.astype(bool)
    return levels[keep]


def pwl_steps(changes, high):
    """PWL text of a logic line that starts low and takes each (time, 0 or 1) change with an EDGE ramp."""
    levels = ("0", high)
    points, state = ["0 0"], 0
    for moment, value in changes:
        if value == state:
            continue
        if moment <= 0:
            points = [f"0 {levels[value]}"]
        else:
            points += [f"{moment * 1e9:.4f}n {levels[state]}", f"{(moment + EDGE) * 1e9:.4f}n {levels[value]}"]
        state = value
    return "pwl(" + " ".join(points) + ")"


def stop_time(lsb_step):
    return READ + 2e-9 + (STEP_SETTLE if lsb_step else 0.0)


def decide(level, weights):
    """Decisions of an ideal search for a level over CODE_BITS, by bit, and their decoded code in LSB.

    weights maps each bit (10 for decision 1) to its decoder weight in LSB. The residue stays within the
    last decided weight, 32 LSB.
    """
    remainder = level / CODE_LSB
    decisions = {}
    for bit in CODE_BITS:
        decisions[bit] = 1 if remainder >= 0 else -1
        remainder -= decisions[bit] * weights[bit]
    return decisions, sum(decisions[bit] * weights[bit] for bit in decisions)


def redundant_line(decisions):
    return f"d{'p' if decisions[REDUNDANT_BIT] > 0 else 'n'}{REDUNDANT_BIT}"


def deck(title, header, netlist, level, decisions, lsb_step=False):
    """A deck of the input switches, the capacitor core and the comparator converting one DC level from rest.

    The pieces are cleared and the gates reset as in the first conversion after reset, and the stack closes
    with the input switches and stays closed through the read. The code moves the bottom plates at once
    when decision 1 would, so the top plates sit within 25 mV of the common mode when the residue is read. With
    lsb_step the redundant 32 then returns to neutral, which gives the top-plate volts of one decoded LSB.
    """
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* Supplies and reference", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vrefs vref_src 0 {vref}",
              "rref vref_src vref {rref}", ""]
    lines += ["* Differential input around the common mode, 200 ohm a side",
              f"vinp vinp_s 0 {COMMON_MODE + level / 2:.7f}", f"vinn vinn_s 0 {COMMON_MODE - level / 2:.7f}",
              f"rsp vinp_s vinp {SOURCE_OHMS}", f"rsn vinn_s vinn {SOURCE_OHMS}", ""]
    lines += ["* Input switches onto the top plates", "xswp vinp topp track vdda 0 bootstrap_switch",
              "xswn vinn topn track vdda 0 bootstrap_switch", ""]

    # Drive every control line as the logic's output buffers do
    lines.append("* Phases, DAC lines and strobe through the logic's output buffers")
    for name, changes in PHASES.items():
        lines += [f"v{name} {name}_s 0 {pwl_steps(changes, '{vdd}')}", f"xb{name} {name} {name}_s vddd 0 sg13g2_buf_2"]
    redundant = redundant_line(decisions)
    release = [(READ + 1e-9, 0)] if lsb_step else []
    lines += [f"vcode code_s 0 {pwl_steps([(CODE_TIME, 1)], '{vdd}')}", "xbcode code code_s vddd 0 sg13g2_buf_2",
              f"vredundant redundant_s 0 {pwl_steps([(CODE_TIME, 1), *release], '{vdd}')}",
              "xbredundant redundant redundant_s vddd 0 sg13g2_buf_2",
              "vlow low_s 0 0", "xbstrobe strobe low_s vddd 0 sg13g2_buf_2", "xbidle idle low_s vddd 0 sg13g2_buf_2", ""]

    # Share one buffer among the lines that rise and one among those that stay low, because they only drive
    # the gates of the CDAC's inverters
    asserted = {f"d{'p' if sign > 0 else 'n'}{bit}" for bit, sign in decisions.items()}
    nets = ["redundant" if line == redundant else "code" if line in asserted else "idle" for line in DAC_LINES]
    lines += ["* Capacitor core", "xcore topp topn gatep gaten", "+ " + " ".join(nets[:11]),
              "+ " + " ".join(nets[11:]), "+ integ stack grst equal vref vdda 0 cap_core", ""]
    lines += ["* Comparator in reset as the gate load, its outputs on the logic's receivers",
              "xcmp gatep gaten strobe outp outn vdda 0 strongarm_comparator",
              "xrp outp_r outp vddd 0 sg13g2_buf_1", "xrn outn_r outn vddd 0 sg13g2_buf_1", ""]

    # Load each net with the whole circuit's wire estimate
    lines += ["* Wire estimates of the whole circuit", "cwsp topp 0 4f", "cwsn topn 0 4f", "cwgp gatep 0 2f",
              "cwgn gaten 0 2f", "cwcp outp 0 8f", "cwcn outn 0 8f", "cwstb strobe 0 10f"]
    lines += [f"cw{name} {name} 0 10f" for name in PHASES]
    lines += [f"cw{net} {net} 0 {10 * nets.count(net)}f" for net in ("redundant", "code", "idle")]
    lines.append("")

    # Run at the whole-circuit decks' reltol, which moved the sampled value by 0.003 LSB at most against 1e-4
    lines += [".save v(topp) v(topn)", ".options klu reltol=1e-3",
              f".tran {MAX_STEP * 1e9:g}n {stop_time(lsb_step) * 1e9:.4f}n uic", "",
              ".control", "set noinit", "run", "rusage trantime totiter accept", "wrdata samples.txt v(topp) v(topn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_samples(path):
    """Time and differential top-plate voltage of a run's samples.txt."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(WAVES) or table.shape[0] < 2:
        raise measure.MeasurementError(f"{path}: expected {len(WAVES)} time/value pairs, got shape {table.shape}")
    time, top = table[:, 0], table[:, 1] - table[:, 3]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) < 0):
        raise measure.MeasurementError(f"{path}: non-finite values or time not monotonic")
    return time, top


def top_at(time, top, moments):
    """Differential top-plate voltage at the given moments, each inside the record."""
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise measure.MeasurementError(f"read at {moments.max() * 1e9:.1f} ns, outside the record to "
                                       f"{time[-1] * 1e9:.1f} ns")
    return np.interp(moments, time, top)


def lsb_volts(before, after, decisions):
    """Top-plate volts of one decoded LSB, from the redundant 32 returning to neutral after the read.

    Released from its P line it raises the differential, and from its N line it lowers it.
    """
    step = (after - before) * decisions[REDUNDANT_BIT]
    if not (math.isfinite(step) and step > 0):
        raise measure.MeasurementError(f"the redundant 32 moved the top plates by {after - before:+.6f} V, "
                                       "against its sign")
    return step / REDUNDANT_WEIGHT


def static_errors(levels, converted):
    """Error of each converted value (code plus residue, in LSB) after a gain and offset fit, in LSB.

    The input is fitted to the converted value, as linearity fits the input less the residue to the
    code, so a value that falls below the line shows as a positive error in both.
    """
    gain, _, residual = measure.fit_gain_offset(converted, levels)
    if gain <= 0:
        raise measure.MeasurementError("the converted value falls as the input rises")
    return residual / gain


def worst(levels, errors):
    """Index of the largest absolute error, the first of equals."""
    x = measure._finite_array(levels, "levels", 2)
    e = measure._finite_array(errors, "errors", 2)
    if x.size != e.size:
        raise measure.MeasurementError(f"{x.size} levels against {e.size} errors")
    return int(np.argmax(np.abs(e)))


def spacing_at(levels, index):
    """Larger of the gaps from a level to its neighbours, in volts."""
    x = measure._finite_array(levels, "levels", 2)
    if np.any(np.diff(x) <= 0):
        raise measure.MeasurementError("levels are not sorted and distinct")
    gaps = [x[index] - x[index - 1]] if index > 0 else []
    gaps += [x[index + 1] - x[index]] if index < x.size - 1 else []
    return float(max(gaps))


def levels_around(levels, index, spacing=FINE_SPACING, per_side=2):
    """New levels that split each gap beside a level into equal steps of at most spacing, nearest first."""
    x = measure._finite_array(levels, "levels", 2)
    added = []
    for neighbour in (index - 1, index + 1):
        if not 0 <= neighbour < x.size:
            continue
        gap = x[neighbour] - x[index]
        steps = math.ceil(abs(gap) / spacing - 1e-6)
        added += [x[index] + gap * k / steps for k in range(1, min(steps, per_side + 1))]
    added = np.round(np.array(added, dtype=float), 6)
    return added[np.argsort(np.abs(added - x[index]), kind="stable")]


def nine_level_errors(levels, converted):
    """Errors at linearity's nine levels alone, fitted over those nine as linearity fits them."""
    x = np.asarray(levels, dtype=float)
    picks = [int(np.argmin(np.abs(x - level))) for level in LINEARITY_LEVELS]
    if np.max(np.abs(x[picks] - LINEARITY_LEVELS)) > 1e-6:
        raise measure.MeasurementError("the sweep lacks one of linearity's nine levels")
    return static_errors(x[picks], np.asarray(converted, dtype=float)[picks])
