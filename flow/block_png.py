"""Picture of the routed SAR logic"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import layout_png  # noqa: E402

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow/run/results/ihp-sg13g2/sar_logic/base/6_final.gds")
PNG = Path("doc/sar_logic_layout.png")

# Layers drawn, bottom to top, as (layer, datatype, colour, name)
LAYERS = [
    (8, 0, 0x9A9A9A, "Metal1"),
    (10, 0, 0x5B8DEF, "Metal2"),
    (30, 0, 0x3CB043, "Metal3"),
    (50, 0, 0xD03030, "Metal4"),
    (67, 0, 0xE0A020, "Metal5"),
    (126, 0, 0x8E44AD, "TopMetal1"),
    (134, 0, 0x34495E, "TopMetal2"),
]


def main():
    layout_png.draw(GDS, PNG, LAYERS, 800, 800, "run make flow first")


if __name__ == "__main__":
    main()
