#!/usr/bin/env python3
"""Coast-Shaper static error of the sampled value"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import drawn, measure, runs, sampling  # noqa: E402

# Two at a time, because signoff runs the other corners and benches beside this one
WORKERS = 2
ROUNDS = 4

# Stop adding levels at 50, which keeps a corner within 10 CPU-minutes at about 12 CPU-seconds a level
MAX_LEVELS = 50


def sweep(header, netlist, folder, levels, weights, lsb_level=None):
    """Convert each level from rest in a deck of its own, and return its code, residue and drift by level.

    The deck of lsb_level also returns the LSB under the key "lsb".
    """
    jobs, codes = [], {}
    for level in levels:
        place = folder / f"level{round(level * 1e6):+08d}"
        place.mkdir(parents=True, exist_ok=True)
        decisions, codes[level] = sampling.decide(level, weights)
        title = f"Coast-Shaper sampled value of {level:+.4f} V"
        jobs.append((place, decisions, sampling.deck(title, header, netlist, level, decisions, level == lsb_level)))
    print(f"sampling: {len(jobs)} levels from {min(levels):+.4f} to {max(levels):+.4f} V", file=sys.stderr)
    runs.run_side_by_side([(place, text) for place, _, text in jobs], WORKERS)

    # Read each residue, its drift over the last 100 ns, and the LSB step
    found = {}
    for level, (place, decisions, _) in zip(levels, jobs):
        time, top = sampling.read_samples(place / "samples.txt")
        residue, earlier = sampling.top_at(time, top, [sampling.READ, sampling.READ - sampling.SETTLE_CHECK])
        found[level] = (codes[level], float(residue), float(residue - earlier) / sampling.SETTLE_CHECK)
        if level == lsb_level:
            released = sampling.top_at(time, top, [sampling.READ + 1e-9 + sampling.STEP_SETTLE])[0]
            found["lsb"] = sampling.lsb_volts(residue, released, decisions)
    return found


def main():
    header, netlist, folder = runs.signoff_inputs()
    weights = drawn.decoder_weights(ROOT / "rtl" / "sar_control.sv")

    # Sweep the grid, with the LSB step at 0 V
    # One LSB is the top-plate step of the redundant 32 over 32, in which the decoder counts every weight.
    samples = sweep(header, netlist, folder, [float(level) for level in sampling.grid()], weights, lsb_level=0.0)
    lsb = samples.pop("lsb")
    print(f"sampling: one decoded LSB is {lsb * 1e3:.4f} mV on the top plates", file=sys.stderr)

    # Add levels around the largest error until they are 5 mV apart there
    for round_index in range(ROUNDS + 1):
        levels = np.array(sorted(samples))
        converted = np.array([samples[level][0] + samples[level][1] / lsb for level in levels])
        errors = sampling.static_errors(levels, converted)
        index = sampling.worst(levels, errors)
        spacing = sampling.spacing_at(levels, index)
        print(f"sampling: largest error {errors[index]:+.4f} LSB at {levels[index]:+.4f} V, "
              f"{spacing * 1e3:.1f} mV from its neighbours", file=sys.stderr)
        added = [float(level) for level in sampling.levels_around(levels, index)][:MAX_LEVELS - levels.size]
        if spacing <= sampling.FINE_SPACING + 1e-6 or round_index == ROUNDS or not added:
            break
        samples.update(sweep(header, netlist, folder, added, weights))

    # Report every level, then the figures
    drift = np.array([samples[level][2] for level in levels]) / lsb * 1e-6
    lines = ["level_v,code_lsb,residue_v,converted_lsb,error_lsb,drift_lsb_per_us"]
    for level, value, error, rate in zip(levels, converted, errors, drift):
        code, residue, _ = samples[level]
        print(f"sampling level {level:+.6f} V: code {code:+.5f} LSB, residue {residue * 1e3:+.4f} mV, "
              f"error {error:+.4f} LSB, drift {rate:+.3f} LSB/us", file=sys.stderr)
        lines.append(f"{level:.6f},{code:.5f},{residue:.9f},{value:.5f},{error:.5f},{rate:.4f}")
    (folder / "levels.csv").write_text("\n".join(lines) + "\n")
    nine = sampling.nine_level_errors(levels, converted)
    print("sampling: linearity's nine levels fitted alone, " + " ".join(f"{e:+.4f}" for e in nine), file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"static_error_max_lsb = {abs(errors[index]):.4f}")
    print(f"static_error_lsb = {errors[index]:.4f}")
    print(f"static_error_level_v = {levels[index]:.4f}")
    print(f"static_error_spacing_mv = {spacing * 1e3:.2f}")
    print(f"nine_level_error_max_lsb = {np.max(np.abs(nine)):.4f}")
    print(f"levels = {levels.size}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"hold_drift_max_lsb_per_us = {np.max(np.abs(drift)):.3f}")
    print(f"ngspice_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasurementError, drawn.DrawnError, OSError) as error:
        sys.exit(f"sampling: {error}")
