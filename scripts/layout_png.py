"""Picture of the capacitor core layout"""

import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/cap_core.gds")
PNG = Path("doc/cap_core_layout.png")

# Layers drawn, bottom to top, as (layer, datatype, colour, name)
LAYERS = [
    (31, 0, 0x9A9A9A, "NWell"),
    (1, 0, 0x3CB043, "Activ"),
    (5, 0, 0xD03030, "GatPoly"),
    (10, 0, 0x5B8DEF, "Metal2"),
    (30, 0, 0x2E5FD0, "Metal3"),
    (50, 0, 0x8E44AD, "Metal4"),
    (67, 0, 0xE0A020, "Metal5"),
    (36, 0, 0xC0392B, "MIM"),
    (126, 0, 0x16A085, "TopMetal1"),
    (134, 0, 0x34495E, "TopMetal2"),
]


def draw(gds, png, layers, width, height, missing):
    """Draw the listed layers of a GDS into a PNG of at most 300 kB, half transparent so lower layers read through."""
    if not gds.is_file():
        sys.exit(f"{gds} is missing: {missing}")
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()

    # Show only the listed layers
    view.clear_layers()
    for layer, datatype, colour, name in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    png.parent.mkdir(exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    print(f"wrote {png}, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit("the picture is over 300 kB")


def main():
    draw(GDS, PNG, LAYERS, 800, 1100, "run make layout first")


if __name__ == "__main__":
    main()
