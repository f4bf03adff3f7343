# ------------------------------------------------------------------------------
# plot_columns.py  PNG of two drawn columns of column cells
# ------------------------------------------------------------------------------
# Makes doc/gwarm_columns.png (make layout-plot) from the GDS that the column
# cells' scripts write: four columns, every other one mirrored as in the
# macro, with gwarm_sense at the bottom and gwarm_colio above it, turned a
# quarter turn so that the array would lie to the right. Run by $PYTHON_EXE,
# which has the klayout module.

import sys
from pathlib import Path

import klayout.db as db

from plot_array import save_png

PITCH = 1.99


def main(folder, png):
    layout = db.Layout()
    for name in ("gwarm_sense", "gwarm_colio"):
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"plot_columns: no layout at {path}; run make layout first")
        layout.read(str(path))
    sense = layout.cell("gwarm_sense")
    colio = layout.cell("gwarm_colio")
    if sense is None or colio is None:
        sys.exit(f"plot_columns: the layouts in {folder} lack gwarm_sense or gwarm_colio")

    # Cells abut at the tops and bottoms of their Metal2 tracks
    metal2 = layout.find_layer(10, 0)
    sense_top = db.Region(sense.begin_shapes_rec(metal2)).bbox().top
    colio_bottom = db.Region(colio.begin_shapes_rec(metal2)).bbox().bottom
    pitch = round(PITCH / layout.dbu)

    top = layout.create_cell("gwarm_columns")
    turn = db.Trans(db.Trans.R270, 0, 0)
    for column in range(4):
        for cell, y in ((sense, 0), (colio, sense_top - colio_bottom)):
            if column % 2:
                place = db.Trans(db.Trans.M90, (column + 1) * pitch, y)
            else:
                place = db.Trans(column * pitch, y)
            top.insert(db.CellInstArray(cell.cell_index(), turn * place))

    composed = Path(folder) / "gwarm_columns.gds"
    layout.write(str(composed))
    save_png(str(composed), "gwarm_columns", png, 960)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_columns.py LAYOUT_FOLDER OUT.png")
    main(*sys.argv[1:])
