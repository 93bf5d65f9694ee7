#!/usr/bin/env python3
"""Coast-Shaper datasheet plots"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.signal import windows  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import measure, model, record, search  # noqa: E402

DOC = ROOT / "doc"
RECORD_LENGTH = 8192
SETTLE = 64
LEVELS_DBFS = (-60, -50, -40, -30, -20, -15, -10, -6, -3, -2, -1)
FIGURE_SIZE = (6.4, 3.6)


def read_parameters(run):
    """Loop parameters and seed that a model run kept beside its logs."""
    path = Path(run) / "parameters.json"
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} is missing: give a folder of a model run")
    values = json.loads(path.read_text())
    seed = values.pop("seed")
    return model.Parameters(**{key: tuple(value) if isinstance(value, list) else value
                               for key, value in values.items()}), seed


def spectrum_dbfs(codes):
    """Windowed spectrum of a record of codes in LSB/32, in dB against a full-scale sine."""
    data = np.asarray(codes, dtype=float) / measure.LSB_CODE
    window = windows.blackmanharris(data.size, sym=False)
    power = np.abs(np.fft.rfft((data - data.mean()) * window)) ** 2
    full_scale = (sum(model.NOMINAL_LSB) * data.size * window.mean() / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def plot_spectrum(frequencies, levels, title, path, band=model.BAND, marker=None):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequencies[1:], levels[1:], linewidth=0.8, marker=marker, markersize=3)
    axes.axvline(band, color="grey", linestyle="--", linewidth=0.8)
    axes.text(band * 1.05, -20, "62.5 kHz", color="grey", fontsize=8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-160, 5)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def calibrated_tone(parameters, seed, peak):
    """Codes of a coherent tone after the start-up search, with the stored words."""
    loop = model.Loop(parameters, seed)
    result = search.run_search(loop)
    signal_bin = model.tone_bin(RECORD_LENGTH)
    decisions = model.tone_record(loop, peak, RECORD_LENGTH, signal_bin, SETTLE)
    return model.decode(decisions, result.register_words), signal_bin, result


def model_plots(run, corner):
    parameters, seed = read_parameters(run)
    band = model.band_bins(RECORD_LENGTH)

    # Spectrum of the -1 dBFS tone after calibration
    codes, signal_bin, result = calibrated_tone(parameters, seed, parameters.tone_peak())
    sndr = model.sndr_db(codes, signal_bin, band)
    frequencies = np.fft.rfftfreq(RECORD_LENGTH, 1 / model.SAMPLE_RATE)
    plot_spectrum(frequencies, spectrum_dbfs(codes),
                  f"Model at {corner}, -1 dBFS near 10 kHz, {RECORD_LENGTH} conversions: SNDR {sndr:.1f} dB",
                  DOC / "spectrum_model.png")

    # SNDR against input level
    sndrs = []
    for level in LEVELS_DBFS:
        codes, signal_bin, _ = calibrated_tone(parameters, seed, parameters.tone_peak() * 10 ** ((level + 1) / 20))
        sndrs.append(model.sndr_db(codes, signal_bin, band))
        print(f"datasheet_plots: {level:+d} dBFS gives {sndrs[-1]:.2f} dB")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(LEVELS_DBFS, sndrs, marker="o", linewidth=0.8)
    axes.axhline(70, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR over 62.5 kHz (dB)")
    axes.set_title(f"Model at {corner}, after calibration", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "sndr_vs_level.png", dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {DOC / 'sndr_vs_level.png'}")

    # Running estimate of each weight through its blocks
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index in search.ORDER:
        counted = [(number, conversion) for number, conversion in enumerate(result.conversions)
                   if conversion.counted and conversion.force[0] == index]
        plus = [c.code for _, c in counted if c.force[1] > 0]
        minus = [c.code for _, c in counted if c.force[1] < 0]
        counts = np.arange(1, len(plus) + 1)
        true = parameters.weights[index] / (parameters.weights[4] / 32)
        sums = np.cumsum(minus) - np.cumsum(plus)
        estimates = (search.NOMINAL[index] + sums / (2 * counts)) / measure.LSB_CODE - true
        clocks = [search.RELEASE_CLOCKS + search.CLOCKS_PER_CONVERSION * (number + 1)
                  for number, conversion in counted if conversion.force[1] < 0]
        axes.plot(clocks, estimates, linewidth=0.9, label=search.WEIGHT_NAMES[index])
    axes.axhspan(-0.15, 0.15, color="grey", alpha=0.2)
    axes.set_xlabel("Clock after reset")
    axes.set_ylabel("Estimate less true weight (LSB)")
    axes.set_ylim(-1, 1)
    axes.set_title(f"Model at {corner}: each weight's estimate through its minus block", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "search_convergence.png", dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {DOC / 'search_convergence.png'}")


def transistor_plot(run):
    """Spectrum of a whole-circuit record on transistors, from the codes of its run folder."""
    _, codes = record.read_codes(run)
    kept = codes[-128:]
    if kept.size < 128:
        sys.exit(f"datasheet_plots: {run} holds {codes.size} conversions, 128 needed")
    data = kept / measure.LSB_CODE
    power = np.abs(np.fft.rfft(data - data.mean())) ** 2
    full_scale = (sum(model.NOMINAL_LSB) * data.size / 2) ** 2
    levels = 10 * np.log10(np.maximum(power / full_scale, 1e-30))
    frequencies = np.fft.rfftfreq(data.size, 1 / model.SAMPLE_RATE)
    sndr = measure.sndr_db(kept, 1, 4)
    plot_spectrum(frequencies, levels, f"Transistors at tt, -1 dBFS at fs/128, 128 conversions, no window: "
                  f"SNDR {sndr:.1f} dB", DOC / "spectrum_transistors.png", marker="o")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots into doc/.")
    parser.add_argument("--model-run", required=True, help="run folder of the model bench, holding parameters.json")
    parser.add_argument("--corner", default="tt", help="corner of that run, for the titles")
    parser.add_argument("--transistor-run", required=True, help="run folder of a 128-conversion record")
    arguments = parser.parse_args()
    model_plots(arguments.model_run, arguments.corner)
    transistor_plot(arguments.transistor_run)


if __name__ == "__main__":
    main()
