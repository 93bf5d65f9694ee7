"""Picture of the routed SAR logic"""

import sys
from pathlib import Path

import klayout.lay as lay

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
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make flow first")
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()

    # Show the routing layers only, half transparent so the cells read through the power grid
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    view.save_image(str(PNG), 800, 800)
    size = PNG.stat().st_size
    print(f"wrote {PNG}, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit("the picture is over 300 kB")


if __name__ == "__main__":
    main()
