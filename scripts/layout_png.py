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


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make layout first")
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()

    # Show only the listed layers, half transparent so the array reads through the top metals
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

    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), 800, 1100)
    size = PNG.stat().st_size
    print(f"wrote {PNG}, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit("the picture is over 300 kB")


if __name__ == "__main__":
    main()
