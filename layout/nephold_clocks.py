"""Nephold clock block layout"""

import os
import sys

import gdstk

LAYER = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
    mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), nsdm=(93, 44), psdm=(94, 20),
    npc=(95, 20),
)
LABEL = dict(met1=(68, 5), met2=(69, 5))

SD = 0.33          # source and drain strip between gates
TRACK = 0.5        # channel track pitch, the core's own
ROW_Y = 1.6        # bottom of the row's diffusion
SUPPLIES = ("vss", "vdd")

# row, left to right, in groups of one channel: (device, w, l, nf, channel, even strips, odd strips, gate)
# Sizes are those of circuits/nephold_clocks.spice. Each stage's NMOS and PMOS face each other
# across an n-well edge, so that the weak devices drive short nets: phi_tb's pre-drivers at the
# first edge, the phi_t stage at the second, and the delay inverters, NOR and NAND nested about
# the last. Wiring on t_pre delays phi_t's fall at the sampling edge, where it must lead phi_tb.
GROUPS = [
    [("Mtb_pre1_load", 4, 1, 1, "n", "vss", "vss", "tb_pre1"),
     ("Mtb_pre1_n", 4, 0.15, 1, "n", "vss", "tb_pre1", "clk"),
     ("Mtb_pre2_n", 10, 0.15, 2, "n", "vss", "tb_pre2", "tb_pre1")],
    [("Mtb_pre1_p", 4, 0.15, 1, "p", "vdd", "tb_pre1", "clk"),
     ("Mtb_pre2_p", 6, 0.15, 2, "p", "vdd", "tb_pre2", "tb_pre1"),
     ("Mtb_drv_p", 36, 0.15, 12, "p", "vdd", "phi_tb", "tb_pre2"),
     ("Mt_drv_p", 18, 0.15, 6, "p", "vdd", "phi_t", "t_pre"),
     ("Mt_pre_p", 3, 0.15, 1, "p", "vdd", "t_pre", "clk")],
    [("Mt_pre_n", 1, 0.15, 1, "n", "vss", "t_pre", "clk"),
     ("Mt_drv_n", 18, 0.15, 6, "n", "vss", "phi_t", "t_pre"),
     ("Mtb_drv_n", 18, 0.15, 6, "n", "vss", "phi_tb", "tb_pre2")],
    [("Ms_drv_p", 4, 0.15, 2, "p", "vdd", "strobe", "s_nand"),
     ("Ms_tie", 1, 0.15, 1, "p", "vdd", "s_mid", "cmp_en"),
     ("Ms_nand_pe", 1, 0.15, 1, "p", "vdd", "s_nand", "cmp_en"),
     ("Ms_nand_pb", 1, 0.15, 1, "p", "vdd", "s_nand", "phi_b"),
     ("Mb_p_clk", 4, 0.15, 2, "p", "b_mid", "phi_b", "clk"),
     ("Mb_p_late", 4, 0.15, 2, "p", "vdd", "b_mid", "late"),
     ("Mdly2_p", 1, 0.15, 1, "p", "vdd", "late", "dly1"),
     ("Mdly1_p", 1, 0.15, 1, "p", "vdd", "dly1", "phi_t")],
    [("Mdly1_n", 0.5, 0.15, 1, "n", "vss", "dly1", "phi_t"),
     ("Mdly1_load", 2, 0.5, 1, "n", "vss", "vss", "dly1"),
     ("Mdly2_n", 1, 0.15, 1, "n", "vss", "late", "dly1"),
     ("Mlate_load", 1, 0.5, 1, "n", "vss", "vss", "late"),
     ("Mb_n_late", 1, 0.15, 1, "n", "vss", "phi_b", "late"),
     ("Mb_tie", 1, 0.15, 1, "n", "vss", "b_mid", "late"),
     ("Mb_mid_load", 4, 0.5, 1, "n", "vss", "vss", "b_mid"),
     ("Mb_n_clk", 3, 0.15, 1, "n", "vss", "phi_b", "clk"),
     ("Mb_load", 3, 1, 1, "n", "vss", "vss", "phi_b"),
     ("Ms_nand_nb", 2, 0.15, 1, "n", "s_mid", "s_nand", "phi_b"),
     ("Ms_nand_ne", 2, 0.15, 1, "n", "vss", "s_mid", "cmp_en"),
     ("Ms_mid_load", 3, 0.5, 1, "n", "vss", "vss", "s_mid"),
     ("Ms_drv_n", 2, 0.15, 1, "n", "vss", "strobe", "s_nand")],
]

# channel tracks from the row upward; the phases take the core's order, phi_b lowest
# clk runs on top, two empty tracks clear of the rest. Beside cmp_en its 40 ps edges coupled
# 6.2 fF into that net and kicked it 0.24 V past vdd at ss_hot in the lane.
TRACKS = ["phi_b", "phi_tb", "phi_t", "tb_pre2", "tb_pre1", "s_nand", "s_mid", "cmp_en", "strobe",
          None, None, "clk"]

# tracks of the weakly driven nets, low over the short devices that they span, in um above the row
# Risers up to the channel put about 12 fF on each of these nets, and phi_b then rose 230 ps
# later than on the schematic.
LOCAL = {"dly1": 2.7, "late": 3.2, "b_mid": 3.7, "t_pre": 3.7}
PHASES = ["phi_b", "phi_tb", "phi_t"]
OUTPUTS = PHASES + ["strobe"]
INPUTS = ["clk", "cmp_en"]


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

    def via1(self, x, y):
        # one cut with its first and second metal pads
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for metal in ("met1", "met2"):
            self.rect(metal, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def contact_column(d, x, y0, y1):
    # licon, li and mcon column down a diffusion strip
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1 - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        d.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li_bottom, li_top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    d.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
    d.cuts("mcon", x - 0.085, li_bottom, x + 0.085, li_top, 0.17, 0.19)


def mos(d, x, y, w, l, nf, channel):
    """Fingers run up from (x, y); the gate bar lies below, contacted at its left end.

    Returns the strip centres, the top of the diffusion, the gate contact and the right edge."""
    finger = w / nf
    width = nf * l + (nf + 1) * SD
    d.rect("diff", x, y, x + width, y + finger)
    implant = "nsdm" if channel == "n" else "psdm"
    d.rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + finger + 0.125)

    # join the gates with a contacted bar
    gates = [snap(x + SD + i * (l + SD)) for i in range(nf)]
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
    strips = [snap(x + SD / 2 + i * (l + SD)) for i in range(nf + 1)]
    for centre in strips:
        contact_column(d, centre, y + 0.06, y + finger - 0.06)
    return dict(strips=strips, top=y + finger, gate=x - 0.385, right=x + width)


def tap_strip(d, x0, y, x1, kind):
    # horizontal tap with li and first metal over it
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect("tap", x0, y, x1, y + 0.29)
    d.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.415)
    d.cuts("licon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, 0.17, 0.17)
    d.rect("li", x0, y + 0.06, x1, y + 0.23)
    d.cuts("mcon", x0 + 0.06, y + 0.06, x1 - 0.06, y + 0.23, 0.17, 0.19)
    d.rect("met1", x0, y, x1, y + 0.29)


def main(path):
    library = gdstk.Library()
    top = library.new_cell("nephold_clocks")
    d = Drawing(top)
    devices = [device for group in GROUPS for device in group]
    tallest = max(w / nf for _, w, _, nf, *_ in devices)
    track_y = {net: snap(ROW_Y + tallest + 0.7 + k * TRACK) for k, net in enumerate(TRACKS) if net}
    track_y.update({net: snap(ROW_Y + height) for net, height in LOCAL.items()})
    tap_y = ROW_Y - 0.95
    rail_y = tap_y - 0.4

    # place the groups, each PMOS group in its own n-well with the NMOS diffusion 0.9 um clear of it
    terminals = {net: [] for net in TRACKS + list(LOCAL) if net}
    straps = []
    fingers = []
    wells = []
    x = 1.3
    for group in GROUPS:
        channel = group[0][4]
        if wells and channel == "n":
            x = wells[-1][1] + 0.9
        elif channel == "p":
            x += 0.3
        start = x
        for _, w, l, nf, _, even, odd, gate in group:
            device = mos(d, x, ROW_Y, w, l, nf, channel)
            for index, centre in enumerate(device["strips"]):
                net = even if index % 2 == 0 else odd
                if net in SUPPLIES:
                    straps.append((centre, device["top"]))
                else:
                    terminals[net].append((centre, ROW_Y - 0.1))
            terminals[gate].append((device["gate"], ROW_Y - 0.47))
            fingers.append((x, device["right"], w / nf))
            x = device["right"] + 0.75
        if channel == "p":
            wells.append((start - 0.18, x - 0.75 + 0.78, max(w / nf for _, w, _, nf, *_ in group)))
    left_edge = 0.2
    right_edge = x - 0.75 + 0.6

    # tap the substrate between the n-wells, and each n-well along its bottom
    edges = [left_edge] + [edge for left, right, _ in wells for edge in (left - 0.6, right + 0.6)] + [right_edge]
    ground_taps = list(zip(edges[::2], edges[1::2]))
    for x0, x1 in ground_taps:
        tap_strip(d, x0, tap_y, x1, "p")
    for left, right, tallest_p in wells:
        d.rect("nwell", left, ROW_Y - 1.13, right, ROW_Y + tallest_p + 0.18)
        tap_strip(d, left + 0.18, tap_y, right - 0.18, "n")

    # join the ground taps on second metal over them, and the n-well taps on a rail below
    d.rect("met2", left_edge, tap_y, right_edge, tap_y + 0.29)
    for x0, x1 in ground_taps:
        for k in range(int((x1 - x0 - 0.4) / 2.0) + 1):
            d.rect("via1", x0 + 0.2 + k * 2.0, tap_y + 0.07, x0 + 0.35 + k * 2.0, tap_y + 0.22)
    d.rect("met2", left_edge, rail_y - 0.15, right_edge, rail_y + 0.15)
    for left, right, _ in wells:
        for k in range(int((right - left - 0.8) / 2.0) + 1):
            centre = left + 0.4 + k * 2.0
            d.rect("met1", centre - 0.13, rail_y - 0.16, centre + 0.13, tap_y + 0.29)
            d.via1(centre, rail_y)

    # keep the low tracks clear of taller devices and of each other
    spans = {}
    for net in LOCAL:
        xs = [centre for centre, _ in terminals[net]]
        spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
    for net, (x0, x1) in spans.items():
        if any(left < x1 and right > x0 and finger + 0.7 > LOCAL[net] for left, right, finger in fingers):
            raise SystemExit(f"{net} spans a device too tall for its low track, reorder the row")
        if any(other != net and abs(LOCAL[other] - LOCAL[net]) < TRACK and a0 < x1 + 0.2 and a1 > x0 - 0.2
               for other, (a0, a1) in spans.items()):
            raise SystemExit(f"{net} overlaps another low track")

    # take each supply strip down to its tap
    for centre, strip_top in straps:
        d.rect("met1", centre - 0.13, tap_y, centre + 0.13, strip_top + 0.1)

    # raise every other strip and gate to its track
    for net, points in terminals.items():
        for centre, bottom in points:
            d.rect("met1", centre - 0.13, bottom, centre + 0.13, track_y[net] + 0.16)
            d.via1(centre, track_y[net])

    # draw the tracks, the outputs out to the right edge and the inputs to the left
    # phi_t and phi_tb share both ends, so that they run alike to the core
    paired_left = min(centre for net in ("phi_t", "phi_tb") for centre, _ in terminals[net]) - 0.2
    for net, points in terminals.items():
        xs = [centre for centre, _ in points]
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if net in OUTPUTS:
            right = right_edge
        if net in ("phi_t", "phi_tb"):
            left = paired_left
        if net in INPUTS:
            left = left_edge
        d.rect("met2", left, track_y[net] - 0.15, right, track_y[net] + 0.15)

    # label every port
    for net in OUTPUTS:
        d.label("met2", net, right_edge - 0.2, track_y[net])
    for net in INPUTS:
        d.label("met2", net, left_edge + 0.2, track_y[net])
    d.label("met1", "vss", left_edge + 0.2, tap_y + 0.145)
    d.label("met2", "vdd", left_edge + 0.2, rail_y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}: {right_edge - left_edge:.2f} x {track_y[TRACKS[-1]] + 0.16 - (rail_y - 0.16):.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nephold_clocks.gds")
