import os

import pya

output = "build/gds/core.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal4.text": (50, 25),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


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


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


# placement

class Device:
    def __init__(self, pcell, params, x, y=0.0, rotate=False):
        self.cell = layout.create_cell(pcell, "SG13_dev", params)
        frame = self.cell.dbbox()
        rotation = pya.DTrans.R90 if rotate else pya.DTrans.R0
        turned = frame.transformed(pya.DTrans(rotation, pya.DVector()))
        self.trans = pya.DTrans(rotation, pya.DVector(x - turned.left, y - turned.center().y))
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        self.frame = frame.transformed(self.trans)

    def boxes(self, layer):
        return [found.transformed(self.trans) for found in shapes_of(self.cell, LAYERS[layer])]


straps = []


def strap(net, side, x, y, layer):
    """A Metal3 line from a pin at (x, y) to the net's track in the channel on that side."""
    stack(x, y, layer, "Metal3")
    straps.append((net, side, x, y))


def npn(x, nx, collector, base, emitter, sides="ttb"):
    device = Device("npn13G2", {"Nx": nx}, x)
    bars = device.boxes("Metal1.pin")
    upper, lower = max(bars, key=lambda b: b.top), min(bars, key=lambda b: b.top)
    emitter_box = device.boxes("Metal2.pin")[0]
    left = upper.left + 0.45
    right = upper.right - 0.45
    strap(collector, sides[0], left, upper.center().y, "Metal1")
    strap(base, sides[1], left, lower.center().y, "Metal1")
    strap(emitter, sides[2], right, emitter_box.center().y, "Metal2")
    return device


def rppd(x, w, l, first, second, rotate=False, sides="bt"):
    device = Device("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, rotate=rotate)
    ends = sorted(device.boxes("Metal1.pin"), key=lambda b: (b.left, b.bottom))
    for end, net, side in zip(ends, (first, second), sides):
        strap(net, side, end.center().x, end.center().y, "Metal1")
    return device


def mos(x, pcell, w, l, fingers, drain, gate, source):
    """Drains joined on Metal2 above the channel, sources at its bottom, gates by a poly bar below."""
    device = Device(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x)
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
    box("GatPoly", poly[0].left, poly[0].bottom - 0.44, poly[-1].right, poly[0].bottom)
    box("Metal1", poly[0].left, gate_y - 0.11, poly[-1].right, gate_y + 0.11)
    for finger in poly:
        cx = finger.center().x
        box("Cont", cx - 0.08, gate_y - 0.08, cx + 0.08, gate_y + 0.08)
    strap(drain, "t", drains[0].center().x, top_edge + 0.45, "Metal2")
    strap(source, "b", sources[-1].center().x, bottom + 0.3, "Metal2")
    strap(gate, "b", poly[0].center().x, gate_y, "Metal1")
    return device


def tap(x, pcell, net, side="b"):
    device = Device(pcell, {"w": "1u", "l": "1u"}, x)
    pad = device.boxes("Metal1")[0]
    strap(net, side, pad.center().x, pad.center().y, "Metal1")
    return device


# device row, left to right
# resistor pairs side by side in one orientation with a dummy at each edge,
# Q1 of both stages in one common-centroid group, the gain pair in another
cursor = 0.0


def advance(device, gap=0.6):
    global cursor
    cursor = device.frame.right + gap


def pair(w, l, first, second, sides="bt"):
    """Two matched resistors with a shorted dummy of the same size at each edge."""
    advance(rppd(cursor, w, l, "VSS", "VSS"))
    for ends in (first, second):
        advance(rppd(cursor, w, l, *ends, sides=sides))
    advance(rppd(cursor, w, l, "VSS", "VSS"), 1.5)


advance(tap(cursor, "ptap1", "VSS"))
pair(2, 57.2, ("INR", "VSS"), ("IN", "VSS"))
advance(rppd(cursor, 1, 17.0, "IN", "DACN", rotate=True, sides="bb"), 1.5)

for stage in "sddssdds" * 2:
    collector, base = ("c1", "IN") if stage == "s" else ("c1r", "INR")
    advance(npn(cursor, 1, collector, base, "VSS", sides="tbb"), 0.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)

advance(npn(cursor, 4, "X", "VCB", "c1", sides="tbt"), 0.0)
advance(npn(cursor, 4, "XR", "VCB", "c1r", sides="tbt"), 1.5)

pair(4, 61, ("FB", "X"), ("FBR", "XR"))
pair(4, 8.42, ("VCC", "X"), ("VCC", "XR"))
advance(rppd(cursor, 2, 7.4, "XF", "XR"), 1.5)
advance(tap(cursor, "ptap1", "VSS"), 1.0)

for side in "abba" * 4:
    collector, base, emitter = ("cn", "XF", "ep") if side == "a" else ("cp", "X", "en")
    advance(npn(cursor, 1, collector, base, emitter, sides="tbt"), 0.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)
advance(rppd(cursor, 4, 1.3, "ep", "en", rotate=True, sides="tt"), 1.5)

advance(mos(cursor, "nmos", 150, 0.5, 30, "ep", "IBG", "VSS"), 1.0)
advance(mos(cursor, "nmos", 150, 0.5, 30, "en", "IBG", "VSS"), 1.0)
advance(mos(cursor, "nmos", 10, 0.5, 2, "IBG", "IBG", "VSS"), 1.0)
advance(mos(cursor, "nmos", 18.75, 0.5, 3, "er", "IBG", "VSS"), 1.0)
advance(tap(cursor, "ptap1", "VSS"), 1.5)

advance(npn(cursor, 4, "GN", "VCASC", "cn", sides="tbt"), 0.0)
advance(npn(cursor, 4, "GP", "VCASC", "cp", sides="tbt"), 1.5)
pair(6, 5.13, ("VCC", "GN"), ("VCC", "GP"))
advance(npn(cursor, 1, "vcr", "vrb", "er", sides="tbt"), 1.5)
advance(rppd(cursor, 1, 10.8, "VCC", "vcr"), 3.0)

# one well for both PMOS and its tie
well_left = cursor
advance(tap(cursor, "ntap1", "VCC"), 1.0)
advance(mos(cursor, "pmosHV", 1, 2, 1, "vrb", "vrb", "VCC"), 1.0)
advance(mos(cursor, "pmosHV", 8, 2, 8, "XF", "vrb", "VCC"), 1.0)
well = tap(cursor, "ntap1", "VCC")
advance(well, 3.0)
box("NWell", well_left, well.frame.bottom, well.frame.right, well.frame.top)
advance(tap(cursor, "ptap1", "VSS"))
row_right = cursor


# channels above and below the row, one Metal4 track a net
# the sensitive nets take the tracks next to the row, and FB stays well away from X,
# because capacitance between them acts as a feedback capacitor
frames = [instance.dbbox() for instance in top.each_inst()]
row_top = max(frame.top for frame in frames) + 2.0
row_bottom = min(frame.bottom for frame in frames) - 2.0
PITCH = 1.2
ORDER = {
    "t": ["X", "XR", "c1", "c1r", "cn", "cp", "ep", "en", "er", "GN", "GP", "vcr", "IBG", "vrb", "XF", "VSS", "VCC"],
    "b": ["IN", "INR", "VCB", "FB", "FBR", "XF", "DACN", "IBG", "VCASC", "vrb", "X", "VCC", "VSS"],
}


def track_y(net, side):
    index = ORDER[side].index(net)
    return row_top + index * PITCH if side == "t" else row_bottom - index * PITCH


spans = {}


def reach(net, side, x):
    low, high = spans.get((net, side), (x, x))
    spans[(net, side)] = (min(low, x), max(high, x))


for net, side, x, y in straps:
    ty = track_y(net, side)
    box("Metal3", x - 0.15, y, x + 0.15, ty)
    via(2, x, ty)
    reach(net, side, x)

# Metal5 risers between the channels, clear of every other riser
riser_x = []


def riser(net, x):
    for other in riser_x:
        if abs(other - x) < 1.2:
            raise RuntimeError(f"riser of {net} at {x} is too close to another at {other}")
    riser_x.append(x)
    box("Metal5", x - 0.3, track_y(net, "t"), x + 0.3, track_y(net, "b"))
    for side in "tb":
        via(3, x, track_y(net, side))
        reach(net, side, x)


def clear_x(x):
    while any(abs(other - x) < 1.2 for other in riser_x):
        x += 1.5
    return x


def strap_x(net, side):
    return sorted(x for name, where, x, y in straps if name == net and where == side)


riser("X", strap_x("X", "b")[0] - 1.0)
riser("XF", strap_x("XF", "t")[0] + 1.0)
riser("IBG", strap_x("IBG", "t")[0] + 1.0)
riser("vrb", strap_x("vrb", "t")[0] - 1.0)
for x in (3.0, row_right * 0.5, row_right - 3.0):
    riser("VSS", clear_x(x))
for x in (row_right * 0.25, row_right * 0.75):
    riser("VCC", clear_x(x))


# capacitors below the lower channel, top plates up to their tracks on TopMetal1
def capacitor(x, y, size, plate):
    device = Device("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    plate_box = device.boxes("TopMetal1")[0]
    ty = track_y(plate, "b")
    cx = clear_x(plate_box.center().x)
    riser_x.append(cx)
    box("TopMetal1", cx - 0.82, plate_box.top - 1.0, cx + 0.82, ty)
    stack(cx, ty, "Metal4", "TopMetal1")
    reach(plate, "b", cx)
    return device


# filter and bypass capacitors below the lower channel, bottom plates to VSS
cap_y = track_y(ORDER["b"][-1], "b") - 6.0
cursor = 2.0
for plate, size, count in (("INR", 16.3, 1), ("DACN", 60, 3), ("XF", 70, 7)):
    for _ in range(count):
        device = capacitor(cursor, cap_y - size / 2 - 0.6, size, plate)
        plate_top = device.frame.top
        for x in (device.frame.left + 1.0, device.frame.right - 1.0):
            box("Metal5", x - 0.3, plate_top - 0.5, x + 0.3, track_y("VSS", "b"))
            via(3, x, track_y("VSS", "b"))
            reach("VSS", "b", x)
        cursor = device.frame.right + 2.5

# tracks and port labels
PORTS = ["IN", "FB", "INR", "FBR", "DACN", "GP", "GN", "VCB", "VCASC", "IBG", "VCC", "VSS"]
labelled = set()
for (net, side), (low, high) in sorted(spans.items()):
    y = track_y(net, side)
    box("Metal4", low - 0.4, y - 0.3, high + 0.4, y + 0.3)
    if net in PORTS and net not in labelled:
        top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(pya.DText(net, low, y))
        labelled.add(net)

missing = set(PORTS) - labelled
if missing:
    raise RuntimeError(f"ports without a track: {sorted(missing)}")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"core: {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
