#!/usr/bin/env python3
"""Coast-Shaper typical SNDR from segments run side by side"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, record, runs  # noqa: E402

KEPT_TOTAL = 128
LEAD_IN = 8
TONE = 2e6 / 128
BAND_BINS = 4
SIGNAL_BIN = 1


def segment_parameters(segment, kept):
    """Tone phase and stop time of one segment, so that its kept conversions continue the record."""
    shift = segment * kept * record.FRAME
    phase = math.fmod(360.0 * TONE * shift, 360.0)
    stop = record.RESET_RELEASE + (LEAD_IN + kept + 1) * record.FRAME + 0.2e-6
    return {"ftone": TONE, "phase": f"{phase:.9f}", "tstop": f"{stop * 1e6:.4f}u", "vdc": 0,
            "amplitude": record.TONE_PEAK}


def summarize(places, kept, vdd, vref):
    """Stitch the kept codes of the segments, and print the spectrum, the decisions and the power."""
    codes, gate, decided, power = [], [], [], []
    for segment, place in enumerate(places):
        edges, segment_codes = record.read_conversions(place, LEAD_IN + kept)
        edges, segment_codes = edges[LEAD_IN:LEAD_IN + kept], segment_codes[LEAD_IN:LEAD_IN + kept]
        waves = record.read_waves(place)
        codes.append(segment_codes)
        strobes, inputs, decisions = record.decisions(waves, vdd)
        inside = (strobes > edges[0] - record.FRAME) & (strobes < edges[-1])
        gate.append(inputs[inside])
        decided.append(decisions[inside])
        start, stop = edges[0] - record.FRAME, edges[-1]
        supplies = [(vdd, waves["vdda_current"]), (vref, waves["vref_current"])]
        power.append(measure.average_power_uw(waves["time"], supplies, start, stop))
        print(f"segment {segment}: {segment_codes.size} codes, {inside.sum()} strobes, {power[-1]:.2f} uW",
              file=sys.stderr)
    codes = np.concatenate(codes)

    # Report the spectrum, the decisions and the power
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    print(f"sndr_db = {measure.sndr_db(codes, SIGNAL_BIN, BAND_BINS):.2f}")
    print(f"hd3_dbc = {10 * math.log10(spectrum[3 * SIGNAL_BIN] / spectrum[SIGNAL_BIN]):.2f}")
    record.report_decisions(np.concatenate(gate), np.concatenate(decided))
    print(f"strobes = {sum(part.size for part in gate)}")
    print(f"analog_power_uw = {np.mean(power):.2f}")
    return codes


def main():
    segments = int(os.environ.get("ADC_SEGMENTS", "8"))
    if segments < 1 or KEPT_TOTAL % segments:
        sys.exit(f"adc_typical: ADC_SEGMENTS={segments} does not divide {KEPT_TOTAL} conversions")
    kept = KEPT_TOTAL // segments
    header, netlist, folder = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])

    # Run every segment from reset, side by side
    print(f"adc_typical: {segments} segments of {LEAD_IN} + {kept} conversions", file=sys.stderr)
    jobs = []
    for segment in range(segments):
        place = folder / f"segment{segment:02d}"
        title = f"Coast-Shaper whole circuit, segment {segment} of a -1 dBFS tone at fs/128"
        jobs.append((place, runs.whole_circuit_deck(title, header, netlist, place, segment_parameters(segment, kept))))
    try:
        runs.run_side_by_side(jobs, segments)
    except runs.RunError as error:
        sys.exit(f"adc_typical: {error}")

    # Stitch the kept codes and report them
    codes = summarize([place for place, _ in jobs], kept, vdd, vref)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")


if __name__ == "__main__":
    main()
