"""Tests of the forced decision windows"""

from pathlib import Path

import numpy as np
import pytest

from coastshaper import measure, windows

CLOCK_NS = 31.25
FRAME_START_NS = 7 * CLOCK_NS
STROBE_RISES = range(3, 14)


def deck_with(source):
    return f"Title\nvdda vdda 0 1.2\n{source}\nrbrk brk 0 1k\n.end\n"


def window_source(clocks, start=0.3, stop=4.3, step=0.1, repeat=0.0, period=500.0):
    """A vbrk source with corners step apart from start to stop after each given clock rise, in ns."""
    points = ["0 0"] + ([f"{repeat:g}n 0"] if repeat else [])
    for clock in clocks:
        count = round((stop - start) / step)
        points += [f"{clock * CLOCK_NS + start + k * step:g}n {k % 2}" for k in range(count + 1)]
    points.append(f"{repeat + period:g}n 0")
    lines = [" ".join(points[k:k + 12]) for k in range(0, len(points), 12)]
    return "vbrk brk 0 pwl(" + "\n+ ".join(lines) + f") r={repeat:g}n"


def frame_source(**options):
    """Windows after rises 3 to 13 of every frame, from the first frame after reset on."""
    return window_source([7 + rise for rise in STROBE_RISES], repeat=FRAME_START_NS, **options)


def strobes_after(rises, delay_ns=0.43, frames=3):
    return np.array([FRAME_START_NS + (frame * 16 + rise) * CLOCK_NS + delay_ns
                     for frame in range(frames) for rise in rises]) * 1e-9


def test_the_deck_source_covers_every_strobe_of_a_frame():
    print("the whole-circuit deck's own vbrk against strobes 0.43 ns after rises 3 to 13 of four frames")
    text = (Path(__file__).resolve().parents[1] / "benches" / "adc_common.spice").read_text()
    forcing = windows.forced_corners(text)
    assert windows.unforced_strobes(strobes_after(STROBE_RISES, frames=4), forcing).size == 0


def test_corners_of_a_known_source():
    print("one window after clock 10, repeated every 500 ns from 0")
    forcing = windows.forced_corners(deck_with(window_source([10])))
    assert forcing.repeat == 0
    assert forcing.end == pytest.approx(500e-9)
    assert forcing.corners[1] == pytest.approx(312.8e-9)
    assert forcing.corners[-2] == pytest.approx(316.8e-9)
    assert forcing.phase(1312.9e-9) == pytest.approx(312.9e-9)


def test_a_source_repeated_from_the_first_frame():
    print("windows from 218.75 ns on, repeated every 500 ns")
    forcing = windows.forced_corners(deck_with(frame_source()))
    assert forcing.repeat == pytest.approx(218.75e-9)
    assert forcing.phase(100e-9) == pytest.approx(100e-9)
    assert forcing.phase(1218.75e-9 + 94e-9) == pytest.approx(312.75e-9)
    assert windows.unforced_strobes(strobes_after(STROBE_RISES, frames=5), forcing).size == 0


def test_a_strobe_outside_the_windows_is_found():
    print("a strobe after rise 1, which has no window, one that comes 1.5 ns late, and one during reset")
    forcing = windows.forced_corners(deck_with(frame_source()))
    missed = windows.unforced_strobes(strobes_after([1], frames=1), forcing)
    assert missed == pytest.approx([FRAME_START_NS * 1e-9 + CLOCK_NS * 1e-9 + 0.43e-9])
    assert windows.unforced_strobes(strobes_after([12], delay_ns=1.5, frames=1), forcing).size == 1
    assert windows.unforced_strobes([3 * CLOCK_NS * 1e-9 + 0.43e-9], forcing).size == 1


def test_a_window_too_short_or_too_sparse_is_found():
    print("windows that end at 2.3 ns, and corners 400 ps apart against 200 and 100 ps ones")
    strobes = strobes_after(STROBE_RISES, frames=2)
    short = windows.forced_corners(deck_with(frame_source(stop=2.3, step=0.2)))
    assert windows.unforced_strobes(strobes, short).size == 22
    assert windows.unforced_strobes(strobes, windows.forced_corners(deck_with(frame_source(step=0.4)))).size == 22
    assert windows.unforced_strobes(strobes, windows.forced_corners(deck_with(frame_source(step=0.2)))).size == 22
    assert windows.unforced_strobes(strobes, windows.forced_corners(deck_with(frame_source(step=0.1)))).size == 0
    assert windows.unforced_strobes(strobes, windows.forced_corners(deck_with(frame_source(step=0.2))),
                                     spacing=200e-12).size == 0


def test_a_window_after_every_clock_is_covered():
    print("a 31.25 ns period forced after every clock rise")
    forcing = windows.forced_corners(deck_with(window_source([0], period=CLOCK_NS)))
    assert windows.unforced_strobes(strobes_after(range(16)), forcing).size == 0


@pytest.mark.parametrize("source", [
    "",
    "vbrk brk 0 pwl(0 0 0.3n 0 0.4n 1 500n 0)",
    "vbrk brk 0 pwl(0 0 0.3n 0 0.4n 1 500n 0) r=0.2n",
    "vbrk brk 0 pwl(0 0 0.4n 1 0.3n 0 500n 0) r=0",
    "vbrk brk 0 pwl(0 0 0.3x 0 500n 0) r=0",
    "vbrk brk 0 pwl(0 0 0.3n 500n 0) r=0",
])
def test_a_missing_or_garbled_source_fails(source):
    print(f"source '{source}'")
    with pytest.raises(measure.MeasurementError):
        windows.forced_corners(deck_with(source))


def test_a_run_folder_is_checked_against_its_own_deck(tmp_path):
    print("a run folder whose run.sp holds the frame windows, then one without run.sp")
    (tmp_path / "run.sp").write_text(deck_with(frame_source()))
    assert windows.unforced_in_run(tmp_path, strobes_after(STROBE_RISES)).size == 0
    assert windows.unforced_in_run(tmp_path, strobes_after([1])).size == 3
    (tmp_path / "run.sp").unlink()
    with pytest.raises(measure.MeasurementError):
        windows.unforced_in_run(tmp_path, strobes_after(STROBE_RISES))
