"""Nephold comparator layout"""

import os
import sys

import gdstk

LAYER = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
    mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
    nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
)
LABEL = dict(met1=(68, 5), met2=(69, 5), met3=(70, 5))

# cut size, then each metal with its enclosure across and along the cut, for a
# first-metal riser, a second-metal track and a third-metal spine
CUT = dict(
    via1=(0.15, ("met1", 0.055, 0.085), ("met2", 0.085, 0.055)),
    via2=(0.2, ("met2", 0.085, 0.065), ("met3", 0.065, 0.065)),
)

SD = 0.33          # source and drain strip between gates
TAIL_BUS = -0.96   # the pair's source bus, below its lower gate bar
TRACK = 0.5        # track pitch above a row
GAP = 0.9          # space between devices in a row
PAIR_GAP = 1.4     # room for the pair's second gate riser
SPINE = 0.8        # pitch of the vertical third-metal nets
UNIT_PITCH = 1.5   # trim unit columns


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

    def via(self, kind, x, y):
        # one cut centred on (x, y) with both metals
        size, *metals = CUT[kind]
        half = size / 2
        self.rect(kind, x - half, y - half, x + half, y + half)
        for metal, across, along in metals:
            self.rect(metal, x - half - across, y - half - along, x + half + across, y + half + along)

    def stack(self, x, y):
        # first metal up to the third
        self.via("via1", x, y)
        self.via("via2", x, y)


def contact_column(d, x, y0, y1):
    # licon, li and mcon column down a diffusion strip
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1 - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        d.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li_bottom, li_top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    d.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
    d.cuts("mcon", x - 0.085, li_bottom, x + 0.085, li_top, 0.17, 0.19)


def gate_bar(d, x0, x1, y, pad_x):
    # contacted poly bar from x0 to x1 centred at y, with a first-metal pad at pad_x
    d.rect("poly", x0, y - 0.15, x1, y + 0.15)
    d.cuts("licon", x0 + 0.08, y - 0.085, x1 - 0.08, y + 0.085, 0.17, 0.17)
    d.rect("npc", x0 - 0.02, y - 0.2, x1 + 0.02, y + 0.2)
    d.rect("li", x0, y - 0.085, x1, y + 0.085)
    d.rect("mcon", pad_x - 0.085, y - 0.085, pad_x + 0.085, y + 0.085)
    d.rect("met1", pad_x - 0.13, y - 0.145, pad_x + 0.13, y + 0.145)


def mos(d, x, y, w, l, nf, channel, lvt=False, gate_right=False):
    """Fingers run up from (x, y); the gate bar lies below, contacted at its left or right end.

    Returns the strip centres, the top of the diffusion, the gate pad and the right edge."""
    finger = w / nf
    width = nf * l + (nf + 1) * SD
    d.rect("diff", x, y, x + width, y + finger)
    implant = "nsdm" if channel == "n" else "psdm"
    d.rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + finger + 0.125)
    if lvt:
        d.rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + finger + 0.18)

    # join the gates with a contacted bar
    gates = [snap(x + SD + i * (l + SD)) for i in range(nf)]
    for gate in gates:
        d.rect("poly", gate, y - 0.51, gate + l, y + finger + 0.13)
    if gate_right:
        pad = x + width + 0.385
        gate_bar(d, min(x + width + 0.22, gates[0]), x + width + 0.55, y - 0.36, pad)
    else:
        pad = x - 0.385
        gate_bar(d, x - 0.55, max(x - 0.22, gates[-1] + l), y - 0.36, pad)

    # contact every strip
    strips = [snap(x + SD / 2 + i * (l + SD)) for i in range(nf + 1)]
    for centre in strips:
        contact_column(d, centre, y + 0.06, y + finger - 0.06)
    return dict(strips=strips, top=y + finger, gates=[(pad, y - 0.505)], right=x + width)


def pair(d, x, y, pattern):
    """Input pair fingers of 1 um in two-finger units that share their source strips.

    Units marked A take their gate from the bar below and units marked B from the bar above."""
    nf, l, finger = 2 * len(pattern), 0.15, 1.0
    width = nf * l + (nf + 1) * SD
    d.rect("diff", x, y, x + width, y + finger)
    d.rect("psdm", x - 0.125, y - 0.125, x + width + 0.125, y + finger + 0.125)
    for i in range(nf):
        gate = snap(x + SD + i * (l + SD))
        if pattern[i // 2] == "A":
            d.rect("poly", gate, y - 0.68, gate + l, y + finger + 0.13)
        else:
            d.rect("poly", gate, y - 0.13, gate + l, y + finger + 0.68)
    gate_bar(d, x - 0.55, x + width - 0.1, y - 0.53, x - 0.385)
    gate_bar(d, x + 0.1, x + width + 0.55, y + finger + 0.53, x + width + 0.385)
    strips = [snap(x + SD / 2 + i * (l + SD)) for i in range(nf + 1)]
    for centre in strips:
        contact_column(d, centre, y + 0.06, y + finger - 0.06)

    # join the sources on a bus below, so that no source riser runs beside a drain riser
    for centre in strips[::2]:
        d.rect("met1", centre - 0.13, y + TAIL_BUS - 0.17, centre + 0.13, y + finger + 0.06)
    d.rect("met1", strips[0] - 0.13, y + TAIL_BUS - 0.17, strips[-1] + 0.13, y + TAIL_BUS + 0.17)
    return dict(strips=strips, top=y + finger + 0.7,
                gates=[(x - 0.385, y - 0.675), (x + width + 0.385, y + finger + 0.385)],
                right=x + width)


def tap_strip(d, x0, y, x1, kind, metal_x0, metal_x1):
    # horizontal tap with li, and first metal over it out to the supply spine
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect("tap", x0, y, x1, y + 0.29)
    d.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.415)
    d.cuts("licon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, 0.17, 0.17)
    d.rect("li", x0, y + 0.06, x1, y + 0.23)
    d.cuts("mcon", x0 + 0.1, y + 0.06, x1 - 0.1, y + 0.23, 0.17, 0.19)
    d.rect("met1", min(x0, metal_x0), y, max(x1, metal_x1), y + 0.29)


def device(name, w, l, nf, strips, gate, lvt=False):
    if len(strips) != nf + 1:
        raise SystemExit(f"{name}: {len(strips)} strip nets for {nf} fingers")
    return dict(kind="mos", name=name, w=w, l=l, nf=nf, strips=strips, gates=[gate], lvt=lvt)


def pair_units(pattern, below):
    """A row of the pair; the units marked A are the gp side when below is gp."""
    above = SWAP[below]
    strips = ["tail"]
    for unit in pattern:
        strips += ["xa" if (unit == "A") == (below == "gp") else "xb", "tail"]
    return dict(kind="pair", name="pair", pattern=pattern, strips=strips, gates=[below, above])


def mirror(devices, swap):
    """The right half of a symmetric row: the left half reversed, with each net swapped."""
    right = []
    for entry in reversed(devices):
        flipped = dict(entry)
        flipped["strips"] = [swap.get(net, net) for net in reversed(entry["strips"])]
        flipped["gates"] = [swap.get(net, net) for net in entry["gates"]]
        flipped["gate_right"] = not entry.get("gate_right", False)
        right.append(flipped)
    return right


SWAP = dict(xa="xb", outa="outb", ia="ib", sink_a="sink_b", clear_b="set_b", sr_clear="sr_set",
            dec_b="dec", gp="gn", short="short_b")
SWAP.update({f"ctrim{bit}": f"ctrimb{bit}" for bit in range(6)})
SWAP.update({b: a for a, b in list(SWAP.items())})


def rows():
    """Device rows from the bottom, each (channel, devices, labelled gates)."""
    select = [device("sel_pn", 16, 0.15, 4, ["inn", "gp", "inn", "gp", "inn"], "vss", lvt=True),
              device("sel_pp", 16, 0.15, 4, ["inp", "gp", "inp", "gp", "inp"], "vdd", lvt=True)]
    select += mirror(select, dict(gp="gn", vss="short_b", vdd="short"))
    tail = device("tail", 16, 0.15, 8, ["vdd", "tail"] * 4 + ["vdd"], "strobe_b")
    first = [tail, pair_units("ABBA" * 8, "gp"), tail]
    latch = device("latch_pa", 12, 0.15, 12, ["xa", "outa"] * 6 + ["xa"], "outb")
    # The second row takes gn from below, so that each side's drains pass its own gate's
    # finger ends in one row of the two.
    second = [latch, pair_units("ABBA" * 8, "gn")] + mirror([latch], SWAP)
    regenerate = [device("sinken_a", 2, 0.15, 1, ["vss", "sink_a"], "cmp_en"),
                  device("sink_a", 2, 0.15, 1, ["sink_a", "ia"], "strobe_b"),
                  device("pass_a", 2, 0.15, 1, ["ia", "xa"], "strobe"),
                  device("reset_xa", 0.5, 0.15, 1, ["xa", "vss"], "strobe_b"),
                  device("reset_oa", 1, 0.15, 1, ["vss", "outa"], "strobe_b"),
                  device("latch_na", 8, 0.15, 4, ["vss", "outa", "vss", "outa", "vss"], "outb", lvt=True),
                  device("outa_load", 1, 0.5, 1, ["vss", "vss"], "outa")]
    strobe_n = [device("strobe_n", 1.5, 0.15, 1, ["vss", "strobe_b"], "strobe")]
    hold_n = [device("buf_na", 1, 0.15, 1, ["vss", "clear_b"], "outa"),
              device("sr_nclear", 1, 0.15, 1, ["vss", "sr_clear"], "clear_b"),
              device("sr_nq", 1, 0.15, 1, ["sr_clear", "dec_b"], "dec"),
              device("sr_clear_load", 1, 0.5, 1, ["vss", "vss"], "sr_clear"),
              device("sr_load_b", 2, 1, 1, ["vss", "vss"], "dec_b")]
    hold_p = [device("buf_pa", 2, 0.15, 1, ["vdd", "clear_b"], "outa"),
              device("sr_pclear", 1, 0.15, 1, ["vdd", "dec_b"], "clear_b"),
              device("sr_pq", 0.42, 0.15, 1, ["vdd", "dec_b"], "dec"),
              device("sr_tie_clear", 0.42, 0.15, 1, ["vdd", "sr_clear"], "clear_b")]
    strobe_p = [device("strobe_p", 0.75, 0.15, 1, ["vdd", "strobe_b"], "strobe")]
    steer = [device(f"ta{bit}", width, 0.15, 1, ["ia", f"ts{bit}"], f"ctrim{bit}")
             for bit, width in zip(range(5, -1, -1), [2, 1, 0.42, 0.42, 0.42, 0.42])]
    steer.append(device("tah", 0.42, 0.15, 1, ["ia", "tsh"], "short_b"))
    ports = {f"ctrim{bit}" for bit in range(6)} | {f"ctrimb{bit}" for bit in range(6)}
    return [("n", select, set()), ("p", first, set()), ("p", second, set()),
            ("n", regenerate + strobe_n + mirror(regenerate + strobe_n, SWAP), set()),
            ("n", hold_n + mirror(hold_n, SWAP), set()),
            ("p", hold_p + strobe_p + mirror(hold_p + strobe_p, SWAP), set()),
            ("p", steer + mirror(steer, SWAP), ports)]


# vertical third-metal nets: the left half from the outside in, mirrored with each net swapped,
# and the trim nets between the halves
# Shared nets that switch (strobe, strobe_b, tail) get a spine in each half, so that both sides
# see the same coupling to them.
SIDE_SPINES = ["short", "ia", "dec_b", "sr_clear", "clear_b", "outa", "xa", "gp", "strobe_b", "strobe",
               "tail"]
CENTRE_SPINES = ["ts5", "ts4", "ts3", "ts2", "ts1", "ts0", "tsh"]

# trim array rows from the bottom: unit length, then the net of each active column
ACTIVE = 16
MIXED = ["ts3", "ts2", "ts3", "ts1", "ts3", "ts2", "ts3", "ts0",
         "ts3", "ts2", "ts3", "ts1", "ts3", "ts2", "ts3", None]
ARRAY = [(2, [None] * ACTIVE), (2, ["ts5"] * ACTIVE), (2, ["ts4"] * ACTIVE), (2, MIXED),
         (2, ["ts5"] * ACTIVE), (4, [None] * 8 + ["tsh"] + [None] * 7)]


def draw_row(d, y, channel, devices, gate_ports, spine_x, supply_x, flip):
    """One row of devices with a track above it for each net. Returns the top and the track ends."""
    supply = "vss" if channel == "n" else "vdd"
    gaps = [PAIR_GAP if "pair" in (a["kind"], b["kind"]) else GAP for a, b in zip(devices, devices[1:])]
    widths = []
    for entry in devices:
        if entry["kind"] == "pair":
            widths.append(2 * len(entry["pattern"]) * 0.15 + (2 * len(entry["pattern"]) + 1) * SD)
        else:
            widths.append(entry["nf"] * entry["l"] + (entry["nf"] + 1) * SD)
    x = snap(-(sum(widths) + sum(gaps)) / 2)
    risers, top, bus = [], y, None
    for index, entry in enumerate(devices):
        if entry["kind"] == "pair":
            placed = pair(d, x, y, entry["pattern"])
        else:
            placed = mos(d, x, y, entry["w"], entry["l"], entry["nf"], channel, entry["lvt"],
                         entry.get("gate_right", False))
        for centre, net in zip(placed["strips"], entry["strips"]):
            if entry["kind"] == "pair" and net == "tail":
                continue
            risers.append((centre, y - 0.1, net))
        if entry["kind"] == "pair":
            for spine in spine_x["tail"]:
                d.stack(spine, y + TAIL_BUS)
            bus = y + TAIL_BUS
        for (gx, gy), net in zip(placed["gates"], entry["gates"]):
            risers.append((gx, gy, net))
        top = max(top, placed["top"])
        x = placed["right"] + (gaps[index] if index < len(gaps) else 0)
    left, right = -(sum(widths) + sum(gaps)) / 2, x

    # well and taps below the devices
    bottom = y - 1.75 if any(entry["kind"] == "pair" for entry in devices) else y - 1.0
    tap_strip(d, left - 0.6, bottom, right + 0.6, "p" if channel == "n" else "n",
              supply_x[supply], supply_x[supply])
    d.stack(supply_x[supply], bottom + 0.145)
    if channel == "p":
        d.rect("nwell", left - 1.0, bottom - 0.4, right + 1.0, top + 0.4)

    # Each net's track lies beside its mirror's, with a supply track on either side of the
    # pair and the same length for both, so that the two sides see the same wiring.
    used = []
    for _, _, net in risers:
        if net not in used and net not in gate_ports:
            used.append(net)
    slots, paired = [supply], set()
    for net in used:
        partner = SWAP.get(net)
        if net in paired or partner in (None, net) or partner not in used:
            continue
        slots += [partner, net, supply] if flip else [net, partner, supply]
        paired |= {net, partner}
    slots += [net for net in used if net not in paired and net != supply]
    track_y = {}
    for k, net in enumerate(slots):
        track_y.setdefault(net, snap(top + 0.7 + k * TRACK))

    # ports that no other row uses stay on their risers
    label_y = top + 0.7 + len(slots) * TRACK
    xs = {}
    for centre, start, net in risers:
        if net in gate_ports:
            d.rect("met1", centre - 0.13, start, centre + 0.13, label_y + 0.3)
            d.label("met1", net, centre, label_y + 0.15)
            continue
        d.rect("met1", centre - 0.13, start, centre + 0.13, track_y[net] + 0.16)
        d.via("via1", centre, track_y[net])
        xs.setdefault(net, []).append(centre)
    extent = {net: (min(found + spine_x.get(net, [])), max(found + spine_x.get(net, [])))
              for net, found in xs.items()}
    for net in paired:
        partner = SWAP[net]
        extent[net] = (min(extent[net][0], extent[partner][0]), max(extent[net][1], extent[partner][1]))
    extent[supply] = (min([low for low, _ in extent.values()] + spine_x[supply]),
                      max([high for _, high in extent.values()] + spine_x[supply]))
    for k, net in enumerate(slots):
        level = snap(top + 0.7 + k * TRACK)
        low, high = extent[net]
        d.rect("met2", low - 0.2, level - 0.17, high + 0.2, level + 0.17)
        for x in spine_x.get(net, []):
            d.via("via2", x, level)
    spans = {net: [(track_y[net], low, high)] for net, (low, high) in extent.items()}
    if bus is not None:
        spans.setdefault("tail", []).append((bus, min(spine_x["tail"]), max(spine_x["tail"])))
    return label_y + (0.6 if gate_ports else 0), spans


def draw_array(d, y, spine_x):
    """Trim units in rows that share a poly gate at pbias, with dummies at the ends.

    A dummy has its source and drain on pbias as well, so that LVS drops it as shorted.
    Returns the top, the track ends and the x of the supply line on the right."""
    columns = ACTIVE + 2
    x0 = snap(-columns * UNIT_PITCH / 2)
    centres = [snap(x0 + 0.75 + j * UNIT_PITCH) for j in range(columns)]
    first, last = centres[0] - 0.5, centres[-1] + 0.5
    pbias_x, tap_x = first - 1.2, last + 0.75
    spans, bottom = {}, y
    for length, nets in ARRAY:
        nets = [None] + nets + [None]
        drain = y + SD + length
        top = drain + SD

        # tap the well under the row
        d.rect("tap", first, y - 0.7, tap_x, y - 0.41)
        d.rect("nsdm", first - 0.125, y - 0.825, tap_x + 0.145, y - 0.285)
        d.cuts("licon", first + 0.1, y - 0.64, tap_x - 0.3, y - 0.47, 0.17, 0.17)
        d.rect("li", first, y - 0.64, tap_x, y - 0.47)
        d.cuts("mcon", first + 0.1, y - 0.64, tap_x - 0.3, y - 0.47, 0.17, 0.19)
        d.rect("met1", first, y - 0.7, tap_x + 0.145, y - 0.41)
        d.stack(tap_x, y - 0.555)

        # shared gate, contacted at its left end
        d.rect("poly", pbias_x - 0.25, y + SD, last + 0.2, drain)
        d.cuts("licon", pbias_x - 0.17, y + SD + 0.08, pbias_x + 0.17, drain - 0.08, 0.17, 0.17)
        d.rect("npc", pbias_x - 0.3, y + SD - 0.05, pbias_x + 0.3, drain + 0.05)
        d.rect("li", pbias_x - 0.17, y + SD, pbias_x + 0.17, drain)
        d.cuts("mcon", pbias_x - 0.17, y + SD + 0.05, pbias_x + 0.17, drain - 0.05, 0.17, 0.19)

        # contact both strips of every island
        for centre in centres:
            d.rect("diff", centre - 0.5, y, centre + 0.5, top)
            for strip in (y, drain):
                d.cuts("licon", centre - 0.42, strip + 0.08, centre + 0.42, strip + 0.25, 0.17, 0.26)
                d.rect("li", centre - 0.38, strip, centre + 0.38, strip + SD)
                d.rect("mcon", centre - 0.085, strip + 0.08, centre + 0.085, strip + 0.25)
        d.rect("psdm", first - 0.125, y - 0.125, last + 0.125, top + 0.125)

        # join the active sources on a line that rises to the supply track between two columns
        active = [index for index, net in enumerate(nets) if net]
        used = ["pbias"] + (["vdd"] if active else []) + [net for net in dict.fromkeys(nets) if net]
        track_y = {net: snap(top + 0.6 + k * TRACK) for k, net in enumerate(used)}
        ends = {"pbias": [pbias_x]}
        if active:
            riser = centres[active[0]] + UNIT_PITCH / 2
            d.rect("met1", centres[active[0]] - 0.4, y, max(centres[active[-1]] + 0.4, riser + 0.13), y + SD)
            d.rect("met1", riser - 0.13, y, riser + 0.13, track_y["vdd"] + 0.16)
            d.via("via1", riser, track_y["vdd"])
            ends["vdd"] = [riser]

        # take drains to their tracks, and tie each dummy across to the pbias track
        for centre, net in zip(centres, nets):
            start = y if net is None else drain
            net = net or "pbias"
            d.rect("met1", centre - 0.13, start, centre + 0.13, track_y[net] + 0.16)
            d.via("via1", centre, track_y[net])
            ends.setdefault(net, []).append(centre)
        for net, xs in ends.items():
            xs = xs + spine_x.get(net, [])
            d.rect("met2", min(xs) - 0.2, track_y[net] - 0.17, max(xs) + 0.2, track_y[net] + 0.17)
            for x in spine_x.get(net, []):
                d.via("via2", x, track_y[net])
                spans.setdefault(net, []).append((track_y[net], min(xs), max(xs)))
        d.via("via1", pbias_x, track_y["pbias"])
        y = top + 0.6 + len(used) * TRACK + 1.0

    # pbias line on the left, supply tap and line on the right
    d.rect("met1", pbias_x - 0.17, bottom, pbias_x + 0.17, y - 1.0)
    d.label("met1", "pbias", pbias_x, bottom + SD + 0.5)
    d.rect("tap", tap_x - 0.145, bottom - 0.7, tap_x + 0.145, y - 1.0)
    d.rect("nsdm", tap_x - 0.27, bottom - 0.825, tap_x + 0.27, y - 0.875)
    d.cuts("licon", tap_x - 0.085, bottom - 0.5, tap_x + 0.085, y - 1.2, 0.17, 0.17)
    d.rect("li", tap_x - 0.085, bottom - 0.64, tap_x + 0.085, y - 1.1)
    d.cuts("mcon", tap_x - 0.085, bottom - 0.5, tap_x + 0.085, y - 1.2, 0.17, 0.19)
    d.rect("met1", tap_x - 0.145, bottom - 0.7, tap_x + 0.145, y - 1.0)
    d.rect("nwell", pbias_x - 0.8, bottom - 1.1, tap_x + 0.6, y - 0.6)
    return y, spans, tap_x


def main(path):
    library = gdstk.Library()
    top = library.new_cell("nephold_comparator")
    d = Drawing(top)

    # spines over the middle, supplies outside them at the trim array's edges
    # spines mirror about the centre line, with the trim nets between the halves
    spine_x = {}
    for k, net in enumerate(CENTRE_SPINES):
        spine_x[net] = [snap((k - (len(CENTRE_SPINES) - 1) / 2) * SPINE)]
    for k, net in enumerate(reversed(SIDE_SPINES)):
        x = snap(((len(CENTRE_SPINES) + 1) / 2 + k) * SPINE)
        spine_x.setdefault(net, []).append(-x)
        spine_x.setdefault(SWAP.get(net, net), []).append(x)
    edge = snap((ACTIVE + 2) * UNIT_PITCH / 2 + 0.5)
    supply_x = dict(vss=-edge, vdd=edge)
    spine_x.update(vss=[-edge], vdd=[edge])

    # check that every net used in more than one row has a spine
    seen = {}
    for index, (_, devices, gate_ports) in enumerate(rows()):
        for entry in devices:
            for net in entry["strips"] + entry["gates"]:
                seen.setdefault(net, set()).add(index)
    for net, where in seen.items():
        if len(where) > 1 and net not in spine_x:
            raise SystemExit(f"{net} is used in rows {sorted(where)} and has no spine")

    # device rows, then the trim array on top
    y, reach = 1.5, {}
    for index, (channel, devices, gate_ports) in enumerate(rows()):
        y, spans = draw_row(d, y, channel, devices, gate_ports, spine_x, supply_x, index % 2 == 1)
        for net, found in spans.items():
            reach.setdefault(net, []).extend(found)
        y += 1.6
    y, spans, tap_x = draw_array(d, y, spine_x)
    for net, found in spans.items():
        reach.setdefault(net, []).extend(found)
    if abs(tap_x - supply_x["vdd"]) > 1e-6:
        raise SystemExit(f"trim array supply at {tap_x}, spine at {supply_x['vdd']}")

    # spines from their lowest track to their highest, supplies over the whole height
    for net, places in spine_x.items():
        levels = [level for level, _, _ in reach.get(net, [])]
        if net in supply_x:
            levels += [0.0, y]
        if len(levels) < 2:
            raise SystemExit(f"spine {net} joins fewer than two tracks")
        for x in places:
            d.rect("met3", x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2)

    # label every port and the integrating nodes
    for net in ("strobe", "short", "short_b", "vdd", "vss", "xa", "xb"):
        levels = [level for level, _, _ in reach[net]]
        d.label("met3", net, spine_x[net][0], min(levels))
    for net in ("inp", "inn", "cmp_en", "dec"):
        level, left, _ = reach[net][0]
        d.label("met2", net, left + 0.2, level)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nephold_comparator.gds")
