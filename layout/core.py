import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# device sizes: finger width, length and fingers of one drawn device, in um
TIA_INPUT = (2.0, 0.15, 24)     # xm1a or xm1b
TIA_SOURCE = (2.0, 0.30, 16)    # half of xsrca or xsrcb, one in each source row
TIA_HEAD = (4.0, 0.30, 6)
TIA_PULL = (0.5, 0.13, 1)
SINK = (2.0, 0.50, 2)           # xsinkm or xsinkr
DIODE = (2.0, 0.50, 1)          # xdiodem or xdioder
TIA_RD = (1.5, 13.5)            # half of xrd, two in parallel
TIA_RF = (1.0, 4.8)             # half of xrf, two in parallel
DIODE_CAP = 9.95
DIODE_RSIL = (2.0, 4.5)
PAIR = (2.5, 0.20, 12)          # each of xmp1 xmp2 xmn1 xmn2
LOAD = (6.0, 7.5)
BRIDGE_CAP = 12.0
TAIL = (4.0, 1.0)
FOOTER = (2.0, 0.13, 20)
TRIM = (4.0, 0.13, 22)
SENSE = (0.5, 39.0)

GAP = 1.0                       # between devices in a row

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25),
        "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
texts = {name: layout.layer(*spec) for name, spec in TEXT.items()}


def um(value):
    return "%gu" % value


def snap(value):
    return round(value / 0.005) * 0.005


# plain shapes

def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.shapes(layers[layer]).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hbar(layer, x0, x1, y, width=0.4):
    x0, x1 = sorted((x0, x1))
    rect(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vbar(layer, x, y0, y1, width=0.4):
    y0, y1 = sorted((y0, y1))
    rect(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(lower, x, y):
    # one cut between METALS[lower] and the metal above, with pads on both
    cut = ["v1", "v2", "v3", "v4"][lower]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # pads above metal1 are larger to meet the minimum area of 0.144 um2
    for metal in METALS[lower:lower + 2]:
        half = 0.155 if metal == "m1" else 0.195
        rect(metal, x - half, y - half, x + half, y + half)


def via_array(lower, x0, y0, x1, y1):
    # a grid of cuts between METALS[lower] and the metal above, both metals over the box
    cut = ["v1", "v2", "v3", "v4"][lower]
    for metal in METALS[lower:lower + 2]:
        rect(metal, x0, y0, x1, y1)
    columns, rows = int((x1 - x0 - 0.4) / 0.6) + 1, int((y1 - y0 - 0.4) / 0.6) + 1
    left = (x0 + x1) / 2 - (columns - 1) * 0.3
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.3
    for column in range(columns):
        for row in range(rows):
            x, y = left + 0.6 * column, bottom + 0.6 * row
            rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bus(x0, y0, x1, y1, low, high):
    a, b = sorted((METALS.index(low), METALS.index(high)))
    for level in range(a, b):
        via_array(level, x0, y0, x1, y1)


def stack(x, y, low, high):
    a, b = sorted((METALS.index(low), METALS.index(high)))
    for level in range(a, b):
        via(level, x, y)


def drop(x, y0, layer0, y1, layer1):
    # metal3 riser from one pin to another
    stack(x, y0, layer0, "m3")
    vbar("m3", x, y0, y1, 0.3)
    stack(x, y1, "m3", layer1)


def label(name, layer, x, y):
    top.shapes(texts[layer]).insert(db.DText(name, db.DTrans(x, y)))


def place(name, params, x, y, transform=db.DTrans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(transform, snap(x), snap(y))))
    return cell


# devices

class Mos:
    """a MOS PCell with its gate strap, drain strap and source strap or rail stubs"""

    def __init__(self, kind, x, y, size, source="rail", flip=False, rail=1.0, mirror=False):
        finger, length, fingers = size
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.height = finger
        self.x, self.y, self.flip, self.mirror = snap(x), snap(y), flip, mirror
        self.fingers, self.length = fingers, length
        transform = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                     (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[flip, mirror]
        place(kind, {"w": um(finger * fingers), "l": um(length), "ng": str(fingers)},
              x + (self.width if mirror else 0), y, transform)

        h = finger
        first = 0.34 + length / 2
        last = first + (fingers - 1) * self.pitch
        self.box("poly", first - 0.15, h + 0.12, last + 0.15, h + 0.48)
        for index in range(fingers):
            center = first + index * self.pitch
            self.box("cont", center - 0.08, h + 0.25, center + 0.08, h + 0.41)
        self.gate = (first - 0.15, last + 0.15)
        self.box("m1", first - 0.15, h + 0.22, last + 0.15, h + 0.48)
        self.gate_y = self.gy(h + 0.35)

        self.straps = []
        strips = [0.15 + index * self.pitch for index in range(fingers + 1)]
        self.strips = strips
        if source == "rail":
            for x_strip in strips[0::2]:
                self.box("m1", x_strip - 0.08, -rail, x_strip + 0.08, 0)
            self.drain_y = self.gy(h / 2)
            self.strap(strips[1::2], h / 2, min(max(0.4, h / 2), 1.0))
        else:
            self.source_y = self.gy(0.3 * h)
            self.drain_y = self.gy(0.7 * h)
            self.strap(strips[0::2], 0.3 * h, 0.5)
            self.strap(strips[1::2], 0.7 * h, 0.5)

    def gy(self, y):
        return self.y - y if self.flip else self.y + y

    def gx(self, x):
        return self.x + (self.width - x if self.mirror else x)

    def box(self, layer, x0, y0, x1, y1):
        rect(layer, self.gx(x0), self.gy(y0), self.gx(x1), self.gy(y1))

    def strap(self, xs, y, width):
        for x_strip in xs:
            self.box("m1", x_strip - 0.105, y - 0.155, x_strip + 0.105, y + 0.155)
            self.box("v1", x_strip - 0.095, y - 0.095, x_strip + 0.095, y + 0.095)
        self.box("m2", xs[0] - 0.2, y - width / 2, xs[-1] + 0.2, y + width / 2)
        self.straps.append((self.gx(xs[0]), self.gx(xs[-1])))

    def at(self, fraction):
        return self.x + fraction * self.width

    def drain_at(self, fraction):
        x0, x1 = self.straps[-1]
        return x0 + fraction * (x1 - x0)

    def source_at(self, fraction):
        x0, x1 = self.straps[0]
        return x0 + fraction * (x1 - x0)

    def tie_gate(self, rail=1.0):
        # dummy: gate strap to the rail beside the first strip
        self.box("m1", -0.45, -rail, -0.15, self.height + 0.48)
        self.box("m1", -0.45, self.height + 0.22, self.gate[0], self.height + 0.48)


def dummy(kind, x, y, size, flip=False, rail=1.0):
    finger, length, _ = size
    device = Mos(kind, x, y, (finger, length, 2), flip=flip, rail=rail)
    for x_strip in device.strips[1::2]:
        device.box("m1", x_strip - 0.08, -rail, x_strip + 0.08, 0)
    device.tie_gate(rail)
    return device


def tap(kind, x0, x1, y):
    place(kind, {"w": um(x1 - x0), "l": "1u"}, x0, y)


def resistor(kind, x, y, size):
    width, length = size
    place(kind, {"w": um(width), "l": um(length)}, x, y)
    head = 0.28 if kind == "rppd" else 0.2
    return (x + width / 2, y - head), (x + width / 2, y + length + head)


def gate_to(device, y, layer="m2", fraction=0.5):
    x = device.at(fraction)
    vbar("m1", x, device.gate_y, y, 0.3)
    stack(x, y, "m1", layer)


def line(kind, y, items, flip=False, source="rail"):
    # devices centred on the given x, gates on one line, a dummy beyond each end
    tallest = max(size[0] for _, size in items)
    sign = -1 if flip else 1

    def base(size):
        return y + sign * (tallest - size[0]), 1.0 + tallest - size[0]

    devices = []
    for center, size in items:
        width = size[2] * (size[1] + 0.38) + 0.3
        y_base, rail = base(size)
        devices.append(Mos(kind, center - width / 2, y_base, size, source, flip, rail))
    for size, x in ((items[0][1], devices[0].x - GAP - 2 * (items[0][1][1] + 0.38) - 0.3),
                    (items[-1][1], devices[-1].x + devices[-1].width + GAP)):
        y_base, rail = base(size)
        dummy(kind, x, y_base, size, flip, rail)
    return devices


def supply_drop(x, y0, y1, ends=2):
    # metal3 riser from metal1, with a via array at the first end or at both
    for y in (y0, y1)[:ends]:
        bus(x - 1.0, y - 1.0, x + 1.0, y + 1.0, "m1", "m3")
    vbar("m3", x, y0, y1, 2.0)


def spine(x, points, width=0.5):
    # metal3 riser through several straps, (y, layer) at each
    ys = [y for y, _ in points]
    vbar("m3", x, min(ys), max(ys), width)
    for y, layer in points:
        stack(x, y, layer, "m3")


# tia pair: columns A B B A, each an input half under two source halves

def span(size):
    return size[2] * (size[1] + 0.38) + 0.3


# the sinks, their mirror diodes and the pulls share the middle of the input row, mirrored
# about the axis, each diode outside its own sink
SINK_X = (GAP + span(SINK)) / 2
DIODE_X = SINK_X + (span(SINK) + span(DIODE)) / 2 + GAP
PULL_X = DIODE_X + (span(DIODE) + span(TIA_PULL)) / 2 + GAP
B_COLUMN = PULL_X + (span(TIA_PULL) + span(TIA_INPUT)) / 2 + GAP
A_COLUMN = B_COLUMN + span(TIA_INPUT) + GAP
columns = (-A_COLUMN, -B_COLUMN, B_COLUMN, A_COLUMN)
Y_IN = 6.0
in_a1, in_b1, pull_b, sink_m, sink_r, pull_a, in_b2, in_a2 = line("nmos", Y_IN, [
    (-A_COLUMN, TIA_INPUT), (-B_COLUMN, TIA_INPUT), (-PULL_X, TIA_PULL), (-SINK_X, SINK),
    (SINK_X, SINK), (PULL_X, TIA_PULL), (B_COLUMN, TIA_INPUT), (A_COLUMN, TIA_INPUT)])
diode_m = Mos("nmos", -DIODE_X - span(DIODE) / 2, Y_IN, DIODE)
diode_r = Mos("nmos", DIODE_X - span(DIODE) / 2, Y_IN, DIODE, mirror=True)


def tie_diode(diode, sink):
    # drain strip up into the diode's gate strap, and that strap across to the sink's
    drain = diode.strips[1]
    top_y = diode.height + 0.48
    diode.box("m1", drain - 0.08, diode.height / 2, drain + 0.08, top_y)
    diode.box("m1", diode.gate[0], diode.height + 0.22, drain + 0.08, top_y)
    rect("m1", diode.gx(diode.gate[0]), diode.gy(diode.height + 0.22), sink.at(0.5), diode.gy(top_y))


tie_diode(diode_m, sink_m)
tie_diode(diode_r, sink_r)

# gate tracks: each input between a sink gate and the other input, en_b and vbp kept
# away from both because they carry supply ripple
gate_line = Y_IN + TIA_INPUT[0] + 0.48
y_iin, y_rin, y_ocn, y_enb, y_vbp = (gate_line + 1.4 + 0.8 * k for k in range(5))
# ocp runs about 11 um further beside iin than ocn beside rin, so it sits lower, further
# from iin, which evens out the two sink gates' coupling to their inputs
y_ocp = gate_line + 0.35
Y_SRC = y_vbp + 0.6 + 0.48 + TIA_HEAD[0]
x_head_a = A_COLUMN + (span(TIA_SOURCE) + span(TIA_HEAD)) / 2 + GAP
head_b, head_a, src_a1, src_b1, src_b2, src_a2 = line("pmos", Y_SRC, [
    (-x_head_a - span(TIA_HEAD) - GAP, TIA_HEAD), (-x_head_a, TIA_HEAD)]
    + [(x, TIA_SOURCE) for x in columns], flip=True)
y_ntap = Y_SRC + 0.8
Y_SRC2 = y_ntap + 1.8
src2_a1, src2_b1, src2_b2, src2_a2 = line(
    "pmos", Y_SRC2, [(x, TIA_SOURCE) for x in columns])
y_vbp2 = Y_SRC2 + TIA_SOURCE[0] + 0.48 + 0.6

TIA_LEFT, TIA_RIGHT = -x_head_a - 11.23, A_COLUMN + 9.28
EDGE = -TIA_LEFT
x_diode = TIA_RIGHT + 4.5
cap_x = x_diode + 1.7
x_rsil = cap_x + DIODE_CAP + 1.5
tap("ptap1", TIA_LEFT, x_rsil + DIODE_RSIL[0] + 1.0, Y_IN - 1.8)
tap("ntap1", TIA_LEFT, TIA_RIGHT, y_ntap)
rect("nwell", TIA_LEFT - 0.6, Y_SRC - TIA_HEAD[0] - 0.9, TIA_RIGHT + 0.6, Y_SRC2 + 2.8)

# supply straps: the tie rails are widened and stacked on the upper metals, and fed at
# both ends at equal distance from the axis, so that the A and B columns see the same drop
Y_GND = Y_IN - 3.2
rect("m1", TIA_LEFT, Y_GND, EDGE, Y_IN - 0.8)
bus(TIA_LEFT, Y_GND, EDGE, Y_GND + 2.0, "m1", "m4")
rect("m1", TIA_LEFT, y_ntap - 0.5, EDGE, y_ntap + 1.5)
via_array(0, TIA_LEFT, y_ntap - 0.5, EDGE, y_ntap + 1.5)
for x in (TIA_LEFT, EDGE - 4.0):
    bus(x, y_ntap - 0.5, x + 4.0, y_ntap + 1.5, "m2", "m5")

# gates to their tracks
for device, fraction in ((in_a1, 0.3), (in_a2, 0.7)):
    gate_to(device, y_iin, fraction=fraction)
for device, fraction in ((in_b1, 0.3), (in_b2, 0.7)):
    gate_to(device, y_rin, fraction=fraction)
for device in (pull_a, pull_b, head_a, head_b):
    gate_to(device, y_enb)
gate_to(sink_m, y_ocp)
gate_to(sink_r, y_ocn)
for device, fraction in ((src_a1, 0.3), (src_b1, 0.3), (src_b2, 0.7), (src_a2, 0.7)):
    gate_to(device, y_vbp, fraction=fraction)
for device, fraction in ((src2_a1, 0.3), (src2_b1, 0.3), (src2_b2, 0.7), (src2_a2, 0.7)):
    gate_to(device, y_vbp2, fraction=fraction)
hbar("m2", in_a1.at(0.3), TIA_RIGHT + 2.0, y_iin, 0.3)
hbar("m2", in_b1.at(0.3), TIA_RIGHT + 4.5, y_rin, 0.3)
hbar("m2", TIA_LEFT, sink_m.at(0.5), y_ocp, 0.3)
hbar("m2", TIA_LEFT, sink_r.at(0.5), y_ocn, 0.3)
drop(sink_m.drain_at(0.5), sink_m.drain_y, "m2", y_iin, "m2")
drop(sink_r.drain_at(0.5), sink_r.drain_y, "m2", y_rin, "m2")
hbar("m2", TIA_LEFT, pull_a.at(0.5), y_enb)
hbar("m2", TIA_LEFT, TIA_RIGHT - 0.3, y_vbp)
hbar("m2", src2_a1.at(0.3), TIA_RIGHT - 0.3, y_vbp2)
drop(TIA_RIGHT - 0.3, y_vbp, "m2", y_vbp2, "m2")

# outputs: vr joined over the well tie, vt above the second source row
y_vr = y_ntap + 0.5
y_vt = y_vbp2 + 1.2
for column, devices in zip(columns, ((in_a1, src_a1, src2_a1), (in_b1, src_b1, src2_b1),
                                     (in_b2, src_b2, src2_b2), (in_a2, src_a2, src2_a2))):
    straps = [(device.drain_y, "m2") for device in devices]
    if devices[0] in (in_a1, in_a2):
        spine(column, straps + [(y_vt, "m5")])
    else:
        spine(column, straps + [(y_vr, "m4")])
drop(pull_a.drain_at(0.5), pull_a.drain_y, "m2", y_vt, "m5")
drop(pull_b.drain_at(0.5), pull_b.drain_y, "m2", y_vr, "m4")


def resistor_group(center, y, size, nets):
    # mirrored resistors with a dummy at each end, dummies shorted to the rail
    width, length = size
    pitch = width + 2.0
    x = center - pitch * (len(nets) + 2) / 2 + 1.0
    ends = {}
    for index, net in enumerate([None] + nets + [None]):
        bottom, top_end = resistor("rppd", x, y, size)
        if net is None:
            rect("m1", x - 0.7, bottom[1] - 0.15, x + width / 2, bottom[1] + 0.15)
            rect("m1", x - 0.7, top_end[1] - 0.15, x + width / 2, top_end[1] + 0.15)
            rect("m1", x - 0.7, y - 1.6, x - 0.4, top_end[1] + 0.15)
        else:
            ends.setdefault(net, []).append((bottom, top_end))
        x += pitch
    return ends


# tia resistors either side of the post-amplifier, bottoms on the output bars

y_pair_tap = y_vt + 0.8
Y_RES = y_pair_tap + 2.2
tap("ptap1", -x_head_a - 4.5, A_COLUMN + 5.1, y_pair_tap)
rd = resistor_group(-A_COLUMN - 0.98, Y_RES, TIA_RD, ["a", "b", "b", "a"])
rf = resistor_group(A_COLUMN - 3.4, Y_RES, TIA_RF, ["a", "b", "b", "a"])
y_top_a, y_top_b = Y_RES + TIA_RD[1] + 1.2, Y_RES + TIA_RD[1] + 2.0
y_fb_a, y_fb_b = Y_RES + TIA_RF[1] + 1.2, Y_RES + TIA_RF[1] + 2.0

for group, tops in ((rd, {"a": y_top_a, "b": y_top_b}), (rf, {"a": y_fb_a, "b": y_fb_b})):
    for side, pairs in group.items():
        for bottom, top_end in pairs:
            if side == "a":
                drop(bottom[0], bottom[1], "m1", y_vt, "m5")
            else:
                drop(bottom[0], bottom[1], "m1", y_vr, "m4")
            drop(top_end[0], top_end[1], "m1", tops[side], "m4")
        hbar("m4", pairs[0][1][0], pairs[1][1][0], tops[side], 0.3)

hbar("m5", rd["a"][0][0][0], rf["a"][1][0][0], y_vt, 0.3)
hbar("m4", rd["b"][0][0][0], rf["b"][1][0][0], y_vr, 0.3)
drop(head_a.drain_at(0.5), head_a.drain_y, "m2", y_top_a, "m4")
drop(head_b.drain_at(0.5), head_b.drain_y, "m2", y_top_b, "m4")
hbar("m4", head_a.drain_at(0.5), rd["a"][1][1][0], y_top_a, 0.3)
hbar("m4", head_b.drain_at(0.5), rd["b"][1][1][0], y_top_b, 0.3)
supply_drop(-x_head_a - 2.69, y_pair_tap + 0.5, Y_GND + 1.0, ends=1)

# feedback returns down the channel right of the array, each ending over its own input
# track 1.2 um from the input pin
x_iin_fb, x_rin_fb = TIA_RIGHT + 1.6, TIA_RIGHT + 3.6
hbar("m4", rf["a"][1][1][0], x_iin_fb, y_fb_a, 0.3)
hbar("m4", rf["b"][1][1][0], x_rin_fb, y_fb_b, 0.3)
drop(x_iin_fb, y_fb_a, "m4", y_iin, "m3")
drop(x_rin_fb, y_fb_b, "m4", y_rin, "m3")

# dummy photodiode network beside the replica input
cap_y = y_rin - DIODE_CAP / 2
place("cmim", {"w": um(DIODE_CAP), "l": um(DIODE_CAP)}, cap_x, cap_y)
bottom, top_end = resistor("rsil", x_rsil, Y_IN + 0.4, DIODE_RSIL)
vbar("m1", bottom[0], Y_IN - 1.3, bottom[1], 0.4)
stack(top_end[0], top_end[1], "m1", "m5")
hbar("m5", cap_x + DIODE_CAP, top_end[0], top_end[1], 1.0)

y_island = y_rin
drop(x_diode, y_rin, "m2", y_island, "m5")
rect("m5", x_diode - 0.5, y_island - 0.5, x_diode + 0.5, y_island + 0.5)
rect("tv1", x_diode - 0.21, y_island - 0.21, x_diode + 0.21, y_island + 0.21)
rect("tm1", x_diode - 1.0, y_island - 1.0, cap_x + 2.0, y_island + 1.0)


# post-amplifier: cross-quad pair with its gates in the middle channel

Y_Q1 = y_pair_tap + 1.8
mp1, mn1 = line("nmos", Y_Q1, [(-4.13, PAIR), (4.13, PAIR)], source="strap")
y_low = Y_Q1 + PAIR[0] + 0.48 + 0.6
y_high = y_low + 1.0
Y_Q2 = y_high + 0.6 + 0.48 + PAIR[0]
mn2, mp2 = line("nmos", Y_Q2, [(-4.13, PAIR), (4.13, PAIR)], flip=True, source="strap")
y_q2_tap = Y_Q2 + 0.8
tap("ptap1", -13.0, 50.0, y_q2_tap)
supply_drop(-12.6, y_q2_tap + 0.5, y_pair_tap + 0.5)

# vt enters from the left on the lower track and crosses to the upper one in
# metal3; vr enters from the right and crosses back on metal4
gate_to(mp1, y_low)
gate_to(mn1, y_low)
gate_to(mp2, y_high)
gate_to(mn2, y_high, "m4")
drop(-11.0, y_vt, "m5", y_low, "m2")
hbar("m2", -11.0, -0.5, y_low, 0.3)
drop(-0.5, y_low, "m2", y_high, "m2")
hbar("m2", -0.5, mp2.at(0.5), y_high, 0.3)
drop(11.0, y_vr, "m4", y_low, "m2")
hbar("m2", 0.5, 11.0, y_low, 0.3)
stack(0.5, y_low, "m2", "m4")
vbar("m4", 0.5, y_low, y_high, 0.3)
hbar("m4", mn2.at(0.5), 0.5, y_high, 0.3)

# sources joined across the gap, tail out to the right above the pair
for device_left, device_right in ((mp1, mn1), (mn2, mp2)):
    hbar("m2", device_left.source_at(1.0), device_right.source_at(0.0), device_left.source_y, 0.5)
y_tail = y_q2_tap + 1.6
spine(7.0, [(mn1.source_y, "m2"), (mp2.source_y, "m2"), (y_tail, "m4")], 0.3)

# drains up to the loads, one short link each for dp and dn
y_dp, y_dn = y_q2_tap + 2.4, y_q2_tap + 3.6
Y_L = y_q2_tap + 4.8
load_p, load_n = -4.0 - LOAD[0] / 2, 4.0 - LOAD[0] / 2
bottom_p, top_p = resistor("rppd", load_p, Y_L, LOAD)
bottom_n, top_n = resistor("rppd", load_n, Y_L, LOAD)
drop(-5.0, mp1.drain_y, "m2", bottom_p[1], "m1")
drop(5.0, mn1.drain_y, "m2", bottom_n[1], "m1")
drop(2.0, mp2.drain_y, "m2", y_dp, "m4")
hbar("m4", -2.0, 2.0, y_dp, 0.3)
drop(-2.0, y_dp, "m4", bottom_p[1], "m1")
drop(-3.0, mn2.drain_y, "m2", y_dn, "m4")
hbar("m4", -3.0, 3.5, y_dn, 0.3)
drop(3.5, y_dn, "m4", bottom_n[1], "m1")

# common-mode sense beside the loads
sense_x = 13.4
ends = {}
for key, x in (("p", -sense_x), ("n", sense_x)):
    ends[key] = resistor("rppd", x - SENSE[0] / 2, Y_L, SENSE)
hbar("m1", -sense_x, load_p + 0.5, bottom_p[1], 0.3)
hbar("m1", load_n + LOAD[0] - 0.5, sense_x, bottom_n[1], 0.3)
y_vcms = ends["p"][1][1]
for key in ("p", "n"):
    stack(ends[key][1][0], y_vcms, "m1", "m2")
hbar("m2", -sense_x, sense_x, y_vcms, 0.3)

# bridge capacitors straight above the loads
cap_y = top_p[1] + 1.42
for x_cap, lead in ((-12.6, top_p), (0.6, top_n)):
    place("cmim", {"w": um(BRIDGE_CAP), "l": um(BRIDGE_CAP)}, x_cap, cap_y)
    x_lead, y_lead = lead
    stack(x_lead, y_lead, "m1", "m5")
    rect("m5", x_lead - 0.5, y_lead - 0.5, x_lead + 0.5, y_lead + 0.5)
    rect("tv1", x_lead - 0.21, y_lead - 0.21, x_lead + 0.21, y_lead + 0.21)
    rect("tm1", x_lead - 1.0, y_lead - 1.0, x_lead + 1.0, cap_y + 2.0)

# tail: footer, trim and tail resistor right of the pair
Y_T = y_q2_tap + 1.8
footer, trim = line("nmos", Y_T, [(27.6, FOOTER), (40.3, TRIM)])
t_gate_line = Y_T + max(FOOTER[0], TRIM[0]) + 0.48
y_enbuf, y_vtrim = t_gate_line + 0.6, t_gate_line + 1.4
gate_to(footer, y_enbuf)
gate_to(trim, y_vtrim)
hbar("m2", footer.at(0.5), 50.0, y_enbuf)
hbar("m2", trim.at(0.5), 50.0, y_vtrim)

rt_x = 15.0
bottom, top_end = resistor("rppd", rt_x, Y_T + 1.0, TAIL)
hbar("m4", 7.0, trim.drain_at(0.2), y_tail, 0.3)
drop(bottom[0], bottom[1], "m1", y_tail, "m4")
drop(trim.drain_at(0.2), trim.drain_y, "m2", y_tail, "m4")
drop(top_end[0], top_end[1], "m1", footer.drain_y, "m4")
hbar("m4", top_end[0], footer.drain_at(0.5), footer.drain_y, 0.4)
stack(footer.drain_at(0.5), footer.drain_y, "m2", "m4")


# edge: supplies

Y_TOP = cap_y + BRIDGE_CAP + 0.6
rect("m5", TIA_LEFT, Y_TOP, max(50.5, EDGE), Y_TOP + 2.0)
for x in (TIA_LEFT + 2.0, EDGE - 2.0):
    vbar("m5", x, y_ntap + 0.5, Y_TOP + 1.0, 4.0)

# port labels
for name, layer, x, y in (
        ("iin", "m2", TIA_RIGHT + 0.4, y_iin), ("rin", "m2", TIA_RIGHT + 2.4, y_rin),
        ("en_b", "m2", TIA_LEFT, y_enb), ("vbp", "m2", TIA_LEFT, y_vbp),
        ("iin_fb", "m3", x_iin_fb, y_iin), ("rin_fb", "m3", x_rin_fb, y_rin),
        ("en_buf", "m2", 50.0, y_enbuf), ("vtrim", "m2", 50.0, y_vtrim),
        ("vcms", "m2", 0.0, y_vcms),
        ("dp", "m4", 0.0, y_dp), ("dn", "m4", 0.0, y_dn),
        ("lp", "tm1", top_p[0], top_p[1]), ("ln", "tm1", top_n[0], top_n[1]),
        ("ocp", "m2", TIA_LEFT, y_ocp), ("ocn", "m2", TIA_LEFT, y_ocn),
        ("vdd", "m5", TIA_LEFT + 2.0, Y_TOP + 1.0), ("vdd", "m5", EDGE - 2.0, Y_TOP + 1.0),
        ("vss", "m4", TIA_LEFT + 1.0, Y_GND + 1.0), ("vss", "m4", EDGE - 1.0, Y_GND + 1.0)):
    label(name, layer, x, y)

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print("%s: %.1f x %.1f um" % (target, top.dbbox().width(), top.dbbox().height()))
