"""Crossed-corner figures of the block benches"""

import csv
import math
import re
import tomllib
from pathlib import Path

from coastshaper.runs import FAILURE

BEGIN = ".. crossed table begins"
END = ".. crossed table ends"

# Figures in table order: bench, printed name, label
FIGURES = [
    ("network_gain", "gain", "Passive gain G"),
    ("network_gain", "a", "NTF zero a"),
    ("weights", "error_w256_lsb", "Weight error w256, no mismatch (LSB)"),
    ("weights", "error_w128_lsb", "Weight error w128, no mismatch (LSB)"),
    ("weights", "error_w64_lsb", "Weight error w64, no mismatch (LSB)"),
    ("weights", "error_w32_lsb", "Weight error w32, no mismatch (LSB)"),
    ("comparator_delay", "t_decide_ns", "Comparator decision time, 1 mV (ns)"),
    ("comparator_noise", "vn_uv", "Comparator noise at 105 C, a .noise estimate (uV rms)"),
    ("bootstrap_startup", "vgs_first_ratio", "Boosted drive in the first track phase"),
    ("bootstrap_startup", "ron_max_ohm", "Input switch on-resistance, 0 to 0.9 V (ohm)"),
    ("bootstrap_startup", "vpair_max_v", "Input switch, largest voltage between two terminals (V)"),
    ("bootstrap_startup", "leak_na", "Input switch hold leakage (nA)"),
    ("adc_corners", "error_max_lsb", "Largest code error after a sine fit (LSB)"),
    ("adc_corners", "wrong_decision_max_mv", "Largest distance of a wrong decision (mV)"),
    ("adc_corners", "ntf_zero", "NTF zero fitted on the whole circuit"),
]

# Bounds of the architecture plan for figures that no row judges
PLAN_BOUNDS = {
    "bootstrap_startup.ron_max_ohm": (None, 500.0),
    "bootstrap_startup.vpair_max_v": (None, 1.32),
}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRACEBACK = re.compile(r"(?m)^Traceback")


class CrossedError(RuntimeError):
    """A crossing's run or figure is missing or unreadable, so the table cannot be written."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_crossings(path):
    """The corners that a crossed configuration defines itself, without those it includes."""
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise CrossedError(f"{path} defines no corner")
    crossings = []
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CrossedError(f"corner {corner.get('name', '?')} of {path} has no {key}")
        crossings.append({
            "name": corner["name"],
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
        })
    return crossings


def load_rows(path, root):
    """Every bounded row that is not a stretch, by figure, following the includes."""
    rows = {}
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        config = read_toml(current)
        include = config.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(Path(root) / name)
        for row in config.get("spec", []):
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            rows.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return rows


def bounds_of(key, rows):
    """Name, least and greatest value allowed for one figure, or None where nothing bounds it."""
    if key in rows:
        names = [name for name, _, _ in rows[key]]
        lows = [low for _, low, _ in rows[key] if low is not None]
        highs = [high for _, _, high in rows[key] if high is not None]
        return ", ".join(names), max(lows) if lows else None, min(highs) if highs else None
    if key in PLAN_BOUNDS:
        low, high = PLAN_BOUNDS[key]
        return "plan", low, high
    return None


def misses(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def find_run(spec, bench, corner):
    """The one run folder of a bench at a corner, named by the corner and any setting that its row fixes."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise CrossedError(f"no runs of {bench} in {spec}")
    found = [path for path in folder.iterdir()
             if path.is_dir() and (path.name == corner or re.fullmatch(re.escape(corner) + r"_(temp|vdd)_.+", path.name))]
    if len(found) != 1:
        raise CrossedError(f"{len(found)} runs of {bench} at {corner} in {folder}, expected one")
    return found[0]


def read_figures(run, names):
    """The named figures that one run and its post script printed, each exactly once and finite."""
    run = Path(run)
    if not (run / "run.log").is_file() and not (run / "command.log").is_file():
        raise CrossedError(f"{run} has neither run.log nor command.log")

    # Gather the printed lines of the deck, of any post script, or of the command
    printed = {}
    for log in (run / "run.log", run / "post.log", run / "command.log"):
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        failure = FAILURE.search(text) or TRACEBACK.search(text)
        if failure:
            raise CrossedError(f"{log} reports a failure: {failure.group(0).strip()}")
        for line in text.splitlines():
            match = PRINTED.match(line)
            if match and match.group(1) in names:
                printed.setdefault(match.group(1), []).append(match.group(2))

    # Take each figure once
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise CrossedError(f"{run} prints {name} {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise CrossedError(f"{run} prints {name} = {values[0]}, which is not a number") from None
        if not math.isfinite(value):
            raise CrossedError(f"{run} prints {name} = {values[0]}")
        figures[name] = value
    return figures


def read_netlists(values):
    """The netlist kind of every judged figure in a values.csv, which must be one kind."""
    values = Path(values)
    if not values.is_file():
        raise CrossedError(f"{values} is missing")
    with values.open(newline="") as handle:
        kinds = {line["netlist"] for line in csv.DictReader(handle) if line.get("netlist")}
    if len(kinds) != 1:
        raise CrossedError(f"{values} names {len(kinds)} netlist kinds, expected one: {sorted(kinds)}")
    return kinds.pop()


def collect(spec, crossings):
    """Figures of every crossing, by corner and then by bench.figure."""
    table = {}
    for crossing in crossings:
        figures = {}
        for bench in dict.fromkeys(bench for bench, _, _ in FIGURES):
            names = [name for owner, name, _ in FIGURES if owner == bench]
            for name, value in read_figures(find_run(spec, bench, crossing["name"]), names).items():
                figures[f"{bench}.{name}"] = value
        table[crossing["name"]] = figures
    return table


def missed(crossings, figures, rows):
    """Crossing, row names, figure and value of every figure outside its bound, in table order."""
    found = []
    for crossing in crossings:
        for bench, name, _ in FIGURES:
            key = f"{bench}.{name}"
            bound = bounds_of(key, rows)
            value = figures[crossing["name"]][key]
            if bound is not None and misses(value, bound[1], bound[2]):
                found.append((crossing["name"], bound[0], key, value))
    return found


def format_bound(bound):
    if bound is None:
        return "none"
    name, low, high = bound
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} ({name})"


def format_value(value, bound):
    text = f"{value:.4g}"
    if bound is not None and misses(value, bound[1], bound[2]):
        return f"**{text}** (miss)"
    return text


def list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def render(crossings, figures, rows, netlist):
    """The generated part of the crossed-corner document."""
    names = [crossing["name"] for crossing in crossings]
    lines = [
        BEGIN,
        "",
        ".. This part is generated by scripts/crossed_table.py from the runs of make crossed. Edit the script, not the text.",
        "",
        f"Every figure comes from the {netlist} netlists with junction areas and estimated wire loads, in the",
        "``signoff sim`` runs of ``make crossed`` kept in ``build/crossed``. A figure outside the bound of its row",
        "is shown in bold and marked (miss). A bound named plan comes from the architecture plan, because no",
        "specification row holds that figure.",
        "",
    ]
    header = ["Crossing", "MOS", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"]
    body = [[crossing["name"], crossing["process"], f"{crossing['vdd']:g}", f"{crossing['temp']:g}",
             crossing["res"], crossing["cap"]] for crossing in crossings]
    lines += list_table("Crossings", header, body, [3, 1, 1, 1, 1, 1])
    lines.append("")
    header = ["Figure", "Bound (row)"] + names
    body = []
    for bench, name, label in FIGURES:
        key = f"{bench}.{name}"
        bound = bounds_of(key, rows)
        body.append([f"{label}, ``{key}``", format_bound(bound)]
                    + [format_value(figures[corner][key], bound) for corner in names])
    lines += list_table("Figures at each crossing", header, body, [6, 3] + [2] * len(names))
    lines += ["", END]
    return "\n".join(lines) + "\n"


def replace_generated(document, generated):
    """Put the generated part between its markers and keep the written text around it."""
    document = Path(document)
    if not document.is_file():
        raise CrossedError(f"{document} is missing")
    text = document.read_text()
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise CrossedError(f"{document} has no '{BEGIN}' and '{END}' markers in order")
    rest = text[stop + len(END):].removeprefix("\n")
    document.write_text(text[:start] + generated + rest)
