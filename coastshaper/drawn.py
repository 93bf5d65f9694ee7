"""Decision weights of the extracted capacitor core"""

import re
from pathlib import Path

TOPS = ("TOPP", "TOPN")
BITS = range(10, -1, -1)

# Weight of each decision in LSB, bit 10 first, and the decisions of the LSB array
NOMINAL_LSB = {10: 256, 9: 128, 8: 64, 7: 32, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 0.5}
LSB_ARRAY = (6, 5, 4, 3, 2, 1)

# Area and perimeter capacitance of the kit's cmim, in fF per um2 and fF per um
CMIM_AREA = 1.5
CMIM_PERIMETER = 0.04

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fap]?)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.]+(?:e[-+]?[0-9]+)?)(u?)\b")
DECODER = re.compile(r"weight\[(\d+)\]\s*=\s*16'sd(\d+)")


class DrawnError(ValueError):
    """The netlist cannot give the core's weights."""


def _femtofarads(text, line):
    found = VALUE.match(text)
    if not found:
        raise DrawnError(f"unreadable capacitance '{text}' in: {line}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def _cmim(fields, line):
    sizes = {}
    for name, number, micro in SIZE.findall(" ".join(fields[3:])):
        sizes[name] = float(number) * (1.0 if micro else 1e6)
    if set(sizes) != {"w", "l"}:
        raise DrawnError(f"cmim without w and l: {line}")
    width, length = sizes["w"], sizes["l"]
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def couplings(path):
    """Capacitance between every pair of nets of a flat extracted netlist, cmims and wiring, in fF."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path} is missing: run signoff extract")
    pairs = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            continue
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise DrawnError(f"short capacitor line: {line}")
            value = _femtofarads(fields[3], line)
        elif fields[0][0] in "Xx" and "cap_cmim" in fields:
            value = _cmim(fields, line)
        else:
            continue
        first, second = fields[1], fields[2]
        if first != second:
            for key in ((first, second), (second, first)):
                pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise DrawnError(f"{path} holds no capacitance")
    return pairs


def _plate(pairs, net, top):
    """Differential charge a volt on a bottom plate puts on its own top plate against the other."""
    other = TOPS[1] if top == TOPS[0] else TOPS[0]
    own = pairs.get((net, top), 0.0)
    if own <= 0:
        raise DrawnError(f"bottom plate {net} has no capacitance to {top}")
    return own - pairs.get((net, other), 0.0)


def decision_charges(pairs, prefix="xdac_"):
    """Differential charge of each decision's up and down moves, in fF a volt, by bit."""
    charges = {}
    for bit in BITS:
        if bit == 0:
            charges[bit] = (_plate(pairs, f"{prefix}bpa0", "TOPP"), _plate(pairs, f"{prefix}bna0", "TOPN"))
            continue
        up = _plate(pairs, f"{prefix}bpa{bit}", "TOPP") + _plate(pairs, f"{prefix}bnb{bit}", "TOPN")
        down = _plate(pairs, f"{prefix}bpb{bit}", "TOPP") + _plate(pairs, f"{prefix}bna{bit}", "TOPN")
        charges[bit] = (up, down)
    return charges


def decision_weights(pairs, decoded=NOMINAL_LSB, prefix="xdac_"):
    """Weight of each decision in LSB, one LSB being the LSB array's charge over its decoded weight."""
    charges = decision_charges(pairs, prefix)
    mean = {bit: (up + down) / 2 for bit, (up, down) in charges.items()}
    lsb = sum(mean[bit] for bit in LSB_ARRAY) / sum(decoded[bit] for bit in LSB_ARRAY)
    return {bit: (up / lsb, down / lsb) for bit, (up, down) in charges.items()}


def worst_gap(weights, decoder, bits):
    """Largest gap in LSB between a decision's mean drawn weight and its decoder weight, over the given bits."""
    gaps = [abs((weights[bit][0] + weights[bit][1]) / 2 - decoder[bit]) for bit in bits]
    if not gaps:
        raise DrawnError("no decisions to compare")
    return max(gaps)


def decoder_weights(path):
    """Weight of each bit in LSB as the RTL decoder holds it, before any stored correction."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path} is missing")
    found = {10 - int(index): int(value) / 32 for index, value in DECODER.findall(path.read_text())}
    if set(found) != set(BITS):
        raise DrawnError(f"{path}: found the weights of bits {sorted(found)}, not 0 to 10")
    return found
