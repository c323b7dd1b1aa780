#!/usr/bin/env python3
"""boucla_capdac layout: the split gate-capacitor array, its switches and level shifters."""

import argparse
import os
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "boucla_capdac"

# Layers (sky130A.map and the DRC deck's inputs)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# Rules, um (sky130A_mr.drc, and sky130A.tech where the deck has none)
GRID = 0.005                 # x.1b
MV_NDIFF_PTAP = 0.37         # diff/tap.15b
MV_DIFF_TAP = 0.27           # diff/tap.3, MV diffusion to MV tap
NWELL_PDIFF = 0.18           # diff/tap.8
NWELL_PDIFF_MV = 0.33        # diff/tap.17
NWELL_NTAP_MV = 0.33         # diff/tap.19
NWELL_LV_MV = 2.0            # nwell.8
HVI_SPACE = 0.7              # hvi.2a, also HVI to a low-voltage nwell
HVI_DIFF = 0.185             # HVI grown around MV diffusion (cifoutput)
HVNTM_DIFF = 0.185           # HVNTM grown around MV n-diffusion (cifoutput)
IMPLANT_DIFF = 0.125         # NSDM and PSDM grown around diffusion (cifoutput)
POLY_ENDCAP = 0.13           # poly.8
POLY_SPACE = 0.21            # poly.2
GATE_LICON = 0.055           # licon.11
CONTACT = 0.17               # licon.1, ct.1
LICON_SPACE = 0.17           # licon.2
DIFF_LICON = 0.06            # licon.5c
TAP_LICON = 0.12             # licon.7
POLY_LICON = 0.05            # licon.8
POLY_LICON_END = 0.08        # licon.8a
PCONTACT_NDIFF = 0.19        # licon.14
PCONTACT_PDIFF = 0.235       # licon.9 + psdm.5a
NPC_LICON = 0.1              # NPC grown around a poly contact (cifoutput)
LI_LICON_END = 0.08          # li.5
LI_MIN_LENGTH = 0.37         # li.6, 0.0561 um2 on a 0.17 um strip
MCON_SPACE = 0.19            # ct.2
M1_MCON = 0.03               # m1.4
M1_MCON_END = 0.06           # m1.5
VIA_CUT = 0.15               # via.1a
M1_VIA = 0.055               # via.4a
VIA_END = 0.085              # via.5a, m2.5, via2.5
VIA2_CUT = 0.2               # via2.1a
M2_VIA2 = 0.04               # via2.4
M3_VIA2 = 0.065              # m3.4

TAP_W = CONTACT + 2 * TAP_LICON                  # 0.41
M1_LINE = CONTACT + 2 * M1_MCON                  # 0.23
PAD_X = VIA_CUT + 2 * M1_VIA                     # 0.26
PAD_Y = 0.34                                     # via and gate pads, above m1.6

# Design values
SD = 0.29                    # source/drain strip, as the schematic's ad = 0.29 W
UNIT_W, UNIT_L = 5.4, 6.0
UNIT_PITCH = 7.0
COL_GAP = 0.4
TRACK = 0.5
BUS_W, BUS_PITCH = 0.4, 0.8
RAIL = 0.4
MV_L = 0.5                   # every thick-oxide switch and buffer
LV_GATE_SHIFT = 0.2          # inverter gate contact, clear of the drain line
assert SD >= GATE_LICON + CONTACT + DIFF_LICON

# Level-shifter devices (w, l), as in boucla_lvlshift
INV_N, INV_P = (1, 0.35), (2, 0.35)
PULL_DOWN, PULL_UP = (3, 0.5), (0.42, 1.0)
BUF_N, BUF_P = (2, 0.5), (4, 0.5)
HOLD = (0.42, 0.5)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Place:
    """Draws in a region's own coordinates, mirrored in y where flip is set; records bus and trunk taps."""

    taps = defaultdict(list)

    def __init__(self, cell, base=0.0, height=0.0, flip=False):
        self.cell, self.base, self.height, self.flip = cell, base, height, flip

    def y(self, value):
        return self.base + (self.height - value if self.flip else value)

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        x0, x1 = sorted((x0, x1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.y(y))), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def tap(self, net, y):
        self.taps[net].append(self.y(y))


def spread(start, stop, size, space):
    """Centres of as many cuts as fit in [start, stop], centred on the grid."""
    count = max(1, int((stop - start + space + 1e-9) // (size + space)))
    first = snap(start + (stop - start - count * size - (count - 1) * space) / 2)
    return [first + size / 2 + n * (size + space) for n in range(count)]


def cuts(p, layer, x0, y0, x1, y1, space):
    for x in spread(x0, x1, CONTACT, space):
        for y in spread(y0, y1, CONTACT, space):
            p.centred(layer, x, y, CONTACT, CONTACT)


def strip(p, x0, y0, x1, y1, m1=True):
    """Contacts in a one-contact-wide box, with li and m1 over them."""
    vertical = y1 - y0 > x1 - x0
    cuts(p, LICON, x0, y0, x1, y1, LICON_SPACE)
    if vertical:
        extra = max(LI_LICON_END, (LI_MIN_LENGTH - (y1 - y0)) / 2)
        li = (x0, y0 - extra, x1, y1 + extra)
        ends = (M1_MCON, M1_MCON_END)
    else:
        extra = max(LI_LICON_END, (LI_MIN_LENGTH - (x1 - x0)) / 2)
        li = (x0 - extra, y0, x1 + extra, y1)
        ends = (M1_MCON_END, M1_MCON)
    p.rect(LI, *li)
    if m1:
        cuts(p, MCON, *li, MCON_SPACE)
        p.rect(M1, li[0] - ends[0], li[1] - ends[1], li[2] + ends[0], li[3] + ends[1])


def via1(p, x, y):
    p.centred(VIA1, x, y, VIA_CUT, VIA_CUT)
    p.centred(M1, x, y, PAD_X, PAD_Y)
    p.centred(M2, x, y, PAD_X, PAD_Y)


def via2(p, x, y, net=None):
    p.centred(VIA2, x, y, VIA2_CUT, VIA2_CUT)
    p.centred(M2, x, y, VIA2_CUT + 2 * VIA_END, VIA2_CUT + 2 * M2_VIA2)
    p.centred(M3, x, y, VIA2_CUT + 2 * M3_VIA2, VIA2_CUT + 2 * M3_VIA2)
    if net:
        p.tap(net, y)


def stack(p, x, y, net=None):
    via1(p, x, y)
    via2(p, x, y, net)


def gate_contact(p, x, y):
    """Poly pad with one contact, li, mcon and an m1 pad ready for a via."""
    p.centred(POLY, x, y, CONTACT + 2 * POLY_LICON, CONTACT + 2 * POLY_LICON_END)
    p.centred(LICON, x, y, CONTACT, CONTACT)
    p.centred(NPC, x, y, CONTACT + 2 * NPC_LICON, CONTACT + 2 * NPC_LICON)
    p.centred(LI, x, y, CONTACT, LI_MIN_LENGTH)
    p.centred(MCON, x, y, CONTACT, CONTACT)
    p.centred(M1, x, y, PAD_X, PAD_Y)


def hwire(p, layer, x0, x1, y, width):
    p.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(p, layer, x, y0, y1, width):
    p.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def mos(p, right, bottom, w, l):
    """A transistor with a vertical gate ending at x = right and contacted strips on both sides.

    Returns the x of the left and right strips' contact columns."""
    left = right - l
    p.rect(DIFF, left - SD, bottom, right + SD, bottom + w)
    p.rect(POLY, left, bottom - POLY_ENDCAP, right, bottom + w + POLY_ENDCAP)
    centres = (left - GATE_LICON - CONTACT / 2, right + GATE_LICON + CONTACT / 2)
    for xc in centres:
        strip(p, xc - CONTACT / 2, bottom + DIFF_LICON, xc + CONTACT / 2, bottom + w - DIFF_LICON)
    return centres


# Level-shifter and transmission-gate slices

# One slice holds one level shifter and the transmission gates that it drives:
# (control, [(terminal, terminal, n width, p width) for each gate column]).
# W = 8 and W = 5 are drawn as parallel columns of 4 and 2.5.
SLICES = [
    ("ahi", [("vrh", "ga", 4, 4)]),
    ("alo", [("vrl", "ga", 4, 4)]),
    ("bhi", [("vrh", "gb", 4, 4)]),
    ("blo", [("vrl", "gb", 4, 4)]),
    ("pre", [("vrh", "out", 4, 4)]),
    ("fb", [("g2", "out", 4, 4), ("g2", "out", 4, 4)]),
    ("s1o", [("ga", "out", 2.5, 2.5), ("ga", "out", 2.5, 2.5), ("gb", "out", 2.5, 2.5), ("gb", "out", 2.5, 2.5)]),
    ("smp", [("vin", "ga", 4, 4), ("vin", "gb", 4, 4), ("vin", "g2", 4, 4)]),
]
# m3 bus slots, left to right. g2 runs between ga and gb and vss lines flank
# the three, so that ga and gb see the same neighbours over the same length.
BUS_SLOTS = ["vss", "ga", "g2", "gb", "vss", "vin", "out", "vrh", "vrl"]
GATE_BUSES = ["ga", "g2", "gb"]
PORT_BUSES = ["vin", "out", "vrh", "vrl", "hold"]

# Rows and channel tracks, y within a slice
# The hold device sits under the node pull-down, with its gate contact between
# it and the vss tap, and that stack sets the n row's top.
ROW = 4.0
TAP_HALF = TAP_W / 2
N_BOTTOM = TAP_HALF + MV_NDIFF_PTAP
HOLD_GATE_Y = TAP_HALF + PCONTACT_PDIFF + CONTACT / 2
HOLD_BOTTOM = HOLD_GATE_Y + CONTACT / 2 + PCONTACT_NDIFF
N_TOP = max(N_BOTTOM + ROW, HOLD_BOTTOM + HOLD[0] + 2 * POLY_ENDCAP + POLY_SPACE + PULL_DOWN[0])
T0 = N_TOP + PCONTACT_NDIFF + CONTACT / 2
T1, T2, T3 = (T0 + n * TRACK for n in (1, 2, 3))
P_BOTTOM = T3 + CONTACT / 2 + PCONTACT_PDIFF
P_TOP = P_BOTTOM + ROW
SLICE_H = P_TOP + MV_DIFF_TAP + TAP_HALF

# Columns, x of each gate's right end
LV_L = INV_N[1]
LV_GATE = 0.85
LV_NWELL = (LV_GATE - SD - NWELL_PDIFF, LV_GATE + LV_L + SD + NWELL_PDIFF)
HVI_LEFT = LV_NWELL[1] + HVI_SPACE
HV_NWELL_LEFT = LV_NWELL[1] + NWELL_LV_MV
COLS = [HV_NWELL_LEFT + NWELL_PDIFF_MV + SD + PULL_UP[1]]
COLS.append(COLS[0] + SD + COL_GAP + SD + PULL_UP[1])
COLS.append(COLS[1] + SD + COL_GAP + SD + BUF_N[1])
COLS.append(COLS[2] + SD + COL_GAP + SD + BUF_N[1])
TG_FIRST = COLS[3] + SD + COL_GAP + SD + MV_L
TG_PITCH = 2 * SD + MV_L + COL_GAP
HV_NWELL_RIGHT = TG_FIRST + (max(len(gates) for _, gates in SLICES) - 1) * TG_PITCH + SD + NWELL_PDIFF_MV
SLOT_X = [snap(11.0 + n * BUS_PITCH) for n in range(len(BUS_SLOTS))]
BUS_X = {name: x for name, x in zip(BUS_SLOTS, SLOT_X) if name != "vss"}
# hold only changes when DVDD comes or goes, so its bus runs over the node
# columns of the shifters and stops short of the array.
BUS_X["hold"] = snap(COLS[1] - HOLD[1] / 2)
BUS_SHIELDS = [x for name, x in zip(BUS_SLOTS, SLOT_X) if name == "vss"]
WIDTH = snap(SLOT_X[-1] + BUS_W / 2 + 0.3)
TRUNK_X = {"vss": 0.3, "dvdd": 1.2, "avdd": snap(HV_NWELL_LEFT + 0.55)}
TRUNK_W = 0.6


def slice_rails(p):
    """vss rail under the n row, dvdd and avdd rails over the p row, with their taps and wells."""
    top = SLICE_H
    p.rect(M1, 0.1, -RAIL / 2, WIDTH, RAIL / 2)
    for x0, x1 in ((0.3, LV_NWELL[1]), (HVI_LEFT + HVI_DIFF, WIDTH - 0.2)):
        p.rect(TAP, x0, -TAP_HALF, x1, TAP_HALF)
        p.rect(PSDM, x0 - IMPLANT_DIFF, -TAP_HALF - IMPLANT_DIFF, x1 + IMPLANT_DIFF, TAP_HALF + IMPLANT_DIFF)
        strip(p, x0 + TAP_LICON, -CONTACT / 2, x1 - TAP_LICON, CONTACT / 2)
    for x in (TRUNK_X["vss"], *BUS_SHIELDS):
        stack(p, x, 0, "vss")

    rails = (("dvdd", LV_GATE - SD, LV_GATE + LV_L + SD, LV_NWELL, NWELL_PDIFF),
             ("avdd", HV_NWELL_LEFT + NWELL_NTAP_MV, HV_NWELL_RIGHT - NWELL_NTAP_MV, (HV_NWELL_LEFT, HV_NWELL_RIGHT), NWELL_PDIFF_MV))
    for net, x0, x1, well, enclosure in rails:
        x0 = max(x0, well[0] + enclosure)
        p.rect(TAP, x0, top - TAP_HALF, x1, top + TAP_HALF)
        p.rect(NSDM, x0 - IMPLANT_DIFF, top - TAP_HALF - IMPLANT_DIFF, x1 + IMPLANT_DIFF, top + TAP_HALF + IMPLANT_DIFF)
        strip(p, x0 + TAP_LICON, top - CONTACT / 2, x1 - TAP_LICON, top + CONTACT / 2)
        p.rect(M1, x0, top - RAIL / 2, x1, top + RAIL / 2)
        p.rect(NWELL, well[0], P_BOTTOM - enclosure, well[1], top + TAP_HALF + enclosure)
        stack(p, TRUNK_X[net], top, net)


def column(p, right, n, pdev, n_gate_y, p_gate_y, shared_gate=False, gate_x=None):
    """An n device in the lower row and a p device in the upper row, drains on the right and joined.

    n and pdev are (w, l). Returns the drain's x."""
    (wn, ln), (wp, lp) = n, pdev
    n_source, drain = mos(p, right, N_TOP - wn, wn, ln)
    p_source, _ = mos(p, right, P_BOTTOM, wp, lp)
    vwire(p, M1, drain, N_TOP - wn, P_BOTTOM + wp, M1_LINE)
    vwire(p, M1, n_source, 0, N_TOP - wn, M1_LINE)
    vwire(p, M1, p_source, P_BOTTOM + wp, SLICE_H, M1_LINE)
    if shared_gate:
        x = right - ln / 2 if gate_x is None else gate_x
        p.rect(POLY, right - ln, N_TOP, right, P_BOTTOM)
        p.rect(POLY, min(x, right - ln), n_gate_y - 0.1, max(x, right), n_gate_y + 0.1)
        gate_contact(p, x, n_gate_y)
    else:
        p.rect(POLY, right - ln, N_TOP, right, n_gate_y)
        gate_contact(p, right - ln / 2, n_gate_y)
        p.rect(POLY, right - lp, p_gate_y, right, P_BOTTOM)
        gate_contact(p, right - lp / 2, p_gate_y)
    return drain


def draw_slice(cell, index, name, gates):
    p = Place(cell, SLICE_BASE + index * SLICE_H, SLICE_H, flip=index % 2 == 1)
    slice_rails(p)

    # Level shifter: inverter on dvdd, cross-coupled pair and output buffers on avdd
    lv_gate_x = LV_GATE + LV_L / 2 - LV_GATE_SHIFT
    inb = column(p, LV_GATE + LV_L, INV_N, INV_P, T1, T1, shared_gate=True, gate_x=lv_gate_x)
    nodeb = column(p, COLS[0], PULL_DOWN, PULL_UP, T0, T3)
    node = column(p, COLS[1], PULL_DOWN, PULL_UP, T0, T3)
    out = column(p, COLS[2], BUF_N, BUF_P, T2, T2, shared_gate=True)
    outb = column(p, COLS[3], BUF_N, BUF_P, T3, T3, shared_gate=True)
    in_n, pull_n, pull_p = COLS[0] - PULL_DOWN[1] / 2, COLS[1] - PULL_DOWN[1] / 2, COLS[1] - PULL_UP[1] / 2
    vwire(p, M1, in_n, T0, T1, PAD_X)
    vwire(p, M1, pull_p, T2, T3, PAD_X)

    # hold device: source on the pull-down's source line, drain up to node, gate to the hold bus
    _, hold_drain = mos(p, COLS[1], HOLD_BOTTOM, *HOLD)
    vwire(p, M1, hold_drain, HOLD_BOTTOM, N_TOP - PULL_DOWN[0], M1_LINE)
    p.rect(POLY, COLS[1] - HOLD[1], HOLD_GATE_Y, COLS[1], HOLD_BOTTOM)
    gate_contact(p, BUS_X["hold"], HOLD_GATE_Y)
    stack(p, BUS_X["hold"], HOLD_GATE_Y, "hold")

    # Channel tracks, the switch drives last
    switch_gates = [TG_FIRST + n * TG_PITCH - MV_L / 2 for n in range(len(gates))]
    tracks = [(T1, [lv_gate_x, in_n]), (T0, [inb, pull_n]), (T2, [nodeb, pull_p, COLS[2] - BUF_N[1] / 2]),
              (T3, [COLS[0] - PULL_UP[1] / 2, node, COLS[3] - BUF_N[1] / 2]), (T0, [out] + switch_gates), (T2, [outb] + switch_gates)]
    overhang = PAD_X / 2 + VIA_END - M1_VIA
    for y, xs in tracks:
        hwire(p, M2, min(xs) - overhang, max(xs) + overhang, y, PAD_X)
        for x in xs:
            via1(p, x, y)
    hwire(p, M2, 0.15, lv_gate_x, T1, PAD_X)
    p.label(M2, name, 0.3, T1)

    # Transmission gates, each terminal on its own stub to a bus
    stub = 0
    for n, (a, b, wn, wp) in enumerate(gates):
        right = TG_FIRST + n * TG_PITCH
        lines = mos(p, right, N_TOP - wn, wn, MV_L)
        mos(p, right, P_BOTTOM, wp, MV_L)
        for x in lines:
            vwire(p, M1, x, N_TOP - wn, P_BOTTOM + wp, M1_LINE)
        p.rect(POLY, right - MV_L, N_TOP, right, T0)
        gate_contact(p, right - MV_L / 2, T0)
        p.rect(POLY, right - MV_L, T3, right, P_BOTTOM)
        gate_contact(p, right - MV_L / 2, T3)
        vwire(p, M1, right - MV_L / 2, T2, T3, PAD_X)
        for x, net in zip(lines, (a, b)):
            y = N_TOP - 0.3 - stub * TRACK if stub < 4 else P_BOTTOM + 0.3 + (stub - 4) * TRACK
            stub += 1
            via1(p, x, y)
            hwire(p, M2, x, BUS_X[net], y, PAD_X)
            via2(p, BUS_X[net], y, net)

    # Implants and tip implant of the rows
    right_diff = TG_FIRST + (len(gates) - 1) * TG_PITCH + SD
    left_diff = LV_GATE - SD
    p.rect(NSDM, left_diff - IMPLANT_DIFF, N_BOTTOM - IMPLANT_DIFF, right_diff + IMPLANT_DIFF, N_TOP + IMPLANT_DIFF)
    p.rect(PSDM, left_diff - IMPLANT_DIFF, P_BOTTOM - IMPLANT_DIFF, right_diff + IMPLANT_DIFF, P_TOP + IMPLANT_DIFF)
    p.rect(HVNTM, COLS[0] - PULL_DOWN[1] - SD - HVNTM_DIFF, N_BOTTOM - HVNTM_DIFF, right_diff + HVNTM_DIFF, N_TOP + HVNTM_DIFF)


# Capacitor array, bottom to top as in the schematic

# The row is mirrored about its middle, and the units of C1a, of C1b and of C2 have
# the same mean squared distance from it, so that linear and quadratic gradients
# along the column cancel in both ratios.
UNITS = ["dummy", "c2", "c1a", "c1b", "c2", "c1b", "c2", "c2", "c1a",
         "c1a", "c2", "c2", "c1b", "c2", "c1b", "c1a", "c2", "dummy"]
GATE_NET = {"c2": "g2", "c1a": "ga", "c1b": "gb"}
ARRAY_X = 4.0
ARRAY_BASE = 6.5
ARRAY_TOP = ARRAY_BASE + (len(UNITS) - 1) * UNIT_PITCH + 2 * SD + UNIT_L
SHIELD_X = (0.8, 1.2)
SUM_X, SD1_X = 1.8, 2.6
INNER_SHIELD_X = (3.2, 3.5)
LEFT_TAP_X = (3.0, 3.0 + TAP_W)
RIGHT_TAP_X = (ARRAY_X + UNIT_W + 0.8, ARRAY_X + UNIT_W + 0.8 + TAP_W)
SLICE_BASE = ARRAY_TOP + 2.5
SWITCH_Y = 2.6
SUM_SWITCH_W = 2.0


def draw_array(cell):
    p = Place(cell)
    x0, x1 = ARRAY_X, ARRAY_X + UNIT_W
    gate_x = x1 + PCONTACT_NDIFF + CONTACT / 2
    for k, unit in enumerate(UNITS):
        y0 = ARRAY_BASE + k * UNIT_PITCH
        g0, g1 = y0 + SD, y0 + SD + UNIT_L
        p.rect(DIFF, x0, y0, x1, g1 + SD)
        p.rect(POLY, x0 - POLY_ENDCAP, g0, gate_x + CONTACT / 2 + POLY_LICON_END, g1)

        # source and drain to SUM, sd1 or the inner shield
        target = {"c2": SUM_X, "dummy": sum(INNER_SHIELD_X) / 2}.get(unit, SD1_X)
        for yc in (g0 - GATE_LICON - CONTACT / 2, g1 + GATE_LICON + CONTACT / 2):
            strip(p, x0 + DIFF_LICON, yc - CONTACT / 2, x1 - DIFF_LICON, yc + CONTACT / 2)
            hwire(p, M1, target, x0 + DIFF_LICON, yc, M1_LINE)
            via1(p, target, yc)

        # gate contacts down the poly beyond the diffusion
        cuts(p, LICON, gate_x - CONTACT / 2, g0 + POLY_LICON_END, gate_x + CONTACT / 2, g1 - POLY_LICON_END, LICON_SPACE)
        p.rect(NPC, gate_x - CONTACT / 2 - NPC_LICON, g0, gate_x + CONTACT / 2 + NPC_LICON, g1)
        p.rect(LI, gate_x - CONTACT / 2, g0, gate_x + CONTACT / 2, g1)
        if unit == "dummy":
            p.rect(LI, gate_x - CONTACT / 2, g0 + 0.5, RIGHT_TAP_X[1], g0 + 0.8)
            continue
        cuts(p, MCON, gate_x - CONTACT / 2, g0 + 0.5, gate_x + CONTACT / 2, g1 - 0.5, MCON_SPACE)
        p.rect(M1, gate_x - PAD_X / 2, g0 + 0.5 - M1_MCON_END, gate_x + PAD_X / 2, g1 - 0.5 + M1_MCON_END)
        yc = (g0 + g1) / 2
        via1(p, gate_x, yc)
        hwire(p, M2, gate_x, BUS_X[GATE_NET[unit]], yc, PAD_X)
        via2(p, BUS_X[GATE_NET[unit]], yc, GATE_NET[unit])
    p.rect(NSDM, x0 - IMPLANT_DIFF, ARRAY_BASE - IMPLANT_DIFF, x1 + IMPLANT_DIFF, ARRAY_TOP + IMPLANT_DIFF)

    # p-tap columns, under the SUM and sd1 buses and beside the gate contacts
    for tx in (LEFT_TAP_X, RIGHT_TAP_X):
        p.rect(TAP, tx[0], ARRAY_BASE, tx[1], ARRAY_TOP)
        p.rect(PSDM, tx[0] - IMPLANT_DIFF, ARRAY_BASE - IMPLANT_DIFF, tx[1] + IMPLANT_DIFF, ARRAY_TOP + IMPLANT_DIFF)
        xc = sum(tx) / 2
        strip(p, xc - CONTACT / 2, ARRAY_BASE + TAP_LICON, xc + CONTACT / 2, ARRAY_TOP - TAP_LICON, m1=False)
    cuts(p, MCON, sum(RIGHT_TAP_X) / 2 - CONTACT / 2, ARRAY_TOP - 0.6, sum(RIGHT_TAP_X) / 2 + CONTACT / 2, ARRAY_TOP - 0.2, MCON_SPACE)
    vwire(p, M1, sum(RIGHT_TAP_X) / 2, ARRAY_TOP - 0.7, SLICE_BASE, M1_LINE)

    # SUM and sd1 buses between vss shields, li and a p-tap below, vss m3 above
    ends = (ARRAY_BASE - 0.5, ARRAY_TOP + 0.5)
    p.rect(LI, SHIELD_X[0], ends[0] - 0.2, LEFT_TAP_X[1], ends[1] + 0.2)
    for x in (SUM_X, SD1_X):
        vwire(p, M2, x, SWITCH_Y + SUM_SWITCH_W / 2 - PAD_Y / 2, ARRAY_TOP, BUS_W)
    for xs in (SHIELD_X, INNER_SHIELD_X):
        p.rect(M2, xs[0], ends[0] - 0.2, xs[1], ends[1] + 0.2)
    p.rect(M3, TRUNK_X["vss"] - TRUNK_W / 2, ends[0] - 0.2, INNER_SHIELD_X[1] + 0.1, ends[1] + 0.2)
    for y in ends:
        cuts(p, MCON, SHIELD_X[0], y - CONTACT / 2, LEFT_TAP_X[1], y + CONTACT / 2, MCON_SPACE)
        p.rect(M1, SHIELD_X[0], y - 0.2, LEFT_TAP_X[1], y + 0.2)
        for xs in (SHIELD_X, INNER_SHIELD_X):
            stack(p, sum(xs) / 2, y)
    p.label(M2, "sum", SUM_X, ARRAY_BASE + UNIT_PITCH)


def draw_switches(cell):
    """rst, s1s and s1v in one strip under the SUM and sd1 buses: vsum | rst | sum | s1s | sd1 | s1v | vsum."""
    p = Place(cell)
    y0, w, l = SWITCH_Y, SUM_SWITCH_W, 0.15
    pitch = SD1_X - SUM_X
    strips = [SUM_X - pitch, SUM_X, SD1_X, SD1_X + pitch]
    half = (pitch - l) / 2
    p.rect(DIFF, strips[0] - half, y0, strips[-1] + half, y0 + w)
    p.rect(NSDM, strips[0] - half - IMPLANT_DIFF, y0 - IMPLANT_DIFF, strips[-1] + half + IMPLANT_DIFF, y0 + w + IMPLANT_DIFF)
    for x in strips:
        strip(p, x - CONTACT / 2, y0 + DIFF_LICON, x + CONTACT / 2, y0 + w - DIFF_LICON)
    for x in (SUM_X, SD1_X):
        via1(p, x, y0 + w / 2)

    # vsum joined below, gates taken down to their ports on the left
    low = y0 - 0.8
    for x in (strips[0], strips[-1]):
        vwire(p, M1, x, y0 + w / 2, low, M1_LINE)
    hwire(p, M1, strips[0] - M1_LINE / 2, strips[-1] + M1_LINE / 2, low, PAD_X)
    p.label(M1, "vsum", strips[0], low)
    gate_y = y0 - PCONTACT_NDIFF - CONTACT / 2
    for n, (x, net) in enumerate(zip(((a + b) / 2 for a, b in zip(strips, strips[1:])), ("rst", "s1s", "s1v"))):
        p.rect(POLY, x - l / 2, gate_y, x + l / 2, y0 + w + POLY_ENDCAP)
        gate_contact(p, x, gate_y)
        via1(p, x, gate_y)
        port_y = low - 0.4 - n * TRACK
        vwire(p, M2, x, gate_y, port_y - PAD_X / 2, PAD_X)
        hwire(p, M2, 0.15, x + PAD_X / 2, port_y, PAD_X)
        p.label(M2, net, 0.3, port_y)


def draw_buses(cell):
    """Vertical m3 buses and supply trunks over their taps, and the thick-oxide marker."""
    p = Place(cell)
    top = SLICE_BASE + len(SLICES) * SLICE_H
    gate_span = [f(y for net in GATE_BUSES for y in Place.taps[net]) for f in (min, max)]
    for net, ys in Place.taps.items():
        x, width = (TRUNK_X[net], TRUNK_W) if net in TRUNK_X else (BUS_X[net], BUS_W)
        low, high = gate_span if net in GATE_BUSES else (0.0 if net == "vss" else min(ys), max(ys))
        vwire(p, M3, x, low - 0.3, high + 0.3, width)
        if net in TRUNK_X or net in PORT_BUSES:
            p.label(M3, net, x, max(ys))
    for x in BUS_SHIELDS:
        vwire(p, M3, x, gate_span[0] - 0.3, top, BUS_W)
    p.rect(HVI, HVI_LEFT, SLICE_BASE - 0.5, WIDTH, top + 0.5)


def draw(path):
    Place.taps.clear()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    draw_array(cell)
    draw_switches(cell)
    for index, (name, gates) in enumerate(SLICES):
        draw_slice(cell, index, name, gates)
    draw_buses(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return cell


RENDER = """
import pya
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
"""


def render(gds, png, size):
    """A small PNG of the layout, drawn by KLayout with the kit's layer colours."""
    (x0, y0), (x1, y1) = size
    height = 1600
    width = max(120, int(height * (x1 - x0) / (y1 - y0)))
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(RENDER)
    png.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd", f"lyp={lyp}",
                    "-rd", f"width={width}", "-rd", f"height={height}", "-r", script.name], check=True)
    Path(script.name).unlink()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds" / f"{CELL}.gds")
    parser.add_argument("--png", type=Path, help="also render the layout to this PNG")
    args = parser.parse_args(argv)
    cell = draw(args.gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.gds}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.png:
        render(args.gds, args.png, cell.bounding_box())
        print(f"{args.png}: rendered by KLayout")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
