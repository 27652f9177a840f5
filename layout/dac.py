import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (PITCH, Channel, Device, box, check_ties, clear_x, connect, grid, mos, npn, riser, rppd, start,  # noqa: E402
                  strap, strap_x, straps, tap, tracks, via)

output = "build/gds/dac.gds"
layout, top = start("dac")

# the kit's rsil PCell folds only into separate segments joined on Metal1, each of which extracts as its own
# resistor with a floating body, so every rsil here is one serpentine drawn with the PCell's own layers and heads;
# Magic measures it as the legs plus each bend's run, pitch + w
LEG_PITCH = 1.2
WIDTH = 0.5
GAP = 2.0
BODY_LAYERS = [(128, 0), (24, 0), (52, 0)]


class Drawn:
    def __init__(self, frame):
        self.frame = frame


def serpentine(x, top_edge, legs, length):
    """An rsil of odd legs from its head at the top of the first leg to its head at the bottom of the last."""
    leg = grid((length - (legs - 1) * (LEG_PITCH + WIDTH)) / legs)
    body = pya.Region()
    for index in range(legs):
        left = x + index * LEG_PITCH
        body.insert(pya.DBox(grid(left), grid(top_edge - leg), grid(left + WIDTH), top_edge).to_itype(layout.dbu))
        if index < legs - 1:
            bend = top_edge - leg - WIDTH if index % 2 == 0 else top_edge
            body.insert(pya.DBox(grid(left), grid(bend), grid(left + LEG_PITCH + WIDTH), grid(bend + WIDTH))
                        .to_itype(layout.dbu))
    body.merge()
    for layer in BODY_LAYERS:
        top.shapes(layout.layer(*layer)).insert(body)

    # heads as the PCell draws them: poly, one contact and its Metal1 beyond each end, in EXTBlock
    heads = []
    blocked = body.sized(int(0.18 / layout.dbu))
    for left, edge, outward in ((x, top_edge, 1), (x + (legs - 1) * LEG_PITCH, top_edge - leg, -1)):
        box("GatPoly", left, edge, left + WIDTH, edge + 0.35 * outward)
        box("Cont", left + 0.07, edge + 0.12 * outward, left + 0.43, edge + 0.28 * outward)
        box("Metal1", left + 0.02, edge + 0.07 * outward, left + 0.48, edge + 0.33 * outward)
        heads.append(pya.DBox(left + 0.02, min(edge + 0.07 * outward, edge + 0.33 * outward),
                              left + 0.48, max(edge + 0.07 * outward, edge + 0.33 * outward)))
        blocked.insert(pya.DBox(left - 0.18, edge, left + WIDTH + 0.18, edge + 0.53 * outward).to_itype(layout.dbu))
    blocked.merge()
    top.shapes(layout.layer(111, 0)).insert(blocked)
    frame = body.bbox().to_dtype(layout.dbu).enlarged(0.18, 0.53)
    return heads, Drawn(frame)


def sink(x, y, nx, length, legs, collector, base, above, below):
    """An npn13G2 over its rsil: collector and base up to the channel above, the emitter down to the rsil's first
    head and its last head down to VSS. A dummy (collector on VSS) has every terminal and both heads on VSS.
    """
    device = Device("npn13G2", {"Nx": nx}, x, y, snap=True)
    bars = device.boxes("Metal1.pin")
    upper, lower = max(bars, key=lambda b: b.top), min(bars, key=lambda b: b.top)
    emitter = device.boxes("Metal2.pin")[0]
    strap(collector, above, upper.left + 0.45, upper.center().y, "Metal1")
    strap(base, above, upper.left + 2.0, lower.center().y, "Metal1")

    (first, last), resistor = serpentine(grid(x + 0.5), grid(device.frame.bottom - GAP), legs, length)
    strap("VSS", below, last.center().x, last.center().y, "Metal1")
    x_head = first.center().x
    if collector == "VSS":
        strap("VSS", above, emitter.right - 0.45, emitter.center().y, "Metal2")
        strap("VSS", below, x_head, first.center().y, "Metal1")
    else:
        box("Metal2", x_head - 0.2, first.center().y - 0.2, x_head + 0.2, emitter.center().y + 0.3)
        box("Metal2", x_head - 0.2, emitter.center().y - 0.3, emitter.left + 0.5, emitter.center().y + 0.3)
        via(0, x_head, first.center().y)
    return device, resistor


def frame_of(devices):
    frames = [device.frame for device in devices]
    return (min(f.left for f in frames), min(f.bottom for f in frames),
            max(f.right for f in frames), max(f.top for f in frames))


# unit array
# the reference (r), the fixed-source copy (f), bit 6 (s), bit 5 (t), bit 4 (u) and bit 3 (v) share one unit,
# in two rows of the same orientation, the second the first turned about the array's centre
# so that every group's centroid is the centre; bit 3's mirror and both ends are dummies (d)
UNIT = {"nx": 8, "length": 1740.0, "legs": 15}
NETS = {"r": ("IBD", "IBD"), "f": ("cfix", "IBD"), "s": ("DACN", "vb6"), "t": ("DACN", "vb5"),
        "u": ("DACN", "vb4"), "v": ("DACN", "vb3"), "d": ("VSS", "VSS")}
FIRST_ROW = "rfsrtrsfruvrfsrtrsfr"
SECOND_ROW = FIRST_ROW[::-1].replace("v", "d")
COUNTS = {"r": 16, "f": 8, "s": 8, "t": 4, "u": 2, "v": 1}
for kind, count in COUNTS.items():
    if (FIRST_ROW + SECOND_ROW).count(kind) != count:
        raise RuntimeError(f"array holds {(FIRST_ROW + SECOND_ROW).count(kind)} units of {kind}, not {count}")

# switches, enable and the fixed source's cascode and mirror, in a row above the array
mos_y = 0.0
x = 0.0
group = [tap(x, "ptap1", "VSS", "b", mos_y)]


def place(device, gap=1.0):
    global x
    group.append(device)
    x = device.frame.right + gap
    return device


x = group[-1].frame.right + 1.0
place(mos(x, "nmosHV", 0.5, 0.45, 1, "enb", "EN", "VSS", True, mos_y))
place(mos(x, "nmosHV", 2, 0.45, 1, "IBD", "enb", "VSS", True, mos_y))
BITS = [("6", "B6"), ("5", "B5"), ("4", "B4"), ("3", "B3"), ("2", "B2"), ("1", "B1"), ("0", "B0"), ("h", "HALF")]

# each bit's switch passes its units' base current, so its width follows the bit's current;
# a tie after bits 5, 3 and 0 keeps every part of each switch within 20 um of one (LU.b)
SWITCHES = {"6": (32, 4), "5": (16, 2), "4": (8, 1), "3": (4, 1), "2": (2, 1), "1": (2, 1), "0": (2, 1), "h": (2, 1)}
for bit, pin in BITS:
    width, fingers = SWITCHES[bit]
    place(mos(x, "nmosHV", 0.5, 0.45, 1, f"b{bit}n", pin, "VSS", True, mos_y))
    place(mos(x, "nmosHV", width, 0.45, fingers, "IBD", pin, f"vb{bit}", fingers == 1, mos_y))
    place(mos(x, "nmosHV", 1, 0.45, 1, f"vb{bit}", f"b{bit}n", "VSS", True, mos_y))
    if bit in "530":
        place(tap(x, "ptap1", "VSS", "b", mos_y))
place(mos(x, "nmosHV", 20, 0.45, 4, "dfix", "vcas", "cfix", False, mos_y))
place(mos(x, "nmosHV", 4, 0.45, 1, "vcas", "vcas", "vcasm", True, mos_y))
place(mos(x, "nmosHV", 1, 0.45, 1, "vcas", "enb", "VSS", True, mos_y))
place(mos(x, "nmosHV", 1, 0.45, 1, "cfix", "enb", "VSS", True, mos_y))
place(npn(x, 8, "vcasd", "vcasd", "VSS", "ttb", mos_y))
place(tap(x, "ptap1", "VSS", "b", mos_y), 2.0)
place(rppd(x, 1, 48, "vcasm", "vcasd", True, "bb", 0, mos_y), 2.0)
place(rppd(x, 1, 34.255, "VCC", "vcas", True, "bb", 4, mos_y), 3.0)

# every PMOS in one well with its ties
well_left = x
well_first = len(group)
place(tap(x, "ntap1", "VCC", "b", mos_y))
place(mos(x, "pmosHV", 1, 0.45, 1, "enb", "EN", "VCC", True, mos_y))
for bit, pin in BITS:
    place(mos(x, "pmosHV", 1, 0.45, 1, f"b{bit}n", pin, "VCC", True, mos_y))
place(tap(x, "ntap1", "VCC", "b", mos_y))
place(mos(x, "pmosHV", 96, 2, 12, "dfix", "dfix", "spd", False, mos_y))
place(tap(x, "ntap1", "VCC", "b", mos_y))
place(mos(x, "pmosHV", 96, 2, 12, "DACN", "dfix", "spo", False, mos_y))
well = place(tap(x, "ntap1", "VCC", "b", mos_y), 3.0)
box("NWell", well_left, min(d.frame.bottom for d in group[well_first:]), well.frame.right,
    max(d.frame.top for d in group[well_first:]))
place(rppd(x, 6, 35, "VCC", "spd", True, "bb", 0, mos_y), 2.0)
place(rppd(x, 6, 35, "VCC", "spo", True, "bb", 0, mos_y), 2.0)
place(tap(x, "ptap1", "VSS", "b", mos_y))
mos_frame = frame_of(group)


# channels: one above and one below the switch row, one above and one below each array row and the low bits
def nets_of(side):
    found = []
    for net, where, *_ in straps:
        if where == side and net not in found:
            found.append(net)
    return found


SHARED = ["IBD", "DACN", "cfix", "vb6", "vb5", "vb4", "vb3", "vb2", "vb1", "vb0", "vbh", "VSS", "VCC"]
channels = {}
left, bottom, right, top_edge = mos_frame
channels["t"] = Channel(top_edge + GAP, nets_of("t"), PITCH)
channels["b"] = Channel(bottom - GAP, nets_of("b") + [n for n in SHARED if n not in nets_of("b")], -PITCH)


def next_top(channel, tracks_above):
    """Where the next row's devices may start below a channel, leaving room for its own upper channel."""
    return channel.y(channel.nets[-1]) - 2 * GAP - tracks_above * PITCH


UNIT_PITCH = 19.65
ROW_HEIGHT = 7.1 + GAP + UNIT["length"] / UNIT["legs"] + 1.06
NPN_TOP = 3.8
last_channel = channels["b"]
for index, order in enumerate((FIRST_ROW, SECOND_ROW)):
    above, below = f"array{index}", f"array{index}_vss"
    y = next_top(last_channel, 8) - NPN_TOP
    x = 0.0
    placed = [tap(x, "ptap1", "VSS", below, grid(y - ROW_HEIGHT / 2 + 4.0))]
    x = placed[-1].frame.right + 1.0
    for kind in "d" + order + "d":
        collector, base = NETS[kind]
        placed.extend(sink(x, y, UNIT["nx"], UNIT["length"], UNIT["legs"], collector, base, above, below))
        x += UNIT_PITCH
    placed.append(tap(x + 1.0, "ptap1", "VSS", below, grid(y - ROW_HEIGHT / 2 + 4.0)))
    left, bottom, right, top_edge = frame_of(placed)
    channels[above] = Channel(top_edge + GAP, nets_of(above), PITCH)
    channels[below] = Channel(bottom - GAP, nets_of(below), -PITCH)
    last_channel = channels[below]

# low bits and the half step, each one sink with its own rsil
LOW = [("vb2", 4, 3480.0, 15), ("vb1", 2, 6960.0, 31), ("vb0", 1, 13920.0, 61), ("vbh", 1, 31800.0, 139)]
x = 0.0
low_y = grid(next_top(last_channel, 6) - NPN_TOP)
placed = [tap(x, "ptap1", "VSS", "low_vss", low_y)]
x = placed[-1].frame.right + 1.0
for base, nx, length, legs in LOW:
    device, resistor = sink(x, low_y, nx, length, legs, "DACN", base, "low", "low_vss")
    placed.extend((device, resistor))
    x = max(device.frame.right, resistor.frame.right) + 2.0
placed.append(tap(x, "ptap1", "VSS", "low_vss", low_y))
left, bottom, right, top_edge = frame_of(placed)
channels["low"] = Channel(top_edge + GAP, nets_of("low"), PITCH)
channels["low_vss"] = Channel(bottom - GAP, nets_of("low_vss"), -PITCH)

connect(channels)

# Metal5 risers: nets on both sides of the switch row, then the switch row's lower channel to the array and low bits
for net in nets_of("t"):
    if net in channels["b"].nets:
        riser(net, clear_x(strap_x(net, "t")[0] + 1.0), (channels["t"], channels["b"]))
for net in ["IBD", "DACN", "cfix", "vb6", "vb5", "vb4", "vb3"]:
    reached = [channels[name] for name in ("b", "array0", "array1") if net in channels[name].nets]
    riser(net, clear_x(strap_x(net, "array0")[0] - 1.0), reached)
for net in ["DACN", "vb2", "vb1", "vb0", "vbh"]:
    riser(net, clear_x(strap_x(net, "low")[0] - 1.0), (channels["b"], channels["low"]))
for x_riser in (2.0, 200.0, 400.0):
    reached = [channels[name] for name in channels if "VSS" in channels[name].nets]
    riser("VSS", clear_x(x_riser), reached)

tracks([channels[name] for name in channels],
       ["B6", "B5", "B4", "B3", "B2", "B1", "B0", "HALF", "EN", "DACN", "IBD", "VCC", "VSS"])

check_ties()
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"dac: {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
