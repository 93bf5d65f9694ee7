#!/usr/bin/env python3
"""Coast-Shaper typical SNDR from segments run side by side"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import measure, record, runs, stitch, windows  # noqa: E402

KEPT_TOTAL = 128
LEAD_IN = 8
BAND_BINS = 4
SIGNAL_BIN = 1


def report_segment(kept):
    """A report of one segment's conversions, printed as soon as its ngspice run has passed."""
    def report(folder, cpu):
        _, codes = record.read_conversions(folder, LEAD_IN + kept)
        lead_in = " ".join(f"{code:.0f}" for code in codes[:LEAD_IN])
        kept_codes = " ".join(f"{code:.0f}" for code in codes[LEAD_IN:LEAD_IN + kept])
        sys.stderr.write(f"{folder.name}: {codes.size} conversions in {cpu:.1f} CPU-seconds\n"
                         f"{folder.name} lead-in codes (LSB/32): {lead_in}\n"
                         f"{folder.name} kept codes (LSB/32): {kept_codes}\n")
        sys.stderr.flush()
    return report


def report_stitch(places, kept):
    """Compare the lead-in codes of each segment with the kept codes of the segments before."""
    if len(places) < 2:
        print("stitch: one continuous segment, nothing stitched", file=sys.stderr)
        return
    codes = [record.read_conversions(place, LEAD_IN + kept)[1][:LEAD_IN + kept] for place in places]
    result = stitch.compare(codes, kept, LEAD_IN)
    for index, (agreeing, compared) in enumerate(zip(result.agreeing, result.compared)):
        if compared:
            print(f"stitch: lead-in conversion {index} agrees in {agreeing} of {compared} segments", file=sys.stderr)
    if result.settled_from() < LEAD_IN:
        print(f"stitch: every lead-in conversion from {result.settled_from()} on agrees", file=sys.stderr)
    else:
        print("stitch: the last lead-in conversion differs in at least one segment", file=sys.stderr)
    print(f"stitch_pairs = {result.pairs}")
    print(f"stitch_mismatches = {result.mismatches}")
    print(f"stitch_difference_max_lsb = {result.difference_max_lsb:.3f}")
    print(f"stitch_settled_lead_in = {result.settled_from()}")


def summarize(places, kept, vdd, vref):
    """Stitch the kept codes of the segments, and print the spectrum, the decisions and the power."""
    codes, gate, decided, power = [], [], [], []
    unforced = 0
    for segment, place in enumerate(places):
        edges, segment_codes = record.read_conversions(place, LEAD_IN + kept)
        edges, segment_codes = edges[LEAD_IN:LEAD_IN + kept], segment_codes[LEAD_IN:LEAD_IN + kept]
        waves = record.read_waves(place)
        codes.append(segment_codes)
        strobes, inputs, decisions = record.decisions(waves, vdd)
        unforced += windows.unforced_in_run(place, strobes).size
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
    print(f"unforced_strobes = {unforced}")
    print(f"analog_power_uw = {np.mean(power):.2f}")
    return codes, unforced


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
        parameters = stitch.segment_parameters(segment, kept, LEAD_IN)
        jobs.append((place, runs.whole_circuit_deck(title, header, netlist, place, parameters)))
    try:
        runs.run_side_by_side(jobs, segments, report_segment(kept))
    except runs.RunError as error:
        sys.exit(f"adc_typical: {error}")

    # Check the stitch, then stitch the kept codes and report them
    places = [place for place, _ in jobs]
    try:
        report_stitch(places, kept)
    except measure.MeasurementError as error:
        sys.exit(f"adc_typical: {error}")
    codes, unforced = summarize(places, kept, vdd, vref)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    if unforced:
        sys.exit(f"adc_typical: {unforced} strobes fall outside the forced decision windows")


if __name__ == "__main__":
    main()
