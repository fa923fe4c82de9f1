"""Nephold core layout"""

import math
import os
import sys

import gdstk

# device sizes (um)
MAIN = dict(w=24, l=0.15, nf=8)
BODY = dict(w=2, l=0.15, nf=1)
BODY_RESISTOR = dict(w=0.35, l=150, pieces=12)
BOOT = dict(w=15.8, l=15.8)
HOLD = dict(w=22.4, l=22.4)
CHARGE = dict(w=6, l=0.15, nf=2)
GROUND = dict(w=4, l=0.15, nf=2)
PASS = dict(w=8, l=0.15, nf=2)
INPUT = dict(w=8, l=0.15, nf=2)
RELEASE = dict(w=0.42, l=0.15, nf=1)
FOLLOW = dict(w=1, l=0.15, nf=1)
START = dict(w=2, l=0.15, nf=1)
CASCODE = dict(w=12, l=0.15, nf=2, lvt=True)
OFF = dict(w=8, l=0.15, nf=2)
PRECHARGE = dict(w=4, l=0.15, nf=2)

LAYER = dict(
    dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
    polyres=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20),
    via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
    met4=(71, 20), capm=(89, 44), rpm=(86, 20), nsdm=(93, 44), psdm=(94, 20),
    npc=(95, 20), lvtn=(125, 44),
)
LABEL = dict(li=(67, 5), met1=(68, 5), met2=(69, 5), met3=(70, 5), met4=(71, 5))

# cut size and spacing, then each metal with its side and end enclosure
CUT = dict(
    via1=(0.15, 0.17, ("met1", 0.055, 0.085), ("met2", 0.055, 0.085)),
    via2=(0.2, 0.2, ("met2", 0.065, 0.085), ("met3", 0.065, 0.065)),
    via3=(0.2, 0.2, ("met3", 0.065, 0.09), ("met4", 0.065, 0.065)),
)
METALS = ["met1", "met2", "met3", "met4"]

SD = 0.33          # source and drain strip between standard gates
SHIELD_SD = 0.63   # main switch strip, wide enough for a grounded strip beside it
TRACK = 0.5        # channel track pitch


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def label(self, layer, text, x, y):
        layer_number, text_type = LABEL[layer]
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

    def via(self, kind, x, y, columns=1):
        # row of cuts centred on (x, y) with both metals
        size, space, *metals = CUT[kind]
        half_width, half_height = (columns * (size + space) - space) / 2, size / 2
        self.cuts(kind, x - half_width, y - half_height, x + half_width, y + half_height, size, space)
        for metal, side, end in metals:
            self.rect(metal, x - half_width - side, y - half_height - end, x + half_width + side, y + half_height + end)

    def stack(self, x, y, low, high):
        # one cut on each level between two metals, with a pad on each
        for lower, upper in zip(METALS[METALS.index(low):], METALS[METALS.index(low) + 1:METALS.index(high) + 1]):
            self.via({"met1": "via1", "met2": "via2", "met3": "via3"}[lower], x, y)
            for metal in (lower, upper):
                half = 0.25 if metal in ("met3", "met4") else 0.15
                self.rect(metal, x - half, y - half, x + half, y + half)

    def wire(self, layer, points, width):
        # Manhattan path as rectangles, square ends
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def contact_column(d, x, y0, y1):
    # licon, li and mcon column down a diffusion strip
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1 - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        d.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li_bottom, li_top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    d.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
    d.cuts("mcon", x - 0.085, li_bottom, x + 0.085, li_top, 0.17, 0.19)


def mos(d, x, y, w, l, nf, channel, sd=SD, shields=False):
    """Fingers run up from (x, y); the gate bar lies below, contacted at its left end.

    Returns the strip centres, the top of the diffusion and the gate contact."""
    finger = w / nf
    width = nf * l + (nf + 1) * sd
    d.rect("diff", x, y, x + width, y + finger)
    implant = "nsdm" if channel == "n" else "psdm"
    d.rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + finger + 0.125)

    # join the gates with a contacted bar
    gates = [snap(x + sd + i * (l + sd)) for i in range(nf)]
    for gate in gates:
        d.rect("poly", gate, y - 0.46, gate + l, y + finger + 0.13)
    d.rect("poly", x - 0.55, y - 0.46, gates[-1] + l, y - 0.16)
    bar_end = max(x - 0.30, gates[-1] + l - 0.08)
    d.cuts("licon", x - 0.47, y - 0.41, bar_end, y - 0.24, 0.17, 0.17)
    d.rect("npc", x - 0.57, y - 0.51, bar_end + 0.13, y - 0.14)
    d.rect("li", x - 0.56, y - 0.41, bar_end + 0.08, y - 0.24)
    d.rect("mcon", x - 0.47, y - 0.41, x - 0.30, y - 0.24)
    d.rect("met1", x - 0.515, y - 0.47, x - 0.255, y - 0.18)

    # contact every strip
    strips = [snap(x + sd / 2 + i * (l + sd)) for i in range(nf + 1)]
    for centre in strips:
        contact_column(d, centre, y + 0.06, y + finger - 0.06)

    # ground a strip over each gate
    if shields:
        for gate in gates:
            centre = gate + l / 2
            d.rect("li", centre - 0.085, y, centre + 0.085, y + finger)
            d.cuts("mcon", centre - 0.085, y, centre + 0.085, y + finger, 0.17, 0.19)
            d.rect("met1", centre - 0.13, y - 0.06, centre + 0.13, y + finger + 0.06)
            d.via("via1", centre, y + finger / 2)
    return dict(strips=strips, top=y + finger, gate=(x - 0.385, y - 0.325), right=x + width)


def tap_ring(d, x0, y0, x1, y1, kind, width=0.29):
    # tap ring on li, with its implant
    implant = "psdm" if kind == "p" else "nsdm"
    sides = ((x0, y0, x1, y0 + width, 0.12, 0.06), (x0, y1 - width, x1, y1, 0.12, 0.06),
             (x0, y0, x0 + width, y1, 0.06, width + 0.17), (x1 - width, y0, x1, y1, 0.06, width + 0.17))
    for bx0, by0, bx1, by1, margin_x, margin_y in sides:
        d.rect("tap", bx0, by0, bx1, by1)
        d.rect("li", bx0, by0, bx1, by1)
        d.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        d.cuts("licon", bx0 + margin_x, by0 + margin_y, bx1 - margin_x, by1 - margin_y, 0.17, 0.17)


def tap_strip(d, x0, y, x1, kind):
    # horizontal tap with li and first metal over it
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect("tap", x0, y, x1, y + 0.29)
    d.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.415)
    d.cuts("licon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, 0.17, 0.17)
    d.rect("li", x0, y + 0.06, x1, y + 0.23)
    d.cuts("mcon", x0, y + 0.06, x1, y + 0.23, 0.17, 0.19)
    d.rect("met1", x0, y, x1, y + 0.29)


def mim(d, x, y, w, l):
    # capm on its met3 plate, top plate up to met4 through via3
    d.rect("capm", x, y, x + w, y + l)
    d.rect("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    d.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
    d.rect("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


def poly_resistor(d, x, y, length):
    """One straight res_high_po piece of width 0.35 from (x, y) upward; returns its two head centres."""
    head = 2.08
    d.rect("poly", x, y, x + 0.35, y + length + 2 * head)
    d.rect("polyres", x, y + head, x + 0.35, y + head + length)
    for base in (y, y + head + length):
        slot = (base + 0.08, base + 2.08) if base == y else (base, base + 2.0)
        d.rect("licon", x + 0.08, slot[0], x + 0.27, slot[1])
        d.rect("li", x, slot[0] - 0.08, x + 0.35, slot[1] + 0.08)
        d.cuts("mcon", x + 0.09, slot[0], x + 0.26, slot[1], 0.17, 0.19)
        d.rect("met1", x + 0.05, slot[0] - 0.1, x + 0.30, slot[1] + 0.1)
    return (x + 0.175, y + 1.0), (x + 0.175, y + head + length + 1.0)


def resistor_block(d, x, y, pieces, length, pitch=0.83):
    """Series res_high_po pieces joined on first metal; returns the two free heads."""
    heads = [poly_resistor(d, x + k * pitch, y, length) for k in range(pieces)]
    top = y + length + 4.16
    d.rect("rpm", x - 0.46, y - 0.2, x + (pieces - 1) * pitch + 0.81, top + 0.2)
    d.rect("psdm", x - 0.6, y - 0.2, x + (pieces - 1) * pitch + 0.95, top + 0.2)
    d.rect("npc", x - 0.095, y - 0.095, x + (pieces - 1) * pitch + 0.445, top + 0.095)
    for k in range(pieces - 1):
        end = 0 if k % 2 == 0 else 1
        (xa, ya), (xb, _) = heads[k][end], heads[k + 1][end]
        d.rect("met1", xa - 0.125, ya - 0.9, xb + 0.125, ya + 0.9)
    return heads[0][1], heads[-1][1 if pieces % 2 == 0 else 0]


def switch(cell):
    """Main switch with its grounded strips, tap rings and deep n-well, drawn with its gate pad on the left.

    Returns the contact points of its nets."""
    d = Drawing(cell)
    device = mos(d, 0, 0, MAIN["w"], MAIN["l"], MAIN["nf"], "n", sd=SHIELD_SD, shields=True)
    strips, top = device["strips"], device["top"]

    # take the input strips up and the hold strips down
    # A grounded li and first-metal strip runs over every gate, so that no input strip faces a hold
    # strip. Side by side they would couple about 3 fF, which is -50 dB on 1 pF.
    for index, centre in enumerate(strips):
        if index % 2 == 0:
            d.rect("met1", centre - 0.115, 0.08, centre + 0.115, top + 1.4)
        else:
            d.rect("met1", centre - 0.115, -1.4, centre + 0.115, top - 0.08)
    d.rect("met1", strips[0] - 0.115, top + 1.0, strips[-1] + 0.115, top + 1.4)
    d.rect("met1", strips[1] - 0.115, -1.4, strips[-2] + 0.115, -1.0)

    # ring the p-well with taps, and the deep n-well with an n-well ring at vdd
    ring = (-1.0, -0.9, device["right"] + 0.55, top + 0.6)
    tap_ring(d, ring[0] - 0.29, ring[1] - 0.29, ring[2] + 0.29, ring[3] + 0.29, "p")
    well = (ring[0] - 0.59, ring[1] - 0.59, ring[2] + 0.59, ring[3] + 0.59)
    tap_ring(d, well[0] - 0.64, well[1] - 0.64, well[2] + 0.64, well[3] + 0.64, "n")
    deep = (well[0] - 1.1, well[1] - 1.1, well[2] + 1.1, well[3] + 1.1)
    d.rect("dnwell", *deep)
    for x0, y0, x1, y1 in ((deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, well[1]),
                           (deep[0] - 0.5, well[3], deep[2] + 0.5, deep[3] + 0.5),
                           (deep[0] - 0.5, well[1], well[0], well[3]),
                           (well[2], well[1], deep[2] + 0.5, well[3])):
        d.rect("nwell", x0, y0, x1, y1)

    # cover the fingers with a grounded plate that joins the strips over the gates
    d.rect("met2", -0.3, -0.5, device["right"] + 0.3, top + 0.45)

    # stack up to the routing metals
    gate = (-0.75, -0.325)
    d.rect("met1", -0.9, -0.47, -0.255, -0.18)
    d.stack(*gate, "met1", "met3")
    source = ((strips[1] + strips[-2]) / 2, -1.2)
    d.stack(*source, "met1", "met4")
    drain = (strips[-1] - 0.1, top + 1.2)
    d.stack(*drain, "met1", "met3")

    # pad the well and supply rings
    well_pad = (well[0] - 0.9, 1.5)
    d.cuts("mcon", ring[0] - 0.29, 1.415, ring[0], 1.585, 0.17, 0.19)
    d.rect("met1", well_pad[0] - 0.2, 1.35, ring[0], 1.65)
    d.stack(*well_pad, "met1", "met3")
    supply = (well[2] + 0.8, 1.5)
    d.cuts("mcon", well[2] + 0.35, 1.415, well[2] + 0.64, 1.585, 0.17, 0.19)
    d.rect("met1", well[2] + 0.35, 1.35, supply[0] + 0.2, 1.65)
    d.stack(*supply, "met1", "met3")
    return dict(gate=gate, hold=source, drain=drain, well=well_pad, vdd=supply, plate=(1.5, -0.3))


# bootstrap row, left to right: (size, channel, even strips, odd strips, gate, n-well)
ROW = [
    (INPUT, "n", "bottom", "in", "gate", None),
    (GROUND, "n", "vss", "bottom", "phi_tb", None),
    (FOLLOW, "n", "pass", "bottom", "gate", None),
    (START, "n", "pass", "bottom", "phi_t", None),
    (CASCODE, "n", "middle", "gate", "vdd", None),
    (OFF, "n", "vss", "middle", "phi_tb", None),
    (PRECHARGE, "n", "vdd", "middle", "phi_t", None),
    (BODY, "n", "well", "vss", "phi_b", None),
    (CHARGE, "p", "vdd", "top", "gate", "top"),
    (PASS, "p", "top", "gate", "pass", "top"),
    (RELEASE, "p", "vdd", "pass", "phi_t", "vdd"),
]
TRACKS = ["vss", "vdd", "phi_b", "phi_tb", "phi_t", "well", "middle", "pass", "bottom", "in", "gate", "top"]
SHARED = ["vss", "vdd", "phi_b", "phi_tb", "phi_t"]

HALF = 24.5              # half width, room for the bootstrap row; the n side mirrors the p side about x = 0
SWITCH_ORIGIN = (-14.79, 27.0)
ROW_Y = 43.0             # bottom of the bootstrap diffusion


def half(cell, switch_cell, pins):
    """The p side of the core, left of x = 0. Returns a label point for each net."""
    d = Drawing(cell)
    points = {}
    tallest = max(size["w"] / size["nf"] for size, *_ in ROW)
    track_y = {net: snap(ROW_Y + tallest + 0.7 + k * TRACK) for k, net in enumerate(TRACKS)}

    # draw the hold capacitor, its bottom plate down to the ground rail
    mim(d, -23.9, 0.5, HOLD["w"], HOLD["l"])
    d.rect("met3", -24.04, -0.7, -1.36, 0.36)
    for x in range(-23, -1, 2):
        d.via("via2", x, -0.35, columns=2)
    d.rect("met2", -24.04, -0.6, -0.3, -0.1)

    # place the switch mirrored, gate towards the centre
    cell.add(gdstk.Reference(switch_cell, SWITCH_ORIGIN, rotation=math.pi, x_reflection=True))
    placed = {net: (snap(SWITCH_ORIGIN[0] - x), snap(SWITCH_ORIGIN[1] + y)) for net, (x, y) in pins.items()}

    # take the hold node straight down to its top plate
    hold = placed["hold"]
    d.rect("met4", hold[0] - 0.5, 20.0, hold[0] + 0.5, hold[1] + 0.25)
    points["hold"] = (hold[0], 24.0)

    # ground the shield plate through the gap above the hold capacitor
    plate = placed["plate"]
    d.wire("met2", [plate, (plate[0], 24.0), (-0.6, 24.0)], 0.3)

    # place the well resistor beside the switch, well end at the top left
    # Straight pieces joined on first metal keep w exact, since LVS merges series resistors.
    well_head, ground_head = resistor_block(d, -10.9, 24.6, BODY_RESISTOR["pieces"],
                                            BODY_RESISTOR["l"] / BODY_RESISTOR["pieces"])
    d.wire("met2", [well_head, (placed["well"][0], well_head[1]), placed["well"]], 0.3)
    d.stack(*well_head, "met1", "met3")
    points["well"] = placed["well"]
    d.rect("met1", ground_head[0] - 0.125, ground_head[1] - 0.15, -0.45, ground_head[1] + 0.15)
    d.via("via1", -0.6, ground_head[1])

    # run a ground lane from the channel down to the hold capacitor rail
    d.rect("met2", -0.9, -0.6, -0.3, track_y["vss"] + 0.15)

    # draw the bootstrap row, every strip and gate rising to its track
    risers = [(-HALF + 0.33, ROW_Y - 0.95, "vss")]
    wells = {}
    x = -HALF + 1.3
    for size, channel, even, odd, gate, body in ROW:
        if body and body not in wells:
            x += 1.5 if wells else 0.3
        device = mos(d, x, ROW_Y, size["w"], size["l"], size["nf"], channel)
        if size.get("lvt"):
            d.rect("lvtn", x - 0.18, ROW_Y - 0.18, device["right"] + 0.18, device["top"] + 0.18)
        for index, centre in enumerate(device["strips"]):
            risers.append((centre, ROW_Y - 0.1, even if index % 2 == 0 else odd))
        risers.append((device["gate"][0], ROW_Y - 0.47, gate))
        if body:
            wells.setdefault(body, [x - 0.18, 0])[1] = device["right"] + 0.78
        x = device["right"] + 0.75
    if max(right for _, right in wells.values()) > -0.7:
        raise SystemExit("bootstrap row is wider than the half core, raise HALF")

    # tap the substrate and the n-wells
    tap_strip(d, -HALF + 0.2, ROW_Y - 0.95, min(left for left, _ in wells.values()) - 0.6, "p")
    for body, (left, right) in wells.items():
        tap_strip(d, left + 0.18, ROW_Y - 0.95, right - 0.18, "n")
        tallest_p = max(size["w"] / size["nf"] for size, channel, *_ in ROW if channel == "p")
        d.rect("nwell", left, ROW_Y - 1.13, right, ROW_Y + tallest_p + 0.18)
        risers.append((snap(right - 0.45), ROW_Y - 0.95, body))
    terminals = {net: [] for net in TRACKS}
    for centre, bottom, net in risers:
        d.rect("met1", centre - 0.13, bottom, centre + 0.13, track_y[net] + 0.16)
        d.via("via1", centre, track_y[net])
        terminals[net].append(centre)

    # put the boot capacitor above the channel
    boot = (-17.5, snap(track_y["top"] + 1.8))
    mim(d, boot[0], boot[1], BOOT["w"], BOOT["l"])
    bottom_plate, top_plate = -16.0, -3.5
    d.stack(top_plate, track_y["top"], "met2", "met4")
    d.rect("met4", top_plate - 0.5, track_y["top"] - 0.25, top_plate + 0.5, boot[1] + 1.0)
    terminals["top"].append(top_plate)

    # run the long connections on the third metal
    long_runs = dict(zip(["in", "vdd", "gate", "well", "bottom"],
                         [placed["drain"], placed["vdd"], placed["gate"], well_head, (bottom_plate, boot[1])]))
    for net, (rx, ry) in long_runs.items():
        d.rect("met3", rx - 0.2, min(ry, track_y[net]) - 0.2, rx + 0.2, max(ry, track_y[net]) + 0.2)
        d.via("via2", rx, track_y[net])
        terminals[net].append(rx)
    points["gate"] = (placed["gate"][0], 40.0)

    # draw the channel tracks, shared ones to the centre line
    for net, xs in terminals.items():
        left = -HALF if net == "in" else min(xs) - 0.2
        right = 0.0 if net in SHARED else max(xs) + 0.2
        d.rect("met2", left, track_y[net] - 0.15, right, track_y[net] + 0.15)
        points.setdefault(net, (left + 0.2 if net == "in" else -0.2, track_y[net]))
    return points


def main(path):
    library = gdstk.Library()
    top = library.new_cell("nephold_core")
    switch_cell = library.new_cell("nephold_switch")
    pins = switch(switch_cell)
    half_cell = library.new_cell("nephold_half")
    points = half(half_cell, switch_cell, pins)

    # mirror the p side about x = 0 for the n side
    top.add(gdstk.Reference(half_cell))
    top.add(gdstk.Reference(half_cell, rotation=math.pi, x_reflection=True))

    # label every port and each bootstrapped gate in the top cell
    d = Drawing(top)
    layers = dict(hold="met4", well="met2", gate="met3")
    for net, (x, y) in points.items():
        layer = layers.get(net, "met2")
        if net in SHARED:
            d.label(layer, net, x, y)
        elif net in ("in", "hold", "well"):
            d.label(layer, net + "p", x, y)
            d.label(layer, net + "n", -x, y)
        elif net == "gate":
            d.label(layer, "xsamplerp_gate", x, y)
            d.label(layer, "xsamplern_gate", -x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nephold_core.gds")
