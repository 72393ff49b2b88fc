#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    renders a drawn cell from its GDS as PNG
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown, back to front
# ----------------------------------------------------------------------------

LAYERS = [
    # name       layer  type  colour
    ("nwell",     64,   20,   0x9fc5e8),
    ("diff",      65,   20,   0x38a832),
    ("tap",       65,   44,   0x1e6b1a),
    ("poly",      66,   20,   0xd62020),
    ("polyres",   66,   13,   0x7a1010),
    ("li",        67,   20,   0x8e44ad),
    ("met1",      68,   20,   0x2e6fd9),
    ("met2",      69,   20,   0xd9a62e),
    ("met3",      70,   20,   0x16a3a3),
    ("capm",      89,   44,   0x5a3d1c),
    ("met4",      71,   20,   0x555555),
]


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell as PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.max_hier()
    for name, gds_layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{gds_layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "met4") else 5
        props.transparent = name in ("met3", "met4")
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"plot_layout.py: {box.width():.1f} x {box.height():.1f} um, wrote {args.png}")


if __name__ == "__main__":
    main()
