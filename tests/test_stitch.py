"""Tests of the stitched record"""

import math

import numpy as np
import pytest

from coastshaper import measure, record, stitch

KEPT = 16
LEAD_IN = 8


def record_codes(segments, kept=KEPT, lead_in=LEAD_IN, tone=stitch.TONE):
    """Codes of segments cut from one continuous record, each with its lead-in taken from the record too."""
    total = segments * kept
    continuous = np.round(17000 * np.sin(2 * math.pi * tone * record.FRAME * np.arange(-lead_in, total)))
    return [continuous[segment * kept:segment * kept + lead_in + kept].copy() for segment in range(segments)]


def test_phase_continues_by_one_segment():
    print("segments 1 and 3 of 16 kept conversions at fs/128 start 45 and 135 degrees on")
    assert float(stitch.segment_parameters(0, KEPT, LEAD_IN)["phase"]) == pytest.approx(0.0, abs=1e-9)
    assert float(stitch.segment_parameters(1, KEPT, LEAD_IN)["phase"]) == pytest.approx(45.0, abs=1e-9)
    assert float(stitch.segment_parameters(3, KEPT, LEAD_IN)["phase"]) == pytest.approx(135.0, abs=1e-9)
    assert float(stitch.segment_parameters(2, 32, LEAD_IN)["phase"]) == pytest.approx(180.0, abs=1e-9)


def test_phase_wraps_after_a_whole_period():
    print("segment 9 of 16 kept conversions is one period and 45 degrees on")
    assert float(stitch.segment_parameters(9, KEPT, LEAD_IN)["phase"]) == pytest.approx(45.0, abs=1e-6)


def test_a_segment_sees_the_record_shifted_by_its_place():
    print("the tone of segment 5 at its own time t against the record at t + 80 frames")
    parameters = stitch.segment_parameters(5, KEPT, LEAD_IN)
    times = record.RESET_RELEASE + record.FRAME * np.arange(LEAD_IN + KEPT)
    local = record.stimulus(times, record.TONE_PEAK, parameters["ftone"], float(parameters["phase"]))
    shifted = record.stimulus(times + 5 * KEPT * record.FRAME, record.TONE_PEAK, stitch.TONE)
    assert local == pytest.approx(shifted, abs=1e-9)


def test_stop_time_holds_the_lead_in_and_kept_conversions():
    print("8 + 16 conversions after a 100 ns reset stop at 12.8 us")
    parameters = stitch.segment_parameters(0, KEPT, LEAD_IN)
    assert parameters["tstop"] == "12.8000u"
    assert parameters["amplitude"] == record.TONE_PEAK
    assert stitch.segment_parameters(0, 4, 2)["tstop"] == "3.8000u"


def test_segment_parameters_reject_bad_input():
    print("a negative segment and an empty segment")
    with pytest.raises(measure.MeasurementError):
        stitch.segment_parameters(-1, KEPT, LEAD_IN)
    with pytest.raises(measure.MeasurementError):
        stitch.segment_parameters(0, 0, LEAD_IN)


def test_segments_cut_from_one_record_agree():
    print("eight segments cut from one record")
    result = stitch.compare(record_codes(8), KEPT, LEAD_IN)
    assert result.pairs == 7 * LEAD_IN
    assert result.mismatches == 0
    assert result.difference_max_lsb == 0
    assert result.agreeing == [7] * LEAD_IN
    assert result.settled_from() == 0


def test_a_changed_lead_in_code_is_counted_once_with_its_size():
    print("lead-in 2 of segment 3 off by 3 LSB")
    codes = record_codes(8)
    codes[3][2] += 3 * measure.LSB_CODE
    result = stitch.compare(codes, KEPT, LEAD_IN)
    assert result.mismatches == 1
    assert result.difference_max_lsb == pytest.approx(3.0)
    assert result.agreeing[2] == 6
    assert result.settled_from() == 3


def test_a_changed_kept_code_meets_the_lead_in_of_the_next_segment():
    print("kept conversion 10 of segment 4 off by -1 LSB, seen by lead-in 2 of segment 5")
    codes = record_codes(8)
    codes[4][LEAD_IN + 10] -= measure.LSB_CODE
    result = stitch.compare(codes, KEPT, LEAD_IN)
    assert result.mismatches == 1
    assert result.difference_max_lsb == pytest.approx(1.0)
    assert result.agreeing[2] == 6


def test_the_first_kept_codes_meet_no_lead_in():
    print("kept conversion 3 of segment 2 changed, before the lead-in of segment 3")
    codes = record_codes(8)
    codes[2][LEAD_IN + 3] += 5 * measure.LSB_CODE
    assert stitch.compare(codes, KEPT, LEAD_IN).mismatches == 0


@pytest.mark.parametrize("first,second", [(1, 4), (4, 1)])
def test_the_largest_difference_in_either_order(first, second):
    print(f"segment 1 off by {first} LSB and segment 6 off by -{second} LSB, both at lead-in 0")
    codes = record_codes(8)
    codes[1][0] += first * measure.LSB_CODE
    codes[6][0] -= second * measure.LSB_CODE
    result = stitch.compare(codes, KEPT, LEAD_IN)
    assert result.mismatches == 2
    assert result.difference_max_lsb == pytest.approx(4.0)
    assert result.settled_from() == 1


def test_short_segments_reach_back_two_segments():
    print("four kept and eight lead-in conversions, so lead-ins of segments 1 and 2 both meet segment 0")
    codes = record_codes(4, kept=4)
    result = stitch.compare(codes, 4, LEAD_IN)
    assert result.compared == [2, 2, 2, 2, 3, 3, 3, 3]
    assert result.mismatches == 0
    codes[0][LEAD_IN] += measure.LSB_CODE
    assert stitch.compare(codes, 4, LEAD_IN).mismatches == 2


def test_garbled_or_missing_codes_fail():
    print("a short segment, a non-finite code, a fractional code and a single segment")
    codes = record_codes(3)
    with pytest.raises(measure.MeasurementError):
        stitch.compare([codes[0], codes[1][:-1], codes[2]], KEPT, LEAD_IN)
    broken = [segment.copy() for segment in codes]
    broken[1][4] = np.nan
    with pytest.raises(measure.MeasurementError):
        stitch.compare(broken, KEPT, LEAD_IN)
    broken[1][4] = 0.5
    with pytest.raises(measure.MeasurementError):
        stitch.compare(broken, KEPT, LEAD_IN)
    with pytest.raises(measure.MeasurementError):
        stitch.compare(codes[:1], KEPT, LEAD_IN)
    with pytest.raises(measure.MeasurementError):
        stitch.compare(codes, KEPT, 0)
