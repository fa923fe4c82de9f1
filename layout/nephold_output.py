"""Nephold output stage layout"""

import os
import sys

import gdstk

LAYER = dict(
    dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
    polyres=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20),
    via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), rpm=(86, 20),
    nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
)
LABEL = dict(met1=(68, 5), met2=(69, 5), met3=(70, 5))
CUT = dict(
    via1=(0.15, 0.17, ("met1", 0.055, 0.085), ("met2", 0.055, 0.085)),
    via2=(0.2, 0.2, ("met2", 0.065, 0.085), ("met3", 0.065, 0.065)),
)

# device sizes (um), as in the schematics
FOLLOWER = dict(finger=10, l=0.15, nf=44)
SINK = dict(finger=8, l=1, pairs=6)          # 48 fingers a sink, as 6 pairs a half row in 4 rows
DIODE = dict(finger=6.7, l=1)                # 4 fingers, 2 in each of the two middle sink rows
MIRROR = dict(finger=4.7, l=1, nf=16)        # pbias reference current
LINK = dict(w=0.69, l=1.5)
UNIT = dict(finger=8, l=1.5)                 # DAC and pbias diode unit
HALF_UNIT = dict(finger=4, l=1.5)
SWITCH = dict(l=0.15)
SWITCH_WIDTHS = {"5": 8, "4": 4, "3": 2, "2": 1, "1": 1, "0": 1, "h": 1}

SD = 0.33             # source and drain strip
# Drains on an output are the narrowest strip that clears the gates from its contacts. Each
# 0.05 um taken off a 0.33 um strip is a seventh less junction on the output.
OUTPUT_DRAIN = 0.28
ISLAND_GAP = 0.4
NBIAS_X = 21.0        # centres of the lines on the third metal down each side
VSS_X = 22.6
VDD_X = 27.6
PBIAS_X = 28.6        # inside the DAC's source lines, clear of outn
OUT_X = 32.6
EDGE = 33.6           # half width of the cell
TRUNK_WIDTH = 0.6
SINK_OUT_X = 20.2     # the sinks' own output lines, up to the followers
# follower well: diffusion to p tap, gate bar side, and p tap to the n-well
TAP_GAP = 0.34
TAP_GAP_BAR = 0.75
WELL_GAP = 0.2

# Each supply line carries about 1.6 mA, the sinks and reference or the followers and DAC.
SUPPLY_WIDTH = dict(vss=1.2, vdd=1.0)

# DAC array, four rows of twenty units read left to right from the bottom row
# 5 to 0 are the binary bits, R the pbias diode and d a dummy. Every set but bit 0 is point-symmetric
# about the centre, so bits 5 to 1 and the diode share one centroid.
ARRAY = [
    "545R53545RR54535R545",
    "R453524R510R5425354R",
    "R4535245Rd15R425354R",
    "545R53545RR54535R545",
]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell, mirror=False):
        self.cell = cell
        self.mirror = mirror

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = -x0, -x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def label(self, layer, text, x, y):
        layer_number, text_type = LABEL[layer]
        x = -x if self.mirror else x
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=text_type))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # fill a box with a centred array of square cuts
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns * pitch - space)) / 2)
        bottom = snap((y0 + y1 - (rows * pitch - space)) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, kind, x, y):
        # one cut centred on (x, y) with both metals
        size, space, *metals = CUT[kind]
        self.rect(kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal, side, end in metals:
            self.rect(metal, x - size / 2 - side, y - size / 2 - end, x + size / 2 + side, y + size / 2 + end)

    def vias(self, kind, x, y0, y1):
        # column of cuts between two heights
        size, space, *_ = CUT[kind]
        count = max(1, int((y1 - y0 - size) / (size + space + 0.02) + 1e-6) + 1)
        pitch = size + space + 0.02
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            self.via(kind, x, start + i * pitch)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)


def strip_contacts(d, x, y0, y1, span=None):
    """licon and li down a diffusion strip, with mcon and first metal over all of it or over span."""
    count = max(1, int((y1 - y0 - 0.33) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1 - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        d.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li_bottom, li_top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    d.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
    if span is not None:
        li_bottom, li_top = max(li_bottom, span[0]), min(li_top, span[1])
    d.cuts("mcon", x - 0.085, li_bottom, x + 0.085, li_top, 0.17, 0.19)
    d.rect("met1", x - 0.13, li_bottom - 0.03, x + 0.13, li_top + 0.03)


def fingers(d, x, y, height, length, count, channel, sd=SD, middle=None, implant=True, held=(), spans=None,
            widths=None):
    """Diffusion of count gates from (x, y), gates reaching down to a bar below.

    spans, if given, maps a strip's index to the heights that its first metal covers, and
    widths, if given, lists every strip's width. Returns the strip centres, the gate edges and
    the right edge."""
    widths = list(widths) if widths else [sd] * (count + 1)
    if middle is not None:
        widths[1] = middle
    edges, left = [], x
    strips = []
    for index in range(count + 1):
        strips.append(snap(left + widths[index] / 2))
        left += widths[index]
        if index < count:
            edges.append((snap(left), snap(left + length)))
            left += length
    d.rect("diff", x, y, left, y + height)
    if implant:
        d.rect("nsdm" if channel == "n" else "psdm", x - 0.125, y - 0.125, left + 0.125, y + height + 0.125)
    for index, (gate_left, gate_right) in enumerate(edges):
        d.rect("poly", gate_left, y - (0.13 if index in held else 0.48), gate_right, y + height + 0.13)
    for index, centre in enumerate(strips):
        strip_contacts(d, centre, y + 0.06, y + height - 0.06, spans(index) if spans else None)
    return dict(strips=strips, gates=edges, right=left, top=y + height)


def gate_bar(d, x0, x1, y):
    """Contacted poly bar under a row of gates, strapped on first metal."""
    d.rect("poly", x0, y - 0.48, x1, y - 0.18)
    d.cuts("licon", x0 + 0.08, y - 0.415, x1 - 0.08, y - 0.245, 0.17, 0.17)
    d.rect("npc", x0 - 0.02, y - 0.53, x1 + 0.02, y - 0.13)
    d.rect("li", x0, y - 0.43, x1, y - 0.23)
    d.cuts("mcon", x0 + 0.05, y - 0.415, x1 - 0.05, y - 0.245, 0.17, 0.19)
    d.rect("met1", x0, y - 0.49, x1, y - 0.17)
    return y - 0.33


def tap_strip(d, x0, y, x1, kind):
    # horizontal tap with li and first metal over it
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect("tap", x0, y, x1, y + 0.29)
    d.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.415)
    d.cuts("licon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, 0.17, 0.17)
    d.rect("li", x0, y + 0.06, x1, y + 0.23)
    d.cuts("mcon", x0, y + 0.06, x1, y + 0.23, 0.17, 0.19)
    d.rect("met1", x0, y, x1, y + 0.29)


def tie(d, x, y):
    # tap strip's first metal up to a line on the third metal at x
    toward = -0.5 if x > 0 else 0.5
    d.via("via1", x + toward, y)
    d.hline("met2", min(x, x + toward), max(x, x + toward), y, 0.32)
    d.via("via2", x, y)


def tap_ring(d, x0, y0, x1, y1, kind, width=0.29, corner_cuts=True):
    """Tap ring on li with its implant, first metal on the upright sides.

    Without corner_cuts the corners carry no licon, so that two mirrored rings can share a side."""
    implant = "psdm" if kind == "p" else "nsdm"
    end = 0.12 if corner_cuts else width + 0.12
    sides = ((x0, y0, x1, y0 + width, end, 0.06), (x0, y1 - width, x1, y1, end, 0.06),
             (x0, y0, x0 + width, y1, 0.06, width + 0.17), (x1 - width, y0, x1, y1, 0.06, width + 0.17))
    for bx0, by0, bx1, by1, margin_x, margin_y in sides:
        d.rect("tap", bx0, by0, bx1, by1)
        d.rect("li", bx0, by0, bx1, by1)
        d.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        d.cuts("licon", bx0 + margin_x, by0 + margin_y, bx1 - margin_x, by1 - margin_y, 0.17, 0.17)
    for bx0, by0, bx1, by1, *_ in sides[2:]:
        d.cuts("mcon", bx0 + 0.06, by0 + 0.5, bx1 - 0.06, by1 - 0.5, 0.17, 0.19)
        d.rect("met1", bx0, by0 + 0.4, bx1, by1 - 0.4)


def resistor(d, x, y):
    """res_high_po of LINK's size from (x, y) upward; returns its lower and upper head centres."""
    half, head = LINK["w"] / 2, 2.08
    top = y + 2 * head + LINK["l"]
    d.rect("poly", x - half, y, x + half, top)
    d.rect("polyres", x - half, y + head, x + half, y + head + LINK["l"])
    d.rect("rpm", x - half - 0.29, y - 0.2, x + half + 0.29, top + 0.2)
    d.rect("psdm", x - half - 0.4, y - 0.6, x + half + 0.4, top + 0.3)
    d.rect("npc", x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    heads = []
    for base in (y + 0.08, top - 2.08):
        d.rect("licon", x - 0.095, base, x + 0.095, base + 2.0)
        d.rect("li", x - half, base - 0.08, x + half, base + 2.08)
        for column in (-0.18, 0.18):
            d.cuts("mcon", x + column - 0.085, base + 0.01, x + column + 0.085, base + 1.99, 0.17, 0.19)
        d.rect("met1", x - 0.295, base - 0.055, x + 0.295, base + 2.055)
        heads.append((x, base + 1.0))
    return heads


def follower(d, bottom):
    """The p follower, left of the centre line, in its p-well ring. Returns its well and gate pin."""
    hole_right = -0.495
    ring_right = hole_right - 0.29 - WELL_GAP
    right = ring_right - TAP_GAP
    widths = [OUTPUT_DRAIN if index % 2 else SD for index in range(FOLLOWER["nf"] + 1)]
    width = FOLLOWER["nf"] * FOLLOWER["l"] + sum(widths)
    left = right - width
    y = bottom + 1.1 + 0.29 + WELL_GAP + TAP_GAP_BAR

    # Put first metal on each strip only under its own track, sources low and drains high. Full-length
    # strips side by side at the finger pitch put about 48 fF between each output and vdd.
    out_track, vdd_track = (y + 0.5, y + 1.2), (y + 8.3, y + 9.0)
    device = fingers(d, left, y, FOLLOWER["finger"], FOLLOWER["l"], FOLLOWER["nf"], "n", widths=widths,
                     spans=lambda index: vdd_track if index % 2 else out_track)
    d.rect("lvtn", left - 0.18, y - 0.18, device["right"] + 0.18, device["top"] + 0.18)
    bar = gate_bar(d, device["gates"][0][0], device["gates"][-1][1], y)

    # source strips to the output track, drains to the supply track
    for index, centre in enumerate(device["strips"]):
        low, high = out_track if index % 2 == 0 else vdd_track
        d.vias("via1", centre, low + 0.2, high - 0.2)

    # tie the p-well to the output, and ring the well with an n tap at vdd
    ring = (left - TAP_GAP, y - TAP_GAP_BAR, ring_right, device["top"] + TAP_GAP)
    tap_ring(d, ring[0] - 0.29, ring[1] - 0.29, ring[2] + 0.29, ring[3] + 0.29, "p")
    margin = 0.29 + WELL_GAP
    hole = (ring[0] - margin, ring[1] - margin, ring[2] + margin, ring[3] + margin)
    tap_ring(d, hole[0] - 0.64, hole[1] - 0.64, hole[2] + 0.64, hole[3] + 0.64, "n", corner_cuts=False)
    for x in (ring[0] - 0.145, ring[2] + 0.145):
        d.vias("via1", x, out_track[0] + 0.2, out_track[1] - 0.2)
    for x in (hole[0] - 0.495, hole[2] + 0.495):
        d.vias("via1", x, vdd_track[0] + 0.2, vdd_track[1] - 0.2)
    d.rect("met2", -OUT_X - TRUNK_WIDTH / 2, out_track[0], ring[2] + 0.29, out_track[1])
    d.rect("met2", -VDD_X - 0.4, vdd_track[0], 0, vdd_track[1])
    d.vias("via2", -OUT_X, out_track[0] + 0.2, out_track[1] - 0.2)
    d.vias("via2", -VDD_X, vdd_track[0] + 0.2, vdd_track[1] - 0.2)

    # take the gate out to the left edge on the second metal, over the rings
    gate_via = device["gates"][0][0] + 0.2
    d.via("via1", gate_via, bar)
    d.hline("met2", -EDGE, gate_via + 0.15, bar, 0.4)
    return dict(hole=hole, hold=(-EDGE + 0.3, bar), out=out_track)


def follower_pair(d_left, d_right, bottom):
    # both followers, mirrored, in one deep n-well at vdd
    left = follower(d_left, bottom)
    follower(d_right, bottom)
    hole = left["hole"]
    deep = (hole[0] - 1.1, hole[1] - 1.1, -hole[0] + 1.1, hole[3] + 1.1)
    d = d_left
    d.rect("dnwell", *deep)
    outer = (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, deep[3] + 0.5)
    d.rect("nwell", outer[0], outer[1], outer[2], hole[1])
    d.rect("nwell", outer[0], hole[3], outer[2], outer[3])
    d.rect("nwell", outer[0], hole[1], hole[0], hole[3])
    d.rect("nwell", hole[2], hole[1], -hole[2], hole[3])
    d.rect("nwell", -hole[0], hole[1], outer[2], hole[3])
    return left["hold"], outer, left["out"]


def tie_gate(d, strip, x0, x1, y):
    """Dummy gates on their own bar, held off by a strip at the bar's supply."""
    gate_bar(d, x0, x1, y)
    d.rect("met1", min(x0, strip - 0.13), y - 0.49, max(x1, strip + 0.13), y - 0.17)
    d.rect("met1", strip - 0.13, y - 0.49, strip + 0.13, y + 0.3)


def sink_rows(d, bottom):
    """Both sinks interdigitated in four rows with the bias diode on the centre line.

    Returns the y of each row's bar and the top of the block."""
    pitch = SINK["finger"] + 1.8
    strips = 2 * SINK["pairs"] + 2
    half_width = (strips - 1) * SINK["l"] + strips * SD + SINK["pairs"] * (OUTPUT_DRAIN - SD)
    centre_width = 2 * DIODE["l"] + 3 * SD
    inner = centre_width / 2 + 0.5
    # Run one output at the foot of each row and the other at its head, vss midway and clear of
    # both. Side by side the outputs coupled 2.5 fF a row, and a close vss shield added more.
    bars = []
    for row in range(4):
        y = bottom + row * pitch
        tap_strip(d, -26.0, y - 1.2, 26.0, "p")
        first, second = ("outp", "outn") if row in (0, 3) else ("outn", "outp")
        tracks = {first: (0.3, 0.9), "vss": (3.2, 4.2), "ibias": (5.0, 6.5), second: (7.0, 7.6)}
        d.rect("nsdm", -inner - half_width - 0.125, y - 0.125, inner + half_width + 0.125, y + SINK["finger"] + 0.125)

        # the two halves, a dummy gate at each outer end
        for side in (-1, 1):
            start = -inner - half_width if side < 0 else inner
            count = 2 * SINK["pairs"] + 2
            nets = ["vss"] * count
            drains = range(2, count, 2) if side < 0 else range(1, count - 1, 2)
            for index, net in zip(drains, [second, first] * (SINK["pairs"] // 2)):
                nets[index] = net

            # first metal under each strip's own track, and down to the dummy's tie on the outer strip
            outer_index = 0 if side < 0 else count - 1
            spans = [(y + tracks[net][0], y + tracks[net][1]) for net in nets]
            spans[outer_index] = (y, y + tracks["vss"][1])
            widths = [SD if net == "vss" else OUTPUT_DRAIN for net in nets]
            device = fingers(d, start, y, SINK["finger"], SINK["l"], 2 * SINK["pairs"] + 1, "n", implant=False,
                             spans=spans.__getitem__, widths=widths)
            strips, gates = device["strips"], device["gates"]
            for centre, net in zip(strips, nets):
                low, high = tracks[net]
                d.vias("via1", centre, y + low + 0.15, y + high - 0.15)

            # active gates to the nbias line, the dummy gate to vss
            active = gates[1:] if side < 0 else gates[:-1]
            dummy = gates[0] if side < 0 else gates[-1]
            outer = strips[0] if side < 0 else strips[-1]
            gate_bar(d, active[0][0], active[-1][1], y)
            tie_gate(d, outer, *dummy, y)
            via_x = active[0][0] + 0.5 if side < 0 else active[-1][1] - 0.5
            d.via("via1", via_x, y - 0.33)
            d.hline("met2", min(via_x, side * NBIAS_X), max(via_x, side * NBIAS_X), y - 0.33, 0.32)
            d.via("via2", side * NBIAS_X, y - 0.33)

        # diode in the middle rows, dummies held off in the outer ones
        centre = fingers(d, -centre_width / 2, y, DIODE["finger"], DIODE["l"], 2, "n", implant=False)
        middle = row in (1, 2)
        for index, strip in enumerate(centre["strips"]):
            if index == 1 and middle:
                d.vias("via1", strip, y + 5.8, y + 6.4)
            else:
                d.vias("via1", strip, y + tracks["vss"][0] + 0.15, y + tracks["vss"][1] - 0.15)
        tie_gate(d, centre["strips"][1], centre["gates"][0][0], centre["gates"][-1][1], y)
        if middle:
            d.via("via2", 0, y + 5.3)
        bars.append(y - 0.33)

        # row tracks to the trunks
        d.rect("met2", -VSS_X - 0.6, y + tracks["vss"][0], VSS_X + 0.6, y + tracks["vss"][1])
        d.rect("met2", -SINK_OUT_X - TRUNK_WIDTH / 2, y + tracks["outp"][0], inner + half_width, y + tracks["outp"][1])
        d.rect("met2", -inner - half_width, y + tracks["outn"][0], SINK_OUT_X + TRUNK_WIDTH / 2, y + tracks["outn"][1])
        if middle:
            d.rect("met2", -centre_width / 2, y + tracks["ibias"][0], centre_width / 2, y + tracks["ibias"][1])
        for x in (-VSS_X, VSS_X):
            d.vias("via2", x, y + tracks["vss"][0] + 0.2, y + tracks["vss"][1] - 0.2)
            tie(d, x, y - 1.055)
        d.vias("via2", -SINK_OUT_X, y + tracks["outp"][0] + 0.2, y + tracks["outp"][1] - 0.2)
        d.vias("via2", SINK_OUT_X, y + tracks["outn"][0] + 0.2, y + tracks["outn"][1] - 0.2)
    top = bottom + 3 * pitch + SINK["finger"]
    tap_strip(d, -26.0, top + 0.6, 26.0, "p")
    for x in (-VSS_X, VSS_X):
        tie(d, x, top + 0.745)
    return bars, top


def bias_row(d, y):
    """pbias reference mirror and the link resistor under the sinks.

    Returns the y of the nbias line and the ibias end of the resistor."""
    width = MIRROR["nf"] * MIRROR["l"] + (MIRROR["nf"] + 1) * SD
    left = -width / 2
    tap_strip(d, -26.0, y - 1.2, 26.0, "p")
    for x in (-VSS_X, VSS_X):
        tie(d, x, y - 1.055)
    device = fingers(d, left, y, MIRROR["finger"], MIRROR["l"], MIRROR["nf"], "n")
    for index, centre in enumerate(device["strips"]):
        if index % 2 == 0:
            d.vias("via1", centre, y + 0.5, y + 1.6)
        else:
            d.vias("via1", centre, y + 2.5, y + 4.2)
    d.rect("met2", left, y + 0.3, VSS_X + 0.6, y + 1.8)
    d.rect("met2", left, y + 2.3, PBIAS_X + 0.3, y + 4.4)
    d.vias("via2", VSS_X, y + 0.5, y + 1.6)
    d.vias("via2", PBIAS_X, y + 2.5, y + 4.2)
    bar = gate_bar(d, device["gates"][0][0], device["gates"][-1][1], y)
    for side in (-1, 1):
        end = side * (width / 2 - SD)
        d.via("via1", end + side * 0.2, bar)
        d.rect("met1", min(end, end + side * 0.35), bar - 0.16, max(end, end + side * 0.35), bar + 0.16)
    d.hline("met2", -NBIAS_X - 0.2, NBIAS_X + 0.2, bar, 0.32)
    for x in (-NBIAS_X, NBIAS_X):
        d.via("via2", x, bar)

    # link resistor left of the mirror, nbias end at the bottom
    low, high = resistor(d, -14.0, y - 0.3)
    d.via("via1", low[0], low[1])
    d.vline("met2", low[0], bar, low[1], 0.26)
    link = (high[0], y + MIRROR["finger"] + 1.0)
    d.vline("met1", high[0], high[1], link[1] + 0.16, 0.26)
    d.via("via1", *link)
    return bar, link


def held_gate(d, gate_left, gate_right, strip, top):
    """A lone dummy gate inside a row, contacted above the diffusion and tied to its source strip."""
    middle = (gate_left + gate_right) / 2
    d.rect("poly", gate_left, top, gate_right, top + 0.455)
    d.rect("licon", middle - 0.085, top + 0.235, middle + 0.085, top + 0.405)
    d.rect("npc", middle - 0.285, top + 0.135, middle + 0.285, top + 0.505)
    d.rect("li", min(middle, strip) - 0.085, top + 0.155, max(middle, strip) + 0.085, top + 0.485)
    d.rect("li", strip - 0.085, top - 0.4, strip + 0.085, top + 0.485)


def dac_array(d, bottom):
    """Unit sources in rows of D g S g D islands with a dummy ring. Returns the top of the array."""
    pitch = 2 * SD + SD + 2 * UNIT["l"] + ISLAND_GAP
    islands = 12
    left = -(islands * pitch - ISLAND_GAP) / 2
    nets = ["vdd", "src0", "src1", "src2", "src3", "src4", "src5", "pbias"]
    names = {"5": "src5", "4": "src4", "3": "src3", "2": "src2", "1": "src1", "0": "src0",
             "R": "pbias", "d": "vdd"}
    right_side = {"src5": 29.4, "src3": 30.2, "src1": 31.0, "pbias": PBIAS_X, "vdd": VDD_X}
    left_side = {"src4": -29.4, "src2": -30.2, "src0": -31.0, "vdd": -VDD_X}
    y = bottom
    for pattern in [None] + ARRAY + [None]:
        height = UNIT["finger"] if pattern else 2.0
        tap_strip(d, left, y - 1.2, -left, "n")
        d.rect("met1", -VDD_X - 0.2, y - 1.2, VDD_X + 0.2, y - 0.91)
        for x in (-VDD_X, VDD_X):
            tie(d, x, y - 1.055)
        d.rect("psdm", left - 0.125, y - 0.125, -left + 0.125, y + height + 0.125)

        # islands, each unit's drain to its track
        pieces = []
        for island in range(islands):
            x = left + island * pitch
            units = pattern[2 * (island - 1):2 * island] if pattern and 0 < island < islands - 1 else "dd"
            held = [k for k, unit in enumerate(units) if unit == "d" and pattern and 0 < island < islands - 1]
            device = fingers(d, x, y, height, UNIT["l"], 2, "p", implant=False, held=held)
            strip_nets = [names[units[0]], "vdd", names[units[1]]]
            for centre, net in zip(device["strips"], strip_nets):
                d.via("via1", centre, y + 0.5 + nets.index(net) if pattern else y + 1.0)
            for k in held:
                held_gate(d, *device["gates"][k], device["strips"][1], device["top"])
            if pattern and 0 < island < islands - 1:
                pieces += [gate for k, gate in enumerate(device["gates"]) if k not in held]
            else:
                # dummy islands held off at vdd through their middle strip
                tie_gate(d, device["strips"][1], device["gates"][0][0], device["gates"][1][1], y)

        # active gates on the pbias bar, broken round a held gate and joined on first metal
        if pattern:
            runs = [[pieces[0][0], pieces[0][1]]]
            for gate_left, gate_right in pieces[1:]:
                if gate_left - runs[-1][1] < 1.2:
                    runs[-1][1] = gate_right
                else:
                    runs.append([gate_left, gate_right])
            for run_left, run_right in runs:
                gate_bar(d, run_left, run_right, y)
            end = runs[-1][1]
            d.rect("met1", runs[0][0], y - 0.49, end + 0.66, y - 0.17)
            d.via("via1", end + 0.53, y - 0.33)
            d.hline("met2", end + 0.4, PBIAS_X + 0.2, y - 0.33, 0.32)
            d.via("via2", PBIAS_X, y - 0.33)

        # row tracks out to the side lines
        for index, net in enumerate(nets if pattern else ["vdd"]):
            centre = y + 0.5 + index if pattern else y + 1.0
            width = 0.5 if pattern else 1.0
            x0 = min(left_side.get(net, left), left) - 0.2
            x1 = max(right_side.get(net, -left), -left) + 0.2
            d.hline("met2", x0, x1, centre, width)
            for x in (left_side.get(net), right_side.get(net)):
                if x is not None:
                    d.via("via2", x, centre)
        y += height + (2.2 if pattern else 1.8)
    top = y - 1.8
    tap_strip(d, left, top + 0.6, -left, "n")
    d.rect("met1", -VDD_X - 0.2, top + 0.6, VDD_X + 0.2, top + 0.89)
    for x in (-VDD_X, VDD_X):
        tie(d, x, top + 0.745)
    d.rect("nwell", left - 0.6, bottom - 1.6, -left + 0.6, top + 1.3)
    return top + 1.3, left_side, right_side


def switch_row(d, bottom, top_edge, left_side, right_side):
    """Steering pairs, outp on each pair's left, with the half unit. Returns the label points."""
    # leave one track empty between the outputs
    channel = ["outp", "", "outn", "srch", "src5", "src4", "src3", "src2", "src1", "src0", "pbias"]
    y_row = bottom + 0.8 + 0.6 * len(channel)
    track = {net: y_row - 1.0 - 0.6 * index for index, net in enumerate(channel)}
    channel.remove("")
    reach = {net: [] for net in channel}
    labels = {}

    # half unit for the centring cell, its gate contacted under the middle of the finger
    pair_width = 2 * SD + 0.5 + 2 * SWITCH["l"]
    row_width = 2 * SD + HALF_UNIT["l"] + len(SWITCH_WIDTHS) * (pair_width + 1.2)
    x = -row_width / 2
    half = fingers(d, x, y_row, HALF_UNIT["finger"], HALF_UNIT["l"], 1, "p")
    gate_left, gate_right = half["gates"][0]
    middle = (gate_left + gate_right) / 2
    d.rect("poly", gate_left, y_row - 0.6, gate_right, y_row)
    d.rect("licon", middle - 0.085, y_row - 0.44, middle + 0.085, y_row - 0.27)
    d.rect("npc", middle - 0.3, y_row - 0.62, middle + 0.3, y_row - 0.09)
    d.rect("li", middle - 0.085, y_row - 0.52, middle + 0.085, y_row - 0.19)
    d.rect("mcon", middle - 0.085, y_row - 0.44, middle + 0.085, y_row - 0.27)
    d.rect("met1", middle - 0.13, track["pbias"] - 0.15, middle + 0.13, y_row - 0.2)
    d.via("via1", middle, track["pbias"])
    reach["pbias"].append(middle)
    supply, source = half["strips"]
    d.rect("met1", source - 0.13, track["srch"] - 0.15, source + 0.13, y_row + 0.5)
    d.via("via1", source, track["srch"])
    reach["srch"].append(source)

    # feed the half unit from the n tap above, so that no vdd track runs beside the outputs
    tap_y = y_row + max(SWITCH_WIDTHS.values()) + 1.4
    d.rect("met1", supply - 0.13, y_row + 0.5, supply + 0.13, tap_y + 0.29)

    # steering pairs, each strip down to its channel track, each gate up to its pin
    x = half["right"] + 1.2
    for bit in "h135420":
        width = SWITCH_WIDTHS[bit]
        pair = fingers(d, x, y_row, width, SWITCH["l"], 2, "p", middle=0.5)
        source = "srch" if bit == "h" else "src" + bit
        for centre, net in zip(pair["strips"], ["outp", source, "outn"]):
            d.rect("met1", centre - 0.13, track[net] - 0.15, centre + 0.13, y_row + 0.5)
            d.via("via1", centre, track[net])
            reach[net].append(centre)
        gates = ("done_b", "done") if bit == "h" else ("trimb" + bit, "trim" + bit)
        for (gate_left, gate_right), name, offset in zip(pair["gates"], gates, (-0.3, 0.3)):
            pad_left = gate_left - 0.3 if offset < 0 else gate_left
            pad_right = gate_right if offset < 0 else gate_right + 0.3
            y_pad = y_row + width + 0.3
            d.rect("poly", gate_left, y_row + width, gate_right, y_pad + 0.45)
            d.rect("poly", pad_left, y_pad, pad_right, y_pad + 0.45)
            centre = (pad_left + pad_right) / 2
            d.rect("licon", centre - 0.085, y_pad + 0.14, centre + 0.085, y_pad + 0.31)
            d.rect("npc", pad_left - 0.1, y_pad + 0.04, pad_right + 0.1, y_pad + 0.41)
            d.rect("li", centre - 0.085, y_pad + 0.05, centre + 0.085, y_pad + 0.41)
            d.rect("mcon", centre - 0.085, y_pad + 0.14, centre + 0.085, y_pad + 0.31)
            d.rect("met1", centre - 0.13, y_pad + 0.08, centre + 0.13, y_pad + 0.85)
            d.via("via1", centre, y_pad + 0.6)
            d.vline("met2", centre, y_pad + 0.5, top_edge, 0.26)
            labels[name] = (centre, top_edge - 0.2)
        x = pair["right"] + 1.2

    # channel tracks out to the trunks and the side lines
    sides = dict(left_side, **right_side)
    sides["outp"], sides["outn"] = -OUT_X, OUT_X
    for net in channel:
        xs = reach[net] + ([sides[net]] if net in sides else [])
        d.hline("met2", min(xs) - 0.2, max(xs) + 0.2, track[net], 0.3)
        if net in sides:
            d.via("via2", sides[net], track[net])

    # n tap above the pads, within 15 um of every steering device
    tap_strip(d, -row_width / 2, tap_y, row_width / 2, "n")
    d.rect("met1", -VDD_X - 0.2, tap_y, VDD_X + 0.2, tap_y + 0.29)
    for x in (-VDD_X, VDD_X):
        tie(d, x, tap_y + 0.145)
    d.rect("nwell", -26.74, bottom, 26.74, tap_y + 0.7)
    return labels, track, tap_y + 0.145


def check_centroids():
    # every bit but bit 0, and the diode, must sit on the array's centre
    for name in "54321R":
        places = [(row, column) for row, text in enumerate(ARRAY) for column, unit in enumerate(text) if unit == name]
        row = sum(p[0] for p in places) / len(places) - 1.5
        column = sum(p[1] for p in places) / len(places) - 9.5
        if abs(row) > 1e-9 or abs(column) > 1e-9:
            raise SystemExit(f"unit set {name} is off the centre by {row} rows and {column} columns")
    counts = {name: sum(text.count(name) for text in ARRAY) for name in "543210Rd"}
    if counts != dict(zip("543210Rd", (32, 16, 8, 4, 2, 1, 16, 1))):
        raise SystemExit(f"array holds {counts}")
    print("DAC array: bits 5 to 1 and the pbias diode share the centre")


def main(path):
    check_centroids()
    library = gdstk.Library()
    top = library.new_cell("nephold_output")
    d = Drawing(top)
    mirrored = Drawing(top, mirror=True)

    # stack the blocks from the bottom
    nbias_line, link = bias_row(d, 1.5)
    bars, sink_top = sink_rows(d, 9.5)
    hold, well, out_track = follower_pair(d, mirrored, sink_top + 2.6)
    array_top, left_side, right_side = dac_array(d, well[3] + 4.6 + 1.6)
    top_edge = array_top + 18.0
    labels, track, switch_tap = switch_row(d, array_top, top_edge, left_side, right_side)

    # ibias from the diodes down to the link resistor
    d.vline("met3", 0, link[1] - 0.3, bars[2] + 8.0, 0.4)
    d.hline("met2", link[0] - 0.2, 0.2, link[1], 0.32)
    d.via("via2", 0, link[1])

    # sinks' output lines up to the followers, then the trunks to the steering pairs
    for x in (-SINK_OUT_X, SINK_OUT_X):
        d.vline("met3", x, bars[0] + 0.5, out_track[1], TRUNK_WIDTH)
        d.vias("via2", x, out_track[0] + 0.2, out_track[1] - 0.2)
    d.vline("met3", -OUT_X, out_track[0], track["outp"] + 0.3, TRUNK_WIDTH)
    d.vline("met3", OUT_X, out_track[0], track["outn"] + 0.3, TRUNK_WIDTH)

    # supply and bias lines on the third metal
    for x in (-VSS_X, VSS_X):
        d.vline("met3", x, 0.1, sink_top + 1.05, SUPPLY_WIDTH["vss"])
    for x in (-NBIAS_X, NBIAS_X):
        d.vline("met3", x, nbias_line - 0.3, bars[3] + 0.3, 0.4)
    for x in (-VDD_X, VDD_X):
        d.vline("met3", x, hold[1] + 4.0, switch_tap + 0.3, SUPPLY_WIDTH["vdd"])
    for net, x in dict(left_side, **right_side).items():
        if net != "vdd":
            d.vline("met3", x, 2.0 if net == "pbias" else well[3] + 6.0, track[net] + 0.3, 0.4)

    # label every port, and nbias for probing
    d.label("met2", "holdp", hold[0], hold[1])
    mirrored.label("met2", "holdn", hold[0], hold[1])
    d.label("met3", "outp", -SINK_OUT_X, 20.0)
    d.label("met3", "outn", SINK_OUT_X, 20.0)
    d.label("met3", "ibias", 0, link[1] + 1.0)
    d.label("met3", "pbias", PBIAS_X, 6.0)
    d.label("met3", "nbias", -NBIAS_X, bars[1])
    d.label("met3", "vss", -VSS_X, bars[1] + 2.0)
    d.label("met3", "vdd", -VDD_X, hold[1] + 6.0)
    for name, (x, y) in labels.items():
        d.label("met2", name, x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    box = top.bounding_box()
    print(f"wrote {path}, {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nephold_output.gds")
