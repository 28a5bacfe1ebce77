import sys

import klayout.db as db

from drawing import LAYERS, box, label, units

# FLOOR PLAN
# carm_prewr sits on carm_sense, both drawn in um about the column centre from their
# own bottom edge. The core sits GAP above the column, bridged by BL, BLB and VDD
# on met2, because its n-wells reach 0.4 um below its edge.
COLUMNS = 8
PITCH = 5.2
BIT_LINE_OFFSET = 0.42
GAP = 1.0
DATA_PINS = {"D": -1.8, "M": 1.8}  # met4 from carm_prewr down over carm_sense
STRAP_WIDTH = 0.4


def height(cell):
    """Height of a leaf from its bottom edge, which every leaf draws at y = 0."""
    return cell.dbbox().top


def read_leaf(layout, path, name):
    """Copy the cell name of the GDS at path into layout."""
    source = db.Layout()
    source.read(path)
    leaf = layout.create_cell(name)
    leaf.copy_tree(source.cell(name))
    return leaf


def carm_column(layout, prewr, sense):
    column = layout.create_cell("carm_column")
    bottom = height(sense)
    column.insert(db.CellInstArray(sense.cell_index(), db.Trans(0, 0)))
    column.insert(db.CellInstArray(prewr.cell_index(), db.Trans(0, units(bottom))))

    # D AND M STRAPS
    for name, x in DATA_PINS.items():
        column.shapes(layout.layer(*LAYERS["met4"])).insert(box(x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, bottom))
        label(column, "met4", name, x, 0.1)
    return column


def carm_core_column(layout, core, column):
    top = layout.create_cell("carm_core_column")
    column_height = height(column)
    for k in range(COLUMNS):
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(units((k + 0.5) * PITCH), 0)))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, units(column_height + GAP))))

    # BRIDGES
    met2 = top.shapes(layout.layer(*LAYERS["met2"]))
    for k in range(COLUMNS):
        middle = (k + 0.5) * PITCH
        for x in (middle - BIT_LINE_OFFSET, middle + BIT_LINE_OFFSET):
            met2.insert(box(x - 0.07, column_height, x + 0.07, column_height + GAP))
    for k in range(COLUMNS + 1):
        met2.insert(box(k * PITCH - 0.13, column_height, k * PITCH + 0.13, column_height + GAP))
    return top


def main(prewr_gds, sense_gds, core_gds, column_out, core_column_out):
    layout = db.Layout()
    layout.dbu = 0.001
    prewr = read_leaf(layout, prewr_gds, "carm_prewr")
    sense = read_leaf(layout, sense_gds, "carm_sense")
    column = carm_column(layout, prewr, sense)
    layout.write(column_out, db.SaveLayoutOptions())

    core = read_leaf(layout, core_gds, "carm_core")
    carm_core_column(layout, core, column)
    layout.write(core_column_out)


if __name__ == "__main__":
    main(*sys.argv[1:6])
