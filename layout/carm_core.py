import sys

import klayout.db as db

from drawing import draw, label, merge, units, write

# ARRAY
ROWS, COLUMNS = 16, 8
CELL_WIDTH, CELL_HEIGHT = 5.2, 3.0
BIT_LINE_OFFSET = 0.42  # BL left of the cell centre, BLB right

# CARM_CELL
# The q half, in um about the cell centre. The qb half is this table turned by 180 degrees, which takes
# q to qb and BL to BLB, so the two halves have the same devices and wires. Shapes on the cell's edges
# are drawn whole; the neighbours draw the same ones.
N_TAP_IMPLANT = ("nsdm", -2.935, -1.71, -2.265, -1.29)  # also drawn past the array's edge taps
Q_HALF = [
    # pull-up M2, VDD and n-tap
    # The n-tap between the butted VDD sources of two rows must stay 0.4 um long (diff/tap.5).
    ("nwell", -3.02, -1.9, -2.18, 1.9),
    ("tap", -2.81, -1.71, -2.39, -1.29),
    ("diff", -2.81, -1.29, -2.39, -0.5),
    N_TAP_IMPLANT,
    ("psdm", -2.935, -1.29, -2.265, -0.375),
    ("licon", -2.6, -1.5), ("licon", -2.6, -1.145), ("licon", -2.6, -0.625),
    ("li", -2.765, -1.585, -2.435, -1.015),
    ("mcon", -2.6, -1.1), ("via", -2.6, -1.1),
    ("met1", -2.76, -1.23, -2.44, -0.95),
    ("met2", -2.73, -1.5, -2.47, 1.5),  # VDD

    # gate qb of M2, M1 and M9
    ("poly", -2.94, -0.915, 0.73, -0.765),
    ("poly", 0.4, -1.0, 0.73, -0.73),
    ("licon", 0.565, -0.865), ("npc", 0.38, -1.05, 0.75, -0.68),

    # pull-down M1 and access M5
    ("diff", -1.84, -1.645, -0.84, -0.5),
    ("diff", -1.26, -0.5, -0.84, -0.01),
    ("licon", -1.34, -1.5), ("mcon", -1.34, -1.5),
    ("li", -1.525, -1.585, -1.155, -1.415),
    ("licon", -1.695, -0.625),
    ("licon", -1.05, -0.135),
    ("poly", -1.39, -0.425, -0.4, -0.275),  # WL gate

    # cross-couple q
    ("li", -2.765, -0.71, -1.53, -0.54),
    ("li", -2.09, -0.71, -1.92, 0.95),
    ("li", -2.09, 0.78, -0.4, 0.95),

    # word line contact
    ("poly", -0.73, -0.485, -0.4, -0.215),
    ("licon", -0.565, -0.35), ("npc", -0.75, -0.535, -0.38, -0.165),
    ("li", -0.73, -0.44, -0.4, -0.26),
    ("mcon", -0.565, -0.35),
    ("met1", -0.935, -0.48, -0.42, -0.22),
    ("via", -0.775, -0.35),
    ("met2", -0.915, -0.51, -0.635, 0.185),
    ("via2", -0.775, 0.0),

    # search stack M10 and M9
    # M9 and M7 have drains of their own, joined on li, which keeps the match line's diffusion at the
    # schematic's size. M10's poly pad is 0.21 um from the next row's and cannot grow downwards.
    ("diff", -0.25, -1.645, 0.25, -0.5),
    ("licon", 0.0, -1.5), ("mcon", 0.0, -1.5),
    ("li", -0.175, -1.585, 0.175, -1.415),
    ("poly", -0.73, -1.36, 0.38, -1.21),  # BL gate
    ("poly", -0.73, -1.395, -0.4, -1.125),
    ("licon", -0.565, -1.26), ("npc", -0.75, -1.55, -0.38, -1.075),
    ("licon", 0.0, -0.625), ("mcon", 0.0, 0.0),
    ("li", -0.085, -0.79, 0.085, 0.0),

    # bit line contacts
    ("met2", -0.49, -1.5, -0.35, 1.5),  # BL
    ("li", -0.73, -1.345, -0.365, -1.015),
    ("mcon", -0.45, -1.1), ("via", -0.45, -1.1),
    ("met1", -0.61, -1.23, -0.29, -0.95),
    ("met2", -0.58, -1.26, -0.32, -0.94),
    ("li", -1.135, -0.3, -0.965, 0.555),
    ("li", -1.135, 0.385, -0.335, 0.555),
    ("mcon", -0.42, 0.47), ("via", -0.42, 0.47),
    ("met1", -0.55, 0.31, -0.29, 0.63),
    ("met2", -0.55, 0.31, -0.29, 0.63),

    # p-tap
    ("tap", -1.545, 1.355, -1.135, 1.645),
    ("psdm", -1.67, 1.23, -1.01, 1.77),
    ("licon", -1.34, 1.5), ("mcon", -1.34, 1.5),
    ("li", -1.525, 1.415, -1.155, 1.585),

    # n implant
    ("nsdm", -2.265, -1.77, 0.0, 1.23),
    ("nsdm", -2.265, 1.23, -1.67, 1.77),
    ("nsdm", -1.01, 1.23, 0.0, 1.77),
]

# Drawn once: the lines through the cell. ML is one segment per cell, widened over its contact.
CELL_LINES = [
    ("met1", -2.6, -0.07, 2.6, 0.07),  # ML
    ("met1", -0.145, -0.115, 0.145, 0.115),
    ("met3", -2.6, -0.17, 2.6, 0.17),  # WL
    ("met1", -2.6, -1.63, 2.6, -1.37),  # VSS
    ("met1", -2.6, 1.37, 2.6, 1.63),  # VSS
]

# CARM_MLSENSE
# In um from the sense's left edge, which is the right boundary of column 7, and the row's centre.
# The p devices sit under the upper rail and the n devices over the lower one. The n-well joins
# column 7's boundary strip, whose n-taps tie it.
MLSENSE = [
    # wells, implants and VDD
    ("nwell", -0.42, 0.0, 4.7, 1.9),
    ("nwell", 4.7, 0.1, 8.32, 1.9),
    ("psdm", 0.335, 0.055, 8.26, 1.5),
    ("nsdm", 0.935, -1.5, 2.575, -0.135),
    ("nsdm", 2.575, -1.23, 4.525, -0.135),
    ("nsdm", 4.525, -1.5, 8.26, -0.135),
    ("met1", -0.16, 0.95, 7.5, 1.23),  # VDD, from column 7's VDD via

    # precharge M1
    ("diff", 0.55, 0.26, 1.27, 1.26),
    ("licon", 0.695, 0.43), ("licon", 0.695, 1.09), ("licon", 1.125, 0.43), ("licon", 1.125, 1.09),
    ("li", 0.61, 0.265, 0.78, 1.255),
    ("li", 1.04, 0.265, 1.21, 1.255), ("mcon", 1.125, 1.09),
    ("poly", 0.835, -0.305, 0.985, 1.39),  # gate PCHML_B
    ("poly", 0.775, -0.305, 1.045, 0.025),
    ("licon", 0.91, -0.14), ("npc", 0.725, -0.325, 2.085, 0.045),  # one piece for three contacts (npc.2)
    ("li", 0.825, -0.585, 0.995, 0.025),
    ("mcon", 0.91, -0.5), ("via", 0.91, -0.5),
    ("met1", 0.75, -0.63, 1.07, -0.37),
    ("met2", 0.78, -1.5, 1.04, 1.5),  # PCHML_B

    # match line
    ("met1", 0.0, -0.07, 1.565, 0.07),
    ("met1", 0.55, -0.07, 0.84, 0.545),
    ("mcon", 0.695, 0.43),
    ("met1", 1.275, -0.255, 1.565, 0.07),
    ("mcon", 1.42, -0.14),

    # search pair M4 and M5, gates along the row
    ("diff", 1.84, 0.18, 4.34, 1.26),
    ("licon", 2.025, 1.135), ("licon", 2.575, 1.135), ("licon", 3.125, 1.135), ("licon", 3.675, 1.135),
    ("licon", 4.195, 1.135),
    ("li", 1.86, 1.005, 4.38, 1.22),
    ("mcon", 2.3, 1.09), ("mcon", 3.4, 1.09), ("mcon", 4.0, 1.09),
    ("licon", 2.025, 0.305), ("licon", 2.575, 0.305), ("licon", 3.125, 0.305), ("licon", 3.675, 0.305),
    ("licon", 4.195, 0.305),
    ("li", 1.86, 0.22, 5.03, 0.39),  # flag
    ("poly", 1.345, 0.845, 4.47, 0.995),  # gate ML
    ("poly", 1.345, -1.39, 1.495, 0.995),  # also gate of M7
    ("poly", 1.285, -0.305, 1.555, 0.025),
    ("licon", 1.42, -0.14),
    ("li", 1.335, -0.305, 1.505, 0.025),
    ("poly", 1.71, 0.445, 4.565, 0.595),  # gate flagen_b
    ("poly", 4.415, -0.305, 4.565, 0.595),
    ("poly", 4.355, -0.305, 4.625, 0.025),
    ("licon", 4.49, -0.14), ("npc", 4.305, -0.325, 4.675, 0.045),
    ("li", 4.405, -0.305, 4.575, 0.025),
    ("mcon", 4.49, -0.14),
    ("met1", 4.345, -0.665, 4.635, -0.025),

    # search pair M7 and M6
    ("diff", 1.06, -1.26, 2.385, -0.84),
    ("licon", 1.205, -1.05), ("mcon", 1.205, -1.5),
    ("li", 1.12, -1.585, 1.29, -0.885),
    ("poly", 1.825, -1.39, 1.975, 0.025),  # gate FLAGEN
    ("poly", 1.765, -0.305, 2.035, 0.025),
    ("licon", 1.9, -0.14),
    ("li", 1.815, -0.305, 1.985, 0.025),
    ("mcon", 1.9, -0.14),
    ("met1", 1.755, -0.255, 2.045, 0.63),
    ("licon", 2.24, -1.05),
    ("li", 2.155, -1.215, 2.325, 0.39),  # flag

    # output inverter and keeper
    ("diff", 4.8, 0.84, 5.955, 1.26),
    ("diff", 5.955, 0.42, 6.865, 1.26),
    ("diff", 4.8, -1.26, 5.955, -0.84),
    ("diff", 5.955, -1.26, 6.865, -0.26),
    ("licon", 4.945, 1.055), ("licon", 4.945, -1.055),
    ("li", 4.86, -1.22, 5.03, 1.22),  # flag
    ("mcon", 4.945, 0.0),
    ("poly", 5.3, 0.335, 5.45, 1.39),  # gate FLAGEN
    ("poly", 5.24, 0.335, 5.51, 0.665),
    ("licon", 5.375, 0.5),
    ("li", 5.29, 0.335, 5.46, 0.665),
    ("mcon", 5.375, 0.5),
    ("poly", 5.3, -1.39, 5.45, -0.385),  # gate flagen_b
    ("poly", 5.24, -0.715, 5.51, -0.385),
    ("licon", 5.375, -0.55),
    ("li", 5.29, -0.715, 5.46, -0.385),
    ("mcon", 5.375, -0.55),
    ("poly", 5.73, -1.39, 5.88, 1.39),  # gate MATCH
    ("poly", 5.67, -0.145, 5.94, 0.185),
    ("licon", 5.805, 0.02), ("npc", 5.19, -0.735, 5.95, 0.685),
    ("li", 5.72, -0.78, 5.89, 0.185),
    ("li", 5.72, -0.78, 6.805, -0.61),
    ("licon", 6.02, 1.135), ("mcon", 6.02, 1.09),
    ("li", 5.935, 0.97, 6.105, 1.3),
    ("licon", 6.02, -1.135), ("mcon", 6.02, -1.5),
    ("li", 5.935, -1.585, 6.105, -0.97),
    ("poly", 6.215, -1.39, 6.365, 1.39),  # gate flag
    ("poly", 6.155, -0.145, 6.425, 0.185),
    ("licon", 6.29, 0.02), ("npc", 5.95, -0.165, 6.475, 0.205),
    ("li", 6.205, -0.145, 6.375, 0.185),
    ("mcon", 6.29, 0.02),
    ("met1", 4.8, -0.115, 6.435, 0.135),  # flag
    ("licon", 6.72, 0.585), ("licon", 6.72, 1.085), ("licon", 6.72, -1.085), ("licon", 6.72, -0.465),
    ("li", 6.635, -1.25, 6.805, 1.25),  # MATCH
    ("mcon", 6.72, 0.0),
    ("met1", 6.575, -0.115, 8.9, 0.115),  # MATCH

    # FLAGEN inverter
    ("diff", 7.2, 0.84, 8.135, 1.26),
    ("diff", 7.2, -1.26, 8.135, -0.84),
    ("licon", 7.345, 1.055), ("mcon", 7.345, 1.09),
    ("li", 7.26, 0.89, 7.43, 1.22),
    ("licon", 7.345, -1.055), ("mcon", 7.345, -1.5),
    ("li", 7.26, -1.585, 7.43, -0.89),
    ("poly", 7.485, -1.39, 7.635, 1.39),  # gate FLAGEN
    ("poly", 7.425, 0.335, 7.695, 0.665),
    ("licon", 7.56, 0.5), ("npc", 7.375, 0.315, 7.745, 0.685),
    ("li", 7.475, 0.335, 7.645, 0.665),
    ("mcon", 7.56, 0.5),
    ("licon", 7.99, 1.055), ("licon", 7.99, -1.055),
    ("li", 7.905, -1.22, 8.075, 1.22),  # flagen_b
    ("mcon", 7.99, -0.55),

    # p-tap
    # The n-well walls the sense's n devices off from the cells' p-taps, so it needs its own (LU.2).
    ("tap", 2.7, -1.645, 4.4, -1.355),
    ("psdm", 2.575, -1.77, 4.525, -1.23),
    ("licon", 2.91, -1.5), ("licon", 3.55, -1.5), ("licon", 4.19, -1.5),
    ("mcon", 2.91, -1.5), ("mcon", 3.55, -1.5), ("mcon", 4.19, -1.5),
    ("li", 2.745, -1.585, 4.355, -1.415),

    # FLAGEN, flagen_b and VSS
    ("met1", 1.755, 0.37, 7.705, 0.63),  # FLAGEN
    ("via", 2.73, 0.5),
    ("met2", 2.6, -1.5, 2.86, 1.5),  # FLAGEN
    ("met1", 4.345, -0.665, 8.135, -0.435),  # flagen_b
    ("met1", 0.0, -1.63, 8.9, -1.37),  # VSS
    ("met1", 0.0, 1.37, 8.9, 1.63),  # VSS
    ("via", 8.7, -1.5), ("via", 8.7, 1.5),
    ("met2", 8.5, -1.66, 8.9, 1.66),  # VSS
]
MLSENSE_WIDTH = 8.9


def carm_cell(layout):
    cell = layout.create_cell("carm_cell")
    draw(cell, Q_HALF)
    draw(cell, Q_HALF, turn=True)
    draw(cell, CELL_LINES)
    merge(cell)
    return cell


def carm_mlsense(layout):
    cell = layout.create_cell("carm_mlsense")
    draw(cell, MLSENSE)
    merge(cell)
    return cell


def carm_row(layout):
    row = layout.create_cell("carm_row")
    cell, sense = carm_cell(layout), carm_mlsense(layout)
    for column in range(COLUMNS):
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(units((column + 0.5) * CELL_WIDTH), 0)))
    row.insert(db.CellInstArray(sense.cell_index(), db.Trans(units(COLUMNS * CELL_WIDTH), 0)))
    return row


def carm_core(layout):
    core, row = layout.create_cell("carm_core"), carm_row(layout)
    for number in range(ROWS):
        # Odd rows are mirrored, so each pair of rows shares a VSS rail and its taps.
        turn = db.Trans.M0 if number % 2 else db.Trans.R0
        core.insert(db.CellInstArray(row.cell_index(), db.Trans(turn, 0, units((number + 0.5) * CELL_HEIGHT))))

    top, sense_left = ROWS * CELL_HEIGHT, COLUMNS * CELL_WIDTH

    # EDGE TAPS
    # Inside the array each n-tap on a column boundary butts a VDD source above and below. On the array's
    # lower and upper edges it butts one only, so its n implant reaches 0.125 um past it there (nsd.5a).
    _, x1, y1, x2, _ = N_TAP_IMPLANT
    edge = CELL_HEIGHT / 2 + y1  # the tap's lower edge, below the array's
    draw(core, [("nsdm", (column + 0.5) * CELL_WIDTH + x1, y, (column + 0.5) * CELL_WIDTH + x2, y + 0.125)
                for column in range(COLUMNS) for y in (edge - 0.125, top - edge)])

    # VDD STRAP AND CONTROL PINS
    right_edge = sense_left + MLSENSE_WIDTH
    draw(core, [("met2", column * CELL_WIDTH - 0.13, top, column * CELL_WIDTH + 0.13, top + 0.5)
                for column in range(COLUMNS + 1)])
    draw(core, [
        ("met2", -0.13, top + 0.2, sense_left + 0.13, top + 0.5),  # VDD
        ("met2", sense_left + 0.77, top, sense_left + 1.05, top + 1.0), ("via2", sense_left + 0.91, top + 0.75),
        ("met3", sense_left + 0.745, top + 0.55, right_edge, top + 0.95),  # PCHML_B
        ("met2", sense_left + 2.59, top, sense_left + 2.87, top + 1.7), ("via2", sense_left + 2.73, top + 1.45),
        ("met3", sense_left + 2.565, top + 1.25, right_edge, top + 1.65),  # FLAGEN
    ])

    # PORT LABELS
    for column in range(COLUMNS):
        middle = (column + 0.5) * CELL_WIDTH
        label(core, "met2", f"BL{column}", middle - BIT_LINE_OFFSET, 0.05)
        label(core, "met2", f"BLB{column}", middle + BIT_LINE_OFFSET, 0.05)
    for number in range(ROWS):
        middle = (number + 0.5) * CELL_HEIGHT
        label(core, "met3", f"WL{number}", 0.05, middle)
        label(core, "met1", f"MATCH{number}", right_edge - 0.05, middle)
    label(core, "met3", "PCHML_B", right_edge - 0.05, top + 0.75)
    label(core, "met3", "FLAGEN", right_edge - 0.05, top + 1.45)
    for x, y in [(0.0, 0.05), (0.0, top / 2), (sense_left / 2, top + 0.35)]:
        label(core, "met2", "VDD", x, y)
    for x, y in [(0.05, 0.0), (0.05, top / 2), (sense_left / 2, top)]:
        label(core, "met1", "VSS", x, y)
    label(core, "met2", "VSS", right_edge - 0.05, (top + CELL_HEIGHT) / 2)
    return core


if __name__ == "__main__":
    write(carm_core, sys.argv[1])
