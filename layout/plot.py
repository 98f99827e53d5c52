# laisense core plot
# Generates doc/core_layout.png from build/layout/laisense_core.gds, which
# layout/core.tcl writes. Run it from the repository root with $PYTHON_EXE.

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/laisense_core.gds"
PNG = "doc/core_layout.png"

# GDS layer, datatype, fill colour and stipple for each layer drawn
LAYERS = [
    (64, 20, 0xd0d0a0, 1, "nwell"),
    (65, 20, 0x40a040, 0, "diff"),
    (65, 44, 0x60c060, 0, "tap"),
    (66, 20, 0xd04040, 0, "poly"),
    (67, 20, 0x8080ff, 1, "li1"),
    (68, 20, 0x4060d0, 0, "met1"),
    (69, 20, 0xd080d0, 0, "met2"),
    (70, 20, 0x40c0c0, 0, "met3"),
]


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    png = argv[2] if len(argv) > 2 else PNG
    width = int(argv[3]) if len(argv) > 3 else 1200
    window = [float(v) for v in argv[4:8]] if len(argv) > 7 else None

    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)

    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if window:
        box = db.DBox(*window)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    print(f"plot: {box.width():.1f} x {box.height():.1f} um into {png}")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
