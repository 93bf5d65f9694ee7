"""Conversions after a reset during operation"""

import numpy as np

from . import measure


def split_at_reset(edges, codes, fall, release):
    """Codes strobed before RST_N falls and codes strobed after its release; a strobe while it is low fails."""
    edges = np.asarray(edges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if edges.shape != codes.shape or edges.ndim != 1:
        raise measure.MeasurementError(f"reset: {edges.shape} strobe times against {codes.shape} codes")
    if not fall < release:
        raise measure.MeasurementError(f"reset: RST_N falls at {fall} s, not before its release at {release} s")
    held = (edges >= fall) & (edges <= release)
    if held.any():
        raise measure.MeasurementError(f"reset: a code was strobed at {edges[held][0] * 1e9:.1f} ns, while RST_N was low")
    return codes[edges < fall], codes[edges > release]


def code_shifts(steady, after):
    """Each code after the release less the mean of the steady codes before the reset, in the codes' unit."""
    steady = measure._finite_array(steady, "reset: steady codes before the reset", 2)
    after = measure._finite_array(after, "reset: codes after the release", 2)
    return after - steady.mean()


def conversions_to_discard(shifts, tolerance):
    """Leading conversions after the release to discard: up to the last one shifted by more than the tolerance.

    A record whose last conversion is still outside gives its whole length: the codes had not settled within it.
    """
    shifts = measure._finite_array(shifts, "reset: code shifts", 1)
    if not tolerance > 0:
        raise measure.MeasurementError(f"reset: tolerance {tolerance} is not positive")
    outside = np.flatnonzero(np.abs(shifts) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def shortest_clean_reset(lengths, discards):
    """Shortest reset length from which every longer tested length also needs no conversion discarded.

    A tested length that needs a discard above a clean one means the lengths were too coarse to tell, and fails.
    """
    lengths = np.asarray(lengths, dtype=float)
    discards = np.asarray(discards)
    if lengths.ndim != 1 or lengths.size < 1 or lengths.shape != discards.shape:
        raise measure.MeasurementError(f"reset: {lengths.shape} lengths against {discards.shape} discard counts")
    order = np.argsort(lengths)
    lengths, discards = lengths[order], discards[order]
    if np.any(np.diff(lengths) == 0):
        raise measure.MeasurementError("reset: a reset length is tested twice")
    clean = discards == 0
    if not clean[-1]:
        raise measure.MeasurementError(f"reset: even the longest reset, {lengths[-1] * 1e9:.0f} ns, needs "
                                       f"{discards[-1]} conversions discarded")
    first = int(np.flatnonzero(clean)[0])
    if not clean[first:].all():
        raise measure.MeasurementError("reset: a longer reset needs a discard where a shorter one did not")
    return float(lengths[first])
