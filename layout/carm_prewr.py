import sys

from drawing import draw, label, merge, write

# FLOOR PLAN
# Five row pairs from the bottom edge up, each between two rails that it shares with its neighbours, in the
# order the data crosses them: latches, multiplexer and inverters, predrivers, line drivers, and the
# grounding logic on top, right above XM30/XM31. A pair is given by the y of its lower rail; its tables are in
# um about the column centre and that rail.
LATCHES, MULTIPLEXER, PREDRIVERS, DRIVERS, GROUNDING = 0.5, 3.63, 6.76, 10.7, 14.745
TOP_RAIL = GROUNDING + 3.55
TOP = TOP_RAIL + 0.48  # top edge
# The implants run to the cell's sides and join the next column's. Devices on the sides reach x = +-2.4 um,
# and nsd.5a and psd.5a ask 0.125 um of implant beyond the diffusion.
SIDE = 2.6


# LATCHES
# The D latch, XM3, XM4 and XM7-XM10; the M latch is its mirror image, and both inverters sit in the
# multiplexer row. The n chain VSS-XM10-XM9-XM3-D and the p chain D-XM4-XM8-XM7-VDD are offset by one
# gate, so inlat_b (XM9, XM4) and INLAT (XM3, XM8) each have one straight gate. D is fed by two via stacks
# from the met4 line.
LATCH = [
    ("diff", -2.4, 0.42, -0.81, 0.84),
    ("diff", -1.96, 2.29, -0.35, 2.71),

    # XM10, gate d_qb
    ("poly", -2.11, 0.29, -1.96, 1.13),
    ("poly", -2.17, 0.965, -1.9, 1.295), ("licon", -2.035, 1.13), ("npc", -2.22, 0.945, -1.85, 1.315),
    ("li", -2.12, 0.965, -1.95, 1.635), ("mcon", -2.035, 1.55),

    # XM9 and XM4, gate inlat_b
    ("poly", -1.67, 0.29, -1.52, 2.84),
    ("poly", -1.85, 1.805, -1.58, 2.135), ("licon", -1.715, 1.97), ("npc", -1.9, 1.785, -1.53, 2.155),
    ("li", -1.8, 1.805, -1.63, 2.135), ("mcon", -1.715, 1.97),

    # XM3 and XM8, gate INLAT
    ("poly", -1.23, 0.29, -1.08, 2.84),

    # XM7, gate d_qb
    ("poly", -0.79, 1.97, -0.64, 2.84),
    ("poly", -0.85, 1.805, -0.58, 2.135), ("licon", -0.715, 1.97), ("npc", -0.9, 1.785, -0.53, 2.155),
    ("li", -0.8, 1.465, -0.63, 2.135), ("mcon", -0.715, 1.55),

    # sources and drains
    ("licon", -2.255, 0.63), ("li", -2.34, -0.085, -2.17, 0.795),  # VSS
    ("licon", -1.375, 0.63), ("licon", -1.375, 2.5), ("li", -1.46, 0.465, -1.29, 2.665),  # d_q
    ("licon", -0.935, 0.63), ("li", -1.02, 0.465, -0.85, 0.795),  # D
    ("licon", -1.815, 2.5), ("li", -1.9, 2.335, -1.73, 2.665),  # D
    ("licon", -0.495, 2.5),  # VDD

    # D from the met4 line
    ("met4", -2.0, -0.5, -1.6, 2.69),
    ("mcon", -0.935, 0.63), ("met1", -1.96, 0.5, -0.79, 0.76),
    ("via", -1.8, 0.63), ("met2", -1.94, 0.445, -1.66, 0.815),
    ("via2", -1.8, 0.63), ("via3", -1.8, 0.63), ("met3", -2.3, 0.44, -1.635, 0.82),
    ("mcon", -1.815, 2.5), ("met1", -1.93, 2.34, -1.67, 2.66),
    ("via", -1.8, 2.5), ("met2", -1.94, 2.315, -1.66, 2.685),
    ("via2", -1.8, 2.5), ("via3", -1.8, 2.5), ("met3", -2.16, 2.31, -1.44, 2.69),

    # d_qb to XM10 and XM7
    ("met1", -2.36, 1.42, -0.57, 1.68),
]

# d_q goes up to the multiplexer and d_qb comes down from its inverter on li, through gaps in the VDD rail
D_LATCH_LINKS = [
    ("li", -0.58, 2.335, -0.41, 2.875), ("mcon", -0.495, 2.79), ("met1", -0.61, 2.645, -0.38, 3.13),  # VDD, on met1 past d_q
    ("li", -1.46, 2.665, -1.29, 3.3),
    ("li", -2.34, 1.42, -2.17, 3.3), ("li", -2.34, 1.42, -1.95, 1.635),
]

# m_q leaves for its inverter and the grounding logic on met2
M_LATCH_LINKS = [
    ("li", 0.41, 2.335, 0.58, 3.215),  # VDD
    ("mcon", 1.375, 2.5), ("met1", 1.245, 2.3, 1.505, 2.7), ("via", 1.375, 2.5), ("met2", 1.245, 2.34, 1.505, 2.66),
]

# XM1/XM2 makes inlat_b in the middle: XM2 shares the D latch's VDD contact, XM1 stands alone. INLAT reaches
# its met3 line through a stack between BL and BLB.
INLAT_INVERTER = [
    ("diff", -0.35, 2.29, 0.07, 2.71),
    ("diff", -0.535, 0.42, 0.155, 0.84),
    ("poly", -0.35, 1.055, -0.2, 2.84),  # XM2
    ("poly", -0.265, 0.29, -0.115, 1.205),  # XM1
    ("licon", -0.41, 0.63), ("li", -0.495, -0.085, -0.325, 0.795),  # VSS
    ("licon", 0.03, 0.63), ("licon", -0.055, 2.5), ("li", -0.14, 0.465, 0.115, 2.665),  # inlat_b
    ("mcon", -0.01, 1.97),
]

# INLAT on one poly bar across both latches, inlat_b on one met1 bar
LATCH_BARS = [
    ("poly", -1.23, 1.055, 1.23, 1.205),
    ("poly", 0.235, 0.965, 0.505, 1.295), ("licon", 0.37, 1.13), ("npc", 0.185, 0.915, 0.555, 1.345),
    ("li", 0.285, 0.965, 0.455, 1.295), ("mcon", 0.37, 1.13), ("met1", -0.16, 0.985, 0.485, 1.275),
    ("via", 0.0, 1.13), ("met2", -0.14, 0.97, 0.14, 1.48), ("via2", 0.0, 1.29),
    ("met3", -2.6, 1.125, 2.6, 1.455),  # INLAT
    ("met1", -1.86, 1.84, 1.86, 2.1),  # inlat_b
]

LATCH_WELLS = [
    ("nsdm", -SIDE, 0.28, SIDE, 1.55),
    ("psdm", -SIDE, 1.55, SIDE, 2.85),
]


# MULTIPLEXER
# Two inverter pairs share their supply contacts: XM5/XM6 and XM32/XM33 on the D side, XM13/XM14 and
# XM38/XM39 on the M side. Their inner gates take their pads between the pair and the multiplexer, their
# outer gates in the middle of the row gap, so the outputs d_qb, selwb_b and m_qb join their rows on met1.
D_PAIR = [
    ("diff", -2.4, 0.42, -1.23, 0.84),
    ("diff", -2.4, 2.29, -1.23, 2.71),

    # XM6/XM5, gate d_q
    ("poly", -2.11, 0.29, -1.96, 2.84),
    ("poly", -2.17, 1.82, -1.9, 2.15), ("licon", -2.035, 1.985), ("npc", -2.22, 1.8, -1.85, 2.17),
    ("li", -2.12, 1.82, -1.95, 2.15),

    # XM33/XM32, gate SELWB
    ("poly", -1.67, 0.29, -1.52, 2.84),
    ("poly", -1.67, 1.025, -0.87, 1.295), ("licon", -1.035, 1.16), ("npc", -1.22, 0.975, -0.85, 1.345),
    ("li", -1.12, 0.995, -0.95, 1.325), ("mcon", -1.035, 1.16),

    # sources and drains
    ("licon", -2.255, 0.63), ("licon", -2.255, 2.5), ("li", -2.34, 2.335, -2.17, 2.665),  # d_qb
    ("mcon", -2.255, 0.63), ("mcon", -2.255, 2.5), ("met1", -2.37, 0.485, -2.14, 2.775),
    ("licon", -1.815, 0.63), ("li", -1.9, -0.085, -1.73, 0.795),  # VDD
    ("licon", -1.815, 2.5), ("li", -1.9, 2.335, -1.73, 3.215),  # VSS
    ("licon", -1.375, 0.63), ("licon", -1.375, 2.5),  # selwb_b
    ("li", -1.46, 0.465, -1.29, 0.795), ("li", -1.46, 2.335, -1.29, 2.665),
    ("mcon", -1.375, 0.63), ("mcon", -1.375, 2.5),
    ("met1", -1.49, 0.485, -1.26, 0.775), ("met1", -1.49, 2.355, -1.26, 2.645), ("met1", -1.445, 0.485, -1.305, 2.705),

    # d_qb down to the latch, d_q up from it and on to XM6/XM5
    ("li", -2.34, -1.71, -2.17, 0.795),
    ("li", -1.46, -0.465, -1.29, 0.2), ("li", -1.46, 0.03, -0.595, 0.2),
    ("li", -2.12, 1.9, -0.68, 2.07),
]

M_PAIR = [
    ("diff", 1.23, 0.42, 2.4, 0.84),
    ("diff", 1.23, 2.29, 2.4, 2.71),

    # XM39/XM38, gate data
    ("poly", 1.52, 0.29, 1.67, 2.84),
    ("poly", 0.9, 1.82, 1.67, 2.15), ("licon", 1.035, 1.985), ("npc", 0.85, 1.8, 1.22, 2.17),
    ("li", 0.95, 1.82, 1.12, 2.15), ("mcon", 1.035, 1.985),

    # XM14/XM13, gate m_q
    ("poly", 1.96, 0.29, 2.11, 2.84),
    ("poly", 1.9, 0.995, 2.17, 1.325), ("licon", 2.035, 1.16), ("npc", 1.85, 0.975, 2.22, 1.345),
    ("li", 1.78, 0.995, 2.12, 1.325), ("mcon", 1.87, 1.16),

    # sources and drains
    ("licon", 1.375, 0.63), ("licon", 1.375, 2.5), ("li", 1.29, 0.465, 1.46, 3.3),  # data_b, on to the predrivers
    ("licon", 1.815, 0.63), ("li", 1.73, -0.085, 1.9, 0.795),  # VDD
    ("licon", 1.815, 2.5), ("li", 1.73, 2.335, 1.9, 3.215),  # VSS
    ("licon", 2.255, 0.63), ("licon", 2.255, 2.5), ("li", 2.17, 2.335, 2.34, 2.665),  # m_qb
    ("mcon", 2.255, 0.63), ("mcon", 2.255, 2.5), ("met1", 2.14, 0.485, 2.37, 2.775),

    # m_qb down to the latch and up to the predrivers; m_q up from the latch and on to the grounding logic
    ("li", 2.17, -1.71, 2.34, 0.795), ("li", 1.95, -1.71, 2.34, -1.495),
    ("via", 2.2, 2.5), ("met1", 2.07, 2.33, 2.37, 2.67), ("met2", 2.07, 2.335, 2.33, 2.665), ("met2", 2.13, 2.335, 2.27, 3.4),
    ("met2", 1.305, -0.63, 1.445, 0.45), ("met2", 1.305, 0.31, 2.015, 0.45),
    ("via2", 1.88, 0.63), ("via3", 1.88, 0.63), ("met2", 1.74, 0.31, 2.02, 1.325), ("via", 1.87, 1.16),
    ("met1", 1.74, 0.995, 2.0, 1.325), ("met3", 1.705, 0.44, 2.345, 0.82),
]

# XM34-XM37: d_q | data | WBACK in both rows, 0.68 um apart so that the gate pads fit between the li. SELWB
# crosses on a poly Z, selwb_b on met1.
MUX = [
    ("diff", -0.825, 0.42, 0.825, 0.84),
    ("diff", -0.825, 2.29, 0.825, 2.71),
    ("poly", -0.415, 0.29, -0.265, 1.655), ("poly", -0.415, 1.505, 0.415, 1.655), ("poly", 0.265, 1.505, 0.415, 2.84),  # SELWB
    ("poly", 0.265, 0.29, 0.415, 1.295), ("poly", -0.415, 1.865, -0.265, 2.84),  # selwb_b
    ("poly", -0.505, 1.025, -0.175, 1.295), ("licon", -0.34, 1.16), ("li", -0.425, 0.995, -0.255, 1.325),
    ("poly", 0.175, 1.025, 0.505, 1.295), ("licon", 0.34, 1.16), ("li", 0.255, 0.995, 0.425, 1.325),
    ("poly", -0.505, 1.865, -0.175, 2.135), ("licon", -0.34, 2.0), ("li", -0.425, 1.835, -0.255, 2.165),
    ("npc", -0.525, 0.975, 0.525, 1.345), ("npc", -0.525, 1.815, -0.155, 2.185),
    ("licon", -0.68, 0.63), ("licon", -0.68, 2.5), ("li", -0.765, 0.03, -0.595, 2.665),  # d_q
    ("licon", 0.0, 0.63), ("licon", 0.0, 2.5), ("li", -0.085, 0.465, 0.085, 3.005),  # data
    ("li", -0.785, 2.835, 0.085, 3.005), ("li", -0.785, 2.835, -0.615, 3.3),  # on to the predrivers
    ("licon", 0.68, 0.63), ("licon", 0.68, 2.5), ("li", 0.595, 0.465, 0.765, 2.665),  # WBACK

    # SELWB from its line, selwb_b from its inverter
    ("mcon", -0.34, 1.16), ("met1", -1.165, 1.0, -0.225, 1.32),
    ("via", -1.035, 1.16), ("met2", -1.175, 0.955, -0.895, 1.47), ("via2", -1.035, 1.285),
    ("mcon", -0.34, 2.0), ("mcon", 0.34, 1.16),
    ("met1", -1.445, 1.855, 0.455, 2.145), ("met1", 0.225, 1.015, 0.455, 2.145),

    # data to XM39/XM38
    ("mcon", 0.0, 2.5), ("met1", -0.115, 2.355, 1.15, 2.645), ("met1", 0.92, 1.84, 1.15, 2.66),

    # WBACK from its met4 line
    ("mcon", 0.68, 0.63), ("met1", 0.565, 0.485, 1.095, 0.775), ("via", 0.935, 0.63),
    ("met2", 0.79, 0.445, 1.08, 0.815), ("via2", 0.935, 0.63), ("via3", 0.935, 0.63),
    ("met3", 0.745, 0.44, 1.385, 0.82), ("met4", 0.77, -3.43, 1.1, 0.795),

    ("met3", -2.6, 1.12, 2.6, 1.45),  # SELWB
]

MULTIPLEXER_WELLS = [
    ("psdm", -SIDE, 0.28, SIDE, 1.55),
    ("nsdm", -SIDE, 1.55, SIDE, 2.85),
]


# PREDRIVERS
# pu_bl_b = !(data (WDE + SEN m_qb)). The n chain is shared: XM40 and XM41 at its ends, XM42-XM44 in the
# middle, its gates under the p gates of the same net where it can. The p chain of each side has two
# pu_bl_b and two pre_p regions: pu_bl_b is joined on met1 over the row, pre_p on li above it. m_qb reaches
# XM44, XM48 and XM52 on one poly T.
PREDRIVER = [
    # XM45-XM48: pu | XM45 | VDD | XM46 | pre_p | XM47 | pu | XM48 | pre_p
    ("diff", -2.375, 2.55, -1.65, 3.39), ("diff", -2.375, 2.97, -0.145, 3.39),
    ("poly", -2.085, 0.29, -1.935, 3.52),  # data, also XM40
    ("poly", -2.025, 1.235, -1.755, 1.565), ("licon", -1.89, 1.4), ("npc", -2.075, 1.215, -1.705, 1.585),
    ("li", -1.975, 1.235, -1.805, 1.565),
    ("poly", -1.545, 2.24, -1.395, 3.52),  # WDE
    ("poly", -1.605, 2.075, -1.335, 2.405), ("licon", -1.47, 2.24), ("npc", -1.655, 2.055, -0.805, 2.835),
    ("li", -1.555, 2.075, -1.385, 2.405), ("mcon", -1.47, 2.24),
    ("met1", -1.63, 2.11, -1.31, 2.37), ("via", -1.47, 2.24), ("met2", -1.61, 0.48, -1.33, 2.425), ("via2", -1.47, 0.665),
    ("poly", -1.065, 2.65, -0.915, 3.52),  # SEN
    ("poly", -1.125, 2.485, -0.855, 2.815), ("licon", -0.99, 2.65),
    ("li", -1.075, 2.485, -0.905, 2.815), ("mcon", -0.99, 2.65),
    ("poly", -0.585, 1.745, -0.435, 3.52),  # m_qb
    ("licon", -2.23, 3.18), ("licon", -0.75, 3.18), ("li", -0.835, 3.015, -0.665, 3.345),  # pu_bl_b
    ("mcon", -2.23, 3.18), ("mcon", -0.75, 3.18), ("met1", -2.375, 3.05, -0.605, 3.31),
    ("licon", -1.74, 3.18), ("li", -1.825, 3.015, -1.655, 4.025),  # VDD
    ("licon", -1.23, 3.18), ("licon", -0.29, 3.18),  # pre_p
    ("li", -1.315, 3.015, -1.145, 3.685), ("li", -0.375, 3.015, -0.205, 3.685), ("li", -1.315, 3.515, -0.205, 3.685),

    # XM40 and the n chain's ends
    ("diff", -2.375, 0.42, -1.545, 1.12),
    ("licon", -2.23, 0.77), ("li", -2.315, 0.605, -2.145, 4.155), ("li", -2.315, 3.905, -2.045, 4.155),  # pu_bl_b, on to its pad
    ("licon", -1.74, 0.77), ("li", -1.825, 0.605, -1.655, 0.935), ("mcon", -1.74, 0.77),  # pre_x
]

# data and data_b come up from the multiplexer row on li
PREDRIVER_INPUTS = [
    ("li", -0.785, 0.17, -0.615, 1.49), ("li", -1.975, 1.32, -0.615, 1.49),
    ("li", 1.29, 0.17, 1.46, 1.49), ("li", 1.29, 1.32, 1.975, 1.49),
]

PREDRIVER_MIDDLE = [
    ("diff", -1.545, 0.42, 1.545, 1.12),  # XM42, XM44, XM43 between the two pre_x
    ("poly", -1.545, 0.29, -1.395, 2.24),  # WDE, XM42
    ("poly", 0.915, 0.29, 1.065, 2.65),  # SEN, XM43
    ("poly", -0.075, 0.29, 0.075, 1.82), ("poly", -0.585, 1.745, 0.585, 1.895),  # m_qb, XM44
    ("poly", -0.165, 1.685, 0.165, 1.955), ("licon", 0.0, 1.82), ("npc", -0.185, 1.635, 0.185, 2.005),
    ("li", -0.165, 1.735, 0.165, 1.905), ("mcon", 0.0, 1.82),
    ("licon", -1.19, 0.77), ("li", -1.275, -0.085, -1.105, 0.935),  # VSS, also XM44's source
    ("licon", 0.255, 0.77), ("li", 0.17, 0.605, 0.34, 0.935),  # pre_y
    ("met1", -1.885, 0.64, 1.885, 0.9),  # pre_x

    # WDE from its line on both sides, the SEN bar, m_qb from its inverter
    ("met3", -2.6, 0.5, 2.6, 0.83),  # WDE
    ("met1", -1.135, 2.52, 1.135, 2.78), ("via", 0.0, 2.65), ("met2", -0.14, 2.465, 0.14, 2.835), ("via2", 0.0, 2.65),
    ("met3", -2.6, 2.485, 2.6, 2.815),  # SEN
    ("met1", -0.7, 1.69, 2.36, 1.95), ("via", 2.2, 1.82), ("met2", 2.07, 1.66, 2.33, 1.98),
    ("met2", 2.13, 0.0, 2.27, 1.98),
]

PREDRIVER_WELLS = [
    ("nsdm", -SIDE, 0.28, SIDE, 2.0),
    ("psdm", -SIDE, 2.0, SIDE, 3.66),
]


# LINE DRIVERS
# One p row, pd_blb | XM56 | VDD | XM57 | BL | XM57 | VDD | XM19 | BL | XM21, and one n row,
# pd_blb | XM55 | VSS | XM58 | BL | XM58 | VSS | XM30 | BL. pu_bl_b drives every gate of the BL half but
# XM19, XM30 and the XM58 pair, so it stays on the BL side and reaches its gates from a pad in the VDD rail;
# the inverter outputs pd_bl and pd_blb cross over instead, on met1 bars over the p row and in the row gap.
# The inner BL drain lies under the BL line, the outer one reaches it on met1. The diffusion widens by steps
# 0.25 um or more from each gate.
DRIVER = [
    ("diff", -2.395, 0.42, -1.705, 1.68), ("diff", -1.705, 0.42, -0.965, 1.42),
    ("diff", -0.965, 0.42, -0.315, 1.92), ("diff", -0.315, 0.42, 0.0, 1.26),
    ("diff", -2.395, 2.785, -1.705, 3.625), ("diff", -1.705, 3.125, -0.965, 3.625), ("diff", -0.965, 3.025, -0.275, 3.625),

    # XM56/XM55, gate pu_bl_b, 1.26 and 0.84 um; XM57, gate pu_bl_b, two fingers of 1.0 um
    ("poly", -2.105, -0.115, -1.955, 3.755),
    ("poly", -2.265, -0.115, -1.955, 0.215), ("licon", -2.13, 0.05), ("npc", -2.315, -0.135, -1.945, 0.235),
    ("li", -2.215, -0.115, -2.045, 0.215),
    ("poly", -1.63, 0.29, -1.48, 1.975), ("poly", -1.19, 0.29, -1.04, 1.975), ("poly", -2.105, 1.825, -1.04, 1.975),
    ("licon", -2.25, 0.63), ("licon", -2.25, 1.17), ("licon", -2.25, 3.415), ("li", -2.335, 0.465, -2.165, 3.58),  # pd_blb

    # XM58, gate pd_bl, two fingers of 0.5 um
    ("poly", -1.63, 2.775, -1.48, 3.755), ("poly", -1.19, 2.775, -1.04, 3.755), ("poly", -1.63, 2.775, -1.04, 2.925),
    ("poly", -1.5, 2.715, -1.17, 2.985), ("licon", -1.335, 2.85), ("npc", -1.52, 2.665, -1.15, 3.035),
    ("li", -1.5, 2.765, -1.17, 2.935),

    # XM19, gate PCH_B, 1.5 um; XM30, gate ground_on, 0.6 um
    ("poly", -0.715, 0.29, -0.565, 2.18),
    ("poly", -0.715, 2.655, -0.565, 3.905),

    # VDD and VSS
    ("licon", -1.775, 0.63), ("licon", -1.775, 1.17), ("li", -1.86, -0.085, -1.69, 1.335),
    ("licon", -0.895, 0.63), ("licon", -0.895, 1.17), ("li", -0.98, -0.085, -0.81, 1.335),
    ("licon", -1.775, 3.415), ("li", -1.86, 3.25, -1.69, 4.13),
    ("licon", -0.895, 3.415), ("li", -0.98, 3.25, -0.81, 4.13),

    # BL drains; the inner one lies under the BL line
    ("licon", -1.335, 0.63), ("licon", -1.335, 1.17), ("li", -1.42, 0.465, -1.25, 1.335),
    ("licon", -0.42, 0.63), ("licon", -0.42, 1.12), ("li", -0.505, 0.465, -0.335, 1.285),
    ("mcon", -1.335, 0.63), ("mcon", -0.42, 0.63), ("met1", -1.45, 0.485, -0.26, 0.775),
    ("via", -0.42, 0.63), ("met2", -0.55, 0.47, -0.29, 0.79),
    ("licon", -1.335, 3.415), ("li", -1.42, 3.25, -1.25, 3.58),
    ("licon", -0.42, 3.415), ("li", -0.505, 3.25, -0.335, 3.58),
    ("mcon", -1.335, 3.415), ("mcon", -0.42, 3.415), ("met1", -1.45, 3.27, -0.26, 3.56),
    ("via", -0.42, 3.415), ("met2", -0.55, 3.255, -0.29, 3.575),
]

# XM21 and the PCH_B and ground_on gates; pd_bl from the BLB half to XM58, pd_blb from this half to XM60
DRIVER_MIDDLE = [
    ("poly", -0.075, 0.29, 0.075, 2.18),
    ("poly", -0.715, 2.03, 0.715, 2.18),
    ("poly", -0.165, 2.065, 0.165, 2.395), ("licon", 0.0, 2.23), ("npc", -0.185, 2.045, 0.185, 2.415),
    ("li", -0.165, 2.145, 0.165, 2.315), ("mcon", 0.0, 2.23), ("met1", -0.13, 2.07, 0.13, 2.39),
    ("via", 0.0, 2.23), ("met2", -0.14, 2.045, 0.14, 2.415), ("via2", 0.0, 2.23),
    ("met3", -2.6, 2.065, 2.6, 2.395),  # PCH_B
    ("poly", -0.715, 3.755, 0.715, 3.905),
    ("poly", 0.055, 3.755, 0.385, 4.105), ("licon", 0.22, 3.97), ("npc", 0.035, 3.785, 0.405, 4.155),
    ("li", 0.135, 3.805, 0.305, 4.135),  # ground_on, from the grounding logic above on li
    ("mcon", 2.25, 1.62), ("met1", 2.135, 1.475, 2.365, 1.765), ("met1", -1.45, 1.55, 2.365, 1.69),
    ("mcon", -1.335, 1.62), ("met1", -1.45, 1.475, -1.22, 1.765), ("li", -1.42, 1.505, -1.25, 2.935),  # pd_bl
    ("mcon", -2.25, 2.6), ("met1", -2.365, 2.455, -2.135, 2.745), ("met1", -2.365, 2.53, 1.45, 2.67),
    ("mcon", 1.335, 2.85), ("met1", 1.22, 2.53, 1.45, 2.995),  # pd_blb
]

DRIVER_WELLS = [
    ("psdm", -SIDE, 0.28, SIDE, 2.5),
    ("nsdm", -SIDE, 2.5, SIDE, 3.765),
]


# GROUNDING
# ground_on_b = !(GND_BL + SEN m_q): XM22-XM27, one gate each for m_q, SEN and GND_BL. XM28/XM29 inverts it
# in the middle, right above XM30/XM31 in the line drivers.
GROUNDING_GATE = [
    ("diff", 0.79, 2.29, 2.4, 3.13),  # p: p1 | XM27 | VDD | XM26 | p1 | XM25 | ground_on_b
    ("diff", 0.79, 0.42, 2.4, 0.84),  # n: VSS | XM24 | n1 | XM23 | ground_on_b | XM22 | VSS
    ("poly", 1.08, 0.29, 1.23, 3.26),  # m_q
    ("poly", 1.52, 0.29, 1.67, 3.26),  # SEN
    ("poly", 1.96, 0.29, 2.11, 3.26),  # GND_BL
    ("poly", 1.02, 0.965, 1.29, 1.295), ("licon", 1.155, 1.13), ("li", 1.07, 0.965, 1.24, 1.295),
    ("poly", 1.46, 1.805, 1.73, 2.135), ("licon", 1.595, 1.97), ("li", 1.51, 1.805, 1.68, 2.135),
    ("poly", 1.96, 0.965, 2.29, 1.295), ("licon", 2.155, 1.13), ("li", 2.07, 0.965, 2.24, 1.295),
    ("npc", 0.97, 0.945, 2.34, 2.155),
    ("licon", 0.935, 2.71), ("licon", 1.815, 2.71), ("li", 0.85, 2.545, 1.02, 2.875), ("li", 1.73, 2.545, 1.9, 2.875),
    ("mcon", 0.935, 2.71), ("mcon", 1.815, 2.71), ("met1", 0.79, 2.58, 1.96, 2.84),  # p1
    ("licon", 1.375, 2.71), ("li", 1.29, 2.545, 1.46, 3.635),  # VDD
    ("licon", 0.935, 0.63), ("li", 0.85, -0.085, 1.02, 0.795),  # VSS
    ("licon", 2.255, 0.63), ("li", 2.17, -0.085, 2.34, 0.795),  # VSS
    ("licon", 1.815, 0.63), ("licon", 2.255, 2.71),  # ground_on_b
    ("li", 1.73, 0.465, 1.9, 1.635), ("li", 1.73, 1.465, 2.34, 1.635), ("li", 2.17, 1.465, 2.34, 2.875),

    # m_q up from the latch on met4
    ("mcon", 1.155, 1.13), ("met1", 1.025, 0.95, 1.285, 1.31), ("via", 1.155, 1.13),
    ("met2", 1.015, 0.235, 1.295, 1.29), ("via2", 1.155, 0.42), ("via3", 1.155, 0.42), ("met3", 0.835, 0.23, 1.475, 0.61),

    # SEN down to its line on met4, GND_BL to its own line
    ("mcon", 1.595, 1.97), ("met1", 1.45, 1.825, 2.35, 2.115), ("via", 2.19, 1.97),
    ("met2", 2.05, 1.8, 2.33, 2.335), ("via2", 2.19, 2.15), ("via3", 2.19, 2.15), ("met3", 1.75, 1.96, 2.39, 2.34),
    ("mcon", 2.155, 1.13), ("met1", 1.67, 0.97, 2.3, 1.29), ("via", 1.8, 1.13),
    ("met2", 1.66, 0.945, 1.94, 1.35), ("via2", 1.8, 1.165),
    ("met3", -2.6, 1.0, 2.6, 1.33),  # GND_BL
]

GROUNDING_INVERTER = [
    ("diff", -0.365, 2.29, 0.365, 3.13),
    ("diff", -0.365, 0.42, 0.365, 0.84),
    ("poly", -0.075, 0.29, 0.075, 3.26),
    ("poly", -0.255, 0.965, 0.015, 1.295), ("licon", -0.12, 1.13), ("npc", -0.305, 0.945, 0.065, 1.315),
    ("li", -0.205, 0.965, -0.035, 1.295), ("mcon", -0.12, 1.13), ("met1", -0.235, 0.485, -0.005, 1.275),
    ("licon", 0.22, 2.71), ("licon", 0.22, 0.63), ("li", 0.135, -0.24, 0.305, 2.875),  # ground_on, down to XM30/XM31
    ("licon", -0.22, 2.71), ("li", -0.305, 2.545, -0.135, 3.635),  # VDD
    ("licon", -0.22, 0.63), ("li", -0.305, -0.085, -0.135, 0.795),  # VSS

    # ground_on_b in
    ("mcon", 1.815, 0.63), ("met1", -0.235, 0.485, 1.93, 0.775),
]

# the top rail has no tap, so the n well here has its own
GROUNDING_TAP = [
    ("tap", -2.2, 2.35, -1.0, 2.64), ("licon", -1.9, 2.495), ("licon", -1.3, 2.495),
    ("li", -2.07, 2.41, -1.13, 2.58), ("li", -1.985, 2.41, -1.815, 3.635),
    ("nsdm", -2.325, 2.225, -0.875, 2.765),
]

GROUNDING_WELLS = [
    ("nsdm", -SIDE, 0.28, SIDE, 1.8),
    ("psdm", -0.6, 1.8, SIDE, 3.27),
]


# RISERS
# The VSS rails are joined on one met4 line left of BL; the VDD rails reach the met2 strips on the cell's
# edges. WBACK comes up on met2 at the bottom edge and goes on to the multiplexer on met4. m_q goes up to
# the grounding logic on met4 between BL and BLB, and SEN down to the predrivers on met4 at the right edge,
# so that the two long met4 lines stay apart.
RISERS = [
    ("met2", 1.53, 0.0, 1.67, 0.555), ("met2", 1.46, 0.185, 1.74, 0.555), ("via2", 1.6, 0.37),
    ("met3", 0.745, 0.2, 1.765, 0.54), ("via3", 0.935, 0.37),  # WBACK

    ("met4", -1.1, LATCHES - 0.2, -0.77, GROUNDING + 0.2),  # VSS
    ("met4", 1.715, MULTIPLEXER + 0.44, 2.4, MULTIPLEXER + 0.82), ("met4", 1.715, MULTIPLEXER + 0.44, 2.045, MULTIPLEXER + 1.43),
    ("met4", -0.165, MULTIPLEXER + 1.1, 2.045, MULTIPLEXER + 1.43), ("met4", -0.165, MULTIPLEXER + 1.1, 0.165, GROUNDING + 0.61),
    ("met4", -0.165, GROUNDING + 0.23, 1.32, GROUNDING + 0.61),  # m_q, up the middle
    ("met4", 2.025, PREDRIVERS + 2.485, 2.4, GROUNDING + 2.34), ("via3", 2.19, PREDRIVERS + 2.65),  # SEN, up the edge
]

# The VSS stacks sit as close to BL as met2 spacing allows: that balances the m_q and WBACK wiring beside BLB.
for y in (LATCHES, PREDRIVERS, GROUNDING):
    RISERS += [
        ("via", -0.77, y), ("met2", -0.91, y - 0.185, -0.63, y + 0.185),
        ("via2", -0.77, y), ("via3", -0.77, y), ("met3", -1.07, y - 0.2, -0.47, y + 0.2), ("met4", -1.1, y - 0.2, -0.605, y + 0.2),
    ]


# RAILS
def rail(y, supply, gaps=(), tap=True, tap_gaps=()):
    """A met1 rail over a tap strip; VDD rails also reach the met2 strips on the cell's edges. The li strip
    stops short of the x ranges in gaps, where li crosses the rail, and the tap of those in tap_gaps, where
    a poly pad sits in the rail."""
    tap_implant = "nsdm" if supply == "VDD" else "psdm"
    entries = [("met1", -2.6, y - 0.145, 2.6, y + 0.145)]
    if tap:
        entries.append((tap_implant, -SIDE, y - 0.28, SIDE, y + 0.28))
    tap_edges = [-2.275] + [x for gap in tap_gaps for x in gap] + [2.275]
    taps = [(x1, x2) for x1, x2 in zip(tap_edges[::2], tap_edges[1::2]) if x2 > x1] if tap else []
    entries += [("tap", x1, y - 0.145, x2, y + 0.145) for x1, x2 in taps]
    edges = [-2.275] + [x for gap in gaps for x in gap] + [2.275]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        if x2 - x1 < 0.34:
            continue
        entries.append(("li", x1, y - 0.085, x2, y + 0.085))
        spots = [x for x in (-1.92, -1.44, -0.96, -0.48, 0.0, 0.48, 0.96, 1.44, 1.92) if x1 + 0.165 <= x <= x2 - 0.165]
        for x in spots or [round((x1 + x2) / 2, 3)]:
            entries.append(("mcon", x, y))
            if any(x1 + 0.205 <= x <= x2 - 0.205 for x1, x2 in taps):
                entries.append(("licon", x, y))
    if supply == "VDD":
        for side in (-1, 1):
            x1, x2 = sorted((side * 2.195, side * 2.6))
            entries += [("via", side * 2.325, y), ("met2", x1, y - 0.16, x2, y + 0.16)]
    return entries


RAIL_LIST = [
    rail(LATCHES, "VSS"),
    rail(MULTIPLEXER, "VDD", gaps=[(-2.275, -2.0), (-1.63, -0.425), (2.0, 2.275)]),
    rail(PREDRIVERS, "VSS", gaps=[(-0.955, 0.255), (1.12, 1.63)]),
    rail(DRIVERS, "VDD", gaps=[(-2.4, -1.875), (1.875, 2.4)], tap_gaps=[(-2.4, -1.8), (1.8, 2.4)]),
    rail(GROUNDING, "VSS", gaps=[(-0.035, 0.475)], tap_gaps=[(-0.8, 0.8)]),
    rail(TOP_RAIL, "VDD", tap=False),
]

# full width, so that each merges with the neighbours'
NWELLS = [
    ("nwell", -2.6, LATCHES + 2.11, 2.6, MULTIPLEXER + 1.02),
    ("nwell", -2.6, PREDRIVERS + 2.37, 2.6, DRIVERS + 2.1),
    ("nwell", -2.6, GROUNDING + 2.11, 2.6, GROUNDING + 3.31),
]


# FRAME
def frame(height):
    return [
        ("met2", -0.49, 0.0, -0.35, height),  # BL
        ("met2", 0.35, 0.0, 0.49, height),  # BLB
        ("met2", -2.73, 0.0, -2.47, height),  # VDD
        ("met2", 2.47, 0.0, 2.73, height),  # VDD
    ]


# PORTS
PORTS = [
    ("met2", "BL", -0.42, 0.1), ("met2", "BLB", 0.42, 0.1),
    ("met4", "D", -1.8, 0.1), ("met4", "M", 1.8, 0.1),
    ("met2", "WBACK", 1.6, 0.1),
    ("met3", "INLAT", -2.5, LATCHES + 1.29),
    ("met3", "SELWB", -2.5, MULTIPLEXER + 1.285),
    ("met3", "WDE", -2.5, PREDRIVERS + 0.665),
    ("met3", "SEN", -2.5, PREDRIVERS + 2.65),
    ("met3", "PCH_B", -2.5, DRIVERS + 2.23),
    ("met3", "GND_BL", -2.5, GROUNDING + 1.165),
    ("met2", "VDD", -2.6, 0.1), ("met2", "VDD", 2.6, 0.1),
    ("met1", "VSS", 0.0, LATCHES), ("met1", "VSS", 0.0, GROUNDING),
]


def carm_prewr(layout):
    cell = layout.create_cell("carm_prewr")
    draw(cell, frame(TOP))
    for entries in RAIL_LIST:
        draw(cell, entries)
    draw(cell, NWELLS)
    draw(cell, RISERS)

    # ROW PAIRS
    for table, y, halves in [
        (LATCH, LATCHES, True), (D_LATCH_LINKS, LATCHES, False), (M_LATCH_LINKS, LATCHES, False),
        (INLAT_INVERTER, LATCHES, False), (LATCH_BARS, LATCHES, False), (LATCH_WELLS, LATCHES, False),
        (D_PAIR, MULTIPLEXER, False), (M_PAIR, MULTIPLEXER, False), (MUX, MULTIPLEXER, False),
        (MULTIPLEXER_WELLS, MULTIPLEXER, False),
        (PREDRIVER, PREDRIVERS, True), (PREDRIVER_INPUTS, PREDRIVERS, False), (PREDRIVER_MIDDLE, PREDRIVERS, False),
        (PREDRIVER_WELLS, PREDRIVERS, False),
        (DRIVER, DRIVERS, True), (DRIVER_MIDDLE, DRIVERS, False), (DRIVER_WELLS, DRIVERS, False),
        (GROUNDING_GATE, GROUNDING, False), (GROUNDING_INVERTER, GROUNDING, False), (GROUNDING_TAP, GROUNDING, False),
        (GROUNDING_WELLS, GROUNDING, False),
    ]:
        draw(cell, table, y)
        if halves:
            draw(cell, table, y, mirror=True)  # the BLB half
    merge(cell)

    # PORT LABELS
    for layer, text, x, y in PORTS:
        label(cell, layer, text, x, y)
    return cell


if __name__ == "__main__":
    write(carm_prewr, sys.argv[1])
