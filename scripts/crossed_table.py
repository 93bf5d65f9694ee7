#!/usr/bin/env python3
"""Crossed-corner table"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coastshaper import crossed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "corners" / "crossed.toml"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: crossed_table.py RUN_FOLDER DOCUMENT")
    runs, document = Path(sys.argv[1]), Path(sys.argv[2])

    try:
        # Read the crossings and the bounds of their rows
        crossings = crossed.load_crossings(CONFIG)
        rows = crossed.load_rows(CONFIG, ROOT)
        print(f"crossed_table: {len(crossings)} crossings, {len(rows)} bounded figures in the configuration")

        # Read every figure of every run
        netlist = crossed.read_netlists(runs / "spec" / "values.csv")
        figures = crossed.collect(runs / "spec", crossings)
        print(f"crossed_table: read {sum(map(len, figures.values()))} figures from the {netlist} runs in {runs}")

        # Write the table into the document
        crossed.replace_generated(document, crossed.render(crossings, figures, rows, netlist))
    except crossed.CrossedError as error:
        sys.exit(f"crossed_table: {error}")

    # Report the misses
    for corner, row, key, value in crossed.missed(crossings, figures, rows):
        print(f"crossed_table: {corner} misses {row}: {key} = {value:.4g}")
    print(f"crossed_table: wrote {document}")


if __name__ == "__main__":
    main()
