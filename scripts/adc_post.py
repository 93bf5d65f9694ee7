#!/usr/bin/env python3
"""Coast-Shaper whole-circuit figures"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure  # noqa: E402

CLOCK = 31.25e-9
FRAME = 16 * CLOCK
AMPLITUDE = 2 * 0.40112
SETTLING_CONVERSIONS = 4
RESET_RELEASE = 100e-9
MODES = {"typical": (128, 15625.0), "corners": (8, 62500.0)}


def load_waves(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 8:
        raise measure.MeasurementError(f"{path}: expected 4 time/value pairs, got shape {table.shape}")
    return table[:, 0], table[:, 1] - table[:, 3], table[:, 5], table[:, 7]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit(f"usage: adc_post.py {'|'.join(MODES)}")
    conversions, tone = MODES[sys.argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])

    # Read the codes at each valid strobe
    changes = measure.read_vcd(folder / "dout.vcd")
    edges = measure.rising_edges(changes["xadc.xlogic.dvalid"])
    needed = SETTLING_CONVERSIONS + conversions
    if len(edges) < needed:
        raise measure.MeasurementError(f"{len(edges)} conversions in the run, {needed} needed")
    if edges[0] > RESET_RELEASE + 2 * FRAME:
        raise measure.MeasurementError(f"first conversion at {edges[0] * 1e9:.0f} ns, not right after reset")
    edges = np.array(edges[SETTLING_CONVERSIONS:needed])
    bits = [f"xadc.xlogic.dout{k}" for k in range(15, -1, -1)]
    codes = np.array([measure.twos_complement("".join(measure.value_at(changes[b], t + CLOCK / 2) for b in bits))
                      for t in edges], dtype=float)
    print(f"read {codes.size} codes from {edges[0] * 1e6:.3f} us to {edges[-1] * 1e6:.3f} us")

    # Stimulus at each sampling instant, the fall of clock 2
    sampled = AMPLITUDE * np.sin(2 * math.pi * tone * (edges - 11.5 * CLOCK))
    print(f"error_max_lsb = {measure.error_max_lsb(sampled, codes):.4f}")
    peak, full_scale = measure.peak_code_lsb(codes)
    print(f"peak_code_lsb = {peak:.2f}")
    print(f"full_scale_codes = {int(full_scale)}")

    # Residue before integration and integrated voltage after it, from the top plates
    time, top, vdda_current, vref_current = load_waves(folder / "waves.txt")
    residue = np.interp(edges - 1e-9, time, top)
    integrated = np.interp(edges + CLOCK - 1e-9, time, top)
    zero, share = measure.fit_ntf_zero(residue, integrated)
    print(f"ntf_zero = {zero:.4f}")
    print(f"ntf_b = {share:.4f}")

    if sys.argv[1] == "typical":
        band_bins = conversions // 32
        print(f"sndr_db = {measure.sndr_db(codes, 1, band_bins):.2f}")
        start, stop = edges[0] - FRAME, edges[-1]
        power = measure.average_power_uw(time, [(vdd, vdda_current), (vref, vref_current)], start, stop)
        print(f"analog_power_uw = {power:.2f}")
        print(f"vdda_power_uw = {measure.average_power_uw(time, [(vdd, vdda_current)], start, stop):.2f}")


if __name__ == "__main__":
    main()
