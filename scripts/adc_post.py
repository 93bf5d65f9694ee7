#!/usr/bin/env python3
"""Coast-Shaper whole-circuit figures of a corner run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, record  # noqa: E402

CONVERSIONS = 8
SETTLING_CONVERSIONS = 4
TONE = 62500.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the codes at each valid strobe
    needed = SETTLING_CONVERSIONS + CONVERSIONS
    edges, codes = record.read_conversions(folder, needed)
    edges, codes = edges[SETTLING_CONVERSIONS:needed], codes[SETTLING_CONVERSIONS:needed]
    print(f"read {codes.size} codes from {edges[0] * 1e6:.3f} us to {edges[-1] * 1e6:.3f} us")

    # Fit the codes to the stimulus at each sampling instant
    sampled = record.stimulus(record.sampling_instants(edges), record.TONE_PEAK, TONE)
    print(f"error_max_lsb = {measure.error_max_lsb(sampled, codes):.4f}")
    peak, full_scale = measure.peak_code_lsb(codes)
    print(f"peak_code_lsb = {peak:.2f}")
    print(f"full_scale_codes = {int(full_scale)}")

    # Check every decision from reset on against the gates just before its strobe
    waves = record.read_waves(folder)
    strobes, gate, decisions = record.decisions(waves, vdd)
    print(f"strobes = {strobes.size}")
    record.report_decisions(gate, decisions)

    # Fit the loop's zero to the residue before integration and the voltage after it
    residue = record.residue_before_integration(waves, edges)
    integrated = record.top_plate_at(waves, edges + record.CLOCK - 1e-9)
    zero, share = measure.fit_ntf_zero(residue, integrated)
    print(f"ntf_zero = {zero:.4f}")
    print(f"ntf_b = {share:.4f}")


if __name__ == "__main__":
    main()
