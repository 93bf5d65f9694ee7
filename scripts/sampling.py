#!/usr/bin/env python3
"""Coast-Shaper static error of the sampled value"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, runs, sampling  # noqa: E402

# Two at a time, because signoff runs the other corners and benches beside this one
WORKERS = 2
ROUNDS = 4


def sweep(header, netlist, folder, levels, lsb_level=None):
    """Sample each level from rest in a deck of its own, and return its value at the sampling edge and its drift.

    The deck of lsb_level also steps the redundant 32, and its LSB comes back under the key "lsb".
    """
    jobs = []
    for level in levels:
        place = folder / f"level{round(level * 1e6):+08d}"
        place.mkdir(parents=True, exist_ok=True)
        title = f"Coast-Shaper sampled value of {level:+.4f} V"
        jobs.append((place, sampling.deck(title, header, netlist, level, lsb_step=level == lsb_level)))
    print(f"sampling: {len(jobs)} levels from {min(levels):+.4f} to {max(levels):+.4f} V", file=sys.stderr)
    runs.run_side_by_side(jobs, WORKERS)

    # Read each value and its drift over the last 100 ns of the hold, and the LSB step
    found = {}
    for level, (place, _) in zip(levels, jobs):
        time, top = sampling.read_samples(place / "samples.txt")
        settled, earlier = sampling.top_at(time, top, [sampling.READ, sampling.READ - sampling.SETTLE_CHECK])
        value, rate = sampling.at_sampling_edge(settled, earlier)
        found[level] = (float(value), float(rate))
        if level == lsb_level:
            stepped = sampling.top_at(time, top, [sampling.READ + 1e-9 + sampling.STEP_SETTLE])[0]
            found["lsb"] = sampling.lsb_volts(settled, stepped)
    return found


def main():
    header, netlist, folder = runs.signoff_inputs()

    # Sweep the grid, with the LSB step at 0 V
    # One LSB is the top-plate step of the redundant 32 over 32, the volts per code that linearity's fit finds.
    samples = sweep(header, netlist, folder, [float(level) for level in sampling.grid()], lsb_level=0.0)
    lsb = samples.pop("lsb")
    print(f"sampling: one decoded LSB is {lsb * 1e3:.4f} mV on the top plates", file=sys.stderr)

    # Add levels around the largest error until they are 5 mV apart there
    for round_index in range(ROUNDS + 1):
        levels = np.array(sorted(samples))
        sampled = np.array([samples[level][0] for level in levels])
        errors = sampling.static_errors(levels, sampled, lsb)
        index = sampling.worst(levels, errors)
        spacing = sampling.spacing_at(levels, index)
        print(f"sampling: largest error {errors[index]:+.4f} LSB at {levels[index]:+.4f} V, "
              f"{spacing * 1e3:.1f} mV from its neighbours", file=sys.stderr)
        if spacing <= sampling.FINE_SPACING + 1e-6 or round_index == ROUNDS:
            break
        samples.update(sweep(header, netlist, folder, [float(level) for level in sampling.levels_around(levels, index)]))

    # Report every level, then the figures
    drift = np.array([samples[level][1] for level in levels]) / lsb * 1e-6
    lines = ["level_v,sampled_v,error_lsb,drift_lsb_per_us"]
    for level, value, error, rate in zip(levels, sampled, errors, drift):
        print(f"sampling level {level:+.6f} V: sampled {value:+.6f} V, error {error:+.4f} LSB, "
              f"drift {rate:+.3f} LSB/us", file=sys.stderr)
        lines.append(f"{level:.6f},{value:.9f},{error:.5f},{rate:.4f}")
    (folder / "levels.csv").write_text("\n".join(lines) + "\n")
    nine = sampling.nine_level_errors(levels, sampled, lsb)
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
    except (runs.RunError, measure.MeasurementError, OSError) as error:
        sys.exit(f"sampling: {error}")
