#!/usr/bin/env python3
"""Decision weights of the drawn core against the decoder"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import drawn  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/extracted/cap_core.spice"
    print(f"reading {netlist}", file=sys.stderr)
    try:
        decoder = drawn.decoder_weights(ROOT / "rtl/sar_control.sv")
        weights = drawn.decision_weights(drawn.couplings(netlist), decoder)
    except drawn.DrawnError as error:
        sys.exit(f"drawn_weights: {error}")

    # Compare each decision with its decoder weight; the start-up search measures the top four
    print(f"{'bit':>3} {'up LSB':>9} {'down LSB':>9} {'decoder':>9} {'error':>7}")
    for bit in drawn.BITS:
        up, down = weights[bit]
        print(f"{bit:3d} {up:9.3f} {down:9.3f} {decoder[bit]:9.4f} {(up + down) / 2 - decoder[bit]:+7.3f}")
    print(f"decoder_error_max_lsb = {drawn.worst_gap(weights, decoder, range(6, -1, -1)):.4f}")


if __name__ == "__main__":
    main()
