import sys

from drawing import draw, label, merge, write

# FRAME
# In um about the column centre, y from the bottom edge. BL and BLB keep the core's offsets.
HEIGHT = 24.98
CONTACT_ROWS = {0.42: (0.21,), 0.5: (0.25,), 0.84: (0.21, 0.63), 1.0: (0.25, 0.75), 2.0: (0.25, 0.75, 1.25, 1.75)}


# PIECES
def sd(x, y, width):
    """Licons and li of one source or drain column over diffusion from y, width tall."""
    rows = CONTACT_ROWS[width]
    strip = ("li", x - 0.085, y + rows[0] - 0.165, x + 0.085, y + rows[-1] + 0.165)
    return [("licon", x, y + r) for r in rows] + [strip]


def gate_contact(x, y):
    """Licon on poly with its npc; the poly pad and the li are drawn with the gate."""
    return [("licon", x, y), ("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)]


def li_pad(x, y):
    return ("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcon(x, y):
    return [("mcon", x, y), ("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)]


def via(x, y):
    return [("via", x, y), ("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13),
            ("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)]


def via2(x, y):
    return [("via2", x, y), ("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)]



# INPUT PAIR XM1, XM30 (gate BL) AND DUMMIES, LEFT HALF
# Two matched rows, A (XM1 | XM29) over B (XM30 | XM2), each with a dummy at both ends. The BL-gated
# devices share one poly stripe on the left and the BLB-gated ones its mirror image on the right, so
# the two line contacts are mirror images. Each preamplifier sits on the diagonal (XM1 with XM2,
# XM29 with XM30), which makes the tails cross once in the gap between the rows.
INPUT_HALF = [
    # dummy, gate VSS
    ("diff", -2.235, 21.98, -1.405, 22.98), ("diff", -2.235, 23.32, -1.405, 24.32),
    *sd(-2.11, 21.98, 1.0), *sd(-1.53, 21.98, 1.0), *sd(-2.11, 23.32, 1.0), *sd(-1.53, 23.32, 1.0),
    ("poly", -1.97, 21.85, -1.67, 24.76),
    ("licon", -1.82, 24.595), ("npc", -2.005, 24.41, -1.635, 24.78),
    ("li", -2.195, 22.065, -2.025, 24.68), ("li", -2.195, 24.51, -1.445, 24.68), ("li", -1.615, 17.755, -1.445, 24.68),
    ("mcon", -1.53, 17.84),

    # XM1 (row A) and XM30 (row B), W 1 L 0.3, drains outside, sources inside
    ("diff", -1.135, 23.32, -0.305, 24.32), ("diff", -1.135, 21.98, -0.305, 22.98),
    *sd(-1.01, 23.32, 1.0), *sd(-0.43, 23.32, 1.0),  # mirror_one, tail_one
    *sd(-1.01, 21.98, 1.0), *sd(-0.43, 21.98, 1.0),  # outb, tail_zero
    ("poly", -0.87, 21.85, -0.57, 24.76),  # gate BL

    # BL contact, straight under the line
    ("poly", -0.87, 24.43, -0.285, 24.76),
    ("licon", -0.42, 24.595), ("npc", -0.605, 24.41, -0.235, 24.78),
    ("li", -0.505, 24.43, -0.335, 24.76),
    *mcon(-0.42, 24.595), *via(-0.42, 24.595),

    # mirror_one down to the mirror, outb down past the tails
    *mcon(-1.01, 23.57), *via(-1.01, 23.57),
    ("met2", -1.08, 17.4, -0.94, 23.57),
    ("li", -1.095, 17.02, -0.925, 22.065),
]

# TAIL CROSSING
# Drawn once; it is turned, not mirrored, about the centre of the gap: tail_one on li, tail_zero on met1.
INPUT_CROSSING = [
    ("li", -0.515, 23.065, 0.515, 23.235),  # tail_one
    ("li", -0.515, 23.065, -0.345, 23.405),
    ("li", 0.345, 22.895, 0.515, 23.235),
    *mcon(0.43, 23.57), ("met1", 0.315, 23.065, 0.545, 23.715),  # tail_zero
    ("met1", -0.545, 23.065, 0.545, 23.235),
    *mcon(-0.43, 22.73), ("met1", -0.545, 22.585, -0.315, 23.235),
]

# TAILS XM33 (LEFT) AND XM5 (RIGHT), SWITCH XM41 AND XM42
# One column a side, gates across both: L 2 for the tails, and one W 0.5 finger of each switch.
TAIL_HALF = [
    ("diff", -0.775, 18.32, -0.275, 21.71),
    ("licon", -0.525, 18.445), ("li", -0.61, 17.755, -0.44, 18.61), ("mcon", -0.525, 17.84),  # VSS
    ("licon", -0.525, 18.875), ("li", -0.69, 18.79, -0.36, 18.96), *mcon(-0.525, 18.875),  # tail_switch
    ("licon", -0.525, 19.305),  # tail_enable
    ("licon", -0.525, 21.585), ("li", -0.61, 21.42, -0.345, 22.065),  # tail_zero, up to XM30
]

TAIL_GATES = [
    ("poly", -0.905, 18.585, 2.185, 18.735),  # gate SAE, XM42
    ("poly", 1.915, 18.495, 2.185, 18.825), *gate_contact(2.05, 18.66), li_pad(2.05, 18.66),
    *mcon(2.05, 18.66), *via(2.05, 18.66),
    ("poly", -2.135, 19.015, 0.905, 19.165),  # gate strobe_b, XM41
    ("poly", -2.135, 18.925, -1.865, 19.255), *gate_contact(-2.0, 19.09), li_pad(-2.0, 19.09),
    *mcon(-2.0, 19.09), *via(-2.0, 19.09),
    ("poly", -0.905, 19.445, 0.905, 21.445),  # gate VDD, XM33 and XM5
    *gate_contact(0.0, 20.445), li_pad(0.0, 20.445), ("mcon", 0.0, 20.445),
    ("li", -0.69, 19.22, 0.69, 19.39),  # tail_enable
    ("met1", -0.67, 18.76, 0.67, 18.99),  # tail_switch
]

# MIRROR XM3, XM32 | XM31, XM4 AND DUMMIES
# One row of W 2 fingers: D, XM32, XM32, XM3, XM3 | XM31, XM31, XM4, XM4, D. It is turned about its
# centre: the mirror_one gates meet in the bar above the row and the mirror_zero gates in the bar below.
MIRROR = [
    ("diff", -2.275, 13.03, 2.275, 15.03),
    *[piece for x in (-2.15, -1.72, -1.29, -0.86, -0.43, 0.0, 0.43, 0.86, 1.29, 1.72, 2.15)
      for piece in sd(x, 13.03, 2.0)],
    *[("poly", x - 0.075, 12.9, x + 0.075, 15.7) for x in (-0.645, -0.215, 1.075, 1.505)],  # gate mirror_one
    *[("poly", x - 0.075, 12.355, x + 0.075, 15.16) for x in (-1.505, -1.075, 0.215, 0.645)],  # gate mirror_zero
    ("poly", -0.72, 15.37, 1.58, 15.7), *gate_contact(-0.43, 15.535),
    ("poly", -1.58, 12.355, 0.72, 12.685), *gate_contact(0.43, 12.52),
    ("li", -0.515, 13.115, -0.345, 17.485),  # mirror_one, up to its landing
    ("li", 0.345, 12.355, 0.515, 17.485),  # mirror_zero
    ("li", -1.375, 12.015, -1.205, 17.19), ("li", 1.205, 12.015, 1.375, 17.19),  # outb, out
    *[("li", x - 0.085, 11.595, x + 0.085, 13.2) for x in (-2.15, -1.72, -0.86, 0.86, 1.72, 2.15)],  # VDD
    ("li", -0.085, 11.515, 0.085, 13.2),
    ("poly", -2.01, 12.355, -1.86, 15.16), ("poly", -2.07, 12.355, -1.8, 12.685),  # dummies, gate VDD
    ("poly", 1.86, 12.355, 2.01, 15.16), ("poly", 1.8, 12.355, 2.07, 12.685),
    ("licon", -1.935, 12.52), ("npc", -2.12, 12.335, -1.75, 12.705), ("li", -2.235, 12.435, -1.635, 12.605),
    ("licon", 1.935, 12.52), ("npc", 1.75, 12.335, 2.12, 12.705), ("li", 1.635, 12.435, 2.235, 12.605),
]

# LANDINGS
# mirror_one and mirror_zero come down on met2 from row A; outb and out come down on li from row B.
LANDING_HALF = [
    *via(-1.01, 17.4), *mcon(-0.43, 17.4), ("met1", -1.17, 17.27, -0.285, 17.53),
    ("li", -1.375, 17.02, -0.925, 17.19),
]

# PRECHARGE XM35 (outb) AND XM34 (out), GATE SAE
PRECHARGE_HALF = [
    ("diff", -1.845, 16.04, -1.165, 16.46),
    *sd(-1.29, 16.04, 0.42), *sd(-1.72, 16.04, 0.42),
    ("poly", -1.58, 15.91, -1.43, 16.935),
    ("li", -1.805, 11.595, -1.635, 16.415),  # VDD, down to the mirror's
]

PRECHARGE_GATE = [
    ("poly", -1.58, 16.605, 2.185, 16.935),  # gate SAE
    ("poly", 1.915, 16.605, 2.185, 16.935), *gate_contact(2.05, 16.77), li_pad(2.05, 16.77),
    *mcon(2.05, 16.77), *via(2.05, 16.77),
    ("met2", 1.98, 16.77, 2.12, 18.66), *via2(2.05, 17.84),
]

# LATCH XM10, XM9 (p) OVER XM8, XM7 (n), LEFT HALF
# The cross-coupled pair shares its poly between the rows. Each matched row has a dummy at both ends;
# XM11 (strobe_b) and XM6 (STROBE) are drawn as a W 1 finger beyond each dummy, on its rail contact.
LATCH_HALF = [
    # n row: XM6 finger, dummy
    ("diff", -1.935, 7.83, -0.825, 8.83),
    *sd(-1.81, 7.83, 1.0), *sd(-1.38, 7.83, 1.0), *sd(-0.95, 7.83, 1.0),  # foot, VSS, VSS
    ("li", -1.465, 7.265, -1.295, 7.915), ("li", -1.035, 7.265, -0.865, 7.915),
    ("mcon", -1.38, 7.35), ("mcon", -0.95, 7.35),
    ("poly", -1.24, 7.39, -1.09, 8.96), ("poly", -1.3, 7.39, -1.03, 7.72),  # dummy, gate VSS
    ("licon", -1.165, 7.555), ("npc", -1.35, 7.37, -0.98, 7.74), ("li", -1.465, 7.47, -0.865, 7.64),
    ("poly", -1.67, 7.7, -1.52, 9.27), ("poly", -1.73, 8.94, -1.46, 9.27),  # XM6, gate STROBE
    ("licon", -1.595, 9.105), ("li", -1.76, 9.02, -1.065, 9.19), *mcon(-1.15, 9.105), *via(-1.15, 9.105),
    ("met2", -1.22, 7.35, -1.08, 9.105), *via2(-1.15, 7.35),

    # p row: XM11 finger, dummy
    ("diff", -1.935, 9.97, -0.825, 10.97),
    *sd(-1.81, 9.97, 1.0), *sd(-1.38, 9.97, 1.0), *sd(-0.95, 9.97, 1.0),  # head, VDD, VDD
    ("li", -1.465, 10.885, -1.295, 11.765), ("li", -1.035, 10.885, -0.865, 11.375), ("mcon", -1.38, 11.68),
    ("poly", -1.24, 9.84, -1.09, 11.455), ("poly", -1.3, 11.125, -1.03, 11.455),  # dummy, gate VDD
    ("licon", -1.165, 11.29), ("npc", -1.35, 11.105, -0.98, 11.475), ("li", -1.465, 11.205, -0.865, 11.375),
    ("poly", -1.67, 9.48, -1.52, 11.1), ("poly", -1.73, 9.48, -1.46, 9.81),  # XM11, gate strobe_b
    ("licon", -1.595, 9.645), ("li", -2.085, 9.56, -1.43, 9.73),
    *mcon(-2.0, 9.645), *via(-2.0, 9.645), *via2(-2.0, 9.645),
    ("npc", -1.78, 8.92, -1.41, 9.83),
]

LATCH_CENTRE = [
    ("diff", -0.555, 7.83, 0.555, 8.83),  # XM8 | XM7
    *sd(-0.43, 7.83, 1.0), *sd(0.0, 7.83, 1.0), *sd(0.43, 7.83, 1.0),  # outb, foot, out
    ("diff", -0.555, 9.97, 0.555, 10.97),  # XM10 | XM9
    *sd(-0.43, 9.97, 1.0), *sd(0.0, 9.97, 1.0), *sd(0.43, 9.97, 1.0),  # outb, head, out
    ("poly", -0.29, 7.7, -0.14, 11.1), ("poly", 0.14, 7.7, 0.29, 11.1),  # gates out, outb

    # cross-couple, turned about the centre of the gap
    ("poly", -0.395, 8.94, -0.125, 9.27), ("licon", -0.26, 9.105),  # gate out
    ("li", -0.425, 9.02, 0.515, 9.19), *mcon(0.43, 9.105),
    ("poly", 0.125, 9.48, 0.395, 9.81), ("licon", 0.26, 9.645),  # gate outb
    ("li", -0.515, 9.56, 0.425, 9.73), *mcon(-0.43, 9.645),
    ("npc", -0.445, 8.92, 0.445, 9.83),
    *mcon(-0.43, 8.58), *mcon(-0.43, 10.22), ("met1", -0.545, 8.435, -0.315, 10.365),  # outb, n to p
    *mcon(0.43, 8.58), *mcon(0.43, 10.22), ("met1", 0.315, 8.435, 0.545, 10.365),  # out

    # foot and head
    *mcon(-1.81, 8.08), *mcon(0.0, 8.08), *mcon(1.81, 8.08), ("met1", -1.955, 7.935, 1.955, 8.225),
    *mcon(-1.81, 10.72), *mcon(0.0, 10.72), *mcon(1.81, 10.72), ("met1", -1.955, 10.575, 1.955, 10.865),

    # outb and out, on to the set/reset gates below and the mirror above
    ("li", -0.515, 6.815, -0.345, 7.915), ("li", 0.345, 6.815, 0.515, 7.915),
    ("li", -0.515, 10.885, -0.345, 12.185), ("li", 0.345, 10.885, 0.515, 12.185),
    ("mcon", -0.43, 12.1), ("mcon", -1.29, 12.1), ("met1", -1.435, 11.97, -0.285, 12.23),
    ("mcon", 0.43, 12.1), ("mcon", 1.29, 12.1), ("met1", 0.285, 11.97, 1.435, 12.23),
    ("met3", -2.2, 9.445, 2.2, 9.845),  # strobe_b to the right XM11 finger
]

# SET/RESET XM37, XM38, XM39, XM40 (reset_b) | XM15, XM14, XM16, XM36 (set_b)
# Two NAND2 drawn as mirror images: p row VDD | outb | reset_b | STROBE | VDD | STROBE | set_b | out | VDD,
# n row over it, reset_b | outb | reset_mid | STROBE | VSS | STROBE | set_mid | out | set_b.
SET_RESET_HALF = [
    ("diff", -0.985, 4.75, 0.0, 5.17),  # p, W 0.42
    *sd(-0.86, 4.75, 0.42), *sd(-0.43, 4.75, 0.42),  # VDD, reset_b
    ("li", -0.945, 4.29, -0.775, 4.795), ("mcon", -0.86, 4.375),
    ("li", -0.515, 3.885, -0.345, 4.795),  # reset_b, down to the held latch
    ("diff", -0.985, 5.77, 0.0, 6.61),  # n, W 0.84
    *sd(-0.86, 5.77, 0.84),  # reset_b
    ("poly", -0.72, 4.62, -0.57, 7.065),  # gate outb
    ("poly", -0.78, 6.735, -0.51, 7.065), *gate_contact(-0.645, 6.9), ("li", -0.81, 6.815, -0.345, 6.985),
    ("poly", -0.29, 4.62, -0.14, 6.74),  # gate STROBE
    *mcon(-0.86, 5.98), *mcon(-0.43, 4.96),  # reset_b, n to p
    ("met1", -1.005, 5.36, -0.715, 6.125), ("met1", -1.005, 5.36, -0.315, 5.65),
    ("met1", -0.545, 4.815, -0.315, 5.65),
]

SET_RESET_CENTRE = [
    *sd(0.0, 4.75, 0.42), ("li", -0.085, 4.29, 0.085, 4.795), ("mcon", 0.0, 4.375),  # VDD
    *sd(0.0, 5.77, 0.84), ("li", -0.085, 6.545, 0.085, 7.435), ("mcon", 0.0, 7.35),  # VSS
    ("poly", -0.29, 5.325, 0.29, 5.655), *gate_contact(0.0, 5.49), ("li", -1.98, 5.405, 0.165, 5.575),  # STROBE
    *mcon(0.0, 5.49), *via(0.0, 5.49), ("met2", -0.07, 5.49, 0.07, 7.35), *via2(0.0, 7.35),
]

# STROBE INVERTER XM12, XM13
STROBE_INVERTER = [
    ("diff", -2.155, 4.33, -1.475, 5.17), ("diff", -2.155, 5.77, -1.475, 6.19),
    *sd(-2.03, 4.33, 0.84), *sd(-1.6, 4.33, 0.84), *sd(-2.03, 5.77, 0.42), *sd(-1.6, 5.77, 0.42),
    ("li", -1.685, 4.29, -1.515, 4.375), ("mcon", -1.6, 4.375),  # VDD
    ("li", -1.685, 6.145, -1.515, 7.435), ("li", -1.685, 7.265, -1.295, 7.435),  # VSS, onto the latch's
    ("poly", -1.89, 4.2, -1.74, 6.32), ("poly", -1.95, 5.325, -1.68, 5.655), ("licon", -1.815, 5.49),
    ("npc", -2.0, 5.305, -1.63, 5.675),
    *mcon(-2.03, 4.96), *mcon(-2.03, 5.98), ("met1", -2.175, 4.815, -1.885, 6.125),  # strobe_b
    *via(-2.03, 5.49), ("met2", -2.07, 5.49, -1.93, 19.09),
]

# HELD LATCH XM21, XM22, XM23, XM24 (held_b) | XM18, XM17, XM19, XM20 (held)
# The same NAND2 pair as set/reset, 0.1 um right of the centre to leave room for the Q driver. The
# outer gates take set_b and reset_b above the p row; the inner ones cross-couple between the rows.
HELD = [
    ("diff", -0.885, 0.9, 1.085, 1.74),  # n, W 0.84
    *sd(-0.76, 0.9, 0.84), *sd(0.1, 0.9, 0.84), *sd(0.96, 0.9, 0.84),  # held_b, VSS, held
    ("li", 0.015, 0.245, 0.185, 1.11), ("mcon", 0.1, 0.33),
    ("diff", -0.885, 2.81, 1.085, 3.65),  # p, W 0.84
    *[piece for x in (-0.76, -0.33, 0.1, 0.53, 0.96) for piece in sd(x, 2.81, 0.84)],
    *[piece for x in (-0.76, 0.1, 0.96) for piece in mcon(x, 3.44)],  # VDD, up on met1
    *[("met1", x - 0.145, 3.295, x + 0.145, 4.25) for x in (-0.76, 0.1, 0.96)],
    *[("poly", x - 0.075, 0.77, x + 0.075, 3.78) for x in (-0.115, 0.315)],  # gates held, held_b
    ("poly", -0.62, 0.77, -0.47, 4.135), ("poly", -0.68, 3.805, -0.41, 4.135),  # gate reset_b
    *gate_contact(-0.545, 3.97), ("li", -0.71, 3.885, -0.345, 4.055),
    ("poly", 0.67, 0.77, 0.82, 4.135), ("poly", 0.61, 3.805, 0.88, 4.135),  # gate set_b
    *gate_contact(0.745, 3.97), ("li", 0.345, 3.885, 0.91, 4.055),

    # cross-couple
    ("poly", -0.25, 1.855, 0.02, 2.185), ("licon", -0.115, 2.02), ("li", -0.28, 1.935, 0.615, 2.105),
    ("poly", 0.18, 2.325, 0.45, 2.655), ("licon", 0.315, 2.49), ("li", -1.285, 2.405, 1.86, 2.575),  # held_b on
    ("npc", -0.3, 1.835, 0.5, 2.675),
    *mcon(0.96, 1.53), *mcon(0.53, 2.02), *mcon(0.53, 3.02),  # held
    ("met1", 0.815, 1.385, 1.105, 2.165), ("met1", 0.385, 1.875, 1.105, 2.165),
    ("met1", 0.385, 1.875, 0.675, 3.165),
    *mcon(-0.76, 1.53), *mcon(-0.33, 2.49), *mcon(-0.33, 3.02),  # held_b
    ("met1", -0.905, 1.385, -0.615, 2.635), ("met1", -0.905, 2.345, -0.185, 2.635),
    ("met1", -0.475, 2.345, -0.185, 3.165),
]

# Q DRIVER XM25, XM26
Q_DRIVER = [
    ("diff", -2.265, 0.9, -1.155, 1.4), ("diff", -2.265, 2.81, -1.155, 3.81),  # two fingers each
    *sd(-2.14, 0.9, 0.5), *sd(-1.71, 0.9, 0.5), *sd(-1.28, 0.9, 0.5),  # VSS, Q, VSS
    *sd(-2.14, 2.81, 1.0), *sd(-1.71, 2.81, 1.0), *sd(-1.28, 2.81, 1.0),  # VDD, Q, VDD
    ("li", -2.225, 0.245, -2.055, 0.985), ("li", -1.365, 0.245, -1.195, 0.985),
    ("mcon", -2.14, 0.33), ("mcon", -1.28, 0.33),
    *mcon(-2.14, 3.56), *mcon(-1.28, 3.56),
    ("met1", -2.285, 3.415, -1.995, 4.25), ("met1", -1.425, 3.415, -1.135, 4.25),
    ("li", -1.795, 0.985, -1.625, 3.725),  # Q
    ("poly", -2.0, 0.77, -1.85, 3.94), ("poly", -1.57, 0.77, -1.42, 3.94),  # gate held_b
    ("poly", -2.0, 2.325, -0.985, 2.655), ("licon", -1.12, 2.49), ("npc", -1.305, 2.305, -0.935, 2.675),
    *mcon(-1.71, 1.15), ("met1", -1.855, 0.6, -1.565, 1.295), ("met1", -1.855, 0.6, 1.2, 0.86),
    *via(0.0, 0.73), ("met2", -0.07, 0.0, 0.07, 0.73),
]

# WRITE-BACK DRIVER XM27, XM28
WBACK_DRIVER = [
    ("diff", 1.355, 0.9, 2.035, 1.32), ("diff", 1.355, 2.81, 2.035, 3.65),
    *sd(1.48, 0.9, 0.42), *sd(1.91, 0.9, 0.42), *sd(1.48, 2.81, 0.84), *sd(1.91, 2.81, 0.84),  # VSS/VDD, WBACK
    ("li", 1.395, 0.245, 1.565, 0.945), ("mcon", 1.48, 0.33),
    ("li", 1.395, 3.605, 1.565, 4.46), ("mcon", 1.48, 4.375),
    ("poly", 1.62, 0.77, 1.77, 3.78), ("poly", 1.56, 2.325, 1.83, 2.655), ("licon", 1.695, 2.49),  # gate held_b
    ("npc", 1.51, 2.305, 1.88, 2.675),
    *mcon(1.91, 1.11), *mcon(1.91, 3.02), ("met1", 1.765, 0.965, 2.055, 3.165), ("met1", 1.44, 2.07, 2.055, 2.33),
    *via(1.6, 2.2), ("met2", 1.53, 0.2, 1.67, HEIGHT),
]

# RAILS AND TAPS
RAILS = [
    ("met1", -2.6, 0.2, 2.6, 0.46),  # VSS
    ("met1", -2.6, 4.25, 2.6, 4.5),  # VDD
    ("met1", -2.6, 7.2, 2.6, 7.5),  # VSS
    ("met1", -2.6, 11.53, 2.6, 11.83),  # VDD
    ("met1", -2.6, 17.69, 2.6, 17.99),  # VSS
    ("met1", -2.6, 20.295, 2.6, 20.595),  # VDD
    *[piece for y in (4.375, 11.68, 20.445) for x in (-2.6, 2.6) for piece in via(x, y)],
    *[("mcon", x, 11.68) for x in (-2.15, -0.86, 0.86, 2.15)],

    # VSS strap, joining the three VSS rails
    ("met2", -1.67, 0.2, -1.53, HEIGHT - 0.2),
    ("via", -1.6, 0.33), ("met2", -1.76, 0.2, -1.44, 0.46),
    *via(-1.6, 7.35), *via(-1.6, 17.84),

    # n-taps to VDD, p-taps to VSS
    ("tap", 1.8, 4.17, 2.21, 4.58), ("licon", 2.005, 4.375), ("li", 1.92, 4.21, 2.09, 4.54), ("mcon", 2.005, 4.375),
    ("tap", -0.205, 11.475, 0.205, 11.885), ("licon", 0.0, 11.68), ("mcon", 0.0, 11.68),
    ("tap", 1.8, 7.145, 2.21, 7.555), ("licon", 2.005, 7.35), ("li", 1.92, 7.185, 2.09, 7.515), ("mcon", 2.005, 7.35),
    ("tap", -0.205, 17.635, 0.205, 18.045), ("licon", 0.0, 17.84), ("li", -0.085, 17.675, 0.085, 18.005),
    ("mcon", 0.0, 17.84),
]

# WELLS AND IMPLANTS
# The n-wells run edge to edge, so they merge with the neighbours'. The implants stop 0.2 um inside.
WELLS = [
    ("nwell", -2.6, 2.35, 2.6, 5.39),
    ("nwell", -2.6, 9.45, 2.6, 17.1),
    ("nsdm", -2.4, 0.775, 2.4, 2.35),
    ("psdm", -2.4, 2.35, 1.675, 5.39), ("psdm", 1.675, 2.35, 2.4, 4.045), ("psdm", 1.675, 4.705, 2.4, 5.39),
    ("nsdm", 1.675, 4.045, 2.4, 4.705),
    ("nsdm", -2.4, 5.39, 1.675, 9.45), ("nsdm", 1.675, 5.39, 2.4, 7.02), ("nsdm", 1.675, 7.68, 2.4, 9.45),
    ("psdm", 1.675, 7.02, 2.4, 7.68),
    ("psdm", -2.4, 9.45, -0.33, 17.1), ("psdm", 0.33, 9.45, 2.4, 17.1),
    ("psdm", -0.33, 9.45, 0.33, 11.35), ("psdm", -0.33, 12.01, 0.33, 17.1),
    ("nsdm", -0.33, 11.35, 0.33, 12.01),
    ("nsdm", -2.4, 17.1, -0.33, 24.445), ("nsdm", 0.33, 17.1, 2.4, 24.445),
    ("nsdm", -0.33, 17.1, 0.33, 17.51), ("nsdm", -0.33, 18.17, 0.33, 24.445),
    ("psdm", -0.33, 17.51, 0.33, 18.17),
]

# LINES THROUGH THE CELL
LINES = [
    ("met2", -0.49, 0.0, -0.35, HEIGHT),  # BL
    ("met2", 0.35, 0.0, 0.49, HEIGHT),  # BLB
    ("met2", -2.73, 0.0, -2.47, HEIGHT), ("met2", 2.47, 0.0, 2.73, HEIGHT),  # VDD
    ("met3", -2.6, 7.15, 2.6, 7.55),  # STROBE
    ("met3", -2.6, 17.64, 2.6, 18.04),  # SAE
]


def carm_sense(layout):
    cell = layout.create_cell("carm_sense")
    for half in (INPUT_HALF, TAIL_HALF, LANDING_HALF, PRECHARGE_HALF, LATCH_HALF, SET_RESET_HALF):
        draw(cell, half)
        draw(cell, half, mirror=True)
    for table in (INPUT_CROSSING, TAIL_GATES, MIRROR, PRECHARGE_GATE, LATCH_CENTRE, SET_RESET_CENTRE,
                  STROBE_INVERTER, HELD, Q_DRIVER, WBACK_DRIVER, RAILS, WELLS, LINES):
        draw(cell, table)
    merge(cell)

    # PORT LABELS
    label(cell, "met2", "BL", -0.42, HEIGHT / 2)
    label(cell, "met2", "BLB", 0.42, HEIGHT / 2)
    label(cell, "met2", "WBACK", 1.6, HEIGHT - 0.1)
    label(cell, "met2", "Q", 0.0, 0.1)
    label(cell, "met3", "SAE", 0.0, 17.84)
    label(cell, "met3", "STROBE", 0.0, 7.35)
    label(cell, "met2", "VDD", -2.6, HEIGHT / 2)
    label(cell, "met1", "VDD", 0.0, 4.375)
    label(cell, "met1", "VSS", 0.0, 0.33)
    return cell


if __name__ == "__main__":
    write(carm_sense, sys.argv[1])
