"""Stitched records of segments run side by side"""

import math
from dataclasses import dataclass

import numpy as np

from . import measure, record

TONE = 2e6 / 128


def segment_parameters(segment, kept, lead_in, tone=TONE):
    """Deck parameters of one segment, its tone phase continued so that its kept conversions follow the segment before.

    Every segment starts from reset, so segment k sees at its own time t the tone that the record holds at
    t + k kept frames.
    """
    if segment < 0 or kept < 1 or lead_in < 0:
        raise measure.MeasurementError(f"stitch: segment {segment}, {kept} kept and {lead_in} lead-in conversions")
    shift = segment * kept * record.FRAME
    phase = math.fmod(360.0 * tone * shift, 360.0)
    stop = record.RESET_RELEASE + (lead_in + kept + 1) * record.FRAME + 0.2e-6
    return {"ftone": tone, "phase": f"{phase:.9f}", "tstop": f"{stop * 1e6:.4f}u", "vdc": 0,
            "amplitude": record.TONE_PEAK}


@dataclass
class Comparison:
    """Lead-in codes of each segment against the kept codes of the segment before at the same tone phase."""

    pairs: int
    mismatches: int
    difference_max_lsb: float
    agreeing: list
    compared: list

    def settled_from(self):
        """First lead-in conversion from which every later one agrees in every pair."""
        first = len(self.agreeing)
        for index in range(len(self.agreeing) - 1, -1, -1):
            if self.compared[index] and self.agreeing[index] < self.compared[index]:
                break
            first = index
        return first


def compare(segment_codes, kept, lead_in):
    """Compare every lead-in conversion that falls on a kept conversion of an earlier segment.

    Each entry of segment_codes holds one segment's codes from reset, in LSB/32, lead-in first. Lead-in
    conversion j of segment s falls at record position s kept - lead_in + j, which is kept conversion
    (position mod kept) of segment (position div kept).
    """
    if kept < 1 or lead_in < 1:
        raise measure.MeasurementError(f"stitch: {kept} kept and {lead_in} lead-in conversions")
    if len(segment_codes) < 2:
        raise measure.MeasurementError(f"stitch: {len(segment_codes)} segment, nothing to compare")
    codes = []
    for index, values in enumerate(segment_codes):
        data = np.asarray(values, dtype=float)
        if data.ndim != 1 or data.size != lead_in + kept:
            raise measure.MeasurementError(f"stitch: segment {index} holds {data.size} codes, "
                                           f"{lead_in + kept} expected")
        if not np.all(np.isfinite(data)) or np.any(data != np.round(data)):
            raise measure.MeasurementError(f"stitch: segment {index} holds a code that is not a whole LSB/32")
        codes.append(data)

    # Walk the lead-in conversions that have a kept counterpart
    agreeing, compared = [0] * lead_in, [0] * lead_in
    mismatches, largest = 0, 0.0
    for segment in range(1, len(codes)):
        for index in range(lead_in):
            position = segment * kept - lead_in + index
            if position < 0:
                continue
            reference = codes[position // kept][lead_in + position % kept]
            difference = abs(codes[segment][index] - reference)
            compared[index] += 1
            if difference == 0:
                agreeing[index] += 1
            else:
                mismatches += 1
                largest = max(largest, difference / measure.LSB_CODE)
    pairs = sum(compared)
    if pairs == 0:
        raise measure.MeasurementError("stitch: no lead-in conversion falls on a kept conversion")
    return Comparison(pairs, mismatches, largest, agreeing, compared)
