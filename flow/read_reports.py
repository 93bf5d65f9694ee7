#!/usr/bin/env python3
"""Figures of the routed SAR logic"""

import argparse
import math
import re
import sys
from pathlib import Path

# Liberty of each corner, by the name in its file
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
    "typical": "sg13g2_stdcell_typ_1p20V_25C",
}

ROUTE_COUNTS = ("drc_violations", "antenna_nets", "unrouted_nets")


class ReportError(RuntimeError):
    """A report that is missing or cannot be read."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"unreadable {what} '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def check_liberty(text, corner):
    """Fail unless the report was made with this corner's Liberty alone."""
    loaded = re.findall(r"^liberty (\S+)$", text, re.MULTILINE)
    if len(loaded) != 1:
        raise ReportError(f"{len(loaded)} Liberty lines where exactly one must name the {corner} corner's")
    if Path(loaded[0]).name != LIBERTY[corner] + ".lib":
        raise ReportError(f"the {corner} report was made with {loaded[0]}")


def worst_slacks(text):
    """Worst setup and hold slack in ns over every path that report_checks printed."""
    slacks = {"max": [], "min": []}
    paths = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    for path in paths:
        kind = re.search(r"^Path Type: (max|min)$", path, re.MULTILINE)
        slack = re.search(rf"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", path, re.MULTILINE)
        if not kind or not slack:
            raise ReportError("a path without its type or its slack")
        value = number(slack.group(1), "slack")
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"slack {value} marked {slack.group(2)}")
        slacks[kind.group(1)].append(value)
    for kind, name in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise ReportError(f"no {name} path in the report")
    return min(slacks["max"]), min(slacks["min"])


def total_power_uw(text):
    """Total power in uW from the Total row of report_power, which is in watts."""
    rows = re.findall(r"^Total((?:\s+\S+){4})\s+\S+%$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"{len(rows)} Total rows where the power report must hold exactly one")
    internal, switching, leakage, total = (number(value, "power") for value in rows[0].split())
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError(f"a total power of {total} W that its parts do not add up to")
    return total * 1e6


def route_violations(text):
    """Detailed-route DRC violations, antenna nets and unrouted nets, added up."""
    total = 0
    for name in ROUTE_COUNTS:
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of {name} where exactly one is needed")
        count = number(found[0], name)
        if count < 0 or count != int(count):
            raise ReportError(f"{name} of {found[0]}")
        total += int(count)
    return total


def figures(folder):
    """Every figure of the bench, from the reports in one folder."""
    folder = Path(folder)
    found = {"route_violations": route_violations(read(folder / "route.rpt"))}
    for corner in ("slow", "fast"):
        text = read(folder / f"{corner}.rpt")
        check_liberty(text, corner)
        found[f"setup_slack_{corner}_ns"], found[f"hold_slack_{corner}_ns"] = worst_slacks(text)
    text = read(folder / "typical.rpt")
    check_liberty(text, "typical")
    found["logic_power_uw"] = total_power_uw(text)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of route.rpt, slow.rpt, fast.rpt and typical.rpt")
    folder = parser.parse_args().folder
    try:
        found = figures(folder)
    except ReportError as error:
        sys.exit(f"read_reports: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
