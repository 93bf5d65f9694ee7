"""Block figures, kit laws and drawn sizes for the loop model"""

import math
import re
from pathlib import Path

import numpy as np

from . import drawn

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpfa]?)$")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Kit laws as the model files write them
CMIM_LAW = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,")
CMIM_SCALE = re.compile(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'")
PMOS_VTH_LAW = re.compile(r"^\s*\.param\s+sg13g2_lv_pmos_delvto_mm\s*=\s*([0-9.eE+-]+)", re.MULTILINE)
PMOS_VTH_SCALE = re.compile(r"delvto='agauss\(0,\s*sg13g2_lv_pmos_delvto_mm/sqrt\(m\*l\*w\*1e12\)")

# Bottom plate of a CDAC half, side and half, bit 10 for decision 1
HALF = re.compile(r"^(?:xdac_)?b([pn])([ab])(\d+)$", re.IGNORECASE)
PIECE = re.compile(r"^(?:xnet_)?([ab])1$", re.IGNORECASE)
FLAT_CORE = re.compile(r"\sxnet_a1\s")
CORE_PROBE = re.compile(r"\b(xcore)\.(xnet|xdac)\.(\w+)")


class BlockError(ValueError):
    """A block run or a kit file cannot give a model parameter."""


def value(text):
    """A SPICE number with an optional scale prefix, as ngspice prints or a netlist writes it."""
    found = NUMBER.match(text.strip())
    if not found:
        raise BlockError(f"unreadable number '{text}'")
    number = float(found.group(1)) * PREFIX[found.group(2)]
    if not math.isfinite(number):
        raise BlockError(f"number '{text}' is not finite")
    return number


def read_figures(path, names):
    """Figures printed as "name = value" in a run log, each of the given names exactly once or the last time."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = value(match.group(2))
            except BlockError as error:
                raise BlockError(f"{path}: {match.group(1)}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{path} lacks {', '.join(missing)}")
    return found


def _sizes(fields):
    sizes = {}
    for field in fields:
        if "=" in field:
            key, text = field.split("=", 1)
            sizes[key.lower()] = text
    return sizes


def _size_um(sizes, line):
    """Width and length in um of a device line."""
    if "w" not in sizes or "l" not in sizes:
        raise BlockError(f"device without w and l: {line}")
    return value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6


def cmims(netlist):
    """Every cmim of a netlist as (first net, second net, width um, length um)."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    devices = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Xx" or "cap_cmim" not in fields:
            continue
        width, length = _size_um(_sizes(fields[fields.index("cap_cmim") + 1:]), line)
        devices.append((fields[1], fields[2], width, length))
    if not devices:
        raise BlockError(f"{path} holds no cmim")
    return devices


def cmim_ff(width, length):
    return drawn.CMIM_AREA * width * length + drawn.CMIM_PERIMETER * 2 * (width + length)


def cdac_halves(netlist):
    """Drawn cmims of each decision, by index (0 for decision 1), as (width, length) pairs."""
    halves = {index: [] for index in range(11)}
    for first, second, width, length in cmims(netlist):
        if first.upper() not in drawn.TOPS:
            continue
        found = HALF.match(second)
        if found:
            halves[10 - int(found.group(3))].append((width, length))
    empty = [index for index, devices in halves.items() if not devices]
    if empty:
        raise BlockError(f"{netlist}: no cmim found for decisions {[index + 1 for index in empty]}")
    return halves


def capacitances(netlist):
    """CDAC capacitance of one top plate, C_T, and one integration piece, C_I, in farads, from the drawn cmims."""
    top, piece = 0.0, 0.0
    for first, second, width, length in cmims(netlist):
        nets = {first.upper(), second.upper()}
        if "TOPP" in nets and (HALF.match(first) or HALF.match(second) or "VSS" in nets):
            top += cmim_ff(width, length)
        if {PIECE.match(net).group(1).lower() for net in (first, second) if PIECE.match(net)} == {"a", "b"}:
            piece += cmim_ff(width, length)
    if top <= 0 or piece <= 0:
        raise BlockError(f"{netlist}: no CDAC or no piece capacitance found")
    return top * 1e-15, piece * 1e-15


def cmim_sigma(pdk_root):
    """Relative sigma of a 1 um2 cmim, from the kit's mismatch model, and check that it falls as 1/sqrt(area)."""
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    text = path.read_text()
    law, scale = CMIM_LAW.search(text), CMIM_SCALE.search(text)
    if not law or not scale:
        raise BlockError(f"{path}: the cmim mismatch law is not in the expected form")
    return float(law.group(1))


def pmos_vth_sigma(pdk_root):
    """Threshold sigma of a 1 um2 sg13_lv_pmos in volts, from the kit's mismatch parameters."""
    folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    parameters, model = folder / "sg13g2_moslv_mismatch.lib", folder / "sg13g2_moslv_mod_mismatch.lib"
    for path in (parameters, model):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    law = PMOS_VTH_LAW.search(parameters.read_text())
    if not law or not PMOS_VTH_SCALE.search(model.read_text()):
        raise BlockError(f"{folder}: the sg13_lv_pmos threshold law is not in the expected form")
    return float(law.group(1))


def input_pair(netlist, cell="strongarm_comparator"):
    """Gate area in um2 (w l m) of each device of the comparator's input pair."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    inside, ports, areas = False, [], {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, fields[2:4]
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0] in "Xx" and len(fields) > 5 and fields[2] in ports and "pmos" in fields[5]:
            sizes = _sizes(fields[6:])
            width, length = _size_um(sizes, line)
            areas[fields[2]] = width * length * value(sizes.get("m", "1"))
    if len(areas) != 2:
        raise BlockError(f"{path}: found {len(areas)} input devices of {cell}, 2 expected")
    return areas


def offset_sigma(pdk_root, netlist):
    """Input offset sigma of the comparator's PMOS pair in volts, from the threshold law of both devices."""
    unit = pmos_vth_sigma(pdk_root)
    return math.sqrt(sum(unit ** 2 / area for area in input_pair(netlist).values()))


def weight_mismatch(halves, sigma, random):
    """Relative error of each decision's weight, one draw a drawn cmim from the kit's law."""
    errors = np.zeros(len(halves))
    for index, devices in sorted(halves.items()):
        nominal = np.array([cmim_ff(width, length) for width, length in devices])
        areas = np.array([width * length for width, length in devices])
        drawn_values = nominal * (1 + sigma / np.sqrt(areas) * random.standard_normal(len(devices)))
        errors[index] = drawn_values.sum() / nominal.sum() - 1
    return errors


def kt_c_volts(temperature, capacitance):
    """rms kT/C noise in volts at a temperature in degrees C."""
    if capacitance <= 0:
        raise BlockError(f"capacitance {capacitance} is not positive")
    return math.sqrt(BOLTZMANN * (temperature + KELVIN) / capacitance)


def adapt_deck(path, title, header, netlist, marker=None, addition=""):
    """A signoff deck made to run beside its header and netlist, with lines added after a marker line."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    body = path.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))

    # Name the core's inner nets as the extracted core does, which holds them flat
    if FLAT_CORE.search(Path(netlist).read_text()):
        body = CORE_PROBE.sub(r"\1.\2_\3", body)
    if marker is not None:
        if body.count(marker) != 1:
            raise BlockError(f"{path}: the line '{marker}' is not there exactly once")
        body = body.replace(marker, marker + "\n" + addition.rstrip("\n"))
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def set_parameter(deck, name, number):
    """A deck with the value of one of its own .param lines replaced."""
    pattern = re.compile(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$")
    if len(pattern.findall(deck)) != 1:
        raise BlockError(f"the deck has no single .param {name} line")
    return pattern.sub(f".param {name} = {number:.6g}", deck)
