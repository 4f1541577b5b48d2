#!/usr/bin/env python3
"""Draws the core cell (chopper quad, CAL short, hold banks A and B) as GDS."""

import argparse
import math
from pathlib import Path

import gdstk

# SIZES
# Total width (um), fingers and length (um) of each switch, as in the core schematic. The chopper and clear
# switches are drawn as two mirrored halves, so their finger counts must be even.
SIZES = {
    "chopper": (24.0, 4, 0.13),  # XMQ1 to XMQ4
    "short": (33.0, 11, 0.45),  # XMCS; XMCP and XMCN are one finger each of the same width and length
    "bank": (12.0, 3, 0.13),  # XMAP, XMAN, XMBP, XMBN
    "clear": (24.0, 4, 0.13),  # XMCA and XMCA2, XMCB and XMCB2, one half each
}
DUMMY_FINGERS = 2  # at each end of the chopper row, with the chopper's finger
RESISTOR = (6.0, 0.62)  # XRCP, XRCN: rppd width and length (um)
CAP_SIDE = 25.82  # cap_cmim w = l, 1 pF

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
SAL_BLOCK, POLY_RES, EXT_BLOCK = (28, 0), (128, 0), (111, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TOP_VIA, TOP_METAL = (36, 0), (129, 0), (125, 0), (126, 0)
BOUNDARY = (189, 0)
LABEL_TYPE = 25

# DIMENSIONS (nm)
STRIP = 380  # source or drain: a contact and 110 to the gate on each side
CUT = 160
CUT_PITCH = 340
END_CAP = 180
STRIP_METAL = 290  # M1 on a strip, wide enough for a Via1 with its 50 of end cap
VIA_CUT = 190
PAD = 390  # M2 to M4 in a via stack, for the 0.144 um2 minimum area
TRACK = 290
TRUNK = 300
BUS = 500
TIE = 780
ISLAND_GAP = 1500
ROW_GAP = 1000
CAP_GAP = 2000
CENTRE_GAP = 6000  # between banks A and B, to keep HOLDAN and HOLDBN apart
RESISTOR_GAP = 700  # from the dummies' ties to the rppd of the CAL short
RING = 2000  # from the drawn circuit to the substrate ring
WELL, WELL_TAP = 2000, 1000


def nm(value):
    """Micrometres to nm on the 5 nm grid."""
    return int(round(value * 200)) * 5


def finger(kind):
    width, fingers, length = SIZES[kind]
    return nm(width / fingers), nm(length)


# FLOOR PLAN (nm, origin at the bottom of the capacitors on the centre line)
SIDE = nm(CAP_SIDE)
LANDING = SIDE + 1580  # top plate vias, clear of the plates' Metal5
OUTP_BUS = SIDE + 2680
OUTN_BUS = SIDE + 3680
TIE_LOW = SIDE + 4280
BASE = SIDE + 5780  # bottom of the bank and CAL active areas


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert all(value % 5 == 0 for value in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def label(self, metal, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=METAL[metal][0], texttype=LABEL_TYPE))

    def stack(self, x, y, low, high, pads=True):
        """Vias from metal low up to metal high at one point, with pads on the metals between."""
        for level in range(low, high):
            self.square(VIA[level], x, y, VIA_CUT)
            if pads and level > low:
                self.square(METAL[level], x, y, PAD)

    def track(self, metal, y, x0, x1, width=TRACK):
        self.box(METAL[metal], x0, y - width // 2, x1, y + width // 2)

    def column(self, metal, x, y0, y1, width=TRUNK):
        self.box(METAL[metal], x - width // 2, y0, x + width // 2, y1)

    def contacts(self, x0, y0, x1, y1):
        """A row of contacts along the long side of a box, 200 or more from its ends."""
        horizontal = x1 - x0 >= y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = (length - 400 + 180) // CUT_PITCH
        first = (length - count * CUT_PITCH + 180) // 10 * 5
        middle = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
        for k in range(count):
            along = (x0 if horizontal else y0) + first + k * CUT_PITCH
            if horizontal:
                self.box(CONT, along, middle - CUT // 2, along + CUT, middle + CUT // 2)
            else:
                self.box(CONT, middle - CUT // 2, along, middle + CUT // 2, along + CUT)

    def tie(self, x0, y0, x1, y1, cuts=None):
        """Substrate tie: p+ active under M1, with contacts over cuts (default: the whole tie)."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
        self.box(METAL[1], x0, y0, x1, y1)
        self.contacts(*(cuts or (x0, y0, x1, y1)))


# DEVICES
class Island:
    """One active area with vertical gates, left to right. strips[k] lies left of gates[k]."""

    def __init__(self, drawing, x0, y0, kind, gates, strips):
        assert len(strips) == len(gates) + 1
        self.finger, self.length = finger(kind)
        self.pitch = STRIP + self.length
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + len(gates) * self.pitch + STRIP
        self.top = y0 + self.finger
        self.bar = self.top + 330  # gate contacts and the M1 over them
        self.strips = [(x0 + k * self.pitch + STRIP // 2, net) for k, net in enumerate(strips)]
        drawing.box(ACTIV, self.x0, self.y0, self.x1, self.top)

        # SOURCES AND DRAINS
        count = (self.finger - 140 + 180) // CUT_PITCH
        start = y0 + (self.finger - count * CUT_PITCH + 180) // 10 * 5
        for x, _ in self.strips:
            for k in range(count):
                drawing.box(CONT, x - CUT // 2, start + k * CUT_PITCH, x + CUT // 2, start + k * CUT_PITCH + CUT)
            drawing.box(METAL[1], x - STRIP_METAL // 2, y0, x + STRIP_METAL // 2, self.top)

        # GATES, JOINED ABOVE THE ACTIVE AREA BY NET
        self.groups = []
        for k in range(len(gates)):
            x = x0 + STRIP + k * self.pitch + self.length // 2
            drawing.box(POLY, x - self.length // 2, y0 - END_CAP, x + self.length // 2, self.top + 480)
            if k == 0 or gates[k] != gates[k - 1]:
                self.groups.append((gates[k], []))
            self.groups[-1][1].append(x)
        for _, xs in self.groups:
            drawing.box(POLY, xs[0] - 150, self.top + 180, xs[-1] + 150, self.top + 480)
            for x in xs:
                drawing.box(CONT, x - CUT // 2, self.top + 250, x + CUT // 2, self.top + 410)
            drawing.box(METAL[1], xs[0] - 130, self.top + 185, xs[-1] + 130, self.top + 475)

    @staticmethod
    def centre(xs):
        return (xs[0] + xs[-1]) // 2

    def taps(self, drawing, y, net, x0=None, x1=None):
        """Via1 from every strip of net, between x0 and x1, up to an M2 track at height y."""
        for x, name in self.strips:
            if name == net and (x0 is None or x0 <= x <= x1):
                drawing.square(VIA[1], x, y, VIA_CUT)


def capacitor(drawing, x0, y0):
    """cap_cmim of side CAP_SIDE, lower left MIM corner at (x0, y0), laid out as the kit's PCell lays it out."""
    enclosure, cut, space = 360, 420, 840
    count = (SIDE - 2 * enclosure + space) // (cut + space)
    offset = (SIDE - (count * (cut + space) - space + 2 * enclosure)) // 10 * 5
    drawing.box(MIM, x0, y0, x0 + SIDE, y0 + SIDE)
    drawing.box(METAL[5], x0 - 600, y0 - 600, x0 + SIDE + 600, y0 + SIDE + 600)
    first = enclosure + offset
    for i in range(count):
        for j in range(count):
            x, y = x0 + first + i * (cut + space), y0 + first + j * (cut + space)
            drawing.box(VMIM, x, y, x + cut, y + cut)
    start, end = offset + enclosure - 420, first + count * (cut + space) - space + 420
    drawing.box(TOP_METAL, x0 + start, y0 + start, x0 + end, y0 + end)


def resistor(drawing, x0, y0):
    """rppd of size RESISTOR, body from (x0, y0) with the current along y, laid out as the kit's PCell lays it out but
    with single contacts in place of its contact bars. Returns the heights of the bottom and top heads."""
    width, length = nm(RESISTOR[0]), nm(RESISTOR[1])
    x1, y1 = x0 + width, y0 + length
    drawing.box(POLY_RES, x0, y0, x1, y1)
    drawing.box(SAL_BLOCK, x0 - 200, y0, x1 + 200, y1)
    drawing.box(PSD, x0 - 180, y0 - 610, x1 + 180, y1 + 610)
    # Magic finds the body only under EXTBlock.
    drawing.box(EXT_BLOCK, x0 - 180, y0 - 610, x1 + 180, y0)
    drawing.box(EXT_BLOCK, x0 - 200, y0, x1 + 200, y1)
    drawing.box(EXT_BLOCK, x0 - 180, y1, x1 + 180, y1 + 610)
    drawing.box(POLY, x0, y0 - 430, x1, y0)
    drawing.box(POLY, x0, y1, x1, y1 + 430)
    heads = (y0 - 280, y1 + 280)
    for y in heads:
        drawing.contacts(x0 + 70, y - CUT // 2, x1 - 70, y + CUT // 2)
        drawing.box(METAL[1], x0 + 20, y - 150, x1 - 20, y + 150)
    return heads


def bank(drawing, names):
    """Bank A, left of the centre line. Bank B is its mirror image."""
    hold_p, hold_n, out_p, out_n = names["HOLDP"], names["HOLDN"], names["OUTP"], names["OUTN"]
    centre = -(CENTRE_GAP // 2 + SIDE + CAP_GAP // 2)  # middle of the gap between the P and N capacitors
    caps = (centre - CAP_GAP // 2 - SIDE, centre + CAP_GAP // 2)
    for x in caps:
        capacitor(drawing, x, 0)

    # SWITCHES: TRACK P, CLEAR IN TWO HALVES, TRACK N
    fingers, clear = SIZES["bank"][1], SIZES["clear"][1]
    assert clear % 2 == 0, "the clear switch is drawn in two halves"
    half = clear // 2

    plan = [("bank", [names["GP"]] * fingers, alternate(out_p, hold_p, fingers)),
            ("clear", [names["GCP"]] * half, alternate(hold_p, hold_n, half)),
            ("clear", [names["GCN"]] * half, alternate(hold_n, hold_p, half)),
            ("bank", [names["GN"]] * fingers, alternate(out_n, hold_n, fingers)[::-1])]
    widths = [len(gates) * (STRIP + finger(kind)[1]) + STRIP for kind, gates, _ in plan]
    x = centre - (sum(widths) + (len(plan) - 1) * ISLAND_GAP) // 2
    islands = []
    for (kind, gates, strips), width in zip(plan, widths):
        islands.append(Island(drawing, x, BASE, kind, gates, strips))
        x += width + ISLAND_GAP
    track_p, clear_1, clear_2, track_n = islands

    # M2 TRACKS OVER THE SWITCHES
    height = min(track_p.finger, clear_1.finger)
    low = [BASE + (2 * k + 1) * height // 40 * 5 for k in range(4)]
    # Over the clear switch the two plates' tracks are kept apart, because the coupling between them loads the bank.
    spans = {
        hold_p: [(low[0], track_p.x0, clear_2.x1), (low[1], track_p.x0, clear_2.x1)],
        hold_n: [(low[2], clear_1.x0, track_n.x1), (low[3], clear_1.x0, track_n.x1)],
        out_p: [(low[2], track_p.x0, track_p.x1), (low[3], track_p.x0, track_p.x1)],
        out_n: [(low[0], track_n.x0, track_n.x1), (low[1], track_n.x0, track_n.x1)],
    }
    for net, segments in spans.items():
        for y, x0, x1 in segments:
            drawing.track(2, y, x0, x1)
            for island in islands:
                if y + TRACK // 2 <= island.top:
                    island.taps(drawing, y, net, x0, x1)

    # GATE LINES ON THE GATE CONTACTS
    gate_lines = {}
    for net, members in ((names["GP"], [track_p]), (names["GCP"], [clear_1]), (names["GCN"], [clear_2]), (names["GN"], [track_n])):
        for island in members:
            for _, xs in island.groups:
                drawing.square(VIA[1], Island.centre(xs), island.bar, VIA_CUT)
        drawing.track(2, members[0].bar, members[0].x0, members[-1].x1)
        gate_lines[net] = (members[0].x0 + 300, members[0].bar)

    # HOLD NODES DOWN TO THE TOP PLATES
    hold_x = {hold_p: (track_p.x1 + clear_1.x0) // 2, hold_n: (clear_2.x1 + track_n.x0) // 2}
    for net, x in hold_x.items():
        levels = [y for y, _, _ in spans[net][:2]]
        for y in levels:
            drawing.stack(x, y, 2, 3, pads=False)
        drawing.column(3, x, LANDING - 200, max(levels) + 200)
        drawing.stack(x, LANDING, 3, 5)
        drawing.square(METAL[5], x, LANDING, 1000)
        drawing.square(TOP_VIA, x, LANDING, 420)
        drawing.box(TOP_METAL, x - 1000, SIDE - 1000, x + 1000, LANDING + 700)

    # OUTPUTS DOWN TO THE BUSES
    out_x = {out_p: (track_p.x0 + track_p.x1) // 2, out_n: (track_n.x0 + track_n.x1) // 2}
    for net, bus in ((out_p, OUTP_BUS), (out_n, OUTN_BUS)):
        levels = [y for y, _, _ in spans[net]]
        for y in levels:
            drawing.stack(out_x[net], y, 2, 3, pads=False)
        drawing.column(3, out_x[net], bus - 200, max(levels) + 200)
        drawing.square(VIA[3], out_x[net], bus, VIA_CUT)

    # BOTTOM PLATES DOWN TO THE SUBSTRATE RING
    step = (SIDE - 3000) // 5 // 5 * 5
    for x in caps:
        drawing.box(METAL[5], x - 600, -RING - TIE, x + SIDE + 600, -600)
        for k in range(6):
            drawing.stack(x + 1500 + k * step, -RING - TIE // 2, 1, 5)

    return {"hold": hold_x, "out": out_x, "gates": gate_lines, "left": caps[0] - 600}


def alternate(first, second, count):
    """Strips of a count-finger switch, starting with first."""
    return [first if k % 2 == 0 else second for k in range(count + 1)]


def cal_short(drawing, inner):
    """CAL short below the chopper row: a bridge from CP to CN with an anchor finger to VCMI at each end, and the
    rppd from XP to CP and from XN to CN, their inner edges at x = -inner and inner."""
    bridge = SIZES["short"][1]
    assert bridge % 2, "the bridge is its own mirror image only with an odd finger count"
    strips = ["VCMI"] + ["CP", "CN"] * ((bridge + 1) // 2) + ["VCMI"]
    width = (bridge + 2) * (STRIP + finger("short")[1]) + STRIP
    island = Island(drawing, -width // 2, BASE, "short", ["CALD"] * (bridge + 2), strips)

    # TRACKS OVER THE BRIDGE
    # VCMI runs below CP and above CN, so the two sides have the same neighbours.
    assert island.finger >= 2100, "the CAL short's fingers are too short for its tracks"
    middle = BASE + island.finger // 2 // 5 * 5
    levels = {"VCMI": (middle - 750, middle + 750), "CP": middle - 250, "CN": middle + 250}
    for y in levels["VCMI"]:
        drawing.track(2, y, island.x0, island.x1)
        island.taps(drawing, y, "VCMI")
    drawing.square(VIA[1], 0, island.bar, VIA_CUT)
    drawing.track(2, island.bar, island.x0, island.x1)

    # RESISTORS
    # Each body's bottom head lies midway between the CP and CN tracks. The top heads take the X trunks.
    body = middle + 280
    heads = {}
    for net, side in (("CP", -1), ("CN", 1)):
        x0 = -inner - nm(RESISTOR[0]) if side < 0 else inner
        bottom, top = resistor(drawing, x0, body)
        stub = -inner - 145 if side < 0 else inner + 145
        drawing.box(METAL[1], stub - 145, min(bottom, levels[net]) - 145, stub + 145, max(bottom, levels[net]) + 145)
        drawing.square(VIA[1], stub, levels[net], VIA_CUT)
        far = island.x1 if side < 0 else island.x0
        drawing.track(2, levels[net], min(stub - 145, far), max(stub + 145, far))
        island.taps(drawing, levels[net], net)
        heads["XP" if side < 0 else "XN"] = top
    reach = (inner + 300, inner + nm(RESISTOR[0]) - 300)  # where a via stack lands on a head
    return {"heads": heads, "reach": reach, "top": island.top, "CALD": island.bar, "VCMI": levels["VCMI"][0]}


def chopper(drawing):
    """Chopper row and the CAL short below it. The row is its own mirror image."""
    fingers = SIZES["chopper"][1]
    assert fingers % 2 == 0, "each chopper switch is drawn in two halves"
    half = fingers // 2

    # ROW: Q1 Q3 Q2 Q4 Q4 Q2 Q3 Q1, HALF A SWITCH EACH, BETWEEN DUMMIES
    # A half of an even count ends on its input strip and shares it with the next half. An odd one ends on its X
    # strip and stands alone.
    left = [([gate] * half, alternate(source, drain, half))
            for gate, source, drain in (("GQ1", "INP", "XP"), ("GQ3", "INP", "XN"), ("GQ2", "INN", "XN"), ("GQ4", "INN", "XP"))]
    if half % 2 == 0:
        left = [(left[k][0] + left[k + 1][0], left[k][1] + left[k + 1][1][1:]) for k in (0, 2)]
    right = [(gates[::-1], strips[::-1]) for gates, strips in reversed(left)]
    dummy = (["VSS"] * DUMMY_FINGERS, ["VSS"] * (DUMMY_FINGERS + 1))
    plan = [dummy, *left, *right, dummy]
    pitch = STRIP + finger("chopper")[1]
    widths = [len(gates) * pitch + STRIP for gates, _ in plan]
    total = sum(widths) + ROW_GAP * (len(plan) - 1)

    # CAL SHORT
    short = cal_short(drawing, total // 2 + RESISTOR_GAP)

    # ROW AND ITS TIE
    tie_base = short["top"] + 1100
    row_base = tie_base + TIE + 820
    drawing.tie(-total // 2, tie_base, total // 2, tie_base + TIE)
    x = -total // 2
    islands = []
    for (gates, nets), width in zip(plan, widths):
        islands.append(Island(drawing, x, row_base, "chopper", gates, nets))
        x += width + ROW_GAP
    row = islands[1:-1]

    # DUMMIES TIED TO THE SUBSTRATE
    for end in (islands[0], islands[-1]):
        drawing.box(METAL[1], end.x0, TIE_LOW, end.x1, row_base - 200)
        for x, _ in end.strips:
            drawing.box(METAL[1], x - STRIP_METAL // 2, row_base - 200, x + STRIP_METAL // 2, row_base)

    # SOURCE AND DRAIN TRACKS TO THE TRUNKS
    # Every track runs the full width, and grounded tracks split the X group from the IN group, so XP and XN couple
    # to INP and INN alike. A difference would reach the integrator as unchopped input.
    inner, outer = total // 2 + 1000, total // 2 + 2000
    trunks = {"XP": -inner, "XN": inner, "INP": -outer, "INN": outer}
    levels = {net: [] for net in [*trunks, "VSS"]}
    order = ["VSS", "XP", "VSS", "XN", "VSS", "INP", "INN", "INP", "INN"]
    if (row[0].finger - 600) // (len(order) - 1) < 500:
        order = order[:7]
    step = (row[0].finger - 600) // (len(order) - 1) // 5 * 5
    assert step >= 500, "the chopper fingers are too short for their tracks"
    for k, net in enumerate(order):
        y = row_base + 300 + k * step
        drawing.track(2, y, -outer - TRUNK // 2, outer + TRUNK // 2)
        for island in islands if net == "VSS" else row:
            island.taps(drawing, y, net)
        if net != "VSS":
            drawing.square(VIA[2], trunks[net], y, VIA_CUT)
        levels[net].append(y)
    top = row[0].top + 4800
    for net, trunk in trunks.items():
        if net.startswith("X"):
            assert short["reach"][0] <= abs(trunk) <= short["reach"][1], "the X trunks miss the heads of the rppd"
            drawing.stack(trunk, short["heads"][net], 1, 3)
            drawing.column(3, trunk, short["heads"][net] - 200, max(levels[net]) + 200)
        else:
            drawing.column(3, trunk, min(levels[net]) - 200, top)

    # GATE TRACKS ABOVE THE ROW
    # Equal lengths, and a grounded track between the two phases, so the four bootstrapped gates carry equal
    # wiring loads. Q1 and Q2 switch together, as do Q3 and Q4, so each pair may share a side.
    gate_ends = {}
    span = (row[0].x0, row[-1].x1)
    gate_order = ["VSS", "GQ1", "GQ2", "VSS", "GQ3", "GQ4", "VSS"]
    for k, net in enumerate(gate_order):
        y = row[0].top + 600 + k * 600
        if net == "VSS":
            drawing.track(2, y, islands[0].x0, islands[-1].x1)
            for end in (islands[0], islands[-1]):
                drawing.square(VIA[1], Island.centre([end.x0, end.x1]), y, VIA_CUT)
            continue
        for island in row:
            for name, group in island.groups:
                if name == net:
                    x = Island.centre(group)
                    drawing.box(METAL[1], x - STRIP_METAL // 2, island.top + 185, x + STRIP_METAL // 2, y + TRACK // 2)
                    drawing.square(VIA[1], x, y, VIA_CUT)
        drawing.track(2, y, *span)
        gate_ends[net] = (span[0] + 300, y)
    for end in (islands[0], islands[-1]):
        drawing.box(METAL[1], end.x0, end.top, end.x1, row[0].top + len(gate_order) * 600 + TRACK)
    return {"trunks": trunks, "top": top, "gates": gate_ends, "short": short}


def rings(drawing, x0, y0, x1, y1):
    """Substrate ring on VSS, and outside it an n-well ring on VDD. Returns the outline."""
    drawing.tie(x0, y0, x1, y0 + TIE)
    drawing.tie(x0, y1 - TIE, x1, y1)
    drawing.tie(x0, y0, x0 + TIE, y1, (x0, y0 + TIE, x0 + TIE, y1 - TIE))
    drawing.tie(x1 - TIE, y0, x1, y1, (x1 - TIE, y0 + TIE, x1, y1 - TIE))

    a, b, c, d = x0 - 1000 - WELL, y0 - 1000 - WELL, x1 + 1000 + WELL, y1 + 1000 + WELL
    inset = (WELL - WELL_TAP) // 2
    for side in ((a, b, c, b + WELL), (a, d - WELL, c, d), (a, b, a + WELL, d), (c - WELL, b, c, d)):
        drawing.box(NWELL, *side)
        tap = (side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset)
        drawing.box(ACTIV, *tap)
        drawing.box(METAL[1], *tap)
        if tap[2] - tap[0] > tap[3] - tap[1]:
            drawing.contacts(*tap)
        else:
            drawing.contacts(tap[0], b + WELL, tap[2], d - WELL)
    return a, b, c, d


def core():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top, bank_a = Drawing("core"), Drawing("core_bank")

    # BANKS A AND B
    names_a = {"HOLDP": "HOLDAP", "HOLDN": "HOLDAN", "OUTP": "OUTP", "OUTN": "OUTN", "GP": "GAP", "GN": "GAN", "GCP": "GCAP", "GCN": "GCAN"}
    names_b = {"HOLDP": "HOLDBP", "HOLDN": "HOLDBN", "OUTP": "OUTP", "OUTN": "OUTN", "GP": "GBP", "GN": "GBN", "GCP": "GCBP", "GCN": "GCBN"}
    placed = bank(bank_a, names_a)
    top.cell.add(gdstk.Reference(bank_a.cell))
    top.cell.add(gdstk.Reference(bank_a.cell, rotation=math.pi, x_reflection=True))
    reach = -min(placed["out"].values()) + 300
    for y in (OUTP_BUS, OUTN_BUS):
        top.track(4, y, -reach, reach, BUS)

    # CHOPPER AND CAL SHORT
    row = chopper(top)

    # RINGS AND THE TIE UNDER THE SWITCHES
    x0, x1 = placed["left"] - RING, -placed["left"] + RING
    y0, y1 = -RING - TIE, row["top"] + RING
    top.tie(x0 + TIE, TIE_LOW, x1 - TIE, TIE_LOW + TIE)

    # GROUNDED SHIELD BETWEEN THE TOP PLATES OF HOLDAN AND HOLDBN
    top.box(TOP_METAL, -820, 0, 820, SIDE)
    top.box(METAL[5], -500, y0, 500, SIDE)
    for k in range(6):
        top.square(TOP_VIA, 0, 1000 + k * (SIDE - 2000) // 5 // 5 * 5, 420)
    top.stack(0, y0 + TIE // 2, 1, 5)
    outline = rings(top, x0, y0, x1, y1)
    top.box(BOUNDARY, *outline)

    # PORT LABELS
    for names, sign in ((names_a, 1), (names_b, -1)):
        for key in ("HOLDP", "HOLDN"):
            top.label(3, names[key], sign * placed["hold"][names_a[key]], LANDING + 1000)
        for key in ("GP", "GN", "GCP", "GCN"):
            x, y = placed["gates"][names_a[key]]
            top.label(2, names[key], sign * x, y)
    top.label(4, "OUTP", 0, OUTP_BUS)
    top.label(4, "OUTN", 0, OUTN_BUS)
    for net, x in row["trunks"].items():
        top.label(3, net, x, row["top"] - 300 if net.startswith("IN") else row["short"]["heads"][net])
    for net, (x, y) in row["gates"].items():
        top.label(2, net, x, y)
    top.label(2, "CALD", 0, row["short"]["CALD"])
    top.label(2, "VCMI", 0, row["short"]["VCMI"])
    top.label(1, "VSS", 0, y0 + TIE // 2)
    top.label(1, "VDD", 0, outline[1] + WELL // 2)

    top.cell.flatten()
    library.add(top.cell)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    core().write_gds(args.gds)


if __name__ == "__main__":
    main()
