import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, box, check_ties, label, plate, start  # noqa: E402

output = "build/gds/output_stage.gds"
layout, top = start("output_stage")

# current limits, SG13G2 Process Specification, sections 2.8 and 2.15 (11 years at 105 C):
# rppd 1.2 mA per um of width, Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
# 0.4 mA a cut of Via1 to Via4, 1.4 mA a TopVia1
# R_CC carries 10 mA, each side's emitters, sink and degeneration 5 mA, each follower 1.25 mA
PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
PER_CUT = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 1.4}


def wire(name, x1, y1, x2, y2, current):
    if min(abs(x2 - x1), abs(y2 - y1)) * PER_UM[name] < current:
        raise RuntimeError(f"{name} at ({x1:.2f}, {y1:.2f}) is too narrow for {current} mA")
    box(name, x1, y1, x2, y2)


def joined(low, high, x1, y1, x2, y2, current):
    counts = plate(low, high, x1, y1, x2, y2)
    names = list(PER_UM)
    for name, cuts in zip(names[names.index(low):], counts):
        if cuts * PER_CUT[name] < current:
            raise RuntimeError(f"{cuts} cuts above {name} at ({x1:.2f}, {y1:.2f}) are too few for {current} mA")


def ends(device):
    """Both Metal1 terminals of a resistor, the lower or left one first."""
    return sorted(device.boxes("Metal1.pin"), key=lambda b: (b.left, b.bottom))


# buses, bottom and top of each
VCF = (1.25, 6.3)
INP = (-4.6, -3.6)
INN = (-6.0, -5.0)
EP = (-10.0, -5.5)
EN = (-15.5, -11.0)
TERMINATION_Y = -23.0

# followers ABBA BAAB, frames abutting so that their pSD merges; the order is its own mirror image
# with A and B exchanged, so each side's path to its pad mirrors the other's
PITCH = 6.7
TAP = 1.06
ORDER = "abbabaab"
row_right = len(ORDER) * PITCH
middle = row_right / 2
STRIP = 2.4
feeds = {}

for index, side in enumerate(ORDER):
    device = Device("npn13G2", {"Nx": 1}, index * PITCH)
    bars = device.boxes("Metal1.pin")
    collector, base = max(bars, key=lambda b: b.top), min(bars, key=lambda b: b.top)
    centre = device.boxes("Metal2")[0].center().x

    # collector up to the shared bus
    box("Metal1", collector.left, collector.bottom, collector.right, 3.2)
    joined("Metal1", "Metal2", collector.left, VCF[0], collector.right, 3.2, 1.25)

    # emitter on a wide Metal2 pad, then down on Metal3 to its side's bus
    bus = EP if side == "a" else EN
    joined("Metal2", "Metal3", centre - STRIP, -3.2, centre + STRIP, 1.0, 1.25)
    wire("Metal3", centre - STRIP, bus[0], centre + STRIP, -3.2, 1.25)
    joined("Metal3", "Metal4", centre - STRIP, bus[0], centre + STRIP, bus[1], 1.25)
    feeds.setdefault(side, []).append(centre)

    # base down on Metal1 to its input bus on Metal2
    bus = INP if side == "a" else INN
    box("Metal1", base.left, bus[0], base.right, base.top)
    plate("Metal1", "Metal2", base.left, bus[0], base.right, bus[1])

wire("Metal2", 0.0, VCF[0], row_right, VCF[1], 10.0)
box("Metal2", 1.0, INP[0], row_right - 1.0, INP[1])
box("Metal2", 1.0, INN[0], row_right - 1.0, INN[1])
label("Metal2.text", "INP", 1.5, sum(INP) / 2)
label("Metal2.text", "INN", 1.5, sum(INN) / 2)
wire("Metal4", feeds["a"][0] - STRIP, EP[0], feeds["a"][-1] + STRIP, EP[1], 5.0)
wire("Metal4", feeds["b"][0] - STRIP, EN[0], feeds["b"][-1] + STRIP, EN[1], 5.0)

# R_CC above the row, 20 um wide for its 10 mA (0.5 mA/um)
rcc = Device("rppd", {"w": "20u", "l": "2.04u"}, middle - 10.2, 7.6)
lower, upper = ends(rcc)
box("Metal1", lower.left, 4.0, lower.right, lower.top)
joined("Metal1", "Metal2", lower.left, 4.0, lower.right, VCF[1], 10.0)
VCC = (upper.top + 1.0, upper.top + 5.0)
box("Metal1", upper.left, upper.bottom, upper.right, VCC[0] + 2.0)
joined("Metal1", "TopMetal1", upper.left, VCC[0], upper.right, VCC[0] + 2.0, 10.0)

# pull-down sinks and VSS below the back-termination
sink_y = TERMINATION_Y - 12.0
VSS = (sink_y - 25.5, sink_y - 21.5)


# substrate ties, each on Metal5 down to the VSS bus
def tie(x, y, landing=True):
    device = Device("ptap1", {"w": "1u", "l": "1u"}, x, y)
    pad = device.boxes("Metal1")[0]
    plate("Metal1", "Metal5", pad.left, pad.bottom, pad.right, pad.top)
    cx = pad.center().x
    box("Metal5", cx - 1.0, VSS[1], cx + 1.0, pad.top)
    if landing:
        plate("Metal5", "TopMetal1", cx - 1.0, VSS[0], cx + 1.0, VSS[1])
    else:
        box("Metal5", cx - 1.0, VSS[0], cx + 1.0, VSS[1])


tie(-1.0 - TAP, 0.0)
tie(row_right + 1.0, 0.0)


# back-termination under the buses, fed from the bus at the follower nearest the middle
# (A at index 3, B at index 4), its outer end up to a TopMetal2 landing at the stage's edge
LANDING = 13.4


def termination(feed, outward, net, bus, length):
    # the rppd frame is l + 1.22 um long and stands outward of the feed's strip
    edge = feed + outward * STRIP
    x = edge if outward > 0 else edge - (length + 1.22)
    device = Device("rppd", {"w": "10u", "l": f"{length}u"}, x, TERMINATION_Y, rotate=True)
    near, far = sorted(ends(device), key=lambda b: outward * b.center().x)
    inner = near.left if outward > 0 else near.right
    joined("Metal1", "Metal3", inner, near.bottom, feed - outward * STRIP, near.top, 5.0)
    wire("Metal3", feed - STRIP, near.bottom, feed + STRIP, bus[1], 5.0)
    outer = far.right if outward > 0 else far.left
    plate("Metal1", "TopMetal2", outer, far.bottom, outer + outward * 4.8, far.top)
    side = row_right + 1.0 + TAP + 3.0 if outward > 0 else -1.0 - TAP - 3.0
    pad = (side, far.bottom, side + outward * LANDING, far.top)
    box("TopMetal2", outer, far.bottom, pad[2], far.top)
    label("TopMetal2.text", net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    return pad[2]


left_edge = termination(feeds["a"][1], -1, "OUTP", EP, 0.92)
right_edge = termination(feeds["b"][2], 1, "OUTN", EN, 0.92)

# pull-down sinks side by side, their diode between them
GAP = 1.5
diode = Device("nmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}, middle - 0.86, sink_y - 1.5)
sinks = [Device("nmosHV", {"w": "100u", "l": "0.5u", "ng": "20"}, middle - 0.86 - GAP - 18.44, sink_y),
         Device("nmosHV", {"w": "100u", "l": "0.5u", "ng": "20"}, middle + 0.86 + GAP, sink_y)]
gate_y = None
for device in [diode] + sinks:
    poly = sorted(device.boxes("GatPoly"), key=lambda b: b.left)
    box("GatPoly", poly[0].left, poly[0].bottom - 0.44, poly[-1].right, poly[0].bottom)
    gate_y = poly[0].bottom - 0.22
    for finger in poly:
        cx = finger.center().x
        box("Cont", cx - 0.08, gate_y - 0.08, cx + 0.08, gate_y + 0.08)
first_poly = min(b.left for b in sinks[0].boxes("GatPoly"))
last_poly = max(b.right for b in sinks[1].boxes("GatPoly"))
box("Metal1", first_poly, gate_y - 0.11, last_poly, gate_y + 0.11)
label("Metal1.text", "IBO", middle, gate_y)


def rails(device):
    """Source and drain rails, widened to take a column of Via1 along their length."""
    found = sorted(device.boxes("Metal1"), key=lambda b: b.left)
    found = [b for b in found if b.height() > 1.0]
    for rail in found:
        cx = rail.center().x
        plate("Metal1", "Metal2", cx - 0.155, rail.bottom + 0.05, cx + 0.155, rail.top - 0.05)
    return found[0::2], found[1::2]


source, drain = rails(diode)
cx = drain[0].center().x
box("Metal1", cx - 0.155, gate_y, cx + 0.155, drain[0].bottom + 0.1)
rsd = Device("rppd", {"w": "1u", "l": "15.1u"}, source[0].center().x - 0.7, sink_y - 4.0 - 8.16)
upper = ends(rsd)[1]
cx = source[0].center().x
box("Metal2", cx - 0.25, upper.bottom, cx + 0.25, source[0].top - 0.05)
box("Metal1", upper.left, upper.bottom, upper.right, sink_y - 3.7)
plate("Metal1", "Metal2", upper.left, upper.bottom, upper.right, sink_y - 3.7)
lower = ends(rsd)[0]
box("Metal1", lower.left, VSS[1], lower.right, lower.top)
joined("Metal1", "TopMetal1", lower.center().x - 1.2, VSS[0], lower.center().x + 1.2, VSS[1], 0.1)

for device, bus in zip(sinks, (EP, EN)):
    sources, drains = rails(device)
    frame = device.frame
    cx = frame.center().x

    # sources to the bus above the degeneration resistor
    for rail in sources:
        box("Metal2", rail.center().x - 0.25, sink_y - 6.0, rail.center().x + 0.25, rail.top - 0.05)
    wire("Metal2", frame.left + 0.2, sink_y - 6.0, frame.right - 0.2, sink_y - 3.5, 5.0)
    resistor = Device("rppd", {"w": "10u", "l": "2.8u"}, cx - 5.2, sink_y - 7.0 - 2.01)
    lower, upper = ends(resistor)
    box("Metal1", upper.left, upper.bottom, upper.right, sink_y - 3.5)
    joined("Metal1", "Metal2", upper.left, sink_y - 6.0, upper.right, sink_y - 3.5, 5.0)
    wire("Metal1", lower.left, VSS[1], lower.right, lower.top, 5.0)
    joined("Metal1", "TopMetal1", lower.left, VSS[0], lower.right, VSS[1], 5.0)

    # drains on Metal3 over the channel, then on Metal5 out past the sink's outer end and up to the
    # emitter bus there, clear of the back-termination however long it is drawn
    for rail in drains:
        x = rail.center().x
        box("Metal2", x - 0.25, rail.bottom + 0.05, x + 0.25, rail.top - 0.05)
        joined("Metal2", "Metal3", x - 0.25, rail.bottom + 0.05, x + 0.25, rail.top - 0.05, 0.5)
    x1, x2 = drains[0].left - 0.2, drains[-1].right + 0.2
    joined("Metal3", "Metal5", x1, sink_y - 2.45, x2, sink_y + 2.45, 5.0)
    outer = feeds["a"][0] - STRIP if bus == EP else feeds["b"][-1] + STRIP
    riser = (outer, outer + 2.6) if bus == EP else (outer - 2.6, outer)
    wire("Metal5", min(riser[0], x1), sink_y - 2.45, max(riser[1], x2), sink_y + 2.45, 5.0)
    wire("Metal5", riser[0], sink_y - 2.45, riser[1], bus[1], 5.0)
    joined("Metal4", "Metal5", riser[0], bus[0], riser[1], bus[1], 5.0)

# the ties beside the sinks stand lower, under the drains' Metal5
tie(sinks[0].frame.left - 1.0 - TAP, sink_y - 4.5)
tie(sinks[1].frame.right + 1.0, sink_y - 4.5)

# one more between the back-termination's feeds, because the diode is farther than 20 um from the others (LU.b);
# it lands on xrsd's via stack to VSS, which lies on the same line
tie(middle - TAP / 2, TERMINATION_Y, landing=False)

# supplies on TopMetal1 across the whole stage
box("TopMetal1", left_edge, VCC[0], right_edge, VCC[1])
box("TopMetal1", left_edge, VSS[0], right_edge, VSS[1])
label("TopMetal1.text", "VCC", middle, sum(VCC) / 2)
label("TopMetal1.text", "VSS", middle, sum(VSS) / 2)

check_ties()
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"output_stage: {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
