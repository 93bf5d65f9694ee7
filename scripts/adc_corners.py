#!/usr/bin/env python3
"""Coast-Shaper whole circuit and network at a corner"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import blocks, measure, model, record, runs, windows  # noqa: E402

CONVERSIONS = 8
SETTLING_CONVERSIONS = 4
TONE = 250e3
PHASE_DEGREES = 153.28125

# The sampled value trails the stimulus through the source and the input switch by a nanosecond or two
DELAY_LIMIT = 10e-9

# The kick drives the first conversion about 30 LSB past full scale, and the zero is fitted on its decay
KICK_RESIDUE_MIN = 15e-3

WHOLE_DECK = ROOT / "benches" / "adc_corners.sp"
NETWORK_DECK = ROOT / "benches" / "network_gain.sp"


def deck_body(path):
    """A deck's lines after its title and its include of the common bench, with the project's root filled in."""
    lines = path.read_text().splitlines()[1:]
    lines = [line for line in lines if not line.startswith(".include $ROOT/benches/adc_common.spice")]
    while lines and lines[-1].strip() in ("", ".end"):
        lines.pop()
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def whole_deck(header, netlist, folder):
    """The whole-circuit deck of this bench, built on the common bench."""
    return runs.whole_circuit_deck("Coast-Shaper whole circuit, 12 conversions of a -1 dBFS tone at fs/8",
                                   header, netlist, folder, {}, deck_body(WHOLE_DECK))


def main():
    header, netlist, place = runs.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Run the whole circuit and the network side by side
    folder, network = place / "whole", place / "network"
    network.mkdir(parents=True, exist_ok=True)
    network_deck = blocks.adapt_deck(NETWORK_DECK, "Coast-Shaper network gain beside the whole circuit", header,
                                     netlist)
    runs.run_side_by_side([(folder, whole_deck(header, netlist, folder)), (network, network_deck)], 2)
    loop = blocks.read_figures(network / "run.log", ("a", "b", "gain"))

    # Read the codes at each valid strobe
    needed = SETTLING_CONVERSIONS + CONVERSIONS
    all_edges, all_codes = record.read_conversions(folder, needed)
    edges, codes = all_edges[SETTLING_CONVERSIONS:needed], all_codes[SETTLING_CONVERSIONS:needed]
    print(f"read {codes.size} codes from {edges[0] * 1e6:.3f} us to {edges[-1] * 1e6:.3f} us")

    # Fit a sine of the tone's frequency, so that the phase takes up the tracking delay
    instants = record.sampling_instants(edges)
    sampled = record.stimulus(instants, record.TONE_PEAK, TONE, PHASE_DEGREES)
    amplitude, phase, offset, residual = measure.fit_tone(instants, codes, TONE)
    delay = math.remainder(math.radians(PHASE_DEGREES) - phase, 2 * math.pi) / (2 * math.pi * TONE)
    if abs(delay) > DELAY_LIMIT:
        sys.exit(f"adc_corners: the codes trail the stimulus by {delay * 1e9:.1f} ns, so they do not follow it")
    for number, (volts, code, error) in enumerate(zip(sampled, codes, residual), SETTLING_CONVERSIONS):
        print(f"conversion {number}: input {volts:+.4f} V, code {code / measure.LSB_CODE:+9.3f} LSB, "
              f"error {error / measure.LSB_CODE:+.3f} LSB")
    print(f"input_min_v = {sampled.min():.4f}")
    print(f"input_max_v = {sampled.max():.4f}")
    print(f"error_max_lsb = {max(abs(residual)) / measure.LSB_CODE:.4f}")
    print(f"sampling_delay_ns = {delay * 1e9:.3f}")

    # Report the range that the fitted gain gives, and the -1 dBFS tone's distance from the end code
    gain = amplitude / record.TONE_PEAK
    print(f"gain_lsb_per_v = {gain / measure.LSB_CODE:.2f}")
    print(f"offset_lsb = {offset / measure.LSB_CODE:.3f}")
    print(f"full_scale_vpp = {measure.full_scale_vpp(gain):.4f}")
    print(f"crest_margin_lsb = {measure.crest_margin_lsb(gain, offset, record.TONE_PEAK):.3f}")
    peak, full_scale = measure.peak_code_lsb(codes)
    print(f"peak_code_lsb = {peak:.2f}")
    print(f"full_scale_codes = {int(full_scale)}")

    # Check every decision from reset on against the gates just before its strobe
    waves = record.read_waves(folder)
    strobes, gate, decisions = record.decisions(waves, vdd)
    print(f"strobes = {strobes.size}")
    record.report_decisions(gate, decisions)
    unforced = windows.unforced_in_run(folder, strobes).size
    print(f"unforced_strobes = {unforced}")
    if unforced:
        sys.exit(f"adc_corners: {unforced} strobes fall outside the forced decision windows")

    # Fit the loop's zero on the pieces, from the cleared state before the kicked first conversion
    pieces = record.read_pieces(folder)
    residue = record.residue_before_integration(waves, all_edges[:needed])
    integrated = record.piece_voltage(pieces, all_edges[:needed])
    cleared = record.piece_voltage(pieces, all_edges[:1] - record.FRAME)[0]
    if abs(residue[0]) < KICK_RESIDUE_MIN:
        sys.exit(f"adc_corners: the kicked conversion left {residue[0] * 1e3:.2f} mV, too little to fit the zero on")
    zero, share, constant, spread = measure.fit_ntf_zero(residue, integrated, initial=cleared)
    print(f"kick_residue_mv = {residue[0] * 1e3:.3f}")
    print(f"cleared_uv = {cleared * 1e6:.2f}")
    print(f"ntf_zero = {zero:.4f}")
    print(f"ntf_zero_stderr = {spread:.4f}")
    print(f"ntf_b = {share:.4f}")
    print(f"ntf_constant_uv = {constant * 1e6:.2f}")

    # Compare with the zero that the model takes from the network run
    predicted = model.ntf_zero(model.Parameters(a=loop["a"], b=loop["b"], gain=loop["gain"]))
    print(f"ntf_zero_model = {predicted:.4f}")
    print(f"ntf_zero_diff = {abs(predicted - zero):.4f}")


if __name__ == "__main__":
    main()
