"""Forced timepoints of the whole-circuit deck"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

# Slowest decision after its strobe (slow_cold), and the widest spacing of forced corners that resolved every
# decision at fast_hot, where 200 ps left a wrong decision 1 mV from the threshold
DECISION_TIME = 3.4e-9
CORNER_SPACING = 100e-12

SCALE = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}
SOURCE = re.compile(r"^vbrk\s+\S+\s+\S+\s+pwl\s*\((?P<points>[^)]*)\)\s*(?P<options>.*)$", re.IGNORECASE)
REPEAT = re.compile(r"\br\s*=\s*(\S+)", re.IGNORECASE)


@dataclass
class Forcing:
    """Corner times of a pwl source that repeats its part from repeat to end for as long as the run lasts."""

    corners: np.ndarray
    repeat: float
    end: float

    def phase(self, time):
        """Time within the source's own waveform that a run time maps to."""
        if time < self.end:
            return time
        return self.repeat + (time - self.repeat) % (self.end - self.repeat)


def joined_lines(text):
    """Deck lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def seconds(token):
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([npu]?)", token.strip().lower())
    if not found:
        raise measure.MeasurementError(f"windows: unreadable time '{token}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def forced_corners(deck):
    """The forcing source vbrk of a deck, which must repeat (r=) from one of its own corners."""
    sources = [SOURCE.match(line.strip()) for line in joined_lines(deck)]
    sources = [found for found in sources if found]
    if len(sources) != 1:
        raise measure.MeasurementError(f"windows: {len(sources)} vbrk pwl sources in the deck, one expected")
    tokens = sources[0].group("points").split()
    if len(tokens) < 4 or len(tokens) % 2:
        raise measure.MeasurementError("windows: vbrk needs time and value pairs")
    times = np.array([seconds(token) for token in tokens[0::2]])
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("windows: vbrk times must start at 0 and rise")
    repeat = REPEAT.search(sources[0].group("options"))
    if not repeat:
        raise measure.MeasurementError("windows: vbrk does not repeat (no r=)")
    start = seconds(repeat.group(1))
    if not np.any(np.isclose(times[:-1], start, rtol=0, atol=1e-15)):
        raise measure.MeasurementError(f"windows: vbrk repeats from {start}, which is not one of its corners")
    return Forcing(times, start, times[-1])


def unforced_strobes(strobes, forcing, decision_time=DECISION_TIME, spacing=CORNER_SPACING):
    """Strobe times whose span to the slowest decision is not covered by corners at most spacing apart."""
    if forcing.corners.size < 2 or forcing.end <= forcing.repeat:
        raise measure.MeasurementError("windows: no forced corners")
    period = forcing.end - forcing.repeat
    repeated = forcing.corners[forcing.corners >= forcing.repeat]
    corners = np.unique(np.concatenate([forcing.corners, repeated + period]))
    tolerance = 1e-12
    missed = []
    for strobe in np.asarray(strobes, dtype=float):
        start = forcing.phase(strobe)
        stop = start + decision_time
        inside = corners[(corners >= start - spacing - tolerance) & (corners <= stop + spacing + tolerance)]
        covered = (inside.size >= 2 and inside[0] <= start + tolerance and inside[-1] >= stop - tolerance
                   and np.max(np.diff(inside)) <= spacing + tolerance)
        if not covered:
            missed.append(strobe)
    return np.array(missed)


def unforced_in_run(folder, strobes):
    """Strobes of a run that the forced corners of its own deck (run.sp) do not cover."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise measure.MeasurementError(f"windows: {deck} is missing")
    return unforced_strobes(strobes, forced_corners(deck.read_text()))
