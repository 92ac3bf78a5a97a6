#!/usr/bin/env python3
import sys

import klayout.db as db
import numpy as np

# device sizes of cells/unit_cell.spice, which LVS compares with the drawing
NAND_N_W = 1.0
NAND_P_W = 0.8
CLAMP_W = 0.42      # nand_mid's pull-up, above the NAND's p row
HOLD_W, HOLD_L = 2.0, 1.0   # nand_mid's MOS capacitor, right of the driver
LOGIC_L = 0.15
DRIVE_N_W = 2.5      # two fingers
DRIVE_P_W = 5.5      # two fingers
SWITCH_W = 10.0      # four fingers
SWITCH_L = 0.15
CASCODE_W = 40.0     # four fingers
CASCODE_L = 0.5
BALLAST_W = 2.85
BALLAST_L = 1.0
MIM_W = MIM_L = 20.0

PITCH_X, PITCH_Y = 26.0, 24.0
COLUMNS, ROWS = 8, 4                 # sites, in a ring of dummies
SITES = COLUMNS * ROWS               # site 31, the last, is the spare
TREE_W = 0.3                         # H-tree wire width, met1 across and met2 along
STRIPE_W, TRUNK_W, TAB_W = 4.0, 10.0, 8.0      # drain strap on met5
SPINE_W = 2.0                        # vdd spines on met2, their inner edges at -2 and width + 2
STRAP_Y = (2.0, 6.0)                 # met3 strap joining the spines, above the array's top edge

# Current ratings at Tj 90 C from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef): DCCURRENTDENSITY AVERAGE
# in mA a cut or mA/um of width, and ACCURRENTDENSITY RMS in mA/um, which the metals must hold at the peak.
AVERAGE_RATING = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49,
                  "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
RMS_RATING = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}
# the drain current at ff, -40 C, vdd 1.98 V, vpa 3.6 V and trim 15, the highest bias inside the specification:
# a 30 ns stress deck with code 31 (benches/stress.sp without the carrier gap), mean and peak over its last 20
# carrier cycles, 37.5 mA and 79.3 mA for the 31 cells
ARRAY_AVERAGE_MA, ARRAY_PEAK_MA = 37.5, 79.3
CELL_AVERAGE_MA, CELL_PEAK_MA = ARRAY_AVERAGE_MA / 31, ARRAY_PEAK_MA / 31
# sheet resistances at the high corner, ohm per square (the kit's Magic technology file, extract style, high-end corner)
RSHEET = {"met1": 0.145, "met2": 0.145, "met3": 0.056, "met4": 0.056, "met5": 0.036}
# the array's vdd current a site at typical, code 31 and trim 8: a 30 ns deck (benches/stress.sp without the carrier
# gap) measured 2.02 mA mean and a 14.5 mA peak at the switching edges for the 31 switching sites
SITE_VDD_MEAN_MA, SITE_VDD_PEAK_MA = 2.02 / 31, 14.5 / 31
TAP_OFFSET = 2.95                     # a site's n-tap contacts to the vdd rail, centred this far into the cell

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "rpm": (86, 20), "capm": (89, 44)}
PIN_LAYERS = {"met2": 69, "met3": 70, "met4": 71, "met5": 72}
# cut: size, space, enclosure by the metals around it
CUTS = {"licon": (0.17, 0.17, 0.0), "mcon": (0.17, 0.19, 0.06), "via": (0.15, 0.17, 0.085),
        "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

# cell geometry, in the cell's own um
TAP_X = 2.035                        # carrier tap (NAND input A) on the bottom edge; the tree runs along y at TAP_X + PITCH_X / 2
BIT_X = (0.35, 0.95)                 # columns of the bit lines
BIT_Y = 3.6                          # height of the NAND's B input stub
VDD_Y = (8.42, 8.92)                 # vdd rail over the n-taps
RAIL_Y = (8.42, 10.42)               # the array's vdd rail, widened above the cell's own into free met1
SWITCH_Y = 3.0                       # bottom of the switch's diffusion
GATE_Y = SWITCH_Y + SWITCH_W / 4 + 0.475   # the driver's output run to the switch's gate contact
CAPM = (1.5, 2.0, 1.5 + MIM_W, 2.0 + MIM_L)
STRIP = (22.9, 25.75)                # right strip: stacks and ballast, clear of the MIM
assert BALLAST_W <= STRIP[1] - STRIP[0] and 2.0 + MIM_L <= 22.0 and 1.5 + MIM_W <= 21.5, "sizes beyond the cell's room"
VSS_LOW, VSS_HIGH = (2.0, 4.5), (20.0, 22.6)
HEAD = 2.08                          # ballast head past the resistor body
CASCODE_X = 20.2 - CASCODE_W / 4 - 0.95   # cascode gate bar, where vg2 comes down
DRAIN_GAP = 1.0                      # drain island to the vg2 plane
BALLAST_Y = 15.5                     # bottom of the resistor body
DRAIN_Y = (BALLAST_Y + BALLAST_L, BALLAST_Y + BALLAST_L + HEAD + 0.02)
BAR_TOP = 1.9                        # switch's drain bar, from 0.6 to 1.9 above the gate bar
RISER = (19.0, 20.45)                # met2 from the switch's drain bar to the cascode's sources
SOURCE_VIAS = (19.16, 19.48, 19.8, 20.12)   # via1 cuts at the end of each cascode source row


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def cuts(self, layer, x1, y1, x2, y2, inset=None):
        """A centred grid of cuts inside the box, inset by the enclosure."""
        size, space, enclosure = CUTS[layer]
        inset = enclosure if inset is None else inset
        x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
        nx, ny = int((x2 - x1 + space) / (size + space) + 1e-6), int((y2 - y1 + space) / (size + space) + 1e-6)
        assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
        ox = snap(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
        oy = snap(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metals from bottom to top over the box, with the cuts between them."""
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for layer in layers:
            if layer in CUTS:
                self.cuts(layer, x1, y1, x2, y2)
            else:
                self.box(layer, x1, y1, x2, y2)

    def column(self, x, y1, y2, metal=True, licon=True):
        """Diffusion contacts along y at x: licons, li, and mcons under a met1 strip."""
        if licon:
            self.cuts("licon", x - 0.085, y1, x + 0.085, y2)
        self.box("li", x - 0.085, y1 - 0.08, x + 0.085, y2 + 0.08)
        if metal:
            self.cuts("mcon", x - 0.085, y1, x + 0.085, y2, inset=0)
            self.box("met1", x - 0.145, y1 - 0.06, x + 0.145, y2 + 0.06)

    def row(self, y, x1, x2, metal=True, licon=True):
        """Diffusion contacts along x at y."""
        if licon:
            self.cuts("licon", x1, y - 0.085, x2, y + 0.085)
        self.box("li", x1 - 0.08, y - 0.085, x2 + 0.08, y + 0.085)
        if metal:
            self.cuts("mcon", x1, y - 0.085, x2, y + 0.085, inset=0)
            self.box("met1", x1 - 0.06, y - 0.145, x2 + 0.06, y + 0.145)

    def poly_contact(self, x, y):
        """licon on poly at (x, y), with npc, li and mcon under a met1 pad."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, metal, text, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        number = PIN_LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, 16)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def fingers(x0, count, sd, length):
    """Centres of the count + 1 contact regions and the spans of the gates of a finger row."""
    centres = [x0 + sd / 2 + i * (sd + length) for i in range(count + 1)]
    gates = [(x0 + sd + i * (sd + length), x0 + (i + 1) * (sd + length)) for i in range(count)]
    return centres, gates


def logic(c, dummy):
    """NAND2 and the driver inverter: n row at the bottom, gate pads between the rows, p row in the n-well.
    The NAND's inner node has a clamp above the p row and a MOS capacitor right of the driver."""
    sd, n_y, p_y = 0.45, 1.9, 5.3
    nand_x, drive_x = 1.0, 3.25
    drive_n, drive_p = DRIVE_N_W / 2, DRIVE_P_W / 2
    width = 3 * sd + 2 * LOGIC_L
    (nand_c, (gate_b, gate_a)), (drive_c, drive_g) = fingers(nand_x, 2, sd, LOGIC_L), fingers(drive_x, 2, sd, LOGIC_L)
    p_top = p_y + max(NAND_P_W, drive_p)
    clamp_y = p_y + NAND_P_W + 0.35
    assert p_top + 0.45 <= VDD_Y[0] + 0.08 and clamp_y + CLAMP_W <= p_top
    if not dummy:
        for x, w in ((nand_x, NAND_N_W), (drive_x, drive_n)):
            c.box("diff", x, n_y, x + width, n_y + w)
        for x, w in ((nand_x, NAND_P_W), (drive_x, drive_p)):
            c.box("diff", x, p_y, x + width, p_y + w)
        c.box("diff", nand_x, clamp_y, nand_x + 2 * sd + LOGIC_L, clamp_y + CLAMP_W)
    c.box("nsdm", nand_x - 0.125, n_y - 0.125, drive_x + width + 0.125, n_y + max(NAND_N_W, drive_n) + 0.125)
    c.box("psdm", nand_x - 0.125, p_y - 0.125, drive_x + width + 0.125, p_top + 0.125)
    c.box("nwell", nand_x - 0.4, p_y - 0.7, drive_x + width + 0.5, VDD_Y[1] + 0.28)
    # n-tap under the vdd rail
    tap_y = (VDD_Y[0] + 0.08, VDD_Y[1] - 0.08)
    c.box("tap", nand_x - 0.1, tap_y[0], drive_x + width + 0.2, tap_y[1])
    c.box("nsdm", nand_x - 0.225, tap_y[0] - 0.125, drive_x + width + 0.325, tap_y[1] + 0.125)
    c.row((tap_y[0] + tap_y[1]) / 2, nand_x + 0.02, drive_x + width + 0.08, metal=False)
    if not dummy:
        c.cuts("mcon", nand_x, tap_y[0], drive_x + width, tap_y[1], inset=0)

    # gates: B and A of the NAND, D1 and D2 of the driver joined by a bar between the rows
    n_top = n_y + max(NAND_N_W, drive_n)
    c.box("poly", gate_b[0], n_y - 0.15, gate_b[1], clamp_y + CLAMP_W + 0.15)
    c.box("poly", gate_a[0], n_y - 0.15, gate_a[1], p_y + NAND_P_W + 0.15)
    for x1, x2 in drive_g:
        c.box("poly", x1, n_y - 0.15, x2, p_top + 0.15)
    pad_y = (n_top + p_y) / 2
    b_y, a_y, d_y = BIT_Y, pad_y + 0.4, pad_y - 0.25
    b_x, a_x, d_x = (gate_b[0] + gate_b[1]) / 2, gate_a[1] - 0.165, drive_c[1]
    assert abs(a_x - TAP_X) < 1e-9 and b_y - 0.185 >= n_top + 0.25, "the gate pads have moved"
    c.box("poly", b_x - 0.165, b_y - 0.185, b_x + 0.165, b_y + 0.185)
    c.box("poly", a_x - 0.165, a_y - 0.185, a_x + 0.165, a_y + 0.185)
    c.box("poly", drive_g[0][0], d_y - 0.175, drive_g[1][1], d_y + 0.175)
    for x, y in ((b_x, b_y), (a_x, a_y), (d_x, d_y)):
        c.poly_contact(x, y)
    c.box("met1", BIT_X[0] - 0.2, b_y - 0.145, b_x + 0.145, b_y + 0.145)   # stub under both bit lines
    if not dummy:
        # carrier: met2 from the tree on the cell's bottom edge up to input A
        c.box("met2", TAP_X - 0.15, -0.16, TAP_X + 0.15, a_y + 0.22)
        for y in (0, a_y):
            c.box("via", TAP_X - 0.075, y - 0.075, TAP_X + 0.075, y + 0.075)
        c.box("met1", a_x - 0.145, a_y - 0.22, a_x + 0.145, a_y + 0.22)

    # n row: vss | B | mid | A | nand and gate | D1 | vss | D2 | gate
    for x in (nand_c[0], nand_c[2]):
        c.column(x, n_y + 0.1, n_y + NAND_N_W - 0.1, metal=False, licon=not dummy)
    for x in drive_c:
        c.column(x, n_y + 0.1, n_y + drive_n - 0.1, metal=x != drive_c[1], licon=not dummy)
    for x in (nand_c[0], drive_c[1]):          # sources down to the p-tap row
        c.box("li", x - 0.085, 0.83, x + 0.085, n_y + 0.5)
    # p row: nand | B | vdd | A | nand and gate | D1 | vdd | D2 | gate
    for x in nand_c:
        c.column(x, p_y + 0.1, p_y + NAND_P_W - 0.1, metal=x != nand_c[1], licon=not dummy)
    for x in drive_c:
        c.column(x, p_y + 0.1, p_y + drive_p - 0.1, metal=x != drive_c[1], licon=not dummy)
    for x in (nand_c[1], drive_c[1]):          # vdd up to the n-tap
        c.box("li", x - 0.085, p_y + 0.5, x + 0.085, tap_y[1])
    # clamp row: nand_mid | B | vdd, its source on the vdd li
    c.column(nand_c[0], clamp_y + 0.1, clamp_y + CLAMP_W - 0.1, licon=not dummy)
    c.column(nand_c[1], clamp_y + 0.1, clamp_y + CLAMP_W - 0.1, metal=False, licon=not dummy)

    # nand_mid: met2 over input B, from the n row up to the clamp row
    c.column(nand_c[1], n_y + 0.1, n_y + NAND_N_W - 0.1, licon=not dummy)
    mid_x, low_y, high_y = b_x, n_y + NAND_N_W / 2, clamp_y + CLAMP_W / 2
    c.box("met1", mid_x - 0.16, low_y - 0.145, nand_c[1] + 0.145, low_y + 0.145)
    c.box("met1", nand_c[0] - 0.145, high_y - 0.17, mid_x + 0.16, high_y + 0.17)
    if not dummy:
        c.box("met2", mid_x - 0.13, low_y - 0.16, mid_x + 0.13, high_y + 0.16)
        for y in (low_y, high_y):
            c.box("via", mid_x - 0.075, y - 0.075, mid_x + 0.075, y + 0.075)

    # nand_mid's capacitor: an nfet with its source and drain on vss, its gate reached by met2 above the carrier's via
    hold_x = drive_x + width + 0.7
    hold_c, ((hold_g1, hold_g2),) = fingers(hold_x, 1, sd, HOLD_L)
    hold_top, hold_pad = n_y + HOLD_W, (hold_g1 + hold_g2) / 2
    contact_y, branch_y = hold_top + 0.4, a_y + 0.22 + 0.14 + 0.18
    assert hold_top + 0.34 <= p_y - 0.7, "the capacitor reaches the n-well"
    if not dummy:
        c.box("diff", hold_x, n_y, hold_c[-1] + sd / 2, hold_top)
    c.box("nsdm", hold_x - 0.125, n_y - 0.125, hold_c[-1] + sd / 2 + 0.125, hold_top + 0.125)
    c.box("poly", hold_g1, n_y - 0.15, hold_g2, contact_y + 0.185)
    c.poly_contact(hold_pad, contact_y)
    c.box("met1", hold_pad - 0.16, contact_y - 0.145, hold_pad + 0.16, contact_y + 0.23)
    for x in hold_c:
        c.column(x, n_y + 0.1, hold_top - 0.1, metal=False, licon=not dummy)
        c.box("li", x - 0.085, 0.83, x + 0.085, n_y + 0.5)
    if dummy:
        c.box("li", hold_c[0] - 0.085, 0.83, hold_c[-1] + 0.085, contact_y + 0.18)
    else:
        c.box("met2", mid_x - 0.13, branch_y - 0.13, hold_pad + 0.13, branch_y + 0.13)
        c.box("met2", hold_pad - 0.13, contact_y - 0.16, hold_pad + 0.13, branch_y + 0.13)
        c.box("via", hold_pad - 0.075, contact_y - 0.075, hold_pad + 0.075, contact_y + 0.075)

    # nand: n drain straight up to the p drain on li, across to the D bar on li, p drains joined on met1
    c.box("li", nand_c[2] - 0.085, n_y + 0.5, nand_c[2] + 0.085, p_y + 0.5)
    c.box("li", nand_c[2] - 0.085, d_y - 0.085, d_x + 0.085, d_y + 0.085)
    c.box("met1", nand_c[0] - 0.145, p_y + 0.355, nand_c[2] + 0.145, p_y + 0.645)
    # gate: both driver drains on met1, then along y = 6 to the switch
    for x in (drive_c[0], drive_c[2]):
        c.box("met1", x - 0.145, n_y + 0.04, x + 0.145, p_top - 0.04)
    c.box("met1", drive_c[0] - 0.145, GATE_Y - 0.15, 18.445, GATE_Y + 0.15)
    if dummy:
        c.box("li", nand_x - 0.1, 0.83, drive_x + width + 0.2, tap_y[1])


def switch(c, dummy):
    """Four fingers in the n row's right part: sources down to the vss rail, drains up to met2."""
    sd, x0, y0, w = 0.45, 18.6, SWITCH_Y, SWITCH_W / 4
    centres, gates = fingers(x0, 4, sd, SWITCH_L)
    top = y0 + w
    assert top + 0.3 + BAR_TOP <= VDD_Y[0] - 0.3, "the switch's drain bar reaches the vdd rail"
    if not dummy:
        c.box("diff", x0, y0, centres[-1] + sd / 2, top)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, centres[-1] + sd / 2 + 0.125, top + 0.125)
    bar_y = top + 0.3
    for x1, x2 in gates:
        c.box("poly", x1, y0 - 0.15, x2, bar_y + 0.35)
    c.box("poly", 18.0, bar_y, gates[-1][1], bar_y + 0.35)
    c.poly_contact(18.3, GATE_Y)
    c.box("li", 18.15, bar_y + 0.01, 18.45, bar_y + 0.34)
    for i, x in enumerate(centres):
        c.column(x, y0 + 0.1, top - 0.1, licon=not dummy)
        if i % 2 == 0:
            c.box("met1", x - 0.145, 0.5, x + 0.145, top)
        else:
            c.box("met1", x - 0.145, y0, x + 0.145, bar_y + 0.93)
    # drain bar, tall enough for the cut array that carries the whole cell current to met2
    c.box("met1", centres[1] - 0.145, bar_y + 0.6, centres[3] + 0.145, bar_y + BAR_TOP)
    c.cuts("via", centres[1] + 0.2, bar_y + 0.6, centres[3] - 0.2, bar_y + BAR_TOP)
    c.box("met2", RISER[0], bar_y + 0.5, RISER[1], SWITCH_Y + 12.0)   # source: up across the middle channel to the cascode
    if dummy:
        c.box("li", 18.15, y0, centres[-1] + 0.085, bar_y + 0.34)


def cascode(c, dummy):
    """Four horizontal fingers, drain ends to the right and the ballast, sources to the met2 bar, gates to vg2."""
    sd, length, right, y0 = 0.5, CASCODE_W / 4, 20.2, 14.0
    left = right - length
    assert left - 0.95 == CASCODE_X
    ys, gates = fingers(y0, 4, sd, CASCODE_L)
    top = ys[-1] + sd / 2
    if not dummy:
        c.box("diff", left, y0, right, top)
    c.box("nsdm", left - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    for y1, y2 in gates:
        c.box("poly", left - 1.2, y1, right + 0.2, y2)
    c.box("poly", left - 1.2, gates[0][0], left - 0.7, gates[-1][1])
    gx = left - 0.95
    c.box("npc", left - 1.3, gates[0][0] - 0.1, left - 0.6, gates[-1][1] + 0.1)
    c.column(gx, gates[0][0] + 0.1, gates[-1][1] - 0.1, metal=False)
    c.cuts("mcon", gx - 0.085, gates[0][0] + 0.1, gx + 0.085, gates[-1][1] - 0.1, inset=0)
    c.box("met1", gx - 0.145, gates[0][0] + 0.04, gx + 0.145, gates[-1][1] - 0.04)
    if not dummy:
        # vg2: met2 up to via2 under the plane just above the MIM
        c.cuts("via", gx - 0.075, gates[0][0] + 0.2, gx + 0.075, gates[-1][1] - 0.2, inset=0)
        c.box("met2", gx - 0.4, gates[0][0], gx + 0.4, CAPM[3] + 1.0)
        c.cuts("via2", gx - 0.4, CAPM[3] + 0.2, gx + 0.4, CAPM[3] + 1.0)
    for i, y in enumerate(ys):
        c.row(y, left + 0.1, right - 0.1, metal=False, licon=not dummy)
        c.cuts("mcon", left + 0.1, y - 0.085, right - 0.1, y + 0.085, inset=0)
        if i % 2 == 0:   # source
            c.box("met1", left + 0.04, y - 0.145, 20.3, y + 0.145)
            for x in SOURCE_VIAS:
                c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        else:            # drain
            c.box("met1", left + 0.04, y - 0.145, 20.9, y + 0.145)
    c.box("met2", RISER[0], SWITCH_Y + 12.0, RISER[1], ys[-1] + 0.2)
    c.box("met1", 20.6, 14.75, 20.9, ys[3] + 0.145)
    c.box("met1", 20.6, 14.75, STRIP[0] + 0.2, 15.5)   # stack: to the ballast's lower head
    # thick-oxide p-tap above, to the upper vss stack
    tap = (top + 0.4, top + 0.8)
    c.box("tap", left, tap[0], right, tap[1])
    c.box("psdm", left - 0.125, tap[0] - 0.125, right + 0.125, tap[1] + 0.125)
    ty = (tap[0] + tap[1]) / 2
    c.row(ty, left + 0.15, right - 0.15)
    c.box("met1", left + 0.09, ty - 0.145, 22.6, ty + 0.145)
    c.box("met1", 22.3, ty - 0.145, 22.6, VSS_HIGH[0] + 0.3)
    c.box("hvi", left - 1.6, y0 - 0.5, right + 0.6, tap[1] + 0.5)
    if dummy:
        c.box("li", gx - 0.085, ys[0] - 0.085, right, ty + 0.085)


def ballast(c, dummy):
    """res_high_po along y in the right strip: lower head to the cascode, upper head under the drain stack."""
    x1, x2 = (STRIP[0] + STRIP[1] - BALLAST_W) / 2, (STRIP[0] + STRIP[1] + BALLAST_W) / 2
    y1, y2 = BALLAST_Y - HEAD, BALLAST_Y + BALLAST_L + HEAD
    c.box("poly", x1, y1, x2, y2)
    if not dummy:
        c.box("polyres", x1, BALLAST_Y, x2, BALLAST_Y + BALLAST_L)
        c.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    c.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    c.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    slots = int((BALLAST_W - 0.16 + 0.52) / 0.71)
    sx = (x1 + x2) / 2 - (slots * 0.19 + (slots - 1) * 0.52) / 2
    for head in (BALLAST_Y - 2.0, BALLAST_Y + BALLAST_L):
        for i in range(slots):
            c.box("licon", sx + i * 0.71, head, sx + i * 0.71 + 0.19, head + 2.0)
        c.box("li", x1 + 0.1, head - 0.08, x2 - 0.1, head + 2.08)
        c.cuts("mcon", x1 + 0.15, head, x2 - 0.15, head + 2.0, inset=0)
        c.box("met1", x1 + 0.1, head - 0.06, x2 - 0.1, head + 2.06)
    if dummy:
        c.box("met1", x1 + 0.1, BALLAST_Y - 2.06, x2 - 0.1, BALLAST_Y + BALLAST_L + 2.06)
    else:   # drain stack, up to met5
        sy = (DRAIN_Y[0], DRAIN_Y[1])
        c.stack("met1", "met3", STRIP[0], sy[0], STRIP[1], sy[1])
        mid, vy = (STRIP[0] + STRIP[1]) / 2, (sy[0] + sy[1]) / 2
        m4 = (mid - 1.39, vy - 0.59, mid + 1.39, vy + 0.59)
        c.box("met4", *m4)
        c.cuts("via3", m4[0], m4[1], m4[2], m4[3])
        for dx in (-0.8, 0.8):
            c.box("via4", mid + dx - 0.4, vy - 0.4, mid + dx + 0.4, vy + 0.4)


def unit(layout, name, dummy):
    c = Cell(layout, name)
    # p-tap row under the vss rail, 0.135 in from each side: psdm, which runs to the cell's edge, encloses it by more
    # than 0.125 on its own, and the taps of two abutting cells stand the 0.27 tap spacing apart
    c.box("tap", 0.135, 0.83, PITCH_X - 0.135, 1.17)
    c.box("psdm", 0, 0.705, PITCH_X, 1.295)
    c.row(1.0, 0.2, PITCH_X - 0.2, metal=False)
    c.cuts("mcon", 0.2, 0.915, PITCH_X - 0.2, 1.085, inset=0)
    c.box("met1", 0, 0.5, PITCH_X, 1.5)
    # a dummy keeps the site's poly, metal and taps for the edge sites to see, but draws no diffusion
    # and no resistor marker, so that its MIM is the only device it extracts
    logic(c, dummy)
    switch(c, dummy)
    cascode(c, dummy)
    ballast(c, dummy)
    c.box("capm", *CAPM)
    for i in range(int(MIM_W / 2)):              # top plate contacts to the met4 plane, every 2 um
        for j in range(int(MIM_L / 2)):
            x, y = CAPM[0] + 0.9 + 2 * i, CAPM[1] + 0.9 + 2 * j
            c.box("via3", x, y, x + 0.2, y + 0.2)
    for y in (VSS_LOW, VSS_HIGH):                # vss stacks from the met4 plane down to met1
        c.stack("met1", "met3", STRIP[0], y[0], STRIP[1], y[1])
        c.cuts("via3", STRIP[0], y[0], STRIP[1], y[1])
    c.box("met1", STRIP[0], 0.5, STRIP[1], VSS_LOW[1])
    c.box("met1", 22.3, VSS_HIGH[0], STRIP[1], VSS_HIGH[1])
    return c.cell


def count(c, layer, x1, y1, x2, y2):
    """Cuts of a layer that lie wholly inside the box."""
    layout = c.layout()
    box = db.DBox(x1 - 1e-3, y1 - 1e-3, x2 + 1e-3, y2 + 1e-3).to_itype(layout.dbu)
    shapes = c.shapes(layout.layer(*LAYERS[layer]))
    return sum(1 for shape in shapes.each_touching(box) if shape.bbox().inside(box))


def current_path(c):
    """Every via and metal on a cell's current path, from the drain stack down to the vss stack, against its
    rating at the cell's highest average and peak currents. Each segment carries its share of the cell's current."""
    centres, _ = fingers(18.6, 4, 0.45, SWITCH_L)
    top = SWITCH_Y + SWITCH_W / 4
    bar_y = top + 0.3
    ys, _ = fingers(14.0, 4, 0.5, CASCODE_L)
    left, right = 20.2 - CASCODE_W / 4, 20.2
    mid, vy = (STRIP[0] + STRIP[1]) / 2, (DRAIN_Y[0] + DRAIN_Y[1]) / 2
    cuts = [
        # drain stack, ballast heads, the cascode's drain rows and the stack node
        ("drain stack via4", "via4", 1, count(c, "via4", mid - 1.39, vy - 0.59, mid + 1.39, vy + 0.59)),
        ("drain stack via3", "via3", 1, count(c, "via3", mid - 1.39, vy - 0.59, mid + 1.39, vy + 0.59)),
        ("drain stack via2", "via2", 1, count(c, "via2", STRIP[0], DRAIN_Y[0], STRIP[1], DRAIN_Y[1])),
        ("drain stack via", "via", 1, count(c, "via", STRIP[0], DRAIN_Y[0], STRIP[1], DRAIN_Y[1])),
        ("ballast upper head mcon", "mcon", 1, count(c, "mcon", STRIP[0], BALLAST_Y + BALLAST_L, STRIP[1], BALLAST_Y + BALLAST_L + 2.0)),
        ("ballast lower head mcon", "mcon", 1, count(c, "mcon", STRIP[0], BALLAST_Y - 2.0, STRIP[1], BALLAST_Y)),
        ("cascode drain row mcon", "mcon", 0.5, count(c, "mcon", left, ys[1] - 0.1, right, ys[1] + 0.1)),
        # the cascode's middle source row serves two fingers, the outer rows one each
        ("cascode middle source row mcon", "mcon", 0.5, count(c, "mcon", left, ys[2] - 0.1, right, ys[2] + 0.1)),
        ("cascode middle source row via", "via", 0.5, count(c, "via", RISER[0], ys[2] - 0.1, RISER[1], ys[2] + 0.1)),
        ("cascode outer source row via", "via", 0.25, count(c, "via", RISER[0], ys[0] - 0.1, RISER[1], ys[0] + 0.1)),
        # the switch: its drain bar up to the riser, its drain and middle source columns
        ("switch drain bar via", "via", 1, count(c, "via", centres[1], bar_y + 0.6, centres[3], bar_y + BAR_TOP)),
        ("switch drain column mcon", "mcon", 0.5, count(c, "mcon", centres[1] - 0.1, SWITCH_Y, centres[1] + 0.1, top)),
        ("switch middle source column mcon", "mcon", 0.5, count(c, "mcon", centres[2] - 0.1, SWITCH_Y, centres[2] + 0.1, top)),
        # vss stack from met1 to the met4 plane
        ("vss stack via", "via", 1, count(c, "via", STRIP[0], VSS_LOW[0], STRIP[1], VSS_LOW[1])),
        ("vss stack via2", "via2", 1, count(c, "via2", STRIP[0], VSS_LOW[0], STRIP[1], VSS_LOW[1])),
        ("vss stack via3", "via3", 1, count(c, "via3", STRIP[0], VSS_LOW[0], STRIP[1], VSS_LOW[1])),
    ]
    metals = [
        ("drain stack met4 pad", "met4", 1, 1.18), ("drain stack met3 and met2", "met3", 1, STRIP[1] - STRIP[0]),
        ("ballast head met1", "met1", 1, STRIP[1] - STRIP[0] - 0.2), ("stack node met1 bar", "met1", 1, 0.75),
        ("upper cascode drain row to the stack node", "met1", 0.5, 0.3), ("cascode drain row met1", "met1", 0.5, 0.29),
        ("cascode middle source row met1", "met1", 0.5, 0.29), ("met2 riser", "met2", 1, RISER[1] - RISER[0]),
        ("switch drain column met1", "met1", 0.5, 0.29), ("switch middle source column met1", "met1", 0.5, 0.29),
        ("vss rail met1", "met1", 1, 1.0), ("vss stack met1", "met1", 1, STRIP[1] - STRIP[0]),
    ]
    rows = []
    for name, layer, share, cut_count in cuts:
        assert cut_count > 0, f"no {layer} cut found on the {name}"
        average = share * CELL_AVERAGE_MA / cut_count
        assert average <= AVERAGE_RATING[layer], f"{name}: {average:.3f} mA a cut against {AVERAGE_RATING[layer]}"
        rows.append((name, f"{cut_count} cuts", average / AVERAGE_RATING[layer]))
    for name, layer, share, width in metals:
        average, peak = share * CELL_AVERAGE_MA / width, share * CELL_PEAK_MA / width
        assert average <= AVERAGE_RATING[layer] and peak <= RMS_RATING[layer], f"{name}: {average:.2f} and {peak:.2f} mA/um"
        rows.append((name, f"{width:g} um", max(average / AVERAGE_RATING[layer], peak / RMS_RATING[layer])))

    # the drain strap on met5: the tab carries every site, each half of the trunk half, each stripe its column's four
    for name, width, sites in (("drain tab", TAB_W, 31), ("drain trunk", TRUNK_W, 16), ("drain stripe", STRIPE_W, 4)):
        average, peak = sites * CELL_AVERAGE_MA / width, sites * CELL_PEAK_MA / width
        assert average <= AVERAGE_RATING["met5"] and peak <= RMS_RATING["met5"], f"{name}: {average:.2f} and {peak:.2f} mA/um"
        rows.append((name, f"{width:g} um", max(average / AVERAGE_RATING["met5"], peak / RMS_RATING["met5"])))
    return rows


def holes(ox, oy, site):
    """Openings of the met3 plane around a cell's islands, and of the met4 plane around its drain island."""
    m3 = [db.DBox(ox + STRIP[0] - 0.4, oy + y1 - 0.4, ox + STRIP[1] + 0.4, oy + y2 + 0.4) for y1, y2 in (VSS_LOW, VSS_HIGH)]
    if site:   # the drain island further from the plane, which is vg2
        m3.append(db.DBox(ox + STRIP[0] - DRAIN_GAP, oy + DRAIN_Y[0] - DRAIN_GAP, ox + STRIP[1] + DRAIN_GAP, oy + VSS_HIGH[0] - 0.4))
    mid, vy = ox + (STRIP[0] + STRIP[1]) / 2, oy + (DRAIN_Y[0] + DRAIN_Y[1]) / 2
    m4 = [db.DBox(mid - 1.79, vy - 0.99, mid + 1.79, vy + 0.99)] if site else []
    return m3, m4


def plane(top, layer, box, openings):
    dbu = top.layout.dbu
    region = db.Region(box.to_itype(dbu)) - db.Region([b.to_itype(dbu) for b in openings])
    top.cell.shapes(top.layout.layer(*LAYERS[layer])).insert(region)


def wire(top, layer, x1, y1, x2, y2):
    """A tree or bit wire from (x1, y1) to (x2, y2), along x on met1 or along y on met2."""
    h, e = (TREE_W / 2, 0.16)
    top.box(layer, min(x1, x2) - (e if y1 == y2 else h), min(y1, y2) - (h if y1 == y2 else e),
            max(x1, x2) + (e if y1 == y2 else h), max(y1, y2) + (h if y1 == y2 else e))


def via(top, x, y):
    top.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def array(layout):
    unit_cell, dummy_cell = unit(layout, "unit_cell", False), unit(layout, "unit_dummy", True)
    path = current_path(unit_cell)
    top = Cell(layout, "unit_array")
    width, height = (COLUMNS + 2) * PITCH_X, (ROWS + 2) * PITCH_Y
    m3_open, m4_open = [], []
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            site = 0 < column <= COLUMNS and 0 < row <= ROWS
            ox, oy = column * PITCH_X, row * PITCH_Y
            top.cell.insert(db.DCellInstArray((unit_cell if site else dummy_cell).cell_index(), db.DTrans(db.DVector(ox, oy))))
            m3, m4 = holes(ox, oy, site)
            m3_open += m3
            m4_open += m4
    plane(top, "met3", db.DBox(0, 0, width, height), m3_open)
    plane(top, "met4", db.DBox(0, 0, width, height), m4_open)

    # H-tree: taps on the lattice (TAP_X + i PITCH_X, j PITCH_Y) of sites i, j, five levels of equal halves
    def tap(i, j):
        return (i + 1) * PITCH_X + TAP_X, (j + 1) * PITCH_Y

    for j in range(ROWS):
        for a in range(0, COLUMNS, 2):
            (x1, y), (x2, _) = tap(a, j), tap(a + 1, j)
            wire(top, "met1", x1, y, x2, y)
    for a in range(0, COLUMNS, 2):
        for b in range(0, ROWS, 2):
            x = tap(a + 0.5, b)[0]
            y1, y2 = tap(a, b)[1], tap(a, b + 1)[1]
            wire(top, "met2", x, y1, x, y2)
            for y in (y1, y2, (y1 + y2) / 2):
                via(top, x, y)
    for c in range(0, COLUMNS, 4):
        for b in range(0, ROWS, 2):
            (x1, y), (x2, _) = tap(c + 0.5, b + 0.5), tap(c + 2.5, b + 0.5)
            wire(top, "met1", x1, y, x2, y)
    for c in range(0, COLUMNS, 4):
        x, y1, y2 = tap(c + 1.5, 0.5)[0], tap(0, 0.5)[1], tap(0, 2.5)[1]
        wire(top, "met2", x, y1, x, y2)
        for y in (y1, y2, (y1 + y2) / 2):
            via(top, x, y)
    (x1, y), (x2, _) = tap(1.5, 1.5), tap(5.5, 1.5)
    wire(top, "met1", x1, y, x2, y)
    root = tap(3.5, 1.5)
    via(top, *root)
    wire(top, "met2", root[0], -1.5, root[0], root[1])
    top.label("met2", "carrier", root[0] - TREE_W / 2, -1.5, root[0] + TREE_W / 2, -1.0)

    # thermometer bits: lower two rows to the bottom edge, upper two to the top; the spare's bit to vss
    for site in range(SITES):
        i, j = site % COLUMNS, site // COLUMNS
        x = (i + 1) * PITCH_X + BIT_X[j in (1, 2)]
        y = (j + 1) * PITCH_Y + BIT_Y
        via(top, x, y)
        if site == SITES - 1:
            rail = (j + 1) * PITCH_Y + 1.0
            wire(top, "met2", x, rail, x, y)
            via(top, x, rail)
            continue
        end = -1.5 if j < 2 else height + 1.5
        wire(top, "met2", x, y, x, end)
        top.label("met2", f"therm{site}", x - TREE_W / 2, min(end, end + 0.5 * (1 if j < 2 else -1)),
                  x + TREE_W / 2, max(end, end + 0.5 * (1 if j < 2 else -1)))

    # vdd: one met1 rail a site row, fed at both ends from met2 spines that a met3 strap above the array joins
    for row in range(1, ROWS + 1):
        y1, y2 = row * PITCH_Y + RAIL_Y[0], row * PITCH_Y + RAIL_Y[1]
        top.box("met1", -3.0, y1, width + 3.0, y2)
        for x in (-3.0, width + 2.0):
            top.cuts("via", x, y1, x + 1.0, y2)
    spine = (PITCH_Y + RAIL_Y[0], height + STRAP_Y[1])
    left, right = (-2.0 - SPINE_W, -2.0), (width + 2.0, width + 2.0 + SPINE_W)
    for x1, x2 in (left, right):
        top.box("met2", x1, spine[0], x2, spine[1])
        top.cuts("via2", x1, height + STRAP_Y[0], x2, height + STRAP_Y[1])
    top.box("met3", left[0], height + STRAP_Y[0], right[1], height + STRAP_Y[1])
    top.label("met2", "vdd", left[0], spine[0], left[1], spine[1])

    # drain: a met5 stripe over each site column, a trunk over the top dummy row, a tab to the top edge
    mid = (STRIP[0] + STRIP[1]) / 2
    trunk = (ROWS + 1) * PITCH_Y + 7.0
    for i in range(COLUMNS):
        x = (i + 1) * PITCH_X + mid
        top.box("met5", x - STRIPE_W / 2, PITCH_Y + DRAIN_Y[0] - 0.3, x + STRIPE_W / 2, trunk + TRUNK_W)
    x1, x2 = PITCH_X + mid - STRIPE_W / 2, COLUMNS * PITCH_X + mid + STRIPE_W / 2
    top.box("met5", x1, trunk, x2, trunk + TRUNK_W)
    centre = (x1 + x2) / 2
    top.box("met5", centre - TAB_W / 2, trunk + TRUNK_W, centre + TAB_W / 2, height)
    top.label("met5", "drain", centre - TAB_W / 2, height - 2.0, centre + TAB_W / 2, height)
    top.label("met4", "vss", 0, 0, width, 1.0)
    top.label("met3", "vg2", 0, 0, 1.0, height)
    return top, centre, trunk, path


def mean_drop(segments):
    """Mean drop over the taps of a line fed at one end, each tap drawing one unit of current:
    segments[k] is the resistance from tap k - 1 (or the feed) to tap k."""
    drops, drop = [], 0.0
    for k, r in enumerate(segments):
        drop += r * (len(segments) - k)
        drops.append(drop)
    return sum(drops) / len(drops)


def resistances(centre, trunk):
    """Common resistances at the high corner: the mean drop from the pin to the sites over the
    total current, every site drawing an equal share, as a resistor in the common lead would act."""
    drain_y = [(j + 1) * PITCH_Y + (DRAIN_Y[0] + DRAIN_Y[1]) / 2 for j in range(ROWS)]
    # drain: the tab carries every site, each half of the trunk its four stripes, each stripe its column
    tab = RSHEET["met5"] * ((ROWS + 2) * PITCH_Y - trunk - TRUNK_W) / TAB_W
    xs = [abs((i + 1) * PITCH_X + (STRIP[0] + STRIP[1]) / 2 - centre) for i in range(COLUMNS // 2, COLUMNS)]
    runs = [b - a for a, b in zip([0.0] + xs, xs)]
    half = mean_drop([RSHEET["met5"] * run / TRUNK_W for run in runs]) * ROWS
    ys = [trunk + TRUNK_W / 2] + drain_y[::-1]
    stripe = mean_drop([RSHEET["met5"] * (a - b) / STRIPE_W for a, b in zip(ys, ys[1:])])
    drain = tab + (half + stripe) / SITES
    # vss: the met4 plane fed along its bottom edge, less the drain openings across its width;
    # each row of sites draws at its lower stack
    width = (COLUMNS + 2) * PITCH_X - COLUMNS * (STRIP[1] - STRIP[0] + 2 * 0.4 + 0.03)
    ys = [0.0] + [(j + 1) * PITCH_Y + sum(VSS_LOW) / 2 for j in range(ROWS)]
    vss = mean_drop([RSHEET["met4"] * (b - a) / width for a, b in zip(ys, ys[1:])]) * COLUMNS / SITES
    # vg2: the met3 plane fed along its left edge, to the farthest column of vg2 drops (its gate
    # current is small, so the whole run counts): the strip's openings narrow it over their width
    opening = STRIP[1] - STRIP[0] + 2 * DRAIN_GAP
    height = (ROWS + 2) * PITCH_Y
    narrow = height - (ROWS + 2) * 2 * (2 * 0.4 + 2.6) - ROWS * (DRAIN_Y[1] - DRAIN_Y[0] + 2 * DRAIN_GAP)
    far = COLUMNS * PITCH_X + CASCODE_X
    vg2 = RSHEET["met3"] * ((far - COLUMNS * opening) / height + COLUMNS * opening / narrow)
    return drain, vss, vg2


def vdd_drop(site_ma, both_ends=True):
    """Worst drop in mV from the vdd pin to a site's tap, every site drawing site_ma, at the high corner.

    The pin runs along the left spine, so each row's left end sits at the supply. The right spine reaches the
    supply through the met3 strap above the array and down its own length."""
    width, height = (COLUMNS + 2) * PITCH_X, (ROWS + 2) * PITCH_Y
    rail = RSHEET["met1"] / (RAIL_Y[1] - RAIL_Y[0])
    taps = [(column + 1) * PITCH_X + TAP_OFFSET for column in range(COLUMNS)]
    points = [-2.5] + taps + [width + 2.5]
    strap_y = height + sum(STRAP_Y) / 2
    rows_y = [row * PITCH_Y + sum(RAIL_Y) / 2 for row in range(1, ROWS + 1)]

    # nodes: the taps of each row, each row's right end, and the top of the right spine
    index = {}
    for row in range(ROWS):
        for k in range(COLUMNS + 1):
            index[(row, k)] = len(index)
    index["top"] = len(index)
    size = len(index)
    conductance, current = np.zeros((size, size)), np.zeros(size)

    def join(a, b, ohms):
        for x, y in ((a, b), (b, a)):
            if x is not None:
                conductance[index[x], index[x]] += 1 / ohms
                if y is not None:
                    conductance[index[x], index[y]] -= 1 / ohms

    for row in range(ROWS):
        for k in range(COLUMNS + 1):
            first = None if k == 0 else (row, k - 1)
            join(first, (row, k), rail * (points[k + 1] - points[k]))
        for k in range(COLUMNS):
            current[index[(row, k)]] = site_ma
    if both_ends:
        # the right spine from the strap down past each row, the lowest row last
        ys = [strap_y] + rows_y[::-1]
        nodes = ["top"] + [(row, COLUMNS) for row in range(ROWS - 1, -1, -1)]
        for upper, lower, a, b in zip(nodes, nodes[1:], ys, ys[1:]):
            join(upper, lower, RSHEET["met2"] / SPINE_W * (a - b))
        join(None, "top", RSHEET["met3"] / (STRAP_Y[1] - STRAP_Y[0]) * (width + 4.0 + SPINE_W))
    else:
        join(None, "top", 1e9)
    drops = np.linalg.solve(conductance, current)
    return max(drops[index[(row, k)]] for row in range(ROWS) for k in range(COLUMNS))


IMPLANT_ENCLOSURE = 0.125   # nsdm or psdm around diffusion and tap, the kit's rules nsd.5a, nsd.5b, psd.5a and psd.5b


def implant_misses(layout, cell):
    """Where the cell's diffusion or tap lies outside both implants, or nearer than IMPLANT_ENCLOSURE to the edge of
    the implant over it, as (what, x, y) at the middle of each offending stretch. The rules' exception for a butted
    junction is not taken: the array draws none."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    implants = {"nsdm": region("nsdm"), "psdm": region("psdm")}
    limit = round(IMPLANT_ENCLOSURE / layout.dbu)
    misses = []
    for name in ("diff", "tap"):
        shapes = region(name)
        found = [(f"{name} outside nsdm and psdm", polygon.bbox()) for polygon in (shapes - implants["nsdm"] - implants["psdm"]).each()]
        for implant, cover in implants.items():
            found += [(f"{name} under {implant} nearer than {IMPLANT_ENCLOSURE} um to its edge", pair.bbox())
                      for pair in cover.enclosing_check(shapes & cover, limit).each()]
        misses += [(what, box.center().x * layout.dbu, box.center().y * layout.dbu) for what, box in found]
    return misses


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: unit_array.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top, centre, trunk, path = array(layout)
    misses = implant_misses(layout, top.cell)
    for what, x, y in misses:
        print(f"implant rule: {what} at ({x:.3f}, {y:.3f})", file=sys.stderr)
    if misses:
        sys.exit(f"{len(misses)} implant enclosure misses; no GDS written")
    layout.write(sys.argv[1])
    print(f"implant enclosure: every diffusion and tap at least {IMPLANT_ENCLOSURE} um inside its nsdm or psdm")
    print(f"current path at {CELL_AVERAGE_MA:.2f} mA mean and {CELL_PEAK_MA:.2f} mA peak a cell, highest share of a rating:")
    for name, size, share in path:
        print(f"  {name}: {size}, {share:.2f}")
    drain, vss, vg2 = resistances(centre, trunk)
    print(f"common resistance at the high corner: drain {drain:.3f} ohm, vss {vss:.3f} ohm, vg2 {vg2:.3f} ohm")
    print(f"vdd drop to the farthest site at the high corner: {vdd_drop(SITE_VDD_MEAN_MA):.1f} mV mean, "
          f"{vdd_drop(SITE_VDD_PEAK_MA):.1f} mV at the switching edge ({vdd_drop(SITE_VDD_PEAK_MA, False):.1f} mV fed from the left alone)")


if __name__ == "__main__":
    main()
