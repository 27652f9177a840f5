import math

import pya

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "PWell.block": (46, 21),
    "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25), "TopMetal1.text": (126, 25),
    "TopMetal2.text": (134, 25), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

layout = None
top = None
straps = []


def start(name):
    """A new layout whose top cell every helper below draws into."""
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    straps.clear()
    riser_x.clear()
    return layout, top


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DText(text, x, y))


def via(level, x, y):
    """One cut between METALS[level] and METALS[level + 1], with its landing pads."""
    x, y = grid(x), grid(y)
    if VIAS[level] == "TopVia1":
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        return
    box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        if metal < 2:
            # wide and low, so that it keeps clear of the emitter's Metal2 and still has its area
            box(METALS[metal], x - 0.35, y - 0.105, x + 0.35, y + 0.105)
        else:
            box(METALS[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        via(level, x, y)


# cut size, space and the enclosure kept all round
# the wider space of large arrays (V1.b1) is used in both directions
CUTS = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
        "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}


def plate(low, high, x1, y1, x2, y2):
    """Metal on every level from low to high over one rectangle, joined by as many cuts as fit.

    Returns the number of cuts on each level, for the caller to check against its current.
    """
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    counts = []
    for level in range(first, last):
        name = VIAS[level]
        size, space, margin = CUTS[name]
        pitch = size + space
        columns = int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
        if min(x2 - x1, y2 - y1) < size + 2 * margin - 1e-6:
            raise RuntimeError(f"no room for {name} in {x2 - x1:.2f} by {y2 - y1:.2f} um")
        left = grid((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = grid((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                box(name, x, y, x + size, y + size)
        counts.append(columns * rows)
    return counts


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


# placement

class Device:
    def __init__(self, pcell, params, x, y=0.0, rotate=False, snap=False):
        self.cell = layout.create_cell(pcell, "SG13_dev", params)
        frame = self.cell.dbbox()
        rotation = pya.DTrans.R90 if rotate else pya.DTrans.R0
        turned = frame.transformed(pya.DTrans(rotation, pya.DVector()))
        offset = pya.DVector(x - turned.left, y - turned.center().y)
        if snap:
            offset = pya.DVector(grid(offset.x), grid(offset.y))
        self.trans = pya.DTrans(rotation, offset)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        self.frame = frame.transformed(self.trans)

    def boxes(self, layer):
        return [found.transformed(self.trans) for found in shapes_of(self.cell, LAYERS[layer])]


def strap(net, side, x, y, layer):
    """A Metal3 line from a pin at (x, y) to the net's track in the channel on that side."""
    stack(x, y, layer, "Metal3")
    straps.append((net, side, x, y))


def npn(x, nx, collector, base, emitter, sides="ttb", y=0.0):
    device = Device("npn13G2", {"Nx": nx}, x, y)
    bars = device.boxes("Metal1.pin")
    upper, lower = max(bars, key=lambda b: b.top), min(bars, key=lambda b: b.top)
    emitter_box = device.boxes("Metal2.pin")[0]
    left = upper.left + 0.45
    right = upper.right - 0.45
    strap(collector, sides[0], left, upper.center().y, "Metal1")
    strap(base, sides[1], left, lower.center().y, "Metal1")
    strap(emitter, sides[2], right, emitter_box.center().y, "Metal2")
    return device


def rppd(x, w, l, first, second, rotate=False, sides="bt", bends=0, y=0.0):
    params = {"w": f"{w}u", "l": f"{l}u"}
    if bends:
        params["b"] = str(bends)
    device = Device("rppd", params, x, y, rotate=rotate)
    ends = sorted(device.boxes("Metal1.pin"), key=lambda b: (b.left, b.bottom))
    for end, net, side in zip(ends, (first, second), sides):
        strap(net, side, end.center().x, end.center().y, "Metal1")
    return device


def mos(x, pcell, w, l, fingers, drain, gate, source, gate_right=False, y=0.0, drain_side="t"):
    """Drains joined on Metal2 above the channel, sources at its bottom, gates by a poly bar below.

    gate_right runs the bar on under the last drain and straps the gate there, clear of the source's strap,
    which a single finger needs. drain_side "b" takes the drain to the lower channel from a middle drain,
    clear of the gate's and the source's straps at the ends, which needs six fingers or more.
    """
    device = Device(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x, y)
    rails = sorted(device.boxes("Metal1"), key=lambda b: b.left)
    poly = sorted(device.boxes("GatPoly"), key=lambda b: b.left)
    bottom, top_edge = rails[0].bottom, rails[0].top
    sources, drains = rails[0::2], rails[1::2]
    for rail in sources:
        box("Metal1", rail.center().x - 0.145, bottom + 0.1, rail.center().x + 0.145, bottom + 0.5)
        via(0, rail.center().x, bottom + 0.3)
    for rail in drains:
        box("Metal1", rail.center().x - 0.145, top_edge - 0.2, rail.center().x + 0.145, top_edge + 0.65)
        via(0, rail.center().x, top_edge + 0.45)
    box("Metal2", sources[0].left - 0.2, bottom + 0.195, sources[-1].right + 0.2, bottom + 0.405)
    box("Metal2", drains[0].left - 0.2, top_edge + 0.345, drains[-1].right + 0.2, top_edge + 0.555)
    gate_y = poly[0].bottom - 0.22
    bar_right = drains[-1].center().x + 0.35 if gate_right else poly[-1].right
    box("GatPoly", poly[0].left, poly[0].bottom - 0.44, bar_right, poly[0].bottom)
    box("Metal1", poly[0].left, gate_y - 0.11, bar_right, gate_y + 0.11)
    for finger in poly:
        cx = finger.center().x
        box("Cont", cx - 0.08, gate_y - 0.08, cx + 0.08, gate_y + 0.08)
    if drain_side == "b":
        if len(drains) < 3:
            raise RuntimeError(f"drain of {drain} needs six fingers or more to reach the lower channel")
        strap(drain, "b", drains[len(drains) // 2].center().x, top_edge + 0.45, "Metal2")
    else:
        strap(drain, "t", drains[0].center().x, top_edge + 0.45, "Metal2")
    strap(source, "b", sources[-1].center().x, bottom + 0.3, "Metal2")
    strap(gate, "b", drains[-1].center().x if gate_right else poly[0].center().x, gate_y, "Metal1")
    return device


def tap(x, pcell, net, side="b", y=0.0):
    device = Device(pcell, {"w": "1u", "l": "1u"}, x, y)
    pad = device.boxes("Metal1")[0]
    strap(net, side, pad.center().x, pad.center().y, "Metal1")
    return device


# channels: one Metal4 track a net beside a row of devices, reached from the pins by Metal3 straps
# and joined to the same net's track in another channel by a Metal5 riser
PITCH = 1.2


class Channel:
    def __init__(self, edge, nets, step):
        """Tracks from edge outwards, PITCH apart, upwards for a positive step and downwards for a negative one."""
        self.edge = edge
        self.nets = nets
        self.step = step
        self.spans = {}

    def y(self, net):
        return self.edge + self.nets.index(net) * self.step

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))


riser_x = []


def connect(channels):
    """Every strap so far to its net's track in the channel that its side names."""
    for net, side, x, y in straps:
        channel = channels[side]
        box("Metal3", x - 0.15, y, x + 0.15, channel.y(net))
        via(2, x, channel.y(net))
        channel.reach(net, x)


def riser(net, x, channels):
    for other in riser_x:
        if abs(other - x) < 1.2:
            raise RuntimeError(f"riser of {net} at {x} is too close to another at {other}")
    riser_x.append(x)
    ys = [channel.y(net) for channel in channels]
    box("Metal5", x - 0.3, min(ys), x + 0.3, max(ys))
    for channel in channels:
        via(3, x, channel.y(net))
        channel.reach(net, x)


def clear_x(x, step=1.5):
    """The first place from x, in steps of step, that keeps clear of every riser."""
    while any(abs(other - x) < 1.2 for other in riser_x):
        x += step
    return x


def strap_x(net, side):
    return sorted(x for name, where, x, y in straps if name == net and where == side)


def tracks(channels, ports):
    """The Metal4 tracks, with each port labelled once on one of them."""
    labelled = set()
    for channel in channels:
        for net, (low, high) in sorted(channel.spans.items()):
            y = channel.y(net)
            box("Metal4", low - 0.4, y - 0.3, high + 0.4, y + 0.3)
            if net in ports and net not in labelled:
                label("Metal4.text", net, low, y)
                labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        raise RuntimeError(f"ports without a track: {sorted(missing)}")


# latch-up: the kit's LU.b allows 20 um from any part of N+Activ outside NWell to a substrate tie
TIE_REACH = 20.0


def check_ties():
    """Every part of N+Activ outside NWell within TIE_REACH of a ptap, measured as a true distance.

    The kit's deck, which signoff runs, flags an N+Activ shape only when no tie lies within reach of
    any of it, so a long device with a tie near one end passes there. This measures every part of each
    shape against 64-sided discs inscribed in a circle of the reach around every tie, so a part that
    passes is within reach, and raises if any part is farther.
    """
    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ, psd, nsd_block = region("Activ"), region("pSD"), region("nSD.block")
    outside = activ - region("NWell") - region("PWell.block")
    ties = outside & psd
    reach = round(TIE_REACH / layout.dbu)
    disc = pya.Polygon([pya.Point(round(reach * math.cos(2 * math.pi * k / 64)),
                                  round(reach * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    far = (outside - psd - nsd_block) - ties.minkowski_sum(disc)
    if not far.is_empty():
        places = ", ".join(f"({(p.bbox().center().x * layout.dbu):.2f}, {(p.bbox().center().y * layout.dbu):.2f})"
                           for p in far.each())
        raise RuntimeError(f"{top.name}: N+Activ farther than {TIE_REACH} um from a substrate tie at {places}")
