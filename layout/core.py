import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (PITCH, Channel, Device, box, check_ties, clear_x, connect, mos, npn, riser, riser_x, rppd, stack,  # noqa: E402
                  start, strap_x, tap, tracks, via)

output = "build/gds/core.gds"
layout, top = start("core")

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
pair(2, 57.2, ("INR", "bsr"), ("IN", "bs"))
advance(rppd(cursor, 1, 17.0, "IN", "DACN", rotate=True, sides="bb"), 1.5)

for stage in "sddssdds" * 2:
    collector, base = ("c1", "IN") if stage == "s" else ("c1r", "INR")
    advance(npn(cursor, 1, collector, base, "VSS", sides="tbb"), 0.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)

advance(npn(cursor, 4, "X", "VCB", "c1", sides="tbt"), 0.0)
advance(npn(cursor, 4, "XR", "VCB", "c1r", sides="tbt"), 1.5)

pair(4, 61, ("FB", "X"), ("FBR", "XR"))
pair(4, 61, ("fs", "X"), ("fsr", "XR"))

# the lower step's damping capacitors across the second R_F, side by side
dampers = []
for top_net, bottom_net in (("X", "fs"), ("XR", "fsr")):
    device = Device("cmim", {"w": "2.6u", "l": "2.6u"}, cursor)
    dampers.append((device, top_net, bottom_net))
    advance(device, 1.5)

# the lower step's four switches side by side in one orientation, R_F's with FB on their drains,
# which reach the lower channel, and R_B's with their drains in the upper channel, clear of FB;
# a tie at each end of the four, since the one after them is over 20 um from the first switch's far end (LU.b)
advance(tap(cursor, "ptap1", "VSS"), 1.0)
advance(mos(cursor, "nmosHV", 40, 0.45, 8, "FB", "STEP", "fs", drain_side="b"), 1.0)
advance(mos(cursor, "nmosHV", 40, 0.45, 8, "FBR", "STEP", "fsr", drain_side="b"), 1.0)
advance(mos(cursor, "nmosHV", 10, 0.45, 2, "bs", "STEP", "VSS"), 1.0)
advance(mos(cursor, "nmosHV", 10, 0.45, 2, "bsr", "STEP", "VSS"), 1.5)
advance(tap(cursor, "ptap1", "VSS"), 1.5)
pair(4, 8.42, ("VCC", "X"), ("VCC", "XR"))
advance(rppd(cursor, 2, 7.4, "XF", "XR"), 1.5)
advance(tap(cursor, "ptap1", "VSS"), 1.0)

for side in "abba" * 4:
    collector, base, emitter = ("cn", "XF", "ep") if side == "a" else ("cp", "X", "en")
    advance(npn(cursor, 1, collector, base, emitter, sides="tbt"), 0.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)
advance(rppd(cursor, 4, 1.3, "ep", "en", rotate=True, sides="tt"), 1.5)

# the tails are 26.7 um long each, too long for a tie beyond R_E or beyond the mirror to reach all of one
# within 20 um (LU.b), so a tie stands between them and one after them
advance(mos(cursor, "nmos", 150, 0.5, 30, "ep", "IBG", "VSS"), 1.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)
advance(mos(cursor, "nmos", 150, 0.5, 30, "en", "IBG", "VSS"), 1.0)
advance(tap(cursor, "ptap1", "VSS"), 1.0)
advance(mos(cursor, "nmos", 10, 0.5, 2, "IBG", "IBG", "VSS"), 1.0)
advance(mos(cursor, "nmos", 18.75, 0.5, 3, "tr", "IBG", "VSS"), 1.0)
advance(mos(cursor, "nmosHV", 20, 0.5, 4, "er", "XF", "tr"), 1.0)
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
channels = {
    "t": Channel(row_top, ["X", "XR", "c1", "c1r", "cn", "cp", "ep", "en", "er", "tr", "GN", "GP", "vcr", "IBG", "vrb",
                           "XF", "bs", "VSS", "bsr", "VCC"], PITCH),
    "b": Channel(row_bottom, ["IN", "INR", "VCB", "FB", "FBR", "XF", "DACN", "fs", "fsr", "IBG", "VCASC", "vrb", "STEP",
                              "X", "tr", "VCC", "VSS"], -PITCH),
}
above, below = channels["t"], channels["b"]
connect(channels)

# each damping capacitor's top plate rises to X or XR on TopMetal1 and its bottom plate falls to fs or fsr
# on Metal5, before the risers, which keep clear of both
for device, top_net, bottom_net in dampers:
    plate = device.boxes("TopMetal1")[0]
    bottom = device.boxes("Metal5")[0]
    x = plate.center().x
    riser_x.append(x)
    box("TopMetal1", x - 0.82, plate.bottom, x + 0.82, above.y(top_net))
    stack(x, above.y(top_net), "Metal4", "TopMetal1")
    above.reach(top_net, x)
    box("Metal5", x - 0.3, bottom.top, x + 0.3, below.y(bottom_net))
    via(3, x, below.y(bottom_net))
    below.reach(bottom_net, x)

# Metal5 risers between the channels, clear of every other riser
riser("X", strap_x("X", "b")[0] - 1.0, (above, below))
riser("XF", strap_x("XF", "t")[0] + 1.0, (above, below))
riser("IBG", strap_x("IBG", "t")[0] + 1.0, (above, below))
riser("vrb", strap_x("vrb", "t")[0] - 1.0, (above, below))
riser("tr", strap_x("tr", "t")[0] + 1.0, (above, below))
for x in (3.0, row_right * 0.5, row_right - 3.0):
    riser("VSS", clear_x(x), (above, below))
for x in (row_right * 0.25, row_right * 0.75):
    riser("VCC", clear_x(x), (above, below))


# capacitors below the lower channel, top plates up to their tracks on TopMetal1
def capacitor(x, y, size, plate):
    device = Device("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    plate_box = device.boxes("TopMetal1")[0]
    ty = below.y(plate)
    cx = clear_x(plate_box.center().x)
    riser_x.append(cx)
    box("TopMetal1", cx - 0.82, plate_box.top - 1.0, cx + 0.82, ty)
    stack(cx, ty, "Metal4", "TopMetal1")
    below.reach(plate, cx)
    return device


# filter and bypass capacitors below the lower channel, bottom plates to VSS
cap_y = below.y(below.nets[-1]) - 6.0
cursor = 2.0
for plate, size, count in (("INR", 16.3, 1), ("DACN", 60, 3), ("XF", 70, 7)):
    for _ in range(count):
        device = capacitor(cursor, cap_y - size / 2 - 0.6, size, plate)
        plate_top = device.frame.top
        # each bottom plate's strap moves inwards, clear of the risers that land on the same track
        for x in (clear_x(device.frame.left + 1.0), clear_x(device.frame.right - 1.0, -1.5)):
            box("Metal5", x - 0.3, plate_top - 0.5, x + 0.3, below.y("VSS"))
            via(3, x, below.y("VSS"))
            below.reach("VSS", x)
        cursor = device.frame.right + 2.5

# tracks and port labels
tracks((below, above), ["IN", "FB", "INR", "FBR", "DACN", "GP", "GN", "VCB", "VCASC", "IBG", "STEP", "VCC", "VSS"])
check_ties()
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"core: {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
