# ==============================================================================
# gibis_int1.py  Layout of the first integrator core
# ==============================================================================
import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS   = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# metal stack, cut between each layer and the next, cut size, pad size
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS  = {"li": ("mcon", 0.17), "met1": ("via1", 0.15),
         "met2": ("via2", 0.20), "met3": ("via3", 0.20)}
PADS  = {"li": 0.33, "met1": 0.36, "met2": 0.40, "met3": 0.50, "met4": 0.50}

GATE_GAP = 0.45     # diffusion edge to poly bar
BAR      = 0.33     # poly bar height
MIM_UNIT = 6.92     # 100 fF unit of cap_mim_m3_1


layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("gibis_int1")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, lower, upper):
    """Cuts and pads from one metal of the stack up to another at one point."""
    first, last = STACK.index(lower), STACK.index(upper)
    for level in range(first, last):
        cut, size = CUTS[STACK[level]]
        square(cut, x, y, size)
    for level in range(first, last + 1):
        square(STACK[level], x, y, PADS[STACK[level]])


def label(layer, x, y, text):
    for table in (LABELS, PINS):
        target = layout.layer(*table[layer])
        top.shapes(target).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(snap(x), snap(y)))))
    square(layer, x, y, 0.3)


# ------------------------------------------------------------------------------
# Transistor with fingers
# ------------------------------------------------------------------------------
class Mos:
    """Fingers side by side. strips holds the net of every source or drain
    strip, gates the (net, side) of every gate, side "top", "bot" or "pad"
    (a dummy whose gate is tied to the strip beside it)."""

    def __init__(self, kind, xc, y0, w, l, strips, gates, sd=0.40, m1=0.29, lvt=False):
        self.kind, self.w, self.l, self.y0 = kind, w, l, y0
        self.pitch = sd + l
        self.width = len(strips) * sd + len(gates) * l
        self.x0 = xc - self.width / 2
        self.strips, self.gates = strips, gates
        self.xs = [self.x0 + sd / 2 + j * self.pitch for j in range(len(strips))]
        self.xg = [self.x0 + sd + l / 2 + i * self.pitch for i in range(len(gates))]
        self.bar_y = {"top": y0 + w + GATE_GAP + BAR / 2, "bot": y0 - GATE_GAP - BAR / 2}
        self.m1 = m1
        self.draw(lvt)

    def draw(self, lvt):
        x0, y0, w, l = self.x0, self.y0, self.w, self.l
        x1 = x0 + self.width
        box("diff", x0, y0, x1, y0 + w)
        box("nsdm" if self.kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if lvt:
            box("lvtn", x0 - 0.18, y0 - 0.18 - 0.8, x1 + 0.18, y0 + w + 0.18 + 0.8)

        # source and drain strips
        li_half = 0.085 if w > 1.0 else 0.115
        for x in self.xs:
            y = y0 + 0.13
            while y + 0.17 <= y0 + w - 0.12 + 1e-9:
                square("licon", x, y + 0.085, 0.17)
                last = y + 0.17
                y += 0.34
            box("li", x - li_half, y0 + 0.05, x + li_half, max(y0 + w - 0.05, last + 0.08))
            y = y0 + 0.13
            while y + 0.17 <= y0 + w - 0.12 + 1e-9:
                square("mcon", x, y + 0.085, 0.17)
                y += 0.36
            box("met1", x - self.m1 / 2, y0 - 0.05, x + self.m1 / 2, y0 + w + 0.05)

        # gates and their bars
        for side in ("top", "bot"):
            members = [i for i, (net, where) in enumerate(self.gates) if where == side]
            if members:
                self.bar(side, [self.xg[i] for i in members])
        for i, (net, where) in enumerate(self.gates):
            low = self.bar_y["bot"] - BAR / 2 if where == "bot" else y0 - 0.13
            high = self.bar_y["top"] + BAR / 2 if where in ("top", "pad") else y0 + w + 0.13
            box("poly", self.xg[i] - l / 2, low, self.xg[i] + l / 2, high)
            if where == "pad":
                self.pad(i)

    def bar(self, side, xs):
        yc = self.bar_y[side]
        half = max(self.l / 2, 0.165)
        box("poly", xs[0] - half, yc - BAR / 2, xs[-1] + half, yc + BAR / 2)
        for x in xs:
            square("licon", x, yc, 0.17)
            square("mcon", x, yc, 0.17)
        box("npc", xs[0] - 0.185, yc - 0.185, xs[-1] + 0.185, yc + 0.185)
        box("li", xs[0] - 0.165, yc - 0.165, xs[-1] + 0.165, yc + 0.165)
        box("met1", xs[0] - 0.145, yc - 0.145, xs[-1] + 0.145, yc + 0.145)

    def pad(self, i):
        """Dummy gate contacted on top and tied by li1 to the outer strip."""
        yc = self.bar_y["top"]
        x = self.xg[i]
        strip = self.xs[i] if i == 0 else self.xs[i + 1]
        half = max(self.l / 2, 0.165)
        box("poly", x - half, yc - BAR / 2, x + half, yc + BAR / 2)
        square("licon", x, yc, 0.17)
        box("npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        box("li", min(x, strip) - 0.165, yc - 0.165, max(x, strip) + 0.165, yc + 0.165)
        box("li", strip - 0.085, self.y0 + self.w - 0.1, strip + 0.085, yc)

    def lane(self, net, y, reach=()):
        """met2 bus at height y over every strip of net, out to the x of reach."""
        xs = [x for x, strip in zip(self.xs, self.strips) if strip == net]
        for x in xs:
            square("via1", x, y, 0.15)
        ends = xs + list(reach)
        box("met2", min(ends) - 0.3, y - 0.2, max(ends) + 0.3, y + 0.2)

    def extend(self, net, y):
        """met1 of every strip of net carried on to a rail at height y."""
        for x, strip in zip(self.xs, self.strips):
            if strip == net:
                box("met1", x - self.m1 / 2, min(y, self.y0), x + self.m1 / 2, max(y, self.y0 + self.w))

    def top_edge(self):
        return self.y0 + self.w + (GATE_GAP + BAR if any(g[1] != "bot" for g in self.gates) else 0.13)

    def bottom_edge(self):
        return self.y0 - (GATE_GAP + BAR if any(g[1] == "bot" for g in self.gates) else 0.13)


def tap(kind, x1, x2, y, rail_x1=None, rail_x2=None):
    """Substrate (p) or well (n) tap strip 0.6 um high with its met1 rail."""
    box("tap", x1, y, x2, y + 0.6)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.725)
    x = x1 + 0.25
    while x + 0.17 <= x2 - 0.2:
        square("licon", x + 0.085, y + 0.3, 0.17)
        square("mcon", x + 0.085, y + 0.3, 0.17)
        x += 0.5
    box("li", x1 + 0.1, y + 0.135, x2 - 0.1, y + 0.465)
    box("met1", rail_x1 if rail_x1 is not None else x1, y + 0.05,
        rail_x2 if rail_x2 is not None else x2, y + 0.55)
    return y + 0.3


# ------------------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------------------
def mim(x0, y0, size, edge):
    """capm on its met3 bottom plate, contacted by one row of via3 along the top
    or bottom edge. met4 covers only that row, because Magic adds met4 over
    capm to the wiring as if capm were met3, about 4 fF on a 100 fF unit."""
    box("capm", x0, y0, x0 + size, y0 + size)
    box("met3", x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    y = y0 + size - 0.4 if edge == "top" else y0 + 0.4
    box("met4", x0 + 0.1, y - 0.3, x0 + size - 0.1, y + 0.3)
    count = int((size - 0.6) // 0.8) + 1
    start = (size - (count - 1) * 0.8) / 2
    for i in range(count):
        square("via3", x0 + start + 0.8 * i, y, 0.2)


# ==============================================================================
# OTA rows, bottom to top
# ==============================================================================
RAIL_VSS = (-18.6, 16.0)
RAIL_VDD = (-16.0, 18.6)

y = 0.0
ptap0 = tap("p", -16.0, 16.0, y, *RAIL_VSS)

# tail, 12 fingers of 21 um
y += 0.6 + 1.2
tail = Mos("n", 0.0, y, 21.0, 2.0, ["vss" if j % 2 == 0 else "tail" for j in range(13)],
           [("vbn", "top")] * 12)
tail.extend("vss", ptap0)
tail.lane("tail", tail.y0 + tail.w - 1.0)

ptap1 = tap("p", -16.0, 16.0, tail.top_edge() + 1.0, *RAIL_VSS)

# input pair, units of two fingers ABBA, a dummy at each end
PAIR = "ABBAABBAABBA"
strips = ["tail"]
gates = [("tail", "pad")]
for unit in PAIR:
    drain = "x_p" if unit == "A" else "x_n"
    gate = ("sum_p", "bot") if unit == "A" else ("sum_n", "top")
    strips += ["tail", drain]
    gates += [gate, gate]
strips += ["tail", "tail"]
gates += [("tail", "pad")]
pair = Mos("n", 0.0, ptap1 + 0.3 + 1.2 + GATE_GAP + BAR, 10.0, 0.5, strips, gates)

# cascodes
y = pair.top_edge() + 1.2 + 0.13
casc_p = Mos("n", -4.0, y, 10.0, 0.5, ["x_p", "out_p"] * 2 + ["x_p"], [("vcn", "top")] * 4)
casc_n = Mos("n", 4.0, y, 10.0, 0.5, ["x_n", "out_n"] * 2 + ["x_n"], [("vcn", "top")] * 4)

ptap2 = tap("p", -16.0, 16.0, casc_p.top_edge() + 1.0, *RAIL_VSS)

# n-well: PMOS cascodes and loads, and the PMOS switches of the CMFB
nwell_bottom = ptap2 + 0.3 + 1.5
ntap1 = tap("n", -16.0, 16.0, nwell_bottom + 0.5, *RAIL_VDD)

y = ntap1 + 0.3 + 1.2 + 0.13
pcas_p = Mos("p", -4.0, y, 10.0, 0.5, ["y_p", "out_p"] * 3 + ["y_p"], [("vcp", "top")] * 6)
pcas_n = Mos("p", 4.0, y, 10.0, 0.5, ["y_n", "out_n"] * 3 + ["y_n"], [("vcp", "top")] * 6)

LOAD = "ABBAABBA"
strips = ["vdd"]
for unit in LOAD:
    strips += ["y_p" if unit == "A" else "y_n", "vdd"]
load = Mos("p", 0.0, pcas_p.top_edge() + 1.2 + GATE_GAP + BAR, 10.0, 1.0, strips,
           [("cmfb", "bot")] * 16)

ntap2 = tap("n", -16.0, 16.0, load.top_edge() + 1.0, *RAIL_VDD)
load.extend("vdd", ntap2)

# ------------------------------------------------------------------------------
# CMFB switches, PMOS row in the n-well and NMOS row above it
# ------------------------------------------------------------------------------
# Three islands per row, mirrored about x = 0: out | ref_o | vcmo on the
# outside, cmfb | ref_g | vbp | ref_g | cmfb in the middle. Both rows have a
# pitch of 0.85 um, so their strips line up and join by straight met2.
ISLANDS = [
    (-4.75, ["out_p", "ref_op", "vcmo"], ["phi1", "phi2"]),
    (0.0, ["cmfb", "ref_gp", "vbp", "ref_gn", "cmfb"], ["phi1", "phi2", "phi2", "phi1"]),
    (4.75, ["vcmo", "ref_on", "out_n"], ["phi2", "phi1"]),
]
SIDES = {"phi1": "top", "phi2": "bot"}

cmfb_lane = ntap2 + 0.3 + 1.0
y = cmfb_lane + 1.0 + GATE_GAP + BAR
pswitch = [Mos("p", xc, y, 0.84, 0.35, strips, [(g + "_b", SIDES[g]) for g in gates],
               sd=0.50, m1=0.40, lvt=True) for xc, strips, gates in ISLANDS]
nwell_top = pswitch[0].top_edge() + 0.6
box("nwell", -20.0, nwell_bottom, 20.0, nwell_top)

ptap3 = tap("p", -16.0, 16.0, nwell_top + 1.3, *RAIL_VSS)
y = ptap3 + 0.3 + 1.2 + GATE_GAP + BAR
nswitch = [Mos("n", xc, y, 0.42, 0.15, strips, [(g, SIDES[g]) for g in gates],
               sd=0.70, m1=0.40, lvt=True) for xc, strips, gates in ISLANDS]

# gate bars of each row joined across the islands
for row, suffix in ((pswitch, "_b"), (nswitch, "")):
    for side in ("top", "bot"):
        yc = row[0].bar_y[side]
        box("met1", row[0].x0, yc - 0.145, row[-1].x0 + row[-1].width, yc + 0.145)
    label("met1", row[0].x0 + 0.2, row[0].bar_y["top"], "phi1" + suffix)
    label("met1", row[0].x0 + 0.2, row[0].bar_y["bot"], "phi2" + suffix)

# lanes above the NMOS switches, then the CMFB capacitors
lane_vcmo = nswitch[0].top_edge() + 1.0
lane_out = lane_vcmo + 1.0
lane_cmfb = lane_out + 1.0
lane_refg = lane_cmfb + 1.0
caps_y = lane_refg + 0.25 + 1.8

ends = {"out_p": None, "out_n": None, "vbp": None, "ref_op": lane_out, "ref_on": lane_out,
        "ref_gp": lane_refg, "ref_gn": lane_refg, "vcmo": lane_vcmo, "cmfb": lane_cmfb}
for island in nswitch:
    for x, net in zip(island.xs, island.strips):
        ylow = pswitch[0].y0 + 0.42
        yhigh = nswitch[0].y0 + 0.21
        via(x, ylow, "met1", "met2")
        via(x, yhigh, "met1", "met2")
        if net == "cmfb":
            ylow = cmfb_lane
            via(x, cmfb_lane, "met2", "met3")
        if ends[net] is not None:
            yhigh = ends[net]
        wire("met2", x, ylow, x, yhigh, 0.3)
        if net.startswith("out"):
            via(x, pswitch[0].y0 + 0.42, "met2", "met3")
            via(x, nswitch[0].y0 + 0.21, "met2", "met3")
label("met2", 0.0, (pswitch[0].y0 + nswitch[0].y0) / 2, "vbp")

# vcmo across the middle
for x in (-3.9, 3.9):
    via(x, lane_vcmo, "met2", "met3")
wire("met3", -3.9, lane_vcmo, 3.9, lane_vcmo, 0.4)
label("met3", 0.0, lane_vcmo, "vcmo")

# CMFB capacitors: CM1 and CM2 from cmfb to the outputs, CS1 and CS2 between
# the refresh nodes
CM, CS = 9.85, 4.85
mim(-17.5, caps_y, CM, "bottom")
mim(-5.75, caps_y, CS, "bottom")
mim(0.90, caps_y, CS, "bottom")
mim(7.65, caps_y, CM, "bottom")

for sign, side in ((-1, "p"), (1, "n")):
    # bottom plates
    via(sign * 4.75, lane_out, "met2", "met3")
    wire("met3", sign * 4.75, lane_out, sign * 4.75, caps_y, 0.5)
    wire("met3", sign * 12.575, lane_out, sign * 12.575, caps_y, 1.0)
    # top plates
    via(sign * 0.85, lane_refg, "met2", "met4")
    wire("met4", sign * 0.85, lane_refg, sign * 0.85, caps_y + 0.5, 0.5)
    via(sign * 1.7, lane_cmfb, "met2", "met4")
    wire("met4", sign * 1.7, lane_cmfb, sign * 10.0, lane_cmfb, 0.5)
    wire("met4", sign * 10.0, lane_cmfb, sign * 10.0, caps_y + 0.5, 1.0)

# ==============================================================================
# OTA wiring
# ==============================================================================
# busses of every row
pair.lane("tail", pair.y0 + 1.0, reach=(-8.0, 8.0))
pair.lane("x_p", pair.y0 + pair.w - 1.0)
pair.lane("x_n", pair.y0 + pair.w - 2.0)
for device, side in ((casc_p, "p"), (casc_n, "n")):
    device.lane("x_" + side, device.y0 + 1.0)
    device.lane("out_" + side, device.y0 + device.w - 1.0, reach=(5.6 * device.x0 / abs(device.x0),))
for device, side, sign in ((pcas_p, "p", -1), (pcas_n, "n", 1)):
    device.lane("out_" + side, device.y0 + 1.0, reach=(sign * 5.6,))
    device.lane("y_" + side, device.y0 + device.w - 1.0, reach=(sign * 3.0,))
load.lane("y_p", load.y0 + 1.0, reach=(-3.0,))
load.lane("y_n", load.y0 + 2.0, reach=(3.0,))


def track(net, x, y1, y2, hits):
    """met3 column with a via2 onto the met2 bus at each height in hits."""
    wire("met3", x, y1, x, y2, 0.4)
    for y in hits:
        square("via2", x, y, 0.2)


for x in (-8.0, 0.0, 8.0):
    y1, y2 = tail.y0 + tail.w - 1.0, pair.y0 + 1.0
    track("tail", x, y1, y2, (y1, y2))
for sign, side, device in ((-1, "p", casc_p), (1, "n", casc_n)):
    y1 = pair.y0 + pair.w - (1.0 if side == "p" else 2.0)
    track("x_" + side, sign * 4.0, y1, device.y0 + 1.0, (y1, device.y0 + 1.0))
    pdev = pcas_p if side == "p" else pcas_n
    hits = (device.y0 + device.w - 1.0, pdev.y0 + 1.0)
    track("out_" + side, sign * 5.6, hits[0], lane_out, hits)
    hits = (pdev.y0 + pdev.w - 1.0, load.y0 + (1.0 if side == "p" else 2.0))
    track("y_" + side, sign * 3.0, hits[0], hits[1], hits)

# cmfb from the load gates up to the switches
via(0.0, load.bar_y["bot"], "met1", "met3")
track("cmfb", 0.0, load.bar_y["bot"], cmfb_lane, ())
wire("met3", -1.7, cmfb_lane, 1.7, cmfb_lane, 0.5)
label("met3", 0.0, (load.y0 + ntap2) / 2, "cmfb")

# gate bars of the split devices joined
for left, right in ((casc_p, casc_n), (pcas_p, pcas_n)):
    yc = left.bar_y["top"]
    box("met1", left.xg[0], yc - 0.145, right.xg[-1], yc + 0.145)
label("met1", 0.0, tail.bar_y["top"], "vbn")
label("met1", 0.0, casc_p.bar_y["top"], "vcn")
label("met1", 0.0, pcas_p.bar_y["top"], "vcp")

# supply rails tied at the sides
for y_rail in (ptap1, ptap2, ptap3):
    wire("met1", -18.35, ptap0, -18.35, y_rail, 0.5)
wire("met1", 18.35, ntap1, 18.35, ntap2, 0.5)
label("met1", -10.0, ptap0, "vss")
label("met1", 10.0, ntap1, "vdd")

# ==============================================================================
# Cs1 and Cf1 array
# ==============================================================================
COLUMNS, ROWS = 12, 7
PITCH_X = MIM_UNIT + 0.28 + 1.2
CS_ROW = "BABAYZABAB"
NETS = {  # top plate, bottom plate
    "P": ("sum_p", "out_p"), "N": ("sum_n", "out_n"),
    "A": ("cs_top_p", "cs_in_p"), "Y": ("cs_top_p", "cs_z_p"),
    "B": ("cs_top_n", "cs_in_n"), "Z": ("cs_top_n", "cs_z_n"),
    "D": ("vss", "vss"),
}


def unit_kind(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "D"
    if row == 3:
        return CS_ROW[column - 1]
    return "P" if (row + column) % 2 == 0 else "N"


grid = [[unit_kind(r, c) for c in range(COLUMNS)] for r in range(ROWS)]

# Rows alternate, so that each channel between two rows carries either their
# top plates (met3 busses, met4 tabs) or their bottom plates (met2 busses, met3
# tabs). Tabs going up sit right of the unit centre and tabs going down left,
# so facing tabs never meet.
# p nets leave on the left and n nets on the right, with vss between them so
# that the two sides see the same neighbours
LANE_ORDER = ["cs_in_p", "cs_z_p", "cs_top_p", "out_p", "sum_p", "vss",
              "sum_n", "out_n", "cs_top_n", "cs_z_n", "cs_in_n"]
channels = []   # (kind, rows served, nets)
for r in range(-1, ROWS):
    below = [r] if r >= 0 else []
    above = [r + 1] if r + 1 < ROWS else []
    kind = "top" if r % 2 == 0 else "bot"
    if r == -1:
        kind = "bot"
    side = 0 if kind == "top" else 1
    nets = sorted({NETS[grid[rr][c]][side] for rr in below + above for c in range(COLUMNS)},
                  key=LANE_ORDER.index)
    channels.append((kind, below + above, nets))

MARGIN = 1.8
LANE = 1.0
x_left = -(COLUMNS * PITCH_X - 1.2) / 2
capm_x = [x_left + 0.14 + c * PITCH_X for c in range(COLUMNS)]
x_right = x_left + COLUMNS * PITCH_X - 1.2

array_y0 = caps_y + CM + 3.0
y = array_y0
row_y = []
lanes = []      # per channel: net -> y
for index_c, (kind, served, nets) in enumerate(channels):
    y += MARGIN
    lanes.append({net: y + 0.25 + LANE * k for k, net in enumerate(nets)})
    y += LANE * len(nets) - 0.5 + MARGIN
    if index_c < ROWS:
        row_y.append(y)
        y += MIM_UNIT
array_top = y

TRUNKS = {  # net: (x, layer)
    "sum_p": (x_left - 2.0, "met4"), "cs_top_p": (x_left - 3.5, "met4"),
    "vss": (x_left - 5.0, None), "out_p": (x_left - 6.5, "met1"),
    "cs_in_p": (x_left - 8.0, "met1"), "cs_z_p": (x_left - 9.5, "met1"),
    "sum_n": (x_right + 2.0, "met4"), "cs_top_n": (x_right + 3.5, "met4"),
    "out_n": (x_right + 6.5, "met1"), "cs_in_n": (x_right + 8.0, "met1"),
    "cs_z_n": (x_right + 9.5, "met1"),
}
bus_x1, bus_x2 = x_left - 10.0, x_right + 10.0

reach = {}      # (channel, net): x of every tab on its bus
for r in range(ROWS):
    for c in range(COLUMNS):
        x0, y0 = capm_x[c], row_y[r]
        mim(x0, y0, MIM_UNIT, "top" if r % 2 == 0 else "bottom")
        top_net, bottom_net = NETS[grid[r][c]]
        centre = x0 + MIM_UNIT / 2
        top_up = r % 2 == 0
        # top plate tab, met4, into the channel above (up) or below
        channel = r + 1 if top_up else r
        ly = lanes[channel][top_net]
        x = centre + (1.5 if top_up else -1.5)
        edge = y0 + MIM_UNIT - 0.5 if top_up else y0 + 0.5
        box("met4", x - 0.5, edge, x + 0.5, ly + (0.35 if top_up else -0.35))
        square("via3", x, ly, 0.2)
        reach.setdefault((channel, top_net), []).append(x)
        # bottom plate tab, met3
        channel = r if top_up else r + 1
        ly = lanes[channel][bottom_net]
        x = centre + (-1.5 if top_up else 1.5)
        edge = y0 + 0.5 if top_up else y0 + MIM_UNIT - 0.5
        box("met3", x - 0.5, edge, x + 0.5, ly + (-0.35 if top_up else 0.35))
        square("via2", x, ly, 0.2)
        reach.setdefault((channel, bottom_net), []).append(x)

for channel, ((kind, served, nets), table) in enumerate(zip(channels, lanes)):
    for net, ly in table.items():
        x, layer = TRUNKS[net]
        ends = reach[(channel, net)] + [x]
        if net == "vss":
            ends += [bus_x1, bus_x2]
        box("met3" if kind == "top" else "met2", min(ends) - 0.5, ly - 0.25, max(ends) + 0.5, ly + 0.25)
        if kind == "top":
            square("via3", x, ly, 0.2)
        else:
            square("via1", x, ly, 0.15)

# trunks
for net, (x, layer) in TRUNKS.items():
    if net.startswith("cs"):
        wire(layer, x, array_y0 + 0.5, x, array_top - 0.5, 0.5)
        label(layer, x, array_y0 + 1.0, net)

x_vss = TRUNKS["vss"][0]
wire("met4", x_vss, array_y0 + 0.5, x_vss, array_top - 0.5, 0.5)
wire("met1", x_vss, ptap3, x_vss, array_top - 0.5, 0.5)
via(x_vss, array_y0 + 0.5, "met1", "met4")
wire("met1", x_vss, ptap3, -18.35, ptap3, 0.5)

# summing nodes down to the input gates
for net, sign, side in (("sum_p", -1, "bot"), ("sum_n", 1, "top")):
    x, layer = TRUNKS[net]
    yc = pair.bar_y[side]
    wire("met4", x, yc, x, array_top - 0.5, 0.5)
    wire("met4", x, yc, sign * 14.0, yc, 0.5)
    box("met1", sign * 8.0, yc - 0.145, sign * 14.2, yc + 0.145)
    via(sign * 14.0, yc, "met1", "met4")
    label("met4", x, array_y0 + 1.0, net)

# outputs from the array to the CMFB lane
for net, sign in (("out_p", -1), ("out_n", 1)):
    x, layer = TRUNKS[net]
    wire("met1", x, lane_out, x, array_top - 0.5, 0.5)
    via(x, lane_out, "met1", "met3")
    wire("met3", x, lane_out, sign * 5.6, lane_out, 0.5)
    label("met3", sign * 20.0, lane_out, net)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gibis_int1.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
bbox = top.dbbox()
print(f"{target}: {bbox.width():.2f} um x {bbox.height():.2f} um")
