# ------------------------------------------------------------------------------
# plot_array.py  PNG of the bitcell array layout
# ------------------------------------------------------------------------------
# Makes doc/gwarm_array.png (make layout-plot) from the GDS that
# layout/gwarm_array.tcl writes. Run by $PYTHON_EXE, which has the klayout
# module.

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 480

# GDS layer: colour, hatched
STYLE = {
    (31, 0): (0xf0d890, True),   # NWell
    (1, 0):  (0x30a030, False),  # Activ
    (5, 0):  (0xd03030, False),  # GatPoly
    (6, 0):  (0x000000, False),  # Cont
    (8, 0):  (0x3050ff, True),   # Metal1
    (19, 0): (0x800080, False),  # Via1
    (10, 0): (0x909090, True),   # Metal2
    (29, 0): (0x806000, False),  # Via2
    (30, 0): (0xe07000, True),   # Metal3
    (49, 0): (0x006080, False),  # Via3
    (50, 0): (0x00a0a0, True),   # Metal4
}


def save_png(gds, name, png, width_px=WIDTH_PX):
    """Draws cell name of the layout file gds into png."""
    if not Path(gds).is_file():
        sys.exit(f"plot: no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    if not layout.has_cell(name):
        sys.exit(f"plot: {gds} holds no cell {name}")
    view.select_cell(layout.cell(name).cell_index(), index)

    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        style = STYLE.get((info.layer, info.datatype))
        if style is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = style[0]
        node.dither_pattern = 5 if style[1] else 0
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.cell(name).dbbox()
    height_px = round(width_px * box.height() / box.width())
    view.save_image(png, width_px, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_array.py LAYOUT.gds OUT.png")
    save_png(sys.argv[1], "gwarm_array", sys.argv[2])
