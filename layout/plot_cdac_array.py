"""Draws build/layout/cdac_array.gds as doc/cdac_array.png; run with $PYTHON_EXE, which has the klayout module."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/layout/cdac_array.gds"
TARGET = ROOT / "doc/cdac_array.png"

# GDS layer, datatype, colour
LAYERS = [
    ((68, 20), 0x3060c0, "met1"),
    ((69, 20), 0xc05030, "met2"),
    ((70, 20), 0x30a050, "met3"),
    ((89, 44), 0xe0c020, "capm"),
    ((71, 20), 0x8040c0, "met4"),
    ((72, 20), 0x909090, "met5"),
]


def main():
    if not SOURCE.exists():
        sys.exit(f"{SOURCE} is missing: run make mag first")
    view = lay.LayoutView()
    view.load_layout(str(SOURCE), True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(TARGET), 900, 700)


if __name__ == "__main__":
    main()
