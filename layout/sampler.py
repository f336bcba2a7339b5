# Sampler layout
import os
import time

import pya

# Device sizes (kind, w um, l um, fingers), as in cells/sampler.spice and cells/saff.spice.
# The clock buffers take the finger counts of the layout, which LVS merges back to one device.
SIZES = {
    "MA1P": ("pmos", 1.5, 0.13, 1),
    "MA1N": ("nmos", 0.75, 0.13, 1),
    "MA2P": ("pmos", 3.0, 0.13, 2),
    "MA2N": ("nmos", 1.5, 0.13, 2),
    "MA3P": ("pmos", 4.0, 0.13, 4),
    "MA3N": ("nmos", 4.0, 0.13, 4),
    "MB1P": ("pmos", 1.0, 0.13, 1),
    "MB1N": ("nmos", 0.5, 0.13, 1),
    "MB2P": ("pmos", 4.0, 0.13, 4),
    "MB2N": ("nmos", 4.0, 0.13, 4),
    "MOP": ("pmos", 2.0, 0.13, 2),
    "MON": ("nmos", 1.0, 0.13, 1),
    "MDP": ("pmos", 2.0, 0.13, 2),
    "MDN": ("nmos", 1.0, 0.13, 1),
    "MT": ("pmos", 8.0, 0.13, 4),
    "MIP": ("pmos", 16.0, 0.26, 8),
    "MIN": ("pmos", 16.0, 0.26, 8),
    "MPR": ("pmos", 8.0, 0.13, 4),
    "MPS": ("pmos", 8.0, 0.13, 4),
    "MNR": ("nmos", 4.0, 0.26, 2),
    "MNS": ("nmos", 4.0, 0.26, 2),
    "MRR": ("nmos", 0.75, 0.13, 1),
    "MRS": ("nmos", 0.75, 0.13, 1),
    "MRXR": ("nmos", 0.75, 0.13, 1),
    "MRXS": ("nmos", 0.75, 0.13, 1),
    "MISP": ("pmos", 1.0, 0.13, 1),
    "MISN": ("nmos", 3.0, 0.13, 1),
    "MIRP": ("pmos", 1.0, 0.13, 1),
    "MIRN": ("nmos", 3.0, 0.13, 1),
    "MQP1": ("pmos", 2.0, 0.13, 1),
    "MQP2": ("pmos", 1.0, 0.13, 1),
    "MQN1": ("nmos", 1.5, 0.13, 1),
    "MQN2": ("nmos", 1.5, 0.13, 1),
    "MBP1": ("pmos", 2.0, 0.13, 1),
    "MBP2": ("pmos", 1.0, 0.13, 1),
    "MBN1": ("nmos", 1.5, 0.13, 1),
    "MBN2": ("nmos", 1.5, 0.13, 1),
}
RV = {"w": 6.0, "l": 0.9}

OUT = os.environ.get("SAMPLER_GDS", "build/gds/sampler.gds")

# Wiring rules (um)
PAD = 0.29          # via landing on either metal, 0.05 around a 0.19 via
VIA = 0.19
TRACK = 0.54        # metal 2 and 3 pitch
GAP = 0.45          # between devices in a row
RAIL_GAP = 0.5      # device edge to the tap diffusion of a rail
TAP = 1.0           # tap height, 1 um for NBL.a

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}

started = time.time()
layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def dbu(value):
    return int(round(value * 200)) * 5


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)),
                                            dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high):
    """Stack of vias from metal `low` to metal `high`, with landing pads."""
    for level in range(low, high):
        square(cell, "via%d" % level, x, y, VIA)
    for level in range(low, high + 1):
        square(cell, "m%d" % level, x, y, PAD)

    # Stretch the inner pads of a stack along y to their minimum area
    for level in range(low + 1, high):
        box(cell, "m%d" % level, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def wire(cell, metal, x0, y0, x1, y1, width=PAD):
    """Straight wire between two via centres, ending flush with their pads."""
    half = width / 2
    if abs(y0 - y1) < 1e-6:
        box(cell, metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        box(cell, metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def label(cell, metal, text, x, y):
    square(cell, metal, x, y, PAD)
    square(cell, metal + "pin", x, y, PAD)
    cell.shapes(layer[metal + "pin"]).insert(pya.Text(text, pya.Trans(pya.Point(dbu(x), dbu(y)))))


# Create each kit device once for each size
variants = {}


class Variant:
    def __init__(self, kind, w, l, ng):
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        self.finger = w / ng
        bbox_active = pya.Region(self.cell.begin_shapes_rec(layer["activ"])).bbox()
        self.width = bbox_active.width() * layout.dbu
        poly = pya.Region(self.cell.begin_shapes_rec(layer["poly"])).merged()
        self.gates = sorted((p.bbox().left + p.bbox().right) / 2 * layout.dbu for p in poly.each())
        metal = pya.Region(self.cell.begin_shapes_rec(layer["m1"])).merged()
        self.stripes = sorted((p.bbox().left + p.bbox().right) / 2 * layout.dbu for p in metal.each())
        assert len(self.gates) == ng and len(self.stripes) == ng + 1, (kind, w, l, ng)
        assert abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, "finger off the 10 nm grid"


def variant(size):
    if isinstance(size, str):
        size = SIZES[size]
    if size not in variants:
        variants[size] = Variant(*size)
    return variants[size]


class Device:
    """A kit transistor placed with its gate edge at `edge`, gate bar above (up) or below."""

    def __init__(self, cell, name, x, edge, up, size=None):
        self.cell = cell
        self.name = name
        self.size = size or SIZES[name]
        self.kind, _, self.length, self.ng = self.size
        self.v = variant(self.size)
        self.x = x
        self.up = up
        self.edge = edge
        finger = self.v.finger
        self.y0 = edge - finger if up else edge
        self.y1 = self.y0 + finger
        cell.insert(pya.CellInstArray(self.v.cell.cell_index(),
                                      pya.Trans(pya.Point(dbu(x), dbu(self.y0)))))
        self.stripes = [x + s for s in self.v.stripes]
        self.gates = [x + g for g in self.v.gates]
        self.right = x + self.v.width
        self.mid = (self.y0 + self.y1) / 2
        self.gate_y = edge + (0.40 if up else -0.40)
        self.far = self.y0 if up else self.y1

    def gate(self):
        """Join the fingers with a poly bar and a metal 1 strip along it."""
        sign = 1 if self.up else -1
        edge = self.edge
        first, last = self.gates[0], self.gates[-1]
        for g in self.gates:
            box(self.cell, "poly", g - self.length / 2, edge, g + self.length / 2, edge + sign * 0.25)
            square(self.cell, "cont", g, self.gate_y, 0.16)
        box(self.cell, "poly", first - 0.15, edge + sign * 0.25, last + 0.15, edge + sign * 0.55)
        box(self.cell, "m1", first - 0.16, self.gate_y - PAD / 2, last + 0.16, self.gate_y + PAD / 2)
        return self.gate_y

    def to_rail(self, indices, rail_edge):
        """Run source stripes straight to a rail on the far side."""
        for i in indices:
            s = self.stripes[i]
            box(self.cell, "m1", s - 0.08, self.far, s + 0.08, rail_edge)

    def strap(self, indices, y, stretch=False):
        """Vias from the listed stripes up to a metal 2 strap at height y."""
        xs = [self.stripes[i] for i in indices]
        for s in xs:
            via(self.cell, s, y, 1, 2)
        if len(xs) > 1:
            wire(self.cell, "m2", xs[0], y, xs[-1], y)
        elif stretch:
            box(self.cell, "m2", xs[0] - PAD / 2, y - 0.25, xs[0] + PAD / 2, y + 0.25)
        return xs


def sources(ng):
    return list(range(0, ng + 1, 2))


def drains(ng):
    return list(range(1, ng + 1, 2))


def jumper(cell, x_net, track, x_gate):
    """Metal-2 jumper on a track from a metal-3 riser down to a gate strap."""
    via(cell, x_net, track, 2, 3)
    wire(cell, "m2", x_net, track, x_gate, track)
    via(cell, x_gate, track, 1, 2)


def column(cell, x, y_low, y_high):
    """Metal 1 riser joining a lower and an upper gate strip."""
    box(cell, "m1", x - PAD / 2, y_low - PAD / 2, x + PAD / 2, y_high + PAD / 2)


# Stack the rows from the bottom up. The latch sits between the lower vdd rail and the vss rail,
# the cross-coupled pairs above the vss rail, then the input quad, the tail and the upper vdd rail.
def finger_max(names):
    return max(SIZES[n][1] / SIZES[n][3] for n in names)


LOGIC_P = ["MISP", "MIRP", "MQP1", "MQP2", "MBP1", "MBP2", "MA3P", "MB2P", "MOP", "MDP"]
LOGIC_N = ["MISN", "MIRN", "MQN1", "MQN2", "MBN1", "MBN2", "MA3N", "MB2N", "MON", "MDN"]
CROSS_N = ["MNR", "MNS", "MRR", "MRS", "MRXR", "MRXS", "MA1N", "MA2N", "MB1N"]
CROSS_P = ["MPR", "MPS", "MA1P", "MA2P", "MB1P"]
CLOCK_P = ["MA1P", "MA2P", "MB1P"]

y = {}
y["vdd0"] = 0.0
y["g1"] = TAP + RAIL_GAP + finger_max(LOGIC_P)
y["c1"] = [y["g1"] + 0.40 + TRACK * k for k in range(6)]
y["g2"] = y["c1"][5] + 0.40
y["vss"] = y["g2"] + finger_max(LOGIC_N) + RAIL_GAP
y["g4"] = y["vss"] + TAP + RAIL_GAP + finger_max(CROSS_N)
y["c2"] = [y["g4"] + 0.40 + TRACK * k for k in range(3)]
y["g5"] = y["c2"][2] + TRACK + 0.40
y["t5"] = y["g5"] + finger_max(CROSS_P)
y["vddc"] = y["g5"] + finger_max(CLOCK_P) + RAIL_GAP
QUAD_F = SIZES["MIP"][1] / SIZES["MIP"][3]
y["g6"] = max(y["t5"] + 1.9, y["vddc"] + TAP + 0.6)
y["g7"] = y["g6"] + 2 * QUAD_F + 0.6
y["c3"] = [y["g7"] + 0.40 + TRACK * k for k in range(3)]
y["g8"] = y["c3"][2] + TRACK + 0.40
y["vdd1"] = y["g8"] + SIZES["MT"][1] / SIZES["MT"][3] + RAIL_GAP
y["top"] = [y["vdd1"] + TAP + 0.35 + TRACK * k for k in range(3)]
RV_HEAD = 0.28      # kit rppd: head centre below the body, and above it beyond l
y["rv"] = y["top"][2] + RV_HEAD
y["rv_pin"] = y["rv"] + RV["l"] + RV_HEAD
y["edge"] = y["rv"] + RV["l"] + 0.61 + 0.3
y["bottom"] = -0.6


def rail_inner(name):
    """Metal 1 edge of a rail on the side that faces a row."""
    return y[name] + 0.08, y[name] + TAP - 0.08


# Draw one flip-flop with its r side on the left
saff = layout.create_cell("saff")
half_quad = SIZES["MIP"][3] // 2
quad_size = ("pmos", SIZES["MIP"][1] / 2, SIZES["MIP"][2], half_quad)
dummy_size = ("pmos", QUAD_F, SIZES["MIP"][2], 1)
assert SIZES["MIN"] == SIZES["MIP"] and SIZES["MIP"][3] % 2 == 0, "the quad needs an even input pair"
assert QUAD_F >= 1.4 and SIZES["MPR"][1] / SIZES["MPR"][3] >= 1.0, "three quad tracks need 1.4 um fingers"
assert all(SIZES[n][3] == 1 for n in LOGIC_P[:6] + LOGIC_N[:6]), "latch devices have one finger"
wq = variant(quad_size).width
wd = variant(dummy_size).width
quad_width = 2 * wd + 2 * wq + 3 * GAP
xl = 0.4
xc = xl + quad_width / 2
xr_edge = xl + quad_width
x_clk = xr_edge + 1.0
ff_width = x_clk + 0.45


def mirror_x(x):
    return 2 * xc - x


# Place the input quad with dummies (A is the inp half, B the inn half)
quad = {}
for row, names in (("g6", ["D", "B", "A", "D"]), ("g7", ["D", "A", "B", "D"])):
    x = xl
    up = row == "g7"
    for k, part in enumerate(names):
        size = dummy_size if part == "D" else quad_size
        dev = Device(saff, "quad", x, y[row], up, size)
        quad[(row, k)] = dev
        x = dev.right + GAP

# Strap the quad. The tail track runs between xr and xs, xr faces the inp channel and xs the inn one.
tracks6 = {"xr": y["g6"] + QUAD_F / 2 - TRACK, "tail": y["g6"] + QUAD_F / 2,
           "xs": y["g6"] + QUAD_F / 2 + TRACK}
top0 = y["g7"] - QUAD_F
tracks7 = {"xr": top0 + QUAD_F / 2 - TRACK, "tail": top0 + QUAD_F / 2,
           "xs": top0 + QUAD_F / 2 + TRACK}
for row, tracks in (("g6", tracks6), ("g7", tracks7)):
    for k in (1, 2):
        dev = quad[(row, k)]
        part = ("B", "A")[k - 1] if row == "g6" else ("A", "B")[k - 1]
        dev.strap(sources(half_quad), tracks["tail"])
        dev.strap(drains(half_quad), tracks["xr" if part == "A" else "xs"])
    for name in ("tail", "xr", "xs"):
        wire(saff, "m2", xl + 0.15, tracks[name], xr_edge - 0.15, tracks[name])

# Tie every terminal of the dummies to the upper vdd rail
for k in (0, 3):
    low, high = quad[("g6", k)], quad[("g7", k)]
    for dev in (low, high):
        dev.gate()
    for s in low.stripes:
        box(saff, "m1", s - 0.08, low.gate_y, s + 0.08, y["vdd1"] + 0.5)
    for dev in (low, high):
        box(saff, "m1", dev.stripes[0] - 0.08, dev.gate_y - PAD / 2,
            dev.stripes[-1] + 0.08, dev.gate_y + PAD / 2)

# Connect the quad gates, with a vdd shield track between inp and inn
x_inp = xl + wd / 2
x_inn = mirror_x(x_inp)
gate_levels = {}
for row, sign in (("g7", 1), ("g6", -1)):
    a_index, b_index = (1, 2) if row == "g7" else (2, 1)
    a, b = quad[(row, a_index)], quad[(row, b_index)]
    a.gate()
    b.gate()
    near, shield, far = (a.gate_y + sign * TRACK * k for k in range(3))
    if row == "g7":
        (direct, x_direct, x_near), (stub, x_stub, x_far) = (b, b.gates[-1], x_inn), (a, a.gates[0], x_inp)
    else:
        (direct, x_direct, x_near), (stub, x_stub, x_far) = (a, a.gates[-1], x_inp), (b, b.gates[0], x_inn)
    via(saff, x_direct, near, 1, 2)
    wire(saff, "m2", x_direct, near, x_near, near)
    via(saff, x_near, near, 2, 3)
    box(saff, "m1", x_stub - PAD / 2, stub.gate_y, x_stub + PAD / 2, far)
    via(saff, x_stub, far, 1, 2)
    wire(saff, "m2", x_stub, far, x_far, far)
    via(saff, x_far, far, 2, 3)
    wire(saff, "m2", xl + 0.15, shield, xr_edge - 0.15, shield)
    for k in (0, 3):
        for s in quad[(row, k)].stripes:
            box(saff, "m1", s - 0.08, shield, s + 0.08, quad[(row, k)].gate_y)
            via(saff, s, shield, 1, 2)
    gate_levels[row] = (near, far)
wire(saff, "m3", x_inp, gate_levels["g6"][0], x_inp, y["top"][0])
wire(saff, "m3", x_inn, gate_levels["g6"][1], x_inn, y["top"][2])
via(saff, x_inp, y["top"][0], 2, 3)
via(saff, x_inn, y["top"][2], 2, 3)

# Place the tail device
mt = Device(saff, "MT", xc - variant("MT").width / 2, y["g8"], False)
ng_t = SIZES["MT"][3]
mt.to_rail(sources(ng_t), rail_inner("vdd1")[0] + 0.3)
y_tail = mt.mid
mt.strap(drains(ng_t), y_tail)
x_tail = xc
wire(saff, "m2", mt.stripes[1], y_tail, x_tail, y_tail)
via(saff, x_tail, y_tail, 2, 3)
wire(saff, "m3", x_tail, tracks6["tail"], x_tail, y_tail)
via(saff, x_tail, tracks6["tail"], 2, 3)
via(saff, x_tail, tracks7["tail"], 2, 3)
mt.gate()
y_ck3 = mt.gate_y
via(saff, mt.gates[-1], y_ck3, 1, 2)
wire(saff, "m2", mt.gates[-1], y_ck3, x_clk, y_ck3)
via(saff, x_clk, y_ck3, 2, 3)

# Place the cross-coupled PMOS with their straps 1.4 um apart
mpr = Device(saff, "MPR", xc - 0.3 - variant("MPR").width, y["g5"], False)
mps = Device(saff, "MPS", xc + 0.3, y["g5"], False)
ng_p = SIZES["MPR"][3]
y5_x = mpr.y0 + 0.3
y5_d = mpr.y1 - 0.3
mpr.strap(sources(ng_p), y5_x)
mps.strap(sources(ng_p), y5_x)
mpr.strap(drains(ng_p), y5_d)
mps.strap(drains(ng_p), y5_d)
mpr.gate()
mps.gate()

# Place the cross-coupled NMOS and the resets
mnr = Device(saff, "MNR", mpr.right - variant("MNR").width, y["g4"], True)
mns = Device(saff, "MNS", mps.x, y["g4"], True)
mrr = Device(saff, "MRR", mnr.x - GAP - variant("MRR").width, y["g4"], True)
mrs = Device(saff, "MRS", mns.right + GAP, y["g4"], True)
mrxr = Device(saff, "MRXR", mrr.x - GAP - variant("MRXR").width, y["g4"], True)
mrxs = Device(saff, "MRXS", mrs.right + GAP, y["g4"], True)
vss_top = rail_inner("vss")[1] - 0.3
for dev in (mnr, mns, mrr, mrs, mrxr, mrxs):
    dev.to_rail(sources(SIZES[dev.name][3]), vss_top)
    dev.gate()

# Put the reset gates on the clock track, which runs between the r and s tracks
y_r, y_ck2, y_s = y["c2"]
for dev in (mrxr, mrr, mrs, mrxs):
    box(saff, "m1", dev.gates[0] - PAD / 2, dev.gate_y, dev.gates[0] + PAD / 2, y_ck2)
    via(saff, dev.gates[0], y_ck2, 1, 2)
wire(saff, "m2", mrxr.gates[0], y_ck2, x_clk, y_ck2)
via(saff, x_clk, y_ck2, 2, 3)

# Join each cross-coupled gate pair with a riser
x_gr = (max(mpr.gates[0], mnr.gates[0]) + min(mpr.gates[-1], mnr.gates[-1])) / 2
x_gs = mirror_x(x_gr)
column(saff, x_gr, mnr.gate_y, mpr.gate_y)
column(saff, x_gs, mns.gate_y, mps.gate_y)

# Wire r and s
x_r = mpr.stripes[drains(ng_p)[0]]
x_s = mirror_x(x_r)
y4_d = y["g4"] - 0.25
y4_x = y4_d - TRACK
for x_net, dev_p, dev_n, dev_rst, x_gate, y_track in ((x_r, mpr, mnr, mrr, x_gs, y_r),
                                                      (x_s, mps, mns, mrs, x_gr, y_s)):
    via(saff, x_net, y5_d, 2, 3)
    via(saff, x_net, y_track, 2, 3)
    wire(saff, "m2", x_net, y_track, x_gate, y_track)
    via(saff, x_gate, y_track, 1, 2)
    dev_n.strap(drains(SIZES[dev_n.name][3]), y4_d)
    dev_rst.strap([1], y4_d)
    wire(saff, "m2", dev_rst.stripes[1], y4_d, dev_n.stripes[1], y4_d)
    wire(saff, "m2", x_net, y4_d, dev_n.stripes[1], y4_d)
    via(saff, x_net, y4_d, 2, 3)

# Wire xr and xs
x_xr = mpr.stripes[0] - 0.8
x_xs = mirror_x(x_xr)
for x_net, name, dev_p, dev_rst in ((x_xr, "xr", mpr, mrxr), (x_xs, "xs", mps, mrxs)):
    wire(saff, "m3", x_net, y4_x, x_net, tracks7[name])
    via(saff, x_net, tracks6[name], 2, 3)
    via(saff, x_net, tracks7[name], 2, 3)
    edge_stripe = dev_p.stripes[0] if name == "xr" else dev_p.stripes[-1]
    wire(saff, "m2", x_net, y5_x, edge_stripe, y5_x)
    via(saff, x_net, y5_x, 2, 3)
    d = dev_rst.stripes[1]
    box(saff, "m1", d - 0.08, dev_rst.y0, d + 0.08, y4_x)
    via(saff, d, y4_x, 1, 2)
    wire(saff, "m2", d, y4_x, x_net, y4_x)
    via(saff, x_net, y4_x, 2, 3)

# Place the output inverters and the NAND latch, NMOS above the channel
col_pitch = variant("MIRN").width + GAP
logic = {}
for side, sign in (("r", -1), ("s", 1)):
    names = (["MIRN", "MIRP"], ["MBN1", "MBP1"], ["MBN2", "MBP2"]) if side == "r" else \
            (["MISN", "MISP"], ["MQN1", "MQP1"], ["MQN2", "MQP2"])
    for k, (n_name, p_name) in enumerate(names):
        width = variant(n_name).width
        centre = xc + sign * (0.3 + width / 2 + (2 - k) * col_pitch)
        logic[n_name] = Device(saff, n_name, centre - width / 2, y["g2"], False)
        logic[p_name] = Device(saff, p_name, centre - variant(p_name).width / 2, y["g1"], True)

vss_bottom = rail_inner("vss")[0] + 0.3
vdd_top = rail_inner("vdd0")[1] - 0.3
for name, dev in logic.items():
    dev.gate()
# Tie the rail stripes of the latch devices (nets from left to right)
stripe_nets = {
    "MIRN": ("rn", "vss"), "MIRP": ("rn", "vdd"),
    "MBN1": ("qb", "nqb"), "MBP1": ("vdd", "qb"),
    "MBN2": ("nqb", "vss"), "MBP2": ("qb", "vdd"),
    "MQN2": ("vss", "nq"), "MQP2": ("vdd", "q"),
    "MQN1": ("nq", "q"), "MQP1": ("q", "vdd"),
    "MISN": ("vss", "sn"), "MISP": ("vdd", "sn"),
}
for name, nets in stripe_nets.items():
    dev = logic[name]
    for i, net in enumerate(nets):
        if net == "vss":
            dev.to_rail([i], vss_bottom)
        elif net == "vdd":
            dev.to_rail([i], vdd_top)

# Join series nodes and shared PMOS drains across the gap
for left, right in (("MBN1", "MBN2"), ("MBP1", "MBP2"), ("MQN2", "MQN1"), ("MQP2", "MQP1")):
    a, b = logic[left], logic[right]
    box(saff, "m1", a.stripes[-1], a.mid - PAD / 2, b.stripes[0], a.mid + PAD / 2)

# Leave an empty channel level between rn or sn, qb and q, so that they couple little
t_rn, t_qb, t_q, t_rs = y["c1"][0], y["c1"][2], y["c1"][4], y["c1"][5]
t_ck = y["c1"][4]

# Join the latch gates
for n_name, p_name in (("MIRN", "MIRP"), ("MBN2", "MBP2"), ("MBN1", "MBP1"),
                       ("MISN", "MISP"), ("MQN2", "MQP2"), ("MQN1", "MQP1")):
    n, p = logic[n_name], logic[p_name]
    column(saff, n.gates[0], p.gate_y, n.gate_y)

# Wire rn and sn
for n_name, p_name, gate_name, stripe in (("MIRN", "MIRP", "MBN1", 0), ("MISN", "MISP", "MQN1", 1)):
    n, p = logic[n_name], logic[p_name]
    x_net = n.stripes[stripe]
    via(saff, x_net, n.mid, 1, 3)
    via(saff, x_net, p.mid, 1, 3)
    wire(saff, "m3", x_net, p.mid, x_net, n.mid)
    jumper(saff, x_net, t_rn, logic[gate_name].gates[0])

# Run r and s down to the inverter gates
for x_net, gate_name in ((x_r, "MIRN"), (x_s, "MISN")):
    wire(saff, "m3", x_net, t_rs, x_net, y5_d)
    jumper(saff, x_net, t_rs, logic[gate_name].gates[0])

# Wire q and qb
outputs = {}
for n_name, pj_left, pj_right, track, gate_name in (("MBN1", "MBP1", "MBP2", t_qb, "MQN2"),
                                                   ("MQN1", "MQP2", "MQP1", t_q, "MBN2")):
    n = logic[n_name]
    a, b = logic[pj_left], logic[pj_right]
    x_net = (a.stripes[-1] + b.stripes[0]) / 2
    via(saff, x_net, a.mid, 1, 3)
    x_stripe = n.stripes[0] if n_name == "MBN1" else n.stripes[-1]
    via(saff, x_stripe, n.mid, 1, 2)
    wire(saff, "m2", x_stripe, n.mid, x_net, n.mid)
    via(saff, x_net, n.mid, 2, 3)
    wire(saff, "m3", x_net, a.mid, x_net, n.mid)
    jumper(saff, x_net, track, logic[gate_name].gates[0])
    outputs[n_name] = x_net
x_q = outputs["MQN1"]
wire(saff, "m3", x_q, y["bottom"], x_q, logic["MQP2"].mid)

# Run the flip-flop clock up to the reset and tail tracks
wire(saff, "m3", x_clk, t_ck, x_clk, y_ck3)
via(saff, x_clk, t_ck, 2, 3)

# Place the flip-flops, the second one mirrored
top = layout.create_cell("sampler")
OFF = 0.8
clock_x0 = OFF + ff_width
a3w = variant("MA3P").width
ow = max(variant("MOP").width, variant("MON").width)
clock_half = 0.5 + a3w + 0.6 + ow + 0.3
clock_width = 2 * clock_half
xs = clock_x0 + clock_half
f2_right = clock_x0 + clock_width + ff_width
total = f2_right + OFF

top.insert(pya.CellInstArray(saff.cell_index(), pya.Trans(pya.Point(dbu(OFF), 0))))
top.insert(pya.CellInstArray(saff.cell_index(), pya.Trans(pya.Trans.M90, pya.Vector(dbu(f2_right), 0))))


def f1(x):
    return OFF + x


def f2(x):
    return f2_right - x


# Draw the rails on their taps
taps = {}


def tap_cell(kind, length):
    if (kind, length) not in taps:
        taps[(kind, length)] = layout.create_cell(kind, "SG13_dev",
                                                  {"w": "%gu" % length, "l": "%gu" % TAP})
    return taps[(kind, length)]


def rail(name, kind, x0, x1):
    length = round((x1 - x0) * 100) / 100
    tap = tap_cell(kind, length)
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Point(dbu(x0), dbu(y[name])))))
    low, high = rail_inner(name)
    box(top, "m1", x0, low, x0 + length, high)
    return (low + high) / 2


y_vdd0 = rail("vdd0", "ntap1", 0.3, total - 0.3)
y_vss = rail("vss", "ptap1", 0.3, total - 0.3)
y_vdd1 = rail("vdd1", "ntap1", 0.3, total - 0.3)

# Place the last clock stages and the ckout driver in the latch rows, mirrored about the centre
clock = {}
for side, sign in (("a", -1), ("b", 1)):
    last_n, last_p = ("MA3N", "MA3P") if side == "a" else ("MB2N", "MB2P")
    out_n, out_p = ("MON", "MOP") if side == "a" else ("MDN", "MDP")
    for n_name, p_name, offset in ((last_n, last_p, 0.5), (out_n, out_p, 0.5 + a3w + 0.6)):
        width = max(variant(n_name).width, variant(p_name).width)
        if sign < 0:
            x = clock_x0 + offset
        else:
            x = clock_x0 + clock_width - offset - width
        clock[n_name] = Device(top, n_name, x, y["g2"], False)
        clock[p_name] = Device(top, p_name, x, y["g1"], True)

for n_name, p_name in (("MA3N", "MA3P"), ("MB2N", "MB2P"), ("MON", "MOP"), ("MDN", "MDP")):
    n, p = clock[n_name], clock[p_name]
    n.gate()
    p.gate()
    n.to_rail(sources(SIZES[n_name][3]), vss_bottom)
    p.to_rail(sources(SIZES[p_name][3]), vdd_top)
    column(top, n.gates[0], p.gate_y, n.gate_y)
    x_out = n.stripes[1]
    n.strap(drains(SIZES[n_name][3]), n.mid, True)
    p.strap(drains(SIZES[p_name][3]), p.mid, True)
    via(top, x_out, n.mid, 2, 3)
    via(top, x_out, p.mid, 2, 3)
    wire(top, "m3", x_out, p.mid, x_out, n.mid)
    clock[n_name + "_out"] = x_out

# Wire clk1 and clk2
for last, load, to_ff in (("MA3N", "MON", f1(x_clk)), ("MB2N", "MDN", f2(x_clk))):
    x_out = clock[last + "_out"]
    via(top, x_out, t_ck, 2, 3)
    x_gate = clock[load].gates[0]
    wire(top, "m2", to_ff, t_ck, x_gate, t_ck)
    via(top, x_gate, t_ck, 1, 2)

x_ckout = clock["MON_out"]
wire(top, "m3", x_ckout, y["bottom"], x_ckout, clock["MOP"].mid)

# Place the first clock stages beside the cross-coupled pairs
a1w = max(variant("MA1N").width, variant("MA1P").width)
a2w = max(variant("MA2N").width, variant("MA2P").width)
x_a1 = xs - 0.6 - a1w
x_a2 = x_a1 - GAP - 0.2 - a2w
x_b1 = xs + 1.25
for n_name, p_name, x in (("MA1N", "MA1P", x_a1), ("MA2N", "MA2P", x_a2), ("MB1N", "MB1P", x_b1)):
    n = Device(top, n_name, x, y["g4"], True)
    p = Device(top, p_name, x, y["g5"], False)
    clock[n_name], clock[p_name] = n, p
    n.gate()
    p.gate()
    n.to_rail(sources(SIZES[n_name][3]), vss_top)
    p.to_rail(sources(SIZES[p_name][3]), y["vddc"] + 0.3)
    column(top, n.gates[0], n.gate_y, p.gate_y)
    x_out = n.stripes[1]
    n.strap(drains(SIZES[n_name][3]), y4_d, True)
    p.strap(drains(SIZES[p_name][3]), p.y0 + 0.4, True)
    via(top, x_out, y4_d, 2, 3)
    via(top, x_out, p.y0 + 0.4, 2, 3)
    wire(top, "m3", x_out, y4_d, x_out, p.y0 + 0.4)
    clock[n_name + "_out"] = x_out

# Tie the local vdd rail of the first stages to the upper rail
local_x0 = clock_x0 + 0.4
local_x1 = clock_x0 + clock_width - 0.4
length = round((local_x1 - local_x0) * 100) / 100
tap = tap_cell("ntap1", length)
top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Point(dbu(local_x0), dbu(y["vddc"])))))
box(top, "m1", local_x0, y["vddc"] + 0.08, local_x0 + length, y["vddc"] + TAP - 0.08)
x_local = local_x0 + 0.4
via(top, x_local, y["vddc"] + TAP / 2, 1, 3)
via(top, x_local, y_vdd1, 1, 3)
wire(top, "m3", x_local, y["vddc"] + TAP / 2, x_local, y_vdd1)

# Wire ck_dl and a1
y_ckdl, y_a1 = y["c2"][1], y["c2"][2]
g_a1, g_b1, g_a2 = clock["MA1N"].gates[0], clock["MB1N"].gates[0], clock["MA2N"].gates[0]
via(top, g_a1, y_ckdl, 1, 2)
via(top, g_b1, y_ckdl, 1, 2)
wire(top, "m2", g_a1, y_ckdl, g_b1, y_ckdl)
via(top, xs, y_ckdl, 2, 3)
wire(top, "m3", xs, y_ckdl, xs, y["edge"])
label(top, "m3", "ck_dl", xs, y["edge"] - PAD / 2)
x_a1out = clock["MA1N_out"]
via(top, x_a1out, y_a1, 2, 3)
wire(top, "m2", x_a1out, y_a1, g_a2, y_a1)
via(top, g_a2, y_a1, 1, 2)

# Run a2 and b1 down to the last stages
for driver, load in (("MA2N", "MA3N"), ("MB1N", "MB2N")):
    x_net = clock[driver + "_out"]
    wire(top, "m3", x_net, t_rn, x_net, y4_d)
    via(top, x_net, t_rn, 2, 3)
    x_gate = clock[load].gates[0]
    wire(top, "m2", x_net, t_rn, x_gate, t_rn)
    via(top, x_gate, t_rn, 1, 2)

# Join the vdd rails at both sides
for x in (0.45, total - 0.45):
    via(top, x, y_vdd0, 1, 3)
    via(top, x, y_vdd1, 1, 3)
    via(top, x, y["top"][1], 2, 3)
    wire(top, "m3", x, y_vdd0, x, y["top"][1])

# Run din and vref_l across the top, with a vdd track between them
wire(top, "m2", f1(x_inp), y["top"][0], f2(x_inp), y["top"][0])
wire(top, "m2", 0.45, y["top"][1], total - 0.45, y["top"][1])
wire(top, "m2", f1(x_inn), y["top"][2], f2(x_inn), y["top"][2])

# Place the vref resistor over the F1 half, clear of the ck_dl riser, its lower head on vref_l
rv = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % RV["w"], "l": "%gu" % RV["l"]})
x_rv = xs - 1.5 - RV["w"]
top.insert(pya.CellInstArray(rv.cell_index(), pya.Trans(pya.Point(dbu(x_rv), dbu(y["rv"])))))
for k in range(5):
    x_via = x_rv + 0.6 + k * 1.2
    square(top, "via1", x_via, y["top"][2], VIA)
    square(top, "via1", x_via, y["rv_pin"], VIA)
wire(top, "m2", x_rv + 0.6, y["top"][2], x_rv + RV["w"] - 0.6, y["top"][2])
wire(top, "m2", x_rv + 0.6, y["rv_pin"], x_rv + RV["w"] - 0.6, y["rv_pin"])

# Draw the wells and the p+ implant
NW = 0.31
box(top, "nwell", 0, y["vdd0"] - 0.24, total, y["g1"] + NW + 0.1)
box(top, "nwell", 0, y["g5"] - NW - 0.1, total, y["vdd1"] + TAP + 0.24)
box(top, "psd", 0.8, y["g1"] - finger_max(LOGIC_P) - 0.3, total - 0.8, y["g1"] + 0.3)
box(top, "psd", f1(xl - 0.3), y["g5"] - 0.3, f2(xl - 0.3), y["g5"] + finger_max(CLOCK_P) + 0.3)
for x0, x1 in ((f1(xl - 0.3), f1(xr_edge + 0.3)), (f2(xr_edge + 0.3), f2(xl - 0.3))):
    box(top, "psd", x0, y["g5"] - 0.3, x1, y["vdd1"] - RAIL_GAP + 0.3)

# Label the ports
label(top, "m1", "vdd", 1.0, y_vdd1)
label(top, "m1", "vss", 1.0, y_vss)
label(top, "m2", "din", f1(x_inp) + 0.5, y["top"][0])
label(top, "m2", "vref", x_rv + 0.6, y["rv_pin"])
label(top, "m3", "q1", f1(x_q), y["bottom"] + PAD / 2)
label(top, "m3", "q2", f2(x_q), y["bottom"] + PAD / 2)
label(top, "m3", "ckout", x_ckout, y["bottom"] + PAD / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
area = total * (y["edge"] - y["bottom"])
print("sampler: %.2f x %.2f um (%.0f um2), %d device and %d tap variants, %.1f s"
      % (total, y["edge"] - y["bottom"], area, len(variants), len(taps), time.time() - started))
