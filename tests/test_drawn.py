"""Decision weights of the drawn core"""

import subprocess
import sys
from pathlib import Path

import pytest

from coastshaper import drawn

ROOT = Path(__file__).resolve().parents[1]
HALVES = {10: 256, 9: 128, 8: 64, 7: 32, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1}


def binary_core(extra=()):
    """A flat netlist of both CDAC sides with c0 = 1 fF, plus extra capacitor lines."""
    lines = ["* binary core", ".subckt cap_core TOPP TOPN"]
    for bit, size in HALVES.items():
        for side, top in (("p", "TOPP"), ("n", "TOPN")):
            for half in "ab":
                lines.append(f"C{side}{half}{bit} {top} xdac_b{side}{half}{bit} {size}f")
    lines += ["Cpa0 TOPP xdac_bpa0 1f", "Cna0 TOPN xdac_bna0 1f", "Ctop TOPP VSS 120f", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def weights_of(tmp_path, text):
    path = tmp_path / "cap_core.spice"
    path.write_text(text)
    return drawn.decision_weights(drawn.couplings(path))


def test_binary_core_reads_its_nominal_weights(tmp_path):
    weights = weights_of(tmp_path, binary_core())
    for bit, nominal in drawn.NOMINAL_LSB.items():
        assert weights[bit][0] == pytest.approx(nominal)
        assert weights[bit][1] == pytest.approx(nominal)


def test_fringe_on_one_half_moves_only_its_move(tmp_path):
    weights = weights_of(tmp_path, binary_core(["Cf TOPP xdac_bpa2 0.5f"]))

    # Half a c0 on the P half that moves up, and the LSB array's charge grown by a quarter c0 over 126
    lsb = 1 + 0.25 / 126
    assert weights[2][0] == pytest.approx(2.25 / lsb)
    assert weights[2][1] == pytest.approx(2.0 / lsb)
    assert weights[10][0] == pytest.approx(256 / lsb)


def test_doubled_weight_reads_twice_its_size(tmp_path):
    text = binary_core().replace("xdac_bpa4 8f", "xdac_bpa4 16f").replace("xdac_bnb4 8f", "xdac_bnb4 16f")
    weights = weights_of(tmp_path, text)
    lsb = 134 / 126
    assert weights[4][0] == pytest.approx(16 / lsb)
    assert weights[4][1] == pytest.approx(8 / lsb)


def test_coupling_to_the_other_top_plate_lowers_a_weight(tmp_path):
    weights = weights_of(tmp_path, binary_core(["Cx TOPN xdac_bpa1 0.25f"]))
    assert weights[1][0] < 1
    assert weights[1][1] > weights[1][0]


def test_cmim_sizes_give_area_and_perimeter(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text("X1 TOPP xdac_bpa0 cap_cmim l=2u w=1.5u\nX2 TOPP xdac_bpb0 cap_cmim w=1.5e-6 l=2e-6\n")
    pairs = drawn.couplings(path)
    assert pairs[("TOPP", "xdac_bpa0")] == pytest.approx(1.5 * 3 + 0.04 * 7)
    assert pairs[("xdac_bpb0", "TOPP")] == pytest.approx(1.5 * 3 + 0.04 * 7)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(drawn.DrawnError):
        weights_of(tmp_path, binary_core(["Cbad TOPP xdac_bpa3 lots"]))
    with pytest.raises(drawn.DrawnError):
        weights_of(tmp_path, binary_core().replace("Cpb5 TOPP xdac_bpb5 16f", "* removed"))
    with pytest.raises(drawn.DrawnError):
        drawn.couplings(tmp_path / "absent.spice")
    path = tmp_path / "sizes.spice"
    path.write_text("X1 TOPP xdac_bpa0 cap_cmim w=2u\n")
    with pytest.raises(drawn.DrawnError):
        drawn.couplings(path)


def test_worst_gap_is_found_in_either_order():
    decoder = {1: 1.0, 2: 2.0}
    first = {1: (1.05, 1.05), 2: (2.0, 2.02)}
    second = {1: (1.0, 1.02), 2: (1.9, 1.9)}
    assert drawn.worst_gap(first, decoder, [1, 2]) == pytest.approx(0.05)
    assert drawn.worst_gap(first, decoder, [2, 1]) == pytest.approx(0.05)
    assert drawn.worst_gap(second, decoder, [1, 2]) == pytest.approx(0.1)
    assert drawn.worst_gap(second, decoder, [2]) == pytest.approx(0.1)
    with pytest.raises(drawn.DrawnError):
        drawn.worst_gap(first, decoder, [])


def test_decoder_weights_are_read_from_the_rtl(tmp_path):
    decoder = drawn.decoder_weights(ROOT / "rtl/sar_control.sv")
    assert decoder[10] == 256 and decoder[5] == 16 and 1 < decoder[1] < 1.25
    partial = tmp_path / "partial.sv"
    partial.write_text("weight[0]  = 16'sd8192;\n")
    with pytest.raises(drawn.DrawnError):
        drawn.decoder_weights(partial)
    with pytest.raises(drawn.DrawnError):
        drawn.decoder_weights(tmp_path / "absent.sv")


def test_decoder_holds_the_drawn_weights():
    print("comparing the decoder with build/extracted/cap_core.spice")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/drawn_weights.py")], capture_output=True,
                            text=True, check=True)
    print(result.stdout)
    figure = [line for line in result.stdout.splitlines() if line.startswith("decoder_error_max_lsb = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) <= 0.05
