#!/usr/bin/env python3
"""Coast-Shaper start-up search on transistors, start of the first block"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import measure, record, runs, search, windows  # noqa: E402

# The clearing conversion, then the start of w32's block with the decision forced to +1
# The whole block of 64 counted conversions would take over an hour and a half on one core, so the run stops
# after 16 of them, which already covers eight steps of the dither's sequence.
WEIGHT = 3
COUNTED_CONVERSIONS = 16
BLOCK = 1 + search.SETTLING + COUNTED_CONVERSIONS
COUNTED = slice(1 + search.SETTLING, BLOCK)

# Control lines read while the search runs
CONTROLS = ("track", "equal")


def deck(header, netlist, folder):
    """The common whole-circuit bench with CAL_EN high and the input held at the common mode."""
    stop = record.RESET_RELEASE + (BLOCK + 2) * record.FRAME
    probes = " ".join(f"v(xadc.{name})" for name in CONTROLS)
    return runs.whole_circuit_deck("Coast-Shaper start-up search, start of the first block", header, netlist, folder,
                                   {"cal": 1, "amplitude": 0, "ftone": 62500, "tstop": f"{stop * 1e9:.2f}n"},
                                   f".save {probes}\n.control\nwrdata controls.txt {probes}\n.endc\n")


def pulses(time, wave, level, start, stop):
    """Rising crossings of a control line between two times."""
    rises = measure.crossings(time, wave, level)
    return int(((rises > start) & (rises < stop)).sum())


def main():
    header, netlist, place = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = place / "search"

    # Run the first block of the search
    print(f"search_run: clearing conversion and {BLOCK - 1} conversions of w32 forced to +1, "
          f"{search.SETTLING} of them settling", file=sys.stderr)
    runs.run_one(folder, deck(header, netlist, folder))

    # Read the codes and check every decision
    edges, codes = record.read_conversions(folder, BLOCK)
    edges, codes = edges[:BLOCK], codes[:BLOCK]
    waves = record.read_waves(folder)
    strobes, gate, decided = record.decisions(waves, vdd)
    record.report_decisions(gate, decided)
    unforced = windows.unforced_in_run(folder, strobes).size
    print(f"unforced_strobes = {unforced}")
    if unforced:
        sys.exit(f"search_run: {unforced} strobes fall outside the forced decision windows")

    # Count the strobes, TRACK and EQ pulses of every search conversion
    table = np.loadtxt(folder / "controls.txt", ndmin=2)
    if table.shape[1] != 2 * len(CONTROLS):
        sys.exit(f"search_run: controls.txt holds {table.shape[1]} columns")
    time, controls = table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(CONTROLS)}
    starts = edges - 14 * record.CLOCK
    lower = codes - search.NOMINAL[WEIGHT]
    inside = [int(((strobes > start) & (strobes < stop)).sum()) for start, stop in zip(starts, edges)]
    tracks = [pulses(time, controls["track"], vdd / 2, start, stop) for start, stop in zip(starts, edges)]
    equalizes = [pulses(time, controls["equal"], vdd / 2, start, stop) for start, stop in zip(starts, edges)]
    for number, code in enumerate(codes):
        print(f"conversion {number}: code {code / measure.LSB_CODE:+9.3f} LSB, lower code "
              f"{lower[number] / measure.LSB_CODE:+8.3f} LSB, {inside[number]} strobes, "
              f"track {tracks[number]}, equalize {equalizes[number]}")

    # Report the block as the search sums it
    counted = lower[COUNTED]
    print(f"search_conversions = {codes.size}")
    print(f"track_pulses = {sum(tracks)}")
    print(f"strobes_per_conversion_min = {min(inside[1:])}")
    print(f"lower_code_mean_lsb = {counted.mean() / measure.LSB_CODE:.4f}")
    print(f"lower_code_spread_lsb = {counted.std() / measure.LSB_CODE:.4f}")


if __name__ == "__main__":
    main()
