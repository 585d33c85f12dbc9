import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# device sizes: finger width, length and fingers of one drawn device, in um
TIA_INPUT = (2.0, 0.15, 24)     # xm1a or xm1b
TIA_SOURCE = (2.0, 0.30, 32)    # xsrca or xsrcb
TIA_HEAD = (4.0, 0.30, 6)
TIA_PULL = (0.5, 0.13, 1)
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

    def __init__(self, kind, x, y, size, source="rail", flip=False, rail=1.0):
        finger, length, fingers = size
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.height = finger
        self.x, self.y, self.flip = snap(x), snap(y), flip
        self.fingers, self.length = fingers, length
        place(kind, {"w": um(finger * fingers), "l": um(length), "ng": str(fingers)},
              x, y, db.DTrans.M0 if flip else db.DTrans.R0)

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
            self.strap(strips[1::2], h / 2, max(0.4, h / 2))
        else:
            self.source_y = self.gy(0.3 * h)
            self.drain_y = self.gy(0.7 * h)
            self.strap(strips[0::2], 0.3 * h, 0.3 * h)
            self.strap(strips[1::2], 0.7 * h, 0.3 * h)

    def gy(self, y):
        return self.y - y if self.flip else self.y + y

    def gx(self, x):
        return self.x + x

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


def row_width(sizes):
    widths = [size[2] * (size[1] + 0.38) + 0.3 for size in sizes]
    ends = [2 * (size[1] + 0.38) + 0.3 for size in (sizes[0], sizes[-1])]
    return sum(widths) + sum(ends) + (len(sizes) + 1) * GAP + 2 * 0.5


def row(kind, center, y, sizes, flip=False, source="rail"):
    # devices left to right, gates on one line, a dummy at each end
    tallest = max(size[0] for size in sizes)
    sign = -1 if flip else 1

    def base(size):
        return y + sign * (tallest - size[0]), 1.0 + tallest - size[0]

    x = center - row_width(sizes) / 2 + 0.5
    devices = []
    y_base, rail = base(sizes[0])
    first = dummy(kind, x, y_base, sizes[0], flip, rail)
    x += first.width + GAP
    for size in sizes:
        y_base, rail = base(size)
        device = Mos(kind, x, y_base, size, source, flip, rail)
        devices.append(device)
        x += device.width + GAP
    y_base, rail = base(sizes[-1])
    dummy(kind, x, y_base, sizes[-1], flip, rail)
    return devices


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


# tia pair: input row, channel, source row

TIA_AXIS = 33.0
Y_IN = 6.0
tia_width = row_width([TIA_HEAD] + [TIA_SOURCE] * 4 + [TIA_HEAD])
TIA_LEFT, TIA_RIGHT = TIA_AXIS - tia_width / 2 - 1.0, TIA_AXIS + tia_width / 2 + 1.0

pull_a, in_a1, in_b1, in_b2, in_a2, pull_b = row(
    "nmos", TIA_AXIS, Y_IN, [TIA_PULL] + [TIA_INPUT] * 4 + [TIA_PULL])

gate_line = Y_IN + TIA_INPUT[0] + 0.48
y_iin, y_rin, y_enb, y_vbp = (gate_line + 0.6 + 0.8 * k for k in range(4))
y_vt, y_vr = y_iin + 0.4, y_enb + 0.4
Y_SRC = y_vbp + 0.6 + 0.48 + max(TIA_SOURCE[0], TIA_HEAD[0])
head_a, src_a1, src_b1, src_b2, src_a2, head_b = row(
    "pmos", TIA_AXIS, Y_SRC, [TIA_HEAD] + [TIA_SOURCE] * 4 + [TIA_HEAD], flip=True)
y_ntap = Y_SRC + 0.8
tap("ntap1", TIA_LEFT, TIA_RIGHT, y_ntap)
rect("nwell", TIA_LEFT - 0.6, Y_SRC - max(TIA_SOURCE[0], TIA_HEAD[0]) - 0.9,
     TIA_RIGHT + 0.6, y_ntap + 1.6)

# gates to their tracks
for device in (in_a1, in_a2):
    gate_to(device, y_iin)
for device in (in_b1, in_b2):
    gate_to(device, y_rin)
for device in (pull_a, pull_b, head_a, head_b):
    gate_to(device, y_enb)
for device in (src_a1, src_b1, src_b2, src_a2):
    gate_to(device, y_vbp)
hbar("m2", TIA_LEFT, in_a2.at(0.5), y_iin)
hbar("m2", in_b1.at(0.5), TIA_RIGHT + 3.0, y_rin)
hbar("m2", TIA_LEFT, TIA_RIGHT, y_enb)
hbar("m2", TIA_LEFT, TIA_RIGHT, y_vbp)

# drains to the output trunks
for device, y in ((in_a1, y_vt), (in_a2, y_vt), (pull_a, y_vt),
                  (in_b1, y_vr), (in_b2, y_vr), (pull_b, y_vr)):
    drop(device.drain_at(0.3), device.drain_y, "m2", y, "m4")
for device, y in ((src_a1, y_vt), (src_a2, y_vt), (src_b1, y_vr), (src_b2, y_vr)):
    drop(device.drain_at(0.6), device.drain_y, "m2", y, "m4")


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


# tia resistors, above the source row

y_vt2, y_vr2 = y_ntap + 1.0, y_ntap + 1.8
y_res_tap = y_ntap + 2.2
Y_RES = y_res_tap + 2.2
tap("ptap1", TIA_LEFT, TIA_RIGHT + 2.5, y_res_tap)
rd = resistor_group(TIA_AXIS - 10.0, Y_RES, TIA_RD, ["a", "b", "b", "a"])
rf = resistor_group(TIA_AXIS + 10.0, Y_RES, TIA_RF, ["a", "b", "b", "a"])
y_top_a, y_top_b, y_fb_a, y_fb_b = (Y_RES + TIA_RD[1] + 1.2 + 0.8 * k for k in range(4))

for group, tops in ((rd, {"a": y_top_a, "b": y_top_b}), (rf, {"a": y_fb_a, "b": y_fb_b})):
    for side, pairs in group.items():
        trunk = y_vt2 if side == "a" else y_vr2
        for bottom, top_end in pairs:
            drop(bottom[0], bottom[1], "m1", trunk, "m4")
            drop(top_end[0], top_end[1], "m1", tops[side], "m4")
        hbar("m4", pairs[0][1][0], pairs[1][1][0], tops[side])

drop(head_a.drain_at(0.5), head_a.drain_y, "m2", y_top_a, "m4")
drop(head_b.drain_at(0.5), head_b.drain_y, "m2", y_top_b, "m4")
hbar("m4", head_a.drain_at(0.5), rd["a"][1][1][0], y_top_a)
hbar("m4", rd["b"][0][1][0], head_b.drain_at(0.5), y_top_b)

# output trunks, joined at the row ends
x_vt, x_vr = TIA_LEFT - 1.0, TIA_RIGHT + 1.0
hbar("m4", x_vt, rf["a"][1][0][0], y_vt2)
hbar("m4", rd["b"][0][0][0], x_vr, y_vr2)
drop(x_vt, y_vt, "m4", y_vt2, "m4")
drop(x_vr, y_vr, "m4", y_vr2, "m4")

# dummy photodiode network beside the replica input, above its resistors
x_diode = TIA_RIGHT + 3.0
x_vss = TIA_RIGHT + 2.0
bottom, top_end = resistor("rsil", x_vss - DIODE_RSIL[0] / 2, y_fb_b + 2.0, DIODE_RSIL)
drop(x_vss, y_res_tap + 0.5, "m1", bottom[1], "m1")
cap_x, cap_y = x_diode - 1.7 - DIODE_CAP, top_end[1] + 1.5
place("cmim", {"w": um(DIODE_CAP), "l": um(DIODE_CAP)}, cap_x, cap_y)
rect("m5", x_vss - 0.5, top_end[1] - 0.5, x_vss + 0.5, cap_y)
stack(x_vss, top_end[1], "m1", "m5")

y_island = cap_y + DIODE_CAP / 2
drop(x_diode, y_rin, "m2", y_island, "m4")
stack(x_diode, y_island, "m4", "m5")
rect("m5", x_diode - 0.5, y_island - 0.5, x_diode + 0.5, y_island + 0.5)
rect("tv1", x_diode - 0.21, y_island - 0.21, x_diode + 0.21, y_island + 0.21)
rect("tm1", cap_x + DIODE_CAP - 2.0, y_island - 1.0, x_diode + 1.0, y_island + 1.0)


# post-amplifier: cross-quad pair

quad_width = row_width([PAIR, PAIR])
tail_width = row_width([FOOTER, TRIM])
P_AXIS = TIA_RIGHT + 10.0 + max(quad_width, tail_width) / 2
P_LEFT = P_AXIS - max(quad_width, tail_width) / 2 - 3.0
P_RIGHT = P_AXIS + max(quad_width, tail_width) / 2 + 8.0
tap("ptap1", TIA_LEFT, P_RIGHT, Y_IN - 1.8)

mp1, mn1 = row("nmos", P_AXIS, Y_IN, [PAIR, PAIR], source="strap")
p_gate_line = Y_IN + PAIR[0] + 0.48
y_pvt, y_pvr = p_gate_line + 0.6, p_gate_line + 1.4
y_dp, y_tail, y_dn = y_pvt - 0.3, y_pvt + 0.5, y_pvr + 0.4
Y_P2 = y_pvr + 0.6 + 0.48 + PAIR[0]
mn2, mp2 = row("nmos", P_AXIS, Y_P2, [PAIR, PAIR], flip=True, source="strap")
tap("ptap1", P_LEFT, P_RIGHT, Y_P2 + 0.8)

for device, y, fraction in ((mp1, y_pvt, 0.45), (mn1, y_pvr, 0.45),
                            (mn2, y_pvr, 0.58), (mp2, y_pvt, 0.58)):
    gate_to(device, y, fraction=fraction)
x_pin_vt, x_pin_vr = P_LEFT - 1.0, P_LEFT - 2.0
hbar("m2", x_pin_vt, mp2.at(0.58), y_pvt)
hbar("m2", x_pin_vr, mn1.at(0.45), y_pvr)
hbar("m4", x_vt, x_pin_vt, y_vt)
hbar("m4", in_b1.drain_at(0.3), x_pin_vr, y_vr)
drop(x_pin_vt, y_vt, "m4", y_pvt, "m2")
drop(x_pin_vr, y_vr, "m4", y_pvr, "m2")

for device, drain_y in ((mp1, y_dp), (mn1, y_dn)):
    drop(device.drain_at(0.1), device.drain_y, "m2", drain_y, "m4")
    drop(device.source_at(0.37), device.source_y, "m2", y_tail, "m4")
for device, drain_y in ((mn2, y_dn), (mp2, y_dp)):
    drop(device.drain_at(0.63), device.drain_y, "m2", drain_y, "m4")
    drop(device.source_at(0.9), device.source_y, "m2", y_tail, "m4")
x_dp, x_dn = P_LEFT + 1.5, P_RIGHT - 7.0
hbar("m4", x_dp, x_dn, y_dp)
hbar("m4", x_dp, x_dn, y_dn)
hbar("m4", mp1.source_at(0.37), mp2.source_at(0.9), y_tail)

# tail: footer, trim and tail resistor

Y_P3 = Y_P2 + 2.6
footer, trim = row("nmos", P_AXIS, Y_P3, [FOOTER, TRIM])
p3_gate_line = Y_P3 + max(FOOTER[0], TRIM[0]) + 0.48
y_enbuf, y_vtrim = p3_gate_line + 0.6, p3_gate_line + 1.4
y_tail2, y_foot, y_dp2, y_dn2 = (y_vtrim + 0.8 * k for k in range(1, 5))
gate_to(footer, y_enbuf)
gate_to(trim, y_vtrim)
hbar("m2", footer.at(0.5), P_RIGHT, y_enbuf)
hbar("m2", trim.at(0.5), P_RIGHT, y_vtrim)

drop(P_AXIS, y_tail, "m4", y_tail2, "m4")
drop(trim.drain_at(0.5), trim.drain_y, "m2", y_tail2, "m4")
drop(footer.drain_at(0.3), footer.drain_y, "m2", y_foot, "m4")
rt_x = P_AXIS + tail_width / 2 + 1.5
bottom, top_end = resistor("rppd", rt_x, Y_P3 + 0.5, TAIL)
drop(bottom[0] - 1.0, bottom[1], "m1", y_foot, "m4")
drop(top_end[0] + 1.0, top_end[1], "m1", y_tail2, "m4")
hbar("m4", min(P_AXIS, trim.drain_at(0.5)), top_end[0] + 1.0, y_tail2)
hbar("m4", footer.drain_at(0.3), bottom[0] - 1.0, y_foot)

# loads, bridge capacitors and common-mode sense

Y_L = y_dn2 + 1.5
drop(x_dp, y_dp, "m4", y_dp2, "m4")
drop(x_dn, y_dn, "m4", y_dn2, "m4")
load_p, load_n = P_AXIS - 1.0 - LOAD[0], P_AXIS + 1.0
sense_p, sense_n = P_AXIS - 12.0, P_AXIS + 11.5
ends = {}
for net, x, size in (("p", load_p, LOAD), ("n", load_n, LOAD)):
    ends[net] = resistor("rppd", x, Y_L, size)
for net, x in (("p", sense_p), ("n", sense_n)):
    ends["s" + net] = resistor("rppd", x, Y_L, SENSE)
for net, y in (("p", y_dp2), ("n", y_dn2)):
    for key in (net, "s" + net):
        drop(ends[key][0][0], ends[key][0][1], "m1", y, "m4")
hbar("m4", x_dp, P_RIGHT, y_dp2)
hbar("m4", ends["p"][0][0], P_RIGHT, y_dn2)
y_vcms = Y_L + SENSE[1] + 1.5
for key in ("sp", "sn"):
    drop(ends[key][1][0], ends[key][1][1], "m1", y_vcms, "m4")
hbar("m4", ends["sp"][1][0], ends["sn"][1][0], y_vcms)

cap_y = ends["p"][1][1] + 1.4
cap_side = BRIDGE_CAP + 1.2
for key, x in (("p", P_AXIS - 1.0 - cap_side + 0.6), ("n", P_AXIS + 1.0 + 0.6)):
    place("cmim", {"w": um(BRIDGE_CAP), "l": um(BRIDGE_CAP)}, x, cap_y)
    x_lead, y_lead = ends[key][1]
    stack(x_lead, y_lead, "m1", "m5")
    rect("m5", x_lead - 0.5, y_lead - 0.5, x_lead + 0.5, y_lead + 0.5)
    rect("tv1", x_lead - 0.21, y_lead - 0.21, x_lead + 0.21, y_lead + 0.21)
    ends["c" + key] = (x + BRIDGE_CAP / 2, y_lead)


# edge: supplies and coil ports

Y_TOP = max(y_vcms, cap_y + BRIDGE_CAP + 0.6) + 3.0
rect("m5", TIA_LEFT, Y_TOP - 2.0, P_RIGHT, Y_TOP)
for key in ("p", "n"):
    x_lead, y_lead = ends[key][1]
    rect("tm1", x_lead - 1.0, y_lead - 1.0, x_lead + 1.0, Y_TOP)
    x_plate = ends["c" + key][0]
    rect("m5", x_plate - 1.0, cap_y, x_plate + 1.0, Y_TOP - 1.0)

x_vdd = TIA_LEFT + 0.5
drop(x_vdd, y_ntap + 0.5, "m1", Y_TOP - 1.0, "m5")
for x, y in ((x_vss, y_res_tap + 0.5), (P_LEFT + 0.5, Y_P2 + 1.3)):
    drop(x, y, "m1", Y_IN - 1.3, "m1")

# port labels
for name, layer, x, y in (
        ("iin", "m2", TIA_LEFT, y_iin), ("rin", "m2", x_diode, y_rin),
        ("en_b", "m2", TIA_LEFT, y_enb), ("vbp", "m2", TIA_LEFT, y_vbp),
        ("iin_fb", "m4", rf["a"][0][1][0], y_fb_a), ("rin_fb", "m4", rf["b"][0][1][0], y_fb_b),
        ("en_buf", "m2", P_RIGHT, y_enbuf), ("vtrim", "m2", P_RIGHT, y_vtrim),
        ("vcms", "m4", ends["sp"][1][0], y_vcms),
        ("dp", "m4", P_RIGHT, y_dp2), ("dn", "m4", P_RIGHT, y_dn2),
        ("lp", "tm1", ends["p"][1][0], Y_TOP - 0.5), ("ln", "tm1", ends["n"][1][0], Y_TOP - 0.5),
        ("vdd", "m5", TIA_LEFT + 1.0, Y_TOP - 1.0), ("vss", "m1", TIA_LEFT + 1.0, Y_IN - 1.3)):
    label(name, layer, x, y)

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print("%s: %.1f x %.1f um" % (target, top.dbbox().width(), top.dbbox().height()))
