import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUTS = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
GRID = 0.005


def units(value):
    """um to database units on the 5 nm grid."""
    return round(value / GRID) * round(GRID * 1000)


def box(x1, y1, x2, y2):
    return db.Box(units(x1), units(y1), units(x2), units(y2))


def draw(cell, entries, y=0.0, mirror=False, turn=False):
    """Rectangles as (layer, x1, y1, x2, y2) and square cuts as (layer, x, y), in um.

    mirror reflects the table about x = 0, turn rotates it by 180 degrees about the
    origin, and y then lifts it.
    """
    layout = cell.layout()
    for layer, *numbers in entries:
        if len(numbers) == 2:
            half = CUTS[layer] / 2
            numbers = [numbers[0] - half, numbers[1] - half, numbers[0] + half, numbers[1] + half]
        x1, y1, x2, y2 = numbers
        if mirror:
            x1, x2 = -x2, -x1
        if turn:
            x1, y1, x2, y2 = -x2, -y2, -x1, -y1
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box(x1, y1 + y, x2, y2 + y))


def merge(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        region = db.Region(cell.shapes(index))
        if not region.is_empty():
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(text, units(x), units(y)))


def write(build, path):
    """A new layout in 1 nm units, its cells made by build(layout), written to path."""
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    layout.write(path)
