"""Draw the vga layout to a PNG through KLayout's Python module.

This script generated doc/vga_layout.png from build/layout/vga.gds (written by layout/vga.tcl):

    $PYTHON_EXE layout/plot_layout.py [build/layout/vga.gds] [doc/vga_layout.png]

Layers drawn, bottom to top: nwell, diffusion, poly, poly-resistor markers, met1 to met4 and the MIM, each
a flat translucent colour, so the rows, the feedback resistors, the sense stacks, the MIM pair and the vreg
decoupling under it read at block scale.
"""
import sys

import klayout.db as kdb
import klayout.lay as klay

# (GDS layer, datatype, colour, dither pattern index, label)
LAYERS = [
    (64, 20, 0x9ec5e8, 1, "nwell"),
    (65, 20, 0x3cb371, 0, "diff"),
    (66, 20, 0xd62728, 0, "poly"),
    (66, 13, 0xffa500, 0, "poly resistor"),
    (68, 20, 0x1f4fd6, 5, "met1"),
    (69, 20, 0xb03cc8, 5, "met2"),
    (70, 20, 0x20b2aa, 9, "met3"),
    (71, 20, 0x8c564b, 9, "met4"),
    (89, 44, 0xf0e442, 3, "mim"),
]


def plot(gds_path: str, png_path: str, width_px: int = 900) -> None:
    """Render the top cell of gds_path to png_path at width_px pixels wide, aspect kept."""
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cv = view.load_layout(gds_path, True)
    layout = view.cellview(cv).layout()
    view.max_hier()
    for lay, dt, colour, dither, name in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = f"{lay}/{dt}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    top = layout.top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height_px = int(width_px * box.height() / box.width())
    view.save_image(png_path, width_px, height_px)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vga.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/vga_layout.png"
    plot(gds, png)
