#!/usr/bin/env python3
"""Coast-Shaper conversions after RST_N is pulled low during operation"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import measure, record, reset, runs, windows  # noqa: E402

# DC inputs: a third of the full scale, and the crest of the -1 dBFS tone
INPUTS = (0.3, 0.8)

# RST_N falls at rise 9 of the fifth frame plus 10 ns, after decision 7 has latched and before its capture, so the
# top plates hold the sampled input when the reset returns the bottom plates to neutral. Each release lands 10 ns
# after the bench's first one, modulo a frame, so the frames after it meet the forced decision windows.
FALL = 2510e-9
LENGTHS = (100e-9, 600e-9, 1100e-9, 2100e-9)

# Four steady codes come before the reset, and eight are kept after its release
STEADY = 4
AFTER = 8

# A code after the release is right when it lies within 2 LSB, the bound of the code-error row, of the steady
# codes' mean. The steady codes of a DC input step between two values one decision-10 weight (1.17 LSB) apart,
# each within about 0.6 LSB of that mean.
TOLERANCE_LSB = 2.0

# The common bench's reset, released once after 100 ns
BENCH_RESET = "vrst rst_s 0 pwl(0 0 100n 0 100.1n {vdd})"

PIECES = " ".join(f"v(xadc.xcore.xnet_{name})" for name in record.PIECES)


def reset_source(fall, release):
    """The bench's reset with a second low pulse from fall to release, with the same 100 ps edges."""
    if not record.RESET_RELEASE < fall < release:
        raise ValueError(f"reset pulse from {fall} to {release} s does not follow the first release")
    return (f"vrst rst_s 0 pwl(0 0 100n 0 100.1n {{vdd}} {fall * 1e9:.2f}n {{vdd}} {fall * 1e9 + 0.1:.2f}n 0 "
            f"{release * 1e9:.2f}n 0 {release * 1e9 + 0.1:.2f}n {{vdd}})")


def stop_time(length):
    """End of a run, 0.2 us past AFTER frames after the release; the last kept code is strobed 0.55 us and
    AFTER - 1 frames after the release."""
    return FALL + length + AFTER * record.FRAME + 200e-9


def deck(header, netlist, folder, level, length):
    """The common whole-circuit bench at a DC input, with RST_N low for length during operation."""
    parameters = {"vdc": level, "amplitude": 0, "ftone": 62500, "tstop": f"{stop_time(length) * 1e9:.2f}n"}
    additions = (f".save {PIECES}\n.control\nwrdata pieces.txt {PIECES}\n"
                 f"shell python3 {ROOT}/scripts/ngspice_cpu.py\n.endc\n")
    text = runs.whole_circuit_deck(f"Coast-Shaper reset of {length * 1e9:.0f} ns during operation at {level:+.2f} V",
                                   header, netlist, folder, parameters, additions)
    if text.count(BENCH_RESET) != 1:
        raise runs.RunError("the common bench's reset source is not the one this bench replaces")
    return text.replace(BENCH_RESET, reset_source(FALL, FALL + length))


def name(level, length):
    return f"in{level * 1e3:+04.0f}mv_low{length * 1e9:04.0f}ns"


def read_run(folder, length, vdd):
    """Code shifts after the release, the pieces at integrate's opening, and the worst wrong decision of one run."""
    edges, codes = record.read_conversions(folder, STEADY + AFTER)
    steady, after = reset.split_at_reset(edges, codes, FALL, FALL + length)
    if steady.size < STEADY or after.size < AFTER:
        raise measure.MeasurementError(f"{folder}: {steady.size} codes before the reset and {after.size} after it")
    shifts = reset.code_shifts(steady[:STEADY], after[:AFTER]) / measure.LSB_CODE

    # Pieces just after integrate opens at rise 15 of the tail frame that follows the release
    first = edges[edges > FALL + length][0]
    held = record.piece_voltage(record.read_pieces(folder), [first - record.FRAME])[0]

    # Every decision against the gates, and every strobe inside the forced windows
    strobes, gate, decided = record.decisions(record.read_waves(folder), vdd)
    _, wrong_mv, _ = measure.decision_threshold(gate, decided)
    unforced = windows.unforced_in_run(folder, strobes).size
    spread = float(np.ptp(steady[:STEADY])) / measure.LSB_CODE
    return shifts, held, wrong_mv * 1e3, unforced, spread


def main():
    header, netlist, place = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    workers = int(os.environ.get("RESET_WORKERS", "5"))

    # Longest runs first, so that the short ones fill in behind them
    cases = [(level, length) for length in sorted(LENGTHS, reverse=True) for level in INPUTS]
    print(f"reset_run: {len(cases)} runs, {workers} at a time, RST_N low from {FALL * 1e9:.0f} ns", file=sys.stderr)
    runs.run_side_by_side([(place / name(*case), deck(header, netlist, place / name(*case), *case)) for case in cases],
                          workers)

    discards = {level: [] for level in INPUTS}
    worst_wrong, unforced_total = 0.0, 0
    for level in INPUTS:
        for length in LENGTHS:
            shifts, held, wrong_mv, unforced, spread = read_run(place / name(level, length), length, vdd)
            count = reset.conversions_to_discard(shifts, TOLERANCE_LSB)
            discards[level].append(count)
            worst_wrong, unforced_total = max(worst_wrong, wrong_mv), unforced_total + unforced
            listed = ", ".join(f"{shift:+.2f}" for shift in shifts)
            verdict = f"discard {count}" if count < AFTER else f"not settled within {AFTER} conversions"
            print(f"input {level:+.2f} V, RST_N low {length * 1e9:.0f} ns: pieces {held * 1e3:+.2f} mV as integrate "
                  f"opens, codes after release {listed} LSB from the steady mean (steady spread {spread:.2f} LSB), "
                  f"{verdict}")

    print(f"wrong_decision_max_mv = {worst_wrong:.3f}")
    print(f"unforced_strobes = {unforced_total}")
    if unforced_total:
        sys.exit(f"reset_run: {unforced_total} strobes fall outside the forced decision windows")
    for level in INPUTS:
        # A count of AFTER means that the codes had not settled by the end of the record
        print(f"discard_after_{LENGTHS[0] * 1e9:.0f}ns_at_{level * 1e3:.0f}mv = {discards[level][0]}")
    shortest = max(reset.shortest_clean_reset(LENGTHS, discards[level]) for level in INPUTS)
    print(f"reset_low_min_ns = {shortest * 1e9:.0f}")


if __name__ == "__main__":
    main()
