#!/usr/bin/env python3
"""Coast-Shaper static linearity from first conversions after reset"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, record, runs  # noqa: E402

LEVELS = np.linspace(-0.79, 0.79, 9)
STOP = "0.72u"

# Three at a time, because signoff runs the other corners and benches beside this one
WORKERS = 3


def main():
    header, netlist, folder = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Convert each DC level once from reset, side by side
    jobs = []
    for index, level in enumerate(LEVELS):
        place = folder / f"level{index}"
        title = f"Coast-Shaper whole circuit, first conversion of {level:+.4f} V"
        parameters = {"vdc": f"{level:.6f}", "amplitude": 0, "ftone": 1e3, "phase": 0, "tstop": STOP}
        jobs.append((place, runs.whole_circuit_deck(title, header, netlist, place, parameters)))
    print(f"linearity: {len(jobs)} DC levels from {LEVELS[0]:+.2f} to {LEVELS[-1]:+.2f} V", file=sys.stderr)
    try:
        runs.run_side_by_side(jobs, WORKERS)
    except runs.RunError as error:
        sys.exit(f"linearity: {error}")

    # Read the first code, the residue left on the top plates before integration, and the decisions
    codes, residues, gate, decided = [], [], [], []
    for level, (place, _) in zip(LEVELS, jobs):
        edges, found = record.read_conversions(place, 1)
        waves = record.read_waves(place)
        codes.append(found[0])
        residues.append(record.residue_before_integration(waves, edges[:1])[0])
        _, inputs, decisions = record.decisions(waves, vdd)
        gate.append(inputs)
        decided.append(decisions)
        print(f"{level:+.4f} V: code {found[0]:.0f}, residue {residues[-1] * 1e3:+.3f} mV", file=sys.stderr)
    print(f"inl_max_lsb = {measure.inl_max_lsb(LEVELS, codes, residues):.4f}")
    record.report_decisions(np.concatenate(gate), np.concatenate(decided))


if __name__ == "__main__":
    main()
