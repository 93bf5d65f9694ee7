#!/usr/bin/env python3
"""Coast-Shaper start-up search rules on a model run's loops"""

import argparse
import json
import math
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from coastshaper import model, search  # noqa: E402

# Rules compared, each with its block lengths (w32 first), dither and carried fraction
RULES = {
    "former": ((32, 32, 16, 16), False, False),
    "longer": ((64, 16, 16, 16), False, False),
    "carried": ((64, 16, 16, 16), False, True),
    "dithered": ((64, 16, 16, 16), True, True),
}

# Noise draws of a loop start here, away from the seeds of the model runs
DRAW_SEED = 100000


class StudyError(ValueError):
    """A parameters file that is missing or cannot be read."""


def load(path):
    """Loop parameters and seed that the model bench wrote into a run folder."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    names = {item.name for item in fields(model.Parameters)}
    if not isinstance(data, dict) or set(data) != names | {"seed"}:
        raise StudyError(f"{path}: the keys are not the seed and the loop parameters")
    seed = data.pop("seed")
    if not isinstance(seed, int):
        raise StudyError(f"{path}: seed {seed!r} is not a whole number")
    try:
        parameters = model.Parameters(**{name: tuple(value) if isinstance(value, list) else value
                                         for name, value in data.items()})
    except (TypeError, model.ModelError) as error:
        raise StudyError(f"{path}: {error}") from None
    return parameters, seed


def worst_error(parameters, noise_seed, rule):
    """Largest calibration error of the four weights with the offset at either sign (LSB)."""
    lengths, dither, carry = RULES[rule]
    worst = 0.0
    for sign in (1, -1):
        loop = model.Loop(model.with_offset(parameters, sign), noise_seed)
        result = search.run_search(loop, lengths, dither=dither, carry=carry)
        if result.cal_err:
            return math.inf
        errors = search.calibration_error(result.words, loop.weights_true)
        worst = max(worst, max(abs(value) for value in errors.values()))
    return worst


def study(paths, rule, draws, offset_scale=1.0):
    """Worst error at each run's own noise seed, then the rms and 95th percentile over further noise draws."""
    own = []
    drawn = []
    for path in paths:
        parameters, seed = load(path)
        parameters = replace(parameters, offset=offset_scale * parameters.offset)
        own.append(worst_error(parameters, seed, rule))
        drawn.extend(worst_error(parameters, DRAW_SEED + draw, rule) for draw in range(draws))
    drawn = np.array(drawn)
    spread = (math.sqrt(float(np.mean(drawn ** 2))), float(np.percentile(drawn, 95))) if draws else (math.nan,) * 2
    return own, spread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="run folders holding parameters.json")
    parser.add_argument("--draws", type=int, default=0, help="further noise draws of each loop")
    parser.add_argument("--offset-scale", type=float, default=1.0, help="factor on each loop's 3-sigma offset")
    options = parser.parse_args()

    paths = [folder / "parameters.json" for folder in options.runs]
    try:
        for rule in RULES:
            print(f"search_study: rule {rule}, {len(paths)} loops, offset times {options.offset_scale}",
                  file=sys.stderr, flush=True)
            own, (rms, percentile) = study(paths, rule, options.draws, options.offset_scale)
            lengths, dither, carry = RULES[rule]
            print(f"{rule}: lengths {lengths}, dither {int(dither)}, carried {int(carry)}, "
                  f"{search.search_clocks(lengths)} clocks")
            for path, value in zip(paths, own):
                print(f"  {path.parent.name}: {value:.4f} LSB")
            print(f"{rule}_worst_lsb = {max(own):.4f}")
            if options.draws:
                print(f"{rule}_drawn_rms_lsb = {rms:.4f}")
                print(f"{rule}_drawn_p95_lsb = {percentile:.4f}")
    except StudyError as error:
        sys.exit(f"search_study: {error}")


if __name__ == "__main__":
    main()
