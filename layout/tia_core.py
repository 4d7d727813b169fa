# Layout of tia_core from the kit's PCells, wired by hand. Run: klayout -zz -r layout/tia_core.py -rd out=FILE
import pya

GRID = 0.005
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


def via(lower, x, y, columns=1, rows=1, pad=0.4):
    """Vias from metal lower to the next one up, with pads of at least pad on both."""
    upper = METALS[METALS.index(lower) + 1]
    size, pitch = (0.42, 0.84) if upper == "tm1" else (0.19, 0.5)
    span_x, span_y = (columns - 1) * pitch, (rows - 1) * pitch
    for column in range(columns):
        for row in range(rows):
            cx, cy = x - span_x / 2 + column * pitch, y - span_y / 2 + row * pitch
            rect("topvia1" if upper == "tm1" else "via" + lower[1], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    for metal in (lower, upper):
        half = max(pad, 1.64 if metal == "tm1" else 0) / 2
        enclosure = 0.42 if metal == "tm1" else 0.1 if upper == "tm1" else 0.05
        hx, hy = max(half, span_x / 2 + size / 2 + enclosure), max(half, span_y / 2 + size / 2 + enclosure)
        rect(metal, x - hx, y - hy, x + hx, y + hy)


def stack(lower, upper, x, y, columns=1, rows=1):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y, columns, rows)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
    return cell


class Mos:
    """A MOS PCell with its active's left edge at x and its bottom (or, hanging, its top) at y.

    side says where its gate bar goes: +1 above the active, -1 below. Strip 0 is the leftmost
    source/drain strip, and the even strips are the sources.
    """

    def __init__(self, kind, x, y, side, w, l, ng, hang=False):
        if hang:
            y -= w / ng
        cell = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        active = max((shape.dbox for shape in cell.each_shape(layout.layer(*LAYERS["activ"]))), key=lambda box: box.area())
        self.left, self.right = x + active.left, x + active.right
        self.bottom, self.top = y + active.bottom, y + active.top
        contacts = {round(shape.dbox.center().x, 3) for shape in cell.each_shape(layout.layer(*LAYERS["cont"]))}
        self.strips = [x + centre for centre in sorted(contacts)]
        fingers = {(round(shape.dbox.left, 3), round(shape.dbox.right, 3)) for shape in cell.each_shape(layout.layer(*LAYERS["poly"]))}
        self.poly = (x + min(left for left, _ in fingers), x + max(right for _, right in fingers))
        self.side = side

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def pads(self, strips, y):
        """Via1 onto the listed strips at height y."""
        for index in strips:
            x = self.strips[index]
            rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def extend(self, strips, y):
        """Metal1 from the listed strips to height y."""
        for index in strips:
            x = self.strips[index]
            start = self.top if y > self.top else self.bottom
            rect("m1", x - 0.08, start, x + 0.08, y)

    def even(self):
        return list(range(0, len(self.strips), 2))

    def odd(self):
        return list(range(1, len(self.strips), 2))


def gate_bar(devices, wide=False):
    """Poly bar with contacts across the gates of devices that share one, and metal1 over it."""
    side = devices[0].side
    edge = devices[0].edge(side)
    left = min(device.poly[0] for device in devices)
    right = max(device.poly[1] for device in devices)
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    near, far = edge + side * 0.1, edge + side * 0.56
    rect("poly", left, near, right, far)
    count = int((right - left - 0.3) / 0.4) + 1
    start = (left + right) / 2 - (count - 1) * 0.2
    for n in range(count):
        x = start + n * 0.4
        rect("cont", x - 0.08, edge + side * 0.25, x + 0.08, edge + side * 0.41)
    if wide:
        left, right = devices[0].left, devices[-1].right
    return rect("m1", left, edge + side * 0.2, right, edge + side * 0.46)


def bus(layer, left, right, y, width=0.3):
    return rect(layer, left - 0.2, y - width / 2, right + 0.2, y + width / 2)


# Rows, heights in um
CHANNEL = 3.6          # between the nMOS and pMOS rows of the stages
TRACK_VG = 1.0         # metal3 tracks in that channel
TRACK_STAGE = 2.4
BUS_N, BUS_P = -0.6, CHANNEL + 0.6
VDD_TAP = 7.2
VSS_TAP = -6.13
FEEDBACK_TOP = -6.75
BUS_IN, BUS_FB, REP = -7.3, -8.8, -10.5
LEFT, RIGHT = -1.0, 73.0

# Stages: nMOS width and fingers of XNk and of its load XNkL; each pMOS is twice its nMOS
STAGES = [(24, 8, 8, 4), (48, 16, 16, 8), (40, 16, 13.2, 8)]
stages = []
x = 0.0
# metal3 lines over the nMOS row from stage 1's and stage 2's output to the next gain device
lower_lines = {1: -3.0, 2: -4.0}
for number, (wn, ngn, wnl, ngnl) in enumerate(STAGES, start=1):
    pmos = Mos("pmos", x, CHANNEL, -1, 2 * wn, 0.13, 2 * ngn)
    load_x = pmos.right + 1.0
    pmos_load = Mos("pmos", load_x, CHANNEL, -1, 2 * wnl, 0.13, 2 * ngnl)
    nmos = Mos("nmos", x, 0.0, +1, wn, 0.13, ngn, hang=True)
    nmos_load = Mos("nmos", load_x, 0.0, +1, wnl, 0.13, ngnl, hang=True)
    row_n, row_p = [nmos, nmos_load], [pmos, pmos_load]
    gain = None
    if number > 1:
        gain = Mos("nmos", nmos_load.right + 1.0, 0.0, +1, 10, 0.5, 2, hang=True)
        row_n.append(gain)

    # sources to the rails, drains on metal2
    for device in row_p:
        device.extend(device.even(), VDD_TAP + 0.5)
        device.pads(device.odd(), BUS_P)
    for device in [nmos, nmos_load]:
        device.extend(device.even(), VSS_TAP + 0.39)
        device.pads(device.odd(), BUS_N)
    bus("m2", row_n[0].strips[1], row_n[-1].strips[-2], BUS_N)
    bus("m2", row_p[0].strips[1], row_p[-1].strips[-2], BUS_P)

    # gates: input block, load block tied to the output by the link
    main = gate_bar([nmos])
    gate_bar([pmos])
    rect("m1", main.left, 0.2, main.right, CHANNEL - 0.2)
    load = gate_bar([nmos_load])
    gate_bar([pmos_load])
    rect("m1", load.left, 0.2, load.right, CHANNEL - 0.2)
    link = (load.left + load.right) / 2
    bottom = lower_lines.get(number, -1.5 if number == 3 else BUS_N)
    rect("m2", link - 0.2, bottom - 0.2, link + 0.2, BUS_P + 0.2)
    via("m1", link, CHANNEL / 2)
    via("m1", (main.left + main.right) / 2, TRACK_STAGE)
    via("m2", (main.left + main.right) / 2, TRACK_STAGE)

    # gain control: drain on the output bus, source on a line from the previous link
    if gain:
        gain.pads([1], BUS_N)
        gain.pads([0, 2], lower_lines[number - 1])
        bus("m2", gain.strips[0], gain.strips[2], lower_lines[number - 1])
        bar = gate_bar([gain])
        middle = (bar.left + bar.right) / 2
        rect("m2", middle - 0.2, 0.13, middle + 0.2, TRACK_VG + 0.2)
        via("m1", middle, 0.33, pad=0)
        via("m2", middle, TRACK_VG)
        via("m2", (gain.strips[0] + gain.strips[2]) / 2, lower_lines[number - 1])
    stages.append({"main": (main.left + main.right) / 2, "link": link, "gain": gain})
    x = pmos_load.right + 2.0

# Stage inputs and the lines between stages
via("m2", stages[0]["link"], TRACK_STAGE)
via("m2", stages[1]["link"], TRACK_STAGE)
rect("m3", LEFT - 0.5, TRACK_STAGE - 0.15, stages[0]["main"] + 0.2, TRACK_STAGE + 0.15)
rect("m3", stages[0]["link"] - 0.2, TRACK_STAGE - 0.15, stages[1]["main"] + 0.2, TRACK_STAGE + 0.15)
rect("m3", stages[1]["link"] - 0.2, TRACK_STAGE - 0.15, stages[2]["main"] + 0.2, TRACK_STAGE + 0.15)
for number in (1, 2):
    line = lower_lines[number]
    via("m2", stages[number - 1]["link"], line)
    gain = stages[number]["gain"]
    rect("m3", stages[number - 1]["link"] - 0.2, line - 0.15, (gain.strips[0] + gain.strips[2]) / 2 + 0.2, line + 0.15)

# vg along the channel and down the right side
VG_COLUMN = 72.0
rect("m3", stages[1]["gain"].strips[1] - 0.2, TRACK_VG - 0.15, VG_COLUMN + 0.2, TRACK_VG + 0.15)
via("m3", VG_COLUMN, TRACK_VG)

# Rails with their ties
pcell("ntap1", LEFT, VDD_TAP, w=f"{RIGHT - LEFT}u", l="1u")
pcell("ptap1", LEFT, VSS_TAP, w=f"{RIGHT - LEFT}u", l="0.78u")
rect("nwell", LEFT - 0.6, CHANNEL / 2, RIGHT + 0.6, VDD_TAP + 1.6)
rect("m1", -7.2, VDD_TAP, RIGHT, VDD_TAP + 1.0)
rect("m1", -10.2, VSS_TAP, RIGHT, VSS_TAP + 0.78)

# Feedback row under the stages: M11, M10P, then M10 and its replica between dummies
m11 = Mos("nmos", 0.0, FEEDBACK_TOP, -1, 160, 0.13, 32, hang=True)
m10p = Mos("nmos", 38.0, FEEDBACK_TOP, -1, 40, 1.0, 8, hang=True)
group = []
x = 50.0
# dummy, two fingers of M10, the replica, two fingers of M10, dummy
for width, fingers in [(6, 1), (12, 2), (6, 1), (12, 2), (6, 1)]:
    device = Mos("nmos", x, FEEDBACK_TOP, -1, width, 0.5, fingers, hang=True)
    group.append(device)
    x = device.right + 0.6
m10a, replica, m10b = group[1:4]

m11.extend(m11.even(), VSS_TAP + 0.39)
m11.pads(m11.odd(), BUS_IN)
for device in [m10p, m10a, m10b]:
    device.pads(device.odd(), BUS_IN)
    device.pads(device.even(), BUS_FB)
for dummy in (group[0], group[-1]):
    dummy.extend([0, 1], VSS_TAP + 0.39)
    bar = gate_bar([dummy], wide=True)
    dummy.extend([0, 1], bar.center().y)
bus("m2", LEFT - 0.5, m10b.strips[1], BUS_IN)
bus("m2", m10p.strips[0], m10b.strips[-1], BUS_FB)

# in from stage 1's gate down the left side
IN_COLUMN = LEFT - 0.5
rect("m3", IN_COLUMN - 0.2, BUS_IN - 0.2, IN_COLUMN + 0.2, TRACK_STAGE + 0.15)
via("m2", IN_COLUMN, BUS_IN)

# vg: replica diode, shared bar of M10 and replica, track from the right side
vg_bar = gate_bar([m10a, replica, m10b])
replica.extend([1], vg_bar.center().y)
VG_TRACK_LOW = -14.0
rect("m4", VG_COLUMN - 0.2, VG_TRACK_LOW - 0.2, VG_COLUMN + 0.2, TRACK_VG + 0.2)
via("m3", VG_COLUMN, VG_TRACK_LOW)
middle = replica.strips[1]
rect("m3", middle - 0.2, VG_TRACK_LOW - 0.15, VG_COLUMN + 0.2, VG_TRACK_LOW + 0.15)
rect("m2", middle - 0.2, VG_TRACK_LOW - 0.2, middle + 0.2, vg_bar.center().y + 0.2)
via("m2", middle, VG_TRACK_LOW)
via("m1", middle, vg_bar.center().y, pad=0)

# M10P's gate and M11's gate
vgp_bar = gate_bar([m10p])
shg_bar = gate_bar([m11])

# R1 and R2: unit strips, R1 in the middle, five units of R2 on each side and a dummy at each end
# R2 is ten 2 um units, so LVS finds its 20 um. Each unit brings its own two heads, which makes
# R2 about 11.7 kohm against 10.4 kohm for one strip; the ratio of the units is what the divider keeps.
UNIT = 2.0
PITCH = 1.5
R_BOTTOM = -16.43
heads = []
for n in range(13):
    x = 0.5 + n * PITCH
    pcell("rppd", x, R_BOTTOM, w="0.5u", l=f"{UNIT}u", b=0)
    heads.append(x + 0.25)
low, high = R_BOTTOM - 0.28, R_BOTTOM + UNIT + 0.28


def join(first, second, y):
    rect("m1", heads[first] - 0.23, y - 0.15, heads[second] + 0.23, y + 0.15)


# series chain of R2 from the tap at R1's top: right group, jump under R1, left group to vss
join(6, 7, high)
join(7, 8, low)
join(8, 9, high)
join(9, 10, low)
join(10, 11, high)
for index in (11, 5):
    via("m1", heads[index], low, pad=0.3)
rect("m2", heads[5] - 0.15, low - 0.15, heads[11] + 0.15, low + 0.15)
join(5, 4, high)
join(4, 3, low)
join(3, 2, high)
join(2, 1, low)
join(1, 0, high)

# dummies tied to vss
for index, offset in ((0, -0.5), (12, 0.5)):
    x = heads[index] + offset
    rect("m1", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
    for y in (low, high):
        rect("m1", min(x, heads[index]) - 0.15, y - 0.15, max(x, heads[index]) + 0.15, y + 0.15)
    via("m1", heads[index], high, pad=0.3)
rect("m2", heads[0] - 0.15, high - 0.15, heads[12] + 0.15, high + 0.15)
VSS_COLUMN = -9.0
rect("m1", VSS_COLUMN - 0.3, high - 0.15, heads[0] - 0.5, high + 0.15)
stack("m1", "m5", VSS_COLUMN, high)

# tap to M11's gate
tap_x = heads[6]
rect("m1", tap_x - 0.15, high, tap_x + 0.15, shg_bar.center().y)

# rep from the replica's source to the low-pass
via("m1", replica.strips[0], REP)
via("m2", replica.strips[0], REP)
# XRLP folded into two 48 um strips in series, so both ends lie at the top
RLP_X = 77.75
RLP_HALF = 48.0
rlp_bottom = -1.5 - 0.28 - RLP_HALF
for n in range(2):
    pcell("rppd", RLP_X + 2.0 * n, rlp_bottom, w="0.5u", l=f"{RLP_HALF}u", b=0)
rlp_heads = [RLP_X + 0.25, RLP_X + 2.25]
rlp_low, rlp_high = rlp_bottom - 0.28, rlp_bottom + RLP_HALF + 0.28
rect("m1", rlp_heads[0] - 0.23, rlp_low - 0.15, rlp_heads[1] + 0.23, rlp_low + 0.15)
REP_RIGHT = 82.0
rect("m3", replica.strips[0] - 0.2, REP - 0.15, REP_RIGHT + 0.2, REP + 0.15)
rect("m3", rlp_heads[1] - 0.15, REP - 0.15, rlp_heads[1] + 0.15, rlp_high + 0.15)
stack("m1", "m3", rlp_heads[1], rlp_high)

# out from stage 3's link to the low-pass
via("m2", stages[2]["link"], rlp_high)
rect("m3", stages[2]["link"] - 0.2, rlp_high - 0.15, rlp_heads[0] + 0.2, rlp_high + 0.15)
stack("m1", "m3", rlp_heads[0], rlp_high)

# Capacitors: the low-pass one beside the rows, two decoupling ones under the rows and eight below
CLP_X, CLP_Y = 85.0, -62.0
pcell("cmim", CLP_X, CLP_Y, w="73u", l="73u")
stack("m3", "tm1", REP_RIGHT, REP)
rect("tm1", REP_RIGHT - 0.82, REP - 0.82, CLP_X + 2.0, REP + 0.82)

DECAP, DECAP_PITCH = 36.5, 38.5
DECAP_X, DECAP_TOP = -10.0, -30.0
places = [(0, 0), (1, 0)] + [(column, row) for row in (1, 2) for column in range(4)]
for column, row in places:
    pcell("cmim", DECAP_X + column * DECAP_PITCH, DECAP_TOP - DECAP - row * DECAP_PITCH, w=f"{DECAP}u", l=f"{DECAP}u")
upper_right = DECAP_X + DECAP_PITCH + DECAP
lower_right = DECAP_X + 3 * DECAP_PITCH + DECAP
lower_top = DECAP_TOP - DECAP_PITCH
bottom = DECAP_TOP - DECAP - 2 * DECAP_PITCH
rect("tm1", DECAP_X - 0.02, lower_top - DECAP, upper_right + 0.02, DECAP_TOP + 0.02)
rect("tm1", DECAP_X - 0.02, bottom - 0.02, lower_right + 0.02, lower_top + 0.02)
rect("m5", DECAP_X - 0.6, lower_top - DECAP, upper_right + 0.6, DECAP_TOP + 0.6)
rect("m5", DECAP_X - 0.6, bottom - 0.6, lower_right + 0.6, lower_top + 0.6)
rect("m5", CLP_X + 10.0, lower_top, CLP_X + 50.0, CLP_Y)

# Supplies to the capacitors: vss on metal5, vdd on topmetal1
stack("m1", "m5", VSS_COLUMN, VSS_TAP + 0.39, columns=2)
rect("m5", VSS_COLUMN - 0.8, DECAP_TOP, VSS_COLUMN + 0.8, VSS_TAP + 0.78)
VDD_COLUMN = -5.5
stack("m1", "tm1", VDD_COLUMN, VDD_TAP + 0.5, columns=2, rows=2)
rect("tm1", VDD_COLUMN - 1.3, DECAP_TOP, VDD_COLUMN + 1.3, VDD_TAP + 1.3)

# Port labels
label("m3", "in", IN_COLUMN, -2.0)
label("m3", "out", (stages[2]["link"] + rlp_heads[0]) / 2, rlp_high)
label("m2", "fb", (m10p.strips[0] + m10b.strips[-1]) / 2, BUS_FB)
label("m4", "vg", VG_COLUMN, -6.0)
label("m1", "vgp", (vgp_bar.left + vgp_bar.right) / 2, vgp_bar.center().y)
label("m1", "vsh", heads[6], low)
label("m3", "rep", (replica.strips[0] + REP_RIGHT) / 2 + 3.0, REP)
label("m1", "vdd", 20.0, VDD_TAP + 0.5)
label("m1", "vss", 20.0, VSS_TAP + 0.39)

layout.write(out)
