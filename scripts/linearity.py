#!/usr/bin/env python3
"""Coast-Shaper static linearity from first conversions after reset"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, record, runs, windows  # noqa: E402

GRID = np.linspace(-0.79, 0.79, 9)
DENSE = np.array([-0.50, -0.30, -0.25, -0.10, 0.10, 0.25, 0.30, 0.50])
STOP = "0.72u"
COMMON_MODE = 0.45


def settings():
    """DC levels, input common mode and worker count, from the environment where a study sets them."""
    count = int(os.environ.get("LINEARITY_LEVELS", "9"))
    if count == 9:
        levels = GRID
    elif count == 17:
        levels = np.sort(np.concatenate([GRID, DENSE]))
    else:
        sys.exit(f"linearity: LINEARITY_LEVELS is {count}, not 9 or 17")
    common_mode = float(os.environ.get("LINEARITY_VCM", COMMON_MODE))
    if not 0.3 <= common_mode <= 0.6:
        sys.exit(f"linearity: LINEARITY_VCM of {common_mode} V is outside 0.3 to 0.6 V")

    # Three at a time by default, because signoff runs the other corners and benches beside this one
    workers = int(os.environ.get("LINEARITY_WORKERS", "3"))
    return levels, common_mode, workers


def main():
    header, netlist, folder = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, common_mode, workers = settings()

    # Convert each DC level once from reset, side by side
    jobs = []
    for index, level in enumerate(levels):
        place = folder / f"level{index}"
        title = f"Coast-Shaper whole circuit, first conversion of {level:+.4f} V"
        parameters = {"vdc": f"{level:.6f}", "amplitude": 0, "ftone": 1e3, "phase": 0, "vcm": f"{common_mode:.4f}",
                      "tstop": STOP}
        jobs.append((place, runs.whole_circuit_deck(title, header, netlist, place, parameters)))
    print(f"linearity: {len(jobs)} DC levels from {levels[0]:+.2f} to {levels[-1]:+.2f} V "
          f"at a {common_mode:.3f} V common mode", file=sys.stderr)
    try:
        runs.run_side_by_side(jobs, workers)
    except runs.RunError as error:
        sys.exit(f"linearity: {error}")

    # Read the first code, the residue left on the top plates before integration, and the decisions
    codes, residues, gate, decided = [], [], [], []
    unforced = 0
    for place, _ in jobs:
        edges, found = record.read_conversions(place, 1)
        waves = record.read_waves(place)
        codes.append(found[0])
        residues.append(record.residue_before_integration(waves, edges[:1])[0])
        strobes, inputs, decisions = record.decisions(waves, vdd)
        unforced += windows.unforced_in_run(place, strobes).size
        gate.append(inputs)
        decided.append(decisions)

    # Compare the code alone with code plus residue at each level
    line, volts_per_lsb = measure.line_errors_lsb(levels, codes, residues)
    alone = measure.code_errors_lsb(levels, codes)
    for level, code, residue, error, code_error in zip(levels, codes, residues, line, alone):
        print(f"{level:+.4f} V: code {code / measure.LSB_CODE:+9.3f} LSB, residue {residue / volts_per_lsb:+7.3f} LSB, "
              f"code error {code_error:+7.3f} LSB, code plus residue error {error:+.3f} LSB", file=sys.stderr)
    print(f"common_mode_v = {common_mode:.3f}")
    print(f"inl_max_lsb = {np.max(np.abs(line)):.4f}")
    print(f"code_error_max_lsb = {np.max(np.abs(alone)):.4f}")
    print(f"residue_max_lsb = {measure.residue_max_lsb(levels, codes, residues):.4f}")
    record.report_decisions(np.concatenate(gate), np.concatenate(decided))
    print(f"unforced_strobes = {unforced}")
    if unforced:
        sys.exit(f"linearity: {unforced} strobes fall outside the forced decision windows")


if __name__ == "__main__":
    main()
