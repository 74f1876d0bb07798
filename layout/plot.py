#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  -  renders the column layout to a PNG
# ---------------------------------------------------------------------------
"""Draws the column cut into side-by-side pieces: the periphery with the first
two bitcell rows, then the other rows five at a time, bottom to top.

Usage: $PYTHON_EXE layout/plot.py GDS PNG
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TOP           = "column"
BITCELL       = "bitcell"
FIRST_ROWS    = 2           # rows drawn with the periphery
ROWS_A_PIECE  = 5
GAP_UM        = 1.0         # between pieces
PIXELS_PER_UM = 28
HIDDEN        = {(189, 4), (40, 0)}   # cell outline, substrate marker


def windows(column, bitcell_rows, pitch):
    """Lower and upper y of each piece."""
    bottom = min(bitcell_rows)
    cuts = [0.0, bottom + FIRST_ROWS * pitch]
    row = FIRST_ROWS
    while row < len(bitcell_rows):
        row = min(row + ROWS_A_PIECE, len(bitcell_rows))
        cuts.append(bottom + row * pitch)
    cuts[-1] = max(cuts[-1], column.dbbox().top)
    return list(zip(cuts, cuts[1:]))


def sheet(gds):
    """A layout with one flat cell that holds the pieces side by side."""
    source = db.Layout()
    source.read(str(gds))
    column = source.cell(TOP)
    if column is None:
        sys.exit(f"{gds} has no cell {TOP}")
    rows = sorted(inst.dcplx_trans.disp.y for inst in column.each_inst()
                  if source.cell(inst.cell_index).name == BITCELL)
    if not rows:
        sys.exit(f"{TOP} in {gds} places no {BITCELL}")
    pitch = source.cell(BITCELL).dbbox().height()
    width = column.dbbox().width()

    target = db.Layout()
    target.dbu = source.dbu
    cell = target.create_cell(TOP)
    for index in source.layer_indexes():
        shapes = db.Region(column.begin_shapes_rec(index))
        into = cell.shapes(target.layer(source.get_info(index)))
        for number, (low, high) in enumerate(windows(column, rows, pitch)):
            window = db.DBox(column.dbbox().left, low, column.dbbox().right, high).to_itype(source.dbu)
            shift = db.DVector(number * (width + GAP_UM), -low).to_itype(source.dbu)
            into.insert((shapes & db.Region(window)).moved(shift))
    return target


def main(gds, png):
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(gds).is_file():
        sys.exit(f"no layout: {gds}")
    if not layers.is_file():
        sys.exit(f"no layer properties: {layers}")
    layout = sheet(gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(str(layers))
    view.select_cell(layout.cell(TOP).cell_index(), 0)
    view.max_hier()

    # only the layers that the layout holds, markers left out
    used = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    entries = view.begin_layers()
    while not entries.at_end():
        entry = entries.current()
        entry.visible = (entry.source_layer, entry.source_datatype) in used - HIDDEN
        entries.next()

    box = layout.cell(TOP).dbbox().enlarged(GAP_UM / 2, GAP_UM / 2)
    view.zoom_box(box)
    view.save_image_with_options(str(png), round(box.width() * PIXELS_PER_UM),
                                 round(box.height() * PIXELS_PER_UM), 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
