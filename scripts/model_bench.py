#!/usr/bin/env python3
"""Coast-Shaper loop model fed by its block benches"""

import json
import math
import os
import resource
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import blocks, drawn, measure, model, runs, sampling  # noqa: E402

# Two runs at a time, because signoff runs the other corners and benches beside this one
WORKERS = 2
FIXED_SEED = 1

RECORD_LENGTH = 8192
SETTLE = 64

HOLD_LEVELS = (-0.79, -0.2, 0.0, 0.2, 0.79)

# Sample linearity's nine levels and the slow_cold bump's flanks, 19 levels in all, instead of the sampling
# bench's 41 and more, so that a corner stays within 10 CPU-minutes
SAMPLING_LEVELS = sampling.merge(sampling.LINEARITY_LEVELS, *[[sign * level for level in (0.05, 0.1, 0.15, 0.25, 0.3)]
                                                              for sign in (1, -1)])

NETWORK = ("a", "b", "gain", "gate_resp_r", "d11_step_lsb", "lsb_mv")
WEIGHTS = ("error_w256_lsb", "error_w128_lsb", "error_w64_lsb", "error_w32_lsb", "error_d11_lsb", "lsb_mv")
WEIGHT_LINES = tuple(f"weight_bit{bit}" for bit in drawn.BITS)
NOISE = ("vn_uv",)

# Print every decision's weight, which the weights deck measures but does not print
WEIGHT_MARKER = 'echo "lsb_mv = $&lsb_mv"'
WEIGHT_ECHO = """foreach k 10 9 8 7 6 5 4 3 2 1 0
  let weight_k = qdiff[$k] / lsb
  echo "weight_bit$k = $&weight_k"
end
"""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def block_jobs(header, netlist, folder, full):
    """Deck of each block run, by name; the sampling and hold runs only when full."""
    jobs = {
        "weights": blocks.adapt_deck(ROOT / "benches/weights.sp", "Coast-Shaper weights for the model", header, netlist,
                                     WEIGHT_MARKER, WEIGHT_ECHO),
        "network_gain": blocks.adapt_deck(ROOT / "benches/network_gain.sp", "Coast-Shaper network gain for the model",
                                          header, netlist),
        "comparator_noise": blocks.adapt_deck(ROOT / "benches/comparator_noise.sp",
                                              "Coast-Shaper comparator noise for the model", header, netlist),
    }
    if not full:
        return jobs
    for level in HOLD_LEVELS:
        deck = blocks.adapt_deck(ROOT / "benches/hold_leak.spice", f"Coast-Shaper hold leakage at {level:+.3f} V",
                                 header, netlist)
        jobs[f"hold{round(level * 1e6):+08d}"] = blocks.set_parameter(deck, "level", level)
    return jobs


def sampling_jobs(header, netlist, decoder):
    """Deck and decisions of each sampling level, the 0 V level with the LSB step."""
    jobs = {}
    for level in SAMPLING_LEVELS:
        decisions, _ = sampling.decide(level, decoder)
        title = f"Coast-Shaper sampled value of {level:+.4f} V for the model"
        jobs[f"level{round(level * 1e6):+08d}"] = (level, decisions,
                                                   sampling.deck(title, header, netlist, level, decisions, level == 0))
    return jobs


def run_decks(folder, decks):
    """Run named decks side by side, each in a folder of its own, and return each log's path."""
    pairs = []
    for name, deck in decks.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        pairs.append((place, deck))
    progress(f"{len(pairs)} block runs, {WORKERS} at a time")
    runs.run_side_by_side(pairs, WORKERS)
    return {name: folder / name / "run.log" for name in decks}


def sampled_curve(folder, jobs, decoder, lsb_volts, droop):
    """Sampled value of each level in LSB before the hold leakage, from the sampling decks.

    The code counts the decisions with the decoder's weights, as the sampling bench does. At slow_cold the
    weights deck reads w128 half an LSB high while the sampling decks show no step where w128 changes sign,
    and counting with the measured weights turned the 0.3 LSB bump into steps of 1 LSB. The leakage between
    the code's move and the read is taken off, because the model adds it back at each decision.
    """
    zero = [name for name, (level, _, _) in jobs.items() if level == 0]
    if len(zero) != 1:
        raise model.ModelError("the sampling levels lack 0 V")
    time, top = sampling.read_samples(folder / zero[0] / "samples.txt")
    residue, released = sampling.top_at(time, top, [sampling.READ, sampling.READ + 1e-9 + sampling.STEP_SETTLE])
    deck_lsb = sampling.lsb_volts(residue, released, jobs[zero[0]][1])
    progress(f"sampling decks: one LSB is {deck_lsb * 1e3:.4f} mV, the model's {lsb_volts * 1e3:.4f} mV")

    leak_time = sampling.READ - sampling.CODE_TIME
    levels, values = [], []
    for name, (level, decisions, _) in sorted(jobs.items(), key=lambda item: item[1][0]):
        time, top = sampling.read_samples(folder / name / "samples.txt")
        residue = sampling.top_at(time, top, [sampling.READ])[0]
        code = sum(sign * decoder[bit] for bit, sign in decisions.items())
        x = level / lsb_volts
        levels.append(x)
        values.append(code + residue / deck_lsb - droop(x) * leak_time)
    return np.array(levels), np.array(values)


def main():
    header, netlist, folder = runs.signoff_inputs()
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seeded = bool(seed_text)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        raise model.ModelError(f"SIGNOFF_TEMP and SIGNOFF_VREF must be set: {error}") from None
    seed = int(seed_text) if seeded else FIXED_SEED
    progress(f"corner {corner}, {'seed ' + seed_text + ', mismatch from the kit' if seeded else 'corner run'}")

    # Run the block decks
    decoder = drawn.decoder_weights(ROOT / "rtl" / "sar_control.sv")
    decks = block_jobs(header, netlist, folder, not seeded)
    levels = {} if seeded else sampling_jobs(header, netlist, decoder)
    logs = run_decks(folder, decks | {name: deck for name, (_, _, deck) in levels.items()})

    # Read the network, the weights and the comparator noise
    network = blocks.read_figures(logs["network_gain"], NETWORK)
    measured = blocks.read_figures(logs["weights"], WEIGHTS + WEIGHT_LINES)
    noise = blocks.read_figures(logs["comparator_noise"], NOISE)
    weights = np.array([measured[name] for name in WEIGHT_LINES])

    # Take the LSB from network_gain's step of decision 10, because that deck loads the gates with the comparator
    # as a conversion does and the weights deck leaves them open
    lsb_volts = network["lsb_mv"] * 1e-3 / weights[9]
    progress(f"one LSB is {lsb_volts * 1e3:.4f} mV on the top plates, {measured['lsb_mv']:.4f} mV with the gates open")
    progress("network: " + ", ".join(f"{name} {network[name]:.5g}" for name in NETWORK))
    progress("weights on the array (LSB): " + " ".join(f"{weight:.4f}" for weight in weights))
    progress(f"comparator noise {noise['vn_uv']:.1f} uV at the gates (an estimate from .noise)")

    # Draw the array's mismatch from the kit's cmim law at a corner run, where the models carry none
    halves = blocks.cdac_halves(netlist)
    if not seeded:
        sigma = blocks.cmim_sigma(os.environ.get("PDK_ROOT", "/opt/pdk"))
        drawn_errors = blocks.weight_mismatch(halves, sigma, np.random.default_rng(seed))
        true_weights = weights * (1 + drawn_errors)
        progress(f"cmim mismatch {sigma * 100:.2f} %/sqrt(um2), seed {seed}: weight errors (LSB) "
                 + " ".join(f"{value:+.3f}" for value in true_weights - weights))
    else:
        true_weights = weights

    # Refer kT/C, comparator noise and offset to the top plates
    top_cap, piece_cap = blocks.capacitances(netlist)
    redundant_half = sum(blocks.cmim_ff(w, l) for w, l in halves[model.REDUNDANT]) / 4 * 1e-15
    share = top_cap / (2 * vref * redundant_half / (32 * lsb_volts))
    response = network["gate_resp_r"]
    offset_gate = 3 * blocks.offset_sigma(os.environ.get("PDK_ROOT", "/opt/pdk"), netlist)
    integration_cap = 4 * piece_cap + top_cap / share / 2
    sampling_noise = math.sqrt(2) * blocks.kt_c_volts(temperature, top_cap) / lsb_volts
    integration_noise = blocks.kt_c_volts(temperature, integration_cap) / lsb_volts
    comparator_noise = noise["vn_uv"] * 1e-6 / response / lsb_volts
    offset = offset_gate / response / lsb_volts
    progress(f"C_T {top_cap * 1e12:.3f} pF, C_I {piece_cap * 1e12:.3f} pF, C_T/(C_T+C_P) {share:.4f}")
    progress(f"noise (LSB rms): sampling {sampling_noise:.4f}, integration {integration_noise:.4f}, "
             f"comparator {comparator_noise:.4f}; offset at 3 sigma {offset_gate * 1e3:.3f} mV at the gates, "
             f"{offset:.3f} LSB")

    parameters = model.Parameters(a=network["a"], b=network["b"], gain=network["gain"], weights=tuple(true_weights),
                                  lsb_volts=lsb_volts, gate_response=response, sampling_noise=sampling_noise,
                                  integration_noise=integration_noise, comparator_noise=comparator_noise,
                                  offset=offset)

    # Take the hold leakage and the sampled value at a corner run
    if not seeded:
        droop_levels = np.array(HOLD_LEVELS) / lsb_volts
        droop_rates = np.array([blocks.read_figures(logs[f"hold{round(level * 1e6):+08d}"], ("droop_v_per_us",))
                                ["droop_v_per_us"] for level in HOLD_LEVELS]) * 1e6 / lsb_volts
        progress("hold leakage (LSB/us): " + " ".join(f"{level:+.2f} V {rate * 1e-6:+.4f}"
                                                      for level, rate in zip(HOLD_LEVELS, droop_rates)))
        parameters = replace(parameters, droop_levels=tuple(droop_levels), droop_rates=tuple(droop_rates))
        x, sampled = sampled_curve(folder, levels, decoder, lsb_volts, parameters.droop)
        errors = x - sampled
        gain, _, _ = measure.fit_gain_offset(x, sampled)
        line = sampling.static_errors(x, sampled)
        progress(f"sampled value: gain {gain:.5f}, largest error after a line fit {np.max(np.abs(line)):.4f} LSB")
        parameters = replace(parameters, error_levels=tuple(x), errors=tuple(errors))

    # Keep the loop's parameters beside the logs, for search studies and the datasheet's plots
    (folder / "parameters.json").write_text(json.dumps({"seed": seed, **asdict(parameters)}, indent=1) + "\n")

    # Run the search and the tone with the offset at either sign, and keep the worse
    outcome = model.evaluate(parameters, seed, RECORD_LENGTH, SETTLE, report=progress)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Print the figures
    print(f"sndr_db = {outcome.sndr_db:.3f}")
    print(f"sndr_precal_db = {outcome.sndr_precal_db:.3f}")
    print(f"cal_clocks = {outcome.cal_clocks}")
    print(f"cal_error_lsb = {outcome.cal_error_lsb:.4f}")
    print(f"cal_err = {int(outcome.cal_err)}")
    print(f"ntf_zero = {model.ntf_zero(parameters):.5f}")
    print(f"ntf_pole = {model.ntf_pole(parameters):.5f}")
    print(f"full_scale_vpp = {outcome.full_scale_vpp:.4f}")
    print(f"crest_margin_lsb = {outcome.crest_margin_lsb:.3f}")
    print(f"offset_3sigma_mv = {offset_gate * 1e3:.4f}")
    print(f"ngspice_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasurementError, drawn.DrawnError, blocks.BlockError, model.ModelError,
            OSError) as error:
        sys.exit(f"model: {error}")
