"""Coast-Shaper whole-circuit run records"""

import math
from pathlib import Path

import numpy as np

from . import measure

CLOCK = 31.25e-9
FRAME = 16 * CLOCK
RESET_RELEASE = 100e-9

# Differential peak of the -1 dBFS tone of 1.8 Vpp
TONE_PEAK = 0.80224

# Columns of waves.txt, in the order of the deck's wrdata
WAVES = ("topp", "topn", "vdda_current", "vref_current", "gatep", "gaten", "strobe", "comp_p")

# Columns of pieces.txt in adc_corners: both plates of each integration piece, the TOPP plate first
PIECES = ("a1", "b1", "a2", "b2", "a3", "b3", "a4", "b4")

# Pieces read once integrate has opened at rise 15 and before the gate reset opens at fall 15
PIECE_AFTER_VALID = CLOCK + 8e-9

# The dvalid strobe rises 11.5 clocks after the sampling instant, the fall of clock 2
SAMPLE_BEFORE_VALID = 11.5 * CLOCK

# Gate voltage read just before the strobe, and the latched decision well after it
GATE_BEFORE_STROBE = 50e-12
DECISION_AFTER_STROBE = 10e-9


def read_codes(folder):
    """Times of the dvalid strobes and the code at each, in LSB/32, of a run's dout.vcd."""
    changes = measure.read_vcd(Path(folder) / "dout.vcd")
    if "xadc.xlogic.dvalid" not in changes:
        raise measure.MeasurementError(f"{folder}: dout.vcd has no dvalid")
    edges = np.array(measure.rising_edges(changes["xadc.xlogic.dvalid"]))
    bits = [f"xadc.xlogic.dout{k}" for k in range(15, -1, -1)]
    missing = [bit for bit in bits if bit not in changes]
    if missing:
        raise measure.MeasurementError(f"{folder}: dout.vcd lacks {', '.join(missing)}")
    codes = np.array([measure.twos_complement("".join(measure.value_at(changes[bit], t + CLOCK / 2) for bit in bits))
                      for t in edges], dtype=float)
    return edges, codes


def read_conversions(folder, needed):
    """Valid edges and codes of a run that must hold at least the needed conversions, the first right after reset."""
    edges, codes = read_codes(folder)
    if edges.size < needed:
        raise measure.MeasurementError(f"{folder}: {edges.size} conversions in the run, {needed} needed")
    if edges[0] > RESET_RELEASE + 2 * FRAME:
        raise measure.MeasurementError(f"{folder}: first conversion at {edges[0] * 1e9:.0f} ns, not right after reset")
    return edges, codes


def read_waves(folder):
    """The analog waveforms of a run's waves.txt, by name, with their common time axis."""
    path = Path(folder) / "waves.txt"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(WAVES) or table.shape[0] < 2:
        raise measure.MeasurementError(f"{path}: expected {len(WAVES)} time/value pairs, got shape {table.shape}")
    waves = {name: table[:, 2 * k + 1] for k, name in enumerate(WAVES)}
    waves["time"] = table[:, 0]
    return waves


def sampling_instants(valid_edges):
    return np.asarray(valid_edges) - SAMPLE_BEFORE_VALID


def stimulus(instants, amplitude, frequency, phase_degrees=0.0, offset=0.0):
    """Differential input of the bench at each sampling instant."""
    return offset + amplitude * np.sin(2 * math.pi * frequency * np.asarray(instants) + math.radians(phase_degrees))


def decisions(waves, vdd):
    """Differential gate voltage just before each strobe, and the decision latched after it (+1 for COMP_P high)."""
    time = waves["time"]
    strobes = measure.crossings(time, waves["strobe"], vdd / 2)
    strobes = strobes[(strobes - GATE_BEFORE_STROBE > time[0]) & (strobes + DECISION_AFTER_STROBE < time[-1])]
    if strobes.size < 2:
        raise measure.MeasurementError(f"{strobes.size} strobes in the record")
    gate = np.interp(strobes - GATE_BEFORE_STROBE, time, waves["gatep"] - waves["gaten"])
    latched = np.interp(strobes + DECISION_AFTER_STROBE, time, waves["comp_p"])
    return strobes, gate, np.where(latched > vdd / 2, 1.0, -1.0)


def report_decisions(inputs, decisions):
    """Print the fitted threshold and the wrong decisions of a run."""
    threshold, distance, wrong = measure.decision_threshold(inputs, decisions)
    print(f"decision_offset_mv = {threshold * 1e3:.3f}")
    print(f"wrong_decision_max_mv = {distance * 1e3:.3f}")
    print(f"wrong_decisions = {wrong}")


def top_plate_at(waves, times):
    """Differential top-plate voltage at the given times."""
    return np.interp(times, waves["time"], waves["topp"] - waves["topn"])


def residue_before_integration(waves, valid_edges):
    """Top-plate residue after the last step of each conversion, just before its valid strobe."""
    return top_plate_at(waves, np.asarray(valid_edges) - 1e-9)


def read_pieces(folder):
    """Time and the mean voltage across the four integration pieces, TOPP plate less TOPN plate, of pieces.txt."""
    path = Path(folder) / "pieces.txt"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(PIECES) or table.shape[0] < 2:
        raise measure.MeasurementError(f"{path}: expected {len(PIECES)} time/value pairs, got shape {table.shape}")
    plates = table[:, 1::2]
    return table[:, 0], (plates[:, 0::2] - plates[:, 1::2]).mean(axis=1)


def piece_voltage(pieces, valid_edges):
    """Voltage held on the pieces after the integration of each conversion, once integrate has opened."""
    time, voltage = pieces
    times = np.asarray(valid_edges) + PIECE_AFTER_VALID
    if times.min() < time[0] or times.max() > time[-1]:
        raise measure.MeasurementError("pieces: a reading falls outside the record")
    return np.interp(times, time, voltage)
