# ==============================================================================
# budiq_qgen.py    Drawn core of the quadrature generator
# ==============================================================================

import collections

import klayout.db as db

OUTPUT = "build/layout/budiq_qgen.gds"

# ------------------------------------------------------------------------------
# Device sizes, as in spice/budiq_qgen.spice (um)
# ------------------------------------------------------------------------------

Size = collections.namedtuple("Size", "w l ng m", defaults=(1, 1))

SIZE = {
    "xc_dec":       Size(30.0,  30.0),
    "xr_vbn_drive": Size(0.5,   10.0),
    "xc_vbn_drive": Size(25.0,  25.0),
    "xm_drive":     Size(100.0, 0.13,  20),
    "xm_tail":      Size(200.0, 0.5,   50),
    "xr_i":         Size(10.0,  3.58),
    "xc_m1":        Size(44.7,  44.7),
    "xv_tune":      Size(2.8,   0.15,  1,  40),
    "xc_m2":        Size(63.2,  63.2),
    "xr_bal":       Size(10.0,  15.0),
    "xr_gate":      Size(0.5,   96.0),
    "xr_well":      Size(0.5,   38.0),
    "xc_out":       Size(11.5,  11.5),
    "xr_out":       Size(0.5,   14.0),
    "xm_out":       Size(16.0,  0.13,  8),
    "xr_tail_out":  Size(2.0,   2.0),
    "xm_pre_inv_n": Size(0.5,   0.13),
    "xm_pre_inv_p": Size(1.0,   0.13),
    "xm_pre_g_n":   Size(2.0,   0.13),
    "xm_pre_g_p":   Size(4.0,   0.13),
    "xm_pre_w_n":   Size(2.0,   0.13),
    "xm_pre_w_p":   Size(4.0,   0.13),
    "xm_pre_out_n": Size(0.5,   0.13),
    "xm_pre_out_p": Size(0.5,   0.13),
}

# Drawing choices
TAIL_ROWS = 5                                    # drive tail in rows of ng/TAIL_ROWS fingers
VARACTOR_GAP = 2.2                               # between facing varactor rows: gate pads and their strap
GATE_INSET = 0.3                                 # gate strap from the rows' edges
WELL_BAR = 1.6                                   # well bar between pairs of varactor rows
HALVES = "ABCDDCBA"                              # output follower halves, common centroid
FOLLOWER = {"A": "i_p", "B": "i_n", "C": "q_p", "D": "q_n"}

# ------------------------------------------------------------------------------
# Layers and cuts
# ------------------------------------------------------------------------------

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, enclosure below, enclosure above
CUT = {
    "m1": ("via1",    0.19, 0.29, 0.05, 0.05),
    "m2": ("via2",    0.19, 0.29, 0.05, 0.05),
    "m3": ("via3",    0.19, 0.29, 0.05, 0.05),
    "m4": ("via4",    0.19, 0.29, 0.05, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.10, 0.42),
}
CONT = (0.16, 0.20)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("budiq_qgen")


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def rect(name, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[name])).insert(box)
    return box.to_dtype(layout.dbu)


def cuts(name, box, size, space, space_y=None):
    """Fill a box (um) with as many square cuts as fit, centred; returns the array's extent."""
    left, bottom, right, top_edge = nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)
    edge, gap = nm(size), nm(space)
    gap_y = gap if space_y is None else nm(space_y)
    columns = max(0, (right - left + gap) // (edge + gap))
    rows = max(0, (top_edge - bottom + gap_y) // (edge + gap_y))
    if not columns or not rows:
        raise ValueError(f"no {name} fits in {box}")
    x0 = left + 5 * ((right - left - columns * edge - (columns - 1) * gap) // 10)
    y0 = bottom + 5 * ((top_edge - bottom - rows * edge - (rows - 1) * gap_y) // 10)
    shapes = top.shapes(layout.layer(*LAYER[name]))
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (edge + gap), y0 + j * (edge + gap_y)
            shapes.insert(db.Box(x, y, x + edge, y + edge))
    extent = db.Box(x0, y0, x0 + columns * edge + (columns - 1) * gap, y0 + rows * edge + (rows - 1) * gap_y)
    return extent.to_dtype(layout.dbu)


def stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over one box, with vias between."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, box.left, box.bottom, box.right, box.top)
    for metal in levels[:-1]:
        cut, size, space, below, above = CUT[metal]
        cuts(cut, box.enlarged(-max(below, above), -max(below, above)), size, space)
    return box


def landing(x, y, size=1.3):
    """TopVia1 from Metal5 up to TopMetal1, centred on (x, y)."""
    return stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, "m5", "tm1")


def bar_stack(x1, y1, x2, y2):
    """Metal1 to Metal5 over a wide bar with full arrays of cuts, and TopMetal1 over its TopVia1 array."""
    box = db.DBox(x1, y1, x2, y2)
    for metal in METALS[:5]:
        rect(metal, x1, y1, x2, y2)
    for metal in METALS[:4]:
        cut, size, space = CUT[metal][:3]
        cuts(cut, box.enlarged(-0.05, -0.05), size, space, 0.22)     # the wider space one way only (V1.b1)
    extent = cuts("topvia1", box.enlarged(-0.1, -0.1), 0.42, 0.42)
    cover = rect("tm1", extent.left - 0.42, extent.bottom - 0.42, extent.right + 0.42, extent.top + 0.42)
    return {"bar": box, "tm1": cover}


def path(metal, width, points):
    """Orthogonal wire through the points, one rectangle a segment."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(metal, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def label(metal, text, x, y):
    number = LAYER[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


def pcell(kind, transform, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell


def um(value):
    return f"{value:.4g}u"


class Frame:
    """Local coordinates of one device: its shapes are drawn through this transform."""

    def __init__(self, x, y, angle=0, flip=False, upside_down=False):
        # flip mirrors left to right, upside_down top to bottom, before the rotation
        mirror = db.DCplxTrans(1, 180, True, 0, 0) if flip else db.DCplxTrans()
        if upside_down:
            mirror = db.DCplxTrans(1, 0, True, 0, 0) * mirror
        self.transform = db.DCplxTrans(1, angle, False, x, y) * mirror

    def box(self, x1, y1, x2, y2):
        return self.transform * db.DBox(x1, y1, x2, y2)

    def rect(self, name, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        return rect(name, box.left, box.bottom, box.right, box.top)

    def stack(self, x1, y1, x2, y2, low, high):
        box = self.box(x1, y1, x2, y2)
        return stack(box.left, box.bottom, box.right, box.top, low, high)

    def pcell(self, kind, **params):
        return pcell(kind, self.transform, **params)


# ------------------------------------------------------------------------------
# Device templates
# ------------------------------------------------------------------------------

def mos(frame, kind, w, l, ng, gate_side=-1, dummy=False, bus=0.4):
    """A multi-finger transistor with its own wiring.

    Local frame: active from (0, 0) to (width, finger). Sources (even stripes)
    meet in a Metal1 bar below, drains (odd stripes) rise on Metal2 to a bar
    above, and the gates meet in a poly bar above with a Metal2 pad at the
    side given by gate_side (-1 left, +1 right). A dummy has every stripe and
    its gate on the source bar.
    """
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    frame.pcell(kind, w=um(w), l=um(l), ng=ng)
    stripes = [0.07 + k * pitch for k in range(ng + 1)]
    pins = {}

    # Sources
    for k, x in enumerate(stripes):
        if k % 2 == 0 or dummy:
            frame.rect("m1", x, -0.4, x + 0.16, 0)
    pins["source"] = frame.rect("m1", stripes[0], -0.8, stripes[-1] + 0.16, -0.4)

    # Gate bar
    frame.rect("poly", 0, finger + 0.13, width, finger + 0.43)
    if kind == "pmos":
        frame.rect("psd", -0.18, -0.3, width + 0.18, finger + 0.55)
    count = int((width - 0.14 + CONT[1]) // (CONT[0] + CONT[1]))
    start = (width - count * CONT[0] - (count - 1) * CONT[1]) / 2
    for i in range(count):
        x = start + i * (CONT[0] + CONT[1])
        frame.rect("cont", x, finger + 0.2, x + 0.16, finger + 0.36)
    pad = -0.8 if gate_side < 0 else width + 0.4
    frame.rect("m1", min(0, pad), finger + 0.2, max(width, pad + 0.4), finger + 0.36)
    if dummy:
        side = -0.6 if gate_side < 0 else width + 0.3
        frame.rect("m1", side, -0.8, side + 0.3, finger + 0.36)
        frame.rect("m1", min(side, stripes[0]), -0.8, max(side + 0.3, stripes[-1] + 0.16), -0.4)
        return pins
    pins["gate"] = frame.stack(pad, finger + 0.08, pad + 0.4, finger + 0.48, "m1", "m2")

    # Drains
    for k, x in enumerate(stripes):
        if k % 2:
            frame.rect("m1", x - 0.025, 0, x + 0.185, finger)
            frame.rect("m2", x - 0.025, 0, x + 0.185, finger + 0.7 + bus)
            cuts("via1", frame.box(x - 0.025, 0.05, x + 0.185, finger - 0.05), 0.19, 0.22)
    pins["drain"] = frame.rect("m2", stripes[1] - 0.025, finger + 0.7, stripes[-2] + 0.185, finger + 0.7 + bus)
    return pins


def switch(x, y, n, p, joined=True):
    """NMOS at (x, y) and a mirrored PMOS to its right, drains facing and joined on Metal2.

    With joined set the two sources share one Metal1 bar (a transmission gate);
    otherwise they stay apart (an inverter). The PMOS sits in its own n-well
    with a tap row under its source bar.
    """
    n_width = n.ng * (n.l + 0.38) + 0.3
    p_width = p.ng * (p.l + 0.38) + 0.3
    gap = 1.2
    p_origin = x + n_width + gap + p_width
    pins = {"n": mos(Frame(x, y), "nmos", n.w, n.l, n.ng), "p": mos(Frame(p_origin, y, flip=True), "pmos", p.w, p.l, p.ng)}
    n_finger, p_finger = n.w / n.ng, p.w / p.ng
    pins["drain"] = rect("m2", x + 0.555, y + min(n_finger, p_finger) + 0.7, p_origin - 0.555, y + max(n_finger, p_finger) + 1.2)
    if joined:
        pins["source"] = rect("m1", x + 0.07, y - 0.8, p_origin - 0.07, y - 0.4)
    well_left = x + n_width + gap - 0.45
    rect("nwell", well_left, y - 1.9, p_origin + 0.45, y + p_finger + 0.45)
    rect("activ", well_left + 0.4, y - 1.5, p_origin + 0.05, y - 1.1)
    cuts("cont", db.DBox(well_left + 0.4, y - 1.5, p_origin + 0.05, y - 1.1).enlarged(-0.1, -0.1), *CONT)
    pins["well"] = rect("m1", well_left + 0.4, y - 1.5, p_origin + 0.05, y - 1.1)
    return pins


def rppd(frame, w, l):
    """A poly resistor along local y, with both heads as pins."""
    frame.pcell("rppd", w=um(w), l=um(l))
    return {"low": frame.box(0.02, -0.43, w - 0.02, -0.13), "high": frame.box(0.02, l + 0.13, w - 0.02, l + 0.43),
            "body": frame.box(0, 0, w, l)}


def cmim(x, y, w, l):
    pcell("cmim", db.DCplxTrans(x, y), w=um(w), l=um(l))
    return {"mim": db.DBox(x, y, x + w, y + l), "bottom": db.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6),
            "top": db.DBox(x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)}


def ring(x1, y1, x2, y2, width=0.6, well=None):
    """Closed ring of taps with Metal1 on top: p+ to the substrate, or n+ in the given well box."""
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width))
    for box in sides:
        rect("activ", *box)
        rect("m1", *box)
        if well is None:
            rect("psd", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    for box in sides[:2]:
        cuts("cont", db.DBox(*box).enlarged(-0.1, -0.1), *CONT)
    for box in sides[2:]:
        cuts("cont", db.DBox(box[0], box[1] + 0.3, box[2], box[3] - 0.3).enlarged(-0.1, 0), *CONT)
    if well is not None:
        rect("nwell", *well)


# ------------------------------------------------------------------------------
# Output followers and their tails
# ------------------------------------------------------------------------------

out = SIZE["xm_out"]
tail = SIZE["xr_tail_out"]
half_ng = out.ng // 2
half_width = half_ng * (out.l + 0.38) + 0.3
tail_width = tail.w / 2
slot = 4.0
slots = ["dummy"] + list(HALVES) + ["dummy"]
group_edge = len(slots) / 2 * slot + 1.5
track_pitch = 2.0                          # tracks alternate with vss shields, all of one length
fg_track = {name: 4.8 + track_pitch * n for n, name in enumerate("ABCD")}
out_track = {name: -5.4 - track_pitch * n for n, name in enumerate("ABCD")}
tail_y = -1.2 - tail.l

for k, name in enumerate(slots):
    centre = (k - (len(slots) - 1) / 2) * slot
    side = -1 if centre < 0 else 1
    pins = mos(Frame(centre + side * half_width / 2, 0, flip=side > 0), "nmos", out.w / 2, out.l, half_ng,
               dummy=name == "dummy", bus=0.5)
    resistor = rppd(Frame(centre - tail_width / 2, tail_y), tail_width, tail.l)
    rect("m1", centre - 0.3, resistor["high"].top, centre + 0.3, -0.4)
    if name == "dummy":
        rect("m1", centre - 0.3, resistor["low"].bottom, centre + 0.3, resistor["high"].top)
        continue

    # Gate up to its own track, source down to its own track
    gate = pins["gate"]
    stack(gate.left, gate.bottom, gate.right, gate.top, "m2", "m3")
    rect("m3", gate.left, gate.bottom, gate.right, fg_track[name] + 0.25)
    stack(gate.left, fg_track[name] - 0.25, gate.right, fg_track[name] + 0.25, "m3", "m4")
    tap = centre - side * 0.85
    stack(tap - 0.2, -0.8, tap + 0.2, -0.4, "m1", "m2")
    rect("m2", tap - 0.2, out_track[name] - 0.25, tap + 0.2, -0.4)
    stack(tap - 0.2, out_track[name] - 0.25, tap + 0.2, out_track[name] + 0.25, "m2", "m3")

# Drain bus, tail return and tracks
drain_bus = rect("m2", -group_edge + 1.0, 2.8, group_edge - 1.0, 3.3)
tail_return = rect("m1", -group_edge, tail_y - 1.8, group_edge, tail_y - 0.33)
for name in "ABCD":
    rect("m3", -group_edge - 1.0, out_track[name] - 0.2, group_edge + 4.0, out_track[name] + 0.2)
ring(-group_edge - 0.6, tail_y - 1.8, group_edge + 0.6, 4.0)

# Shields between the output tracks, tied at their right ends
spine = group_edge + 4.6
for n in range(5):
    y = out_track["A"] + track_pitch / 2 - track_pitch * n
    rect("m3", -group_edge - 1.0, y - 0.15, spine + 0.4, y + 0.15)
rect("m3", spine, out_track["D"] - track_pitch / 2 - 0.15, spine + 0.4, tail_y - 1.2)
rect("m1", group_edge, tail_y - 1.8, spine + 0.4, tail_y - 1.2)
stack(spine, tail_y - 1.8, spine + 0.4, tail_y - 1.2, "m1", "m3")

# ------------------------------------------------------------------------------
# Coupling capacitors, one above each track's follower
# ------------------------------------------------------------------------------

coupling = SIZE["xc_out"]
coupling_gap = 2.5
coupling_y = fg_track["D"] + 3.2
coupling_caps = {}
for n, name in enumerate("ABCD"):
    centre = (n - 1.5) * (coupling.w + coupling_gap)
    cap = cmim(centre - coupling.w / 2, coupling_y, coupling.w, coupling.l)
    coupling_caps[name] = cap
    plate = cap["bottom"]
    rect("m5", centre - 0.3, fg_track[name] - 0.25, centre + 0.3, plate.bottom)
    stack(centre - 0.3, fg_track[name] - 0.25, centre + 0.3, fg_track[name] + 0.25, "m4", "m5")


# ------------------------------------------------------------------------------
# Loop resistors: R and r' in one row, heads facing across the axis
# ------------------------------------------------------------------------------

column_u = 47.5                           # drive follower columns, from the axis
loop_r, loop_bal = SIZE["xr_i"], SIZE["xr_bal"]
loop_y = coupling_caps["A"]["bottom"].top + 4.2
head_gap = 1.2
dummy_gap = 2.0
loop_dummy = min(loop_r.l, loop_bal.l)

resistor_r = rppd(Frame(-head_gap, loop_y, angle=90), loop_r.w, loop_r.l)
resistor_bal = rppd(Frame(head_gap, loop_y + loop_bal.w, angle=270), loop_bal.w, loop_bal.l)
dummy_left = rppd(Frame(-head_gap - loop_r.l - dummy_gap, loop_y, angle=90), loop_r.w, loop_dummy)
dummy_right = rppd(Frame(head_gap + loop_bal.l + dummy_gap, loop_y + loop_bal.w, angle=270), loop_bal.w, loop_dummy)
y_head, x_head = resistor_r["low"], resistor_r["high"]
z_head, dn_head = resistor_bal["low"], resistor_bal["high"]
loop_top = loop_y + loop_r.w

# ------------------------------------------------------------------------------
# Capacitor branch: Cm1, the varactor array, Cm2
# ------------------------------------------------------------------------------

cm1, cm2 = SIZE["xc_m1"], SIZE["xc_m2"]
branch_gap = 17.5
branch_y = loop_top + 3.0
cap_m1 = cmim(-branch_gap - cm1.w, branch_y, cm1.w, cm1.l)
cap_m2 = cmim(branch_gap, branch_y, cm2.w, cm2.l)

tune = SIZE["xv_tune"]
cell_width = tune.ng * (tune.l + 0.38) + 0.3
cell_pitch = cell_width + 0.47
# Rows of 9 to 17 um, as few empty places as possible
least, most = int(9.0 / cell_pitch), int(17.0 / cell_pitch)
columns = min(range(least, most + 1), key=lambda c: (2 * c * -(-tune.m // (2 * c)) - tune.m, -c))
pairs = -(-tune.m // (2 * columns))
cell_finger = tune.w / tune.ng
pair_pitch = 2 * cell_finger + VARACTOR_GAP + WELL_BAR + 0.8
array_width = (columns - 1) * cell_pitch + cell_width
array_x = -array_width / 2
array_right = array_x + array_width + 1.6
array_y = branch_y + 3.0
last_top = array_y + (pairs - 1) * pair_pitch + 2 * cell_finger + VARACTOR_GAP
array_top = last_top + 0.8
stripes = [0.07 + k * (tune.l + 0.38) for k in range(tune.ng + 1)]     # source and drain left edges
fingers = [0.34 + k * (tune.l + 0.38) for k in range(tune.ng)]         # gate left edges
pad_centre = (fingers[0] + fingers[-1] + tune.l) / 2
pad_half = max(0.32, (fingers[-1] + tune.l - fingers[0]) / 2)

# Rows face each other in pairs across one gate strap, and the two cells of a
# column share one poly pad. The wells are strapped only in the bars outside
# the pairs, because metal stacked on the source and drain stripes beside the
# gates added about 20 fF across the varactor in extraction. Places past m
# stay empty.
gate_straps = []
well_bars = [(array_y - 1.9, array_y - 0.4)]            # the outer bars take in the well ring's sides
for pair in range(pairs):
    y = array_y + pair * pair_pitch
    for column in range(columns):
        x = array_x + column * cell_pitch
        cells = [row for row in (0, 1) if (pair * columns + column) * 2 + row < tune.m]
        for row in cells:
            frame = Frame(x, y + row * (2 * cell_finger + VARACTOR_GAP), upside_down=row == 1)
            frame.pcell("pmos", w=um(tune.w), l=um(tune.l), ng=tune.ng)
            for left in fingers:
                frame.rect("poly", left, cell_finger, left + tune.l, cell_finger + VARACTOR_GAP / 2)
            for left in stripes:
                frame.rect("m1", left, -0.4, left + 0.16, 0)
        if cells:
            rect("poly", x + pad_centre - pad_half, y + cell_finger + GATE_INSET - 0.08,
                 x + pad_centre + pad_half, y + cell_finger + VARACTOR_GAP - GATE_INSET + 0.08)
            cuts("cont", db.DBox(x + pad_centre - pad_half + 0.07, y + cell_finger + GATE_INSET + 0.05,
                                 x + pad_centre + pad_half - 0.07, y + cell_finger + VARACTOR_GAP - GATE_INSET - 0.05),
                 0.16, 0.18)
    gate_straps.append(bar_stack(array_x - 1.0, y + cell_finger + GATE_INSET, array_x + array_width,
                                 y + cell_finger + VARACTOR_GAP - GATE_INSET))
    above = y + 2 * cell_finger + VARACTOR_GAP + 0.4
    well_bars.append((above, above + (WELL_BAR if pair < pairs - 1 else 1.8)))
rect("psd", array_x - 0.3, array_y - 0.9, array_x + array_width + 0.3, array_top + 0.1)

# Well bars on every level, each with a Metal5 band half over the rows beside it
well_bands = []
reach = cell_finger / 2 + 0.4
for low, high in well_bars:
    rect("m1", array_x + 0.05, low, array_right, high)
    stack(array_x - 0.3, low, array_x + array_width, high, "m1", "m5")
    well_bands.append((max(low - reach, well_bars[0][0]), min(high + reach, well_bars[-1][1])))

# Gate column on Metal2 to the precharge switch, well ring
gate_column = rect("m2", array_x - 1.0, gate_straps[0]["bar"].bottom, array_x - 0.6, array_top + 2.5)
well_box = db.DBox(array_x - 2.6, array_y - 2.4, array_x + array_width + 2.6, array_top + 1.9)
ring(well_box.left + 0.5, well_box.bottom + 0.5, well_box.right - 0.5, well_box.top - 0.5,
     well=(well_box.left, well_box.bottom, well_box.right, well_box.top))
ring(well_box.left - 1.6, well_box.bottom - 1.6, well_box.right + 1.6, well_box.top + 1.6)


# ------------------------------------------------------------------------------
# Loop wiring on Metal5, with TopMetal1 to the capacitors' top plates
# ------------------------------------------------------------------------------

channel = coupling_caps["A"]["bottom"].top + 1.3    # landings above the coupling capacitors
for head in (y_head, z_head, x_head, dn_head):
    stack(head.left - 0.05, head.bottom, head.right + 0.05, head.top, "m1", "m5")

# Q is read across the capacitor branch, so the Y and Z followers tap the
# plates themselves and R's and r''s tracks add to those resistors instead.

# Y: R into the bottom plate of Cm1 at its corner
y_path = loop_top + 1.5
rect("m5", cap_m1["bottom"].right - 1.0, y_path - 0.4, y_head.right + 0.05, y_path + 0.4)
rect("m5", cap_m1["bottom"].right - 1.0, y_path - 0.4, cap_m1["bottom"].right, cap_m1["bottom"].bottom + 1.0)
rect("m5", y_head.left - 0.05, y_head.top, y_head.right + 0.05, y_path)

# Y taps: both Y followers' capacitors, joined on the axis, to a tongue of the plate beside R's entry
pair = coupling_caps["B"]["top"], coupling_caps["C"]["top"]
rect("tm1", pair[0].center().x, pair[0].top - 2.0, pair[1].center().x, channel + 1.0)
y_tap = landing(cap_m1["bottom"].right - 3.0, cap_m1["top"].bottom - 1.7 - 0.82, 1.64)
rect("m5", y_tap.left, y_tap.top, y_tap.right, cap_m1["mim"].bottom)
rect("tm1", y_tap.left, y_tap.bottom, 0.82, y_tap.top)
rect("tm1", -0.82, channel, 0.82, y_tap.top)

# Z: r' into the top plate of Cm2 at its corner, and the Q- follower's capacitor straight up to that plate
z_upper = landing(cap_m2["bottom"].left - 0.9, y_path)
rect("tm1", z_upper.left - 0.2, z_upper.bottom - 0.2, cap_m2["top"].left + 0.8, cap_m2["top"].bottom + 2.0)
rect("m5", z_head.left - 0.05, y_path - 0.4, z_upper.right, y_path + 0.4)
rect("m5", z_head.left - 0.05, z_head.top, z_head.right + 0.05, y_path)
z_cap = coupling_caps["D"]["top"]
rect("tm1", z_cap.center().x - 0.8, z_cap.top - 2.0, z_cap.center().x + 1.2, cap_m2["top"].bottom + 2.0)

# X: the I+ follower's capacitor, R and the lb port
x_cap = coupling_caps["A"]["top"]
rect("tm1", x_cap.center().x - 1.0, x_cap.top - 2.0, x_cap.center().x + 1.0, channel + 1.0)
x_landing = landing(x_cap.center().x, channel + 0.1)
x_wire = rect("m5", -column_u + 3.0, x_landing.bottom, x_head.right + 0.05, x_landing.top)
rect("m5", x_head.left - 0.05, x_landing.bottom, x_head.right + 0.05, x_head.top)

# D_N: r' out to the second drive follower
dn_path = channel + 1.6
dn_wire = rect("m5", dn_head.left - 0.05, dn_path - 0.4, column_u - 5.5, dn_path + 0.4)
rect("m5", dn_head.left - 0.05, dn_path - 0.4, dn_head.right + 0.05, dn_head.top)

# Dummy resistors: both heads to the varactor's guard ring
for dummy in (dummy_left, dummy_right):
    for head in (dummy["low"], dummy["high"]):
        stack(head.left, head.top - 1.0, head.right, head.top, "m1", "m2")
    inner = min((dummy["low"], dummy["high"]), key=lambda head: abs(head.center().x))
    rect("m2", min(head.left for head in (dummy["low"], dummy["high"])), dummy["low"].top - 1.0,
         max(head.right for head in (dummy["low"], dummy["high"])), dummy["low"].top)
    guard = well_box.bottom - 1.3
    reach = min(max(inner.center().x, well_box.left - 1.3), well_box.right + 1.3)
    rect("m1", inner.left, inner.top, inner.right, guard + 0.3)
    rect("m1", min(inner.left, reach), guard - 0.3, max(inner.right, reach), guard + 0.3)


# ------------------------------------------------------------------------------
# Drive followers over their tails, one column each side of the axis
# ------------------------------------------------------------------------------

drive, drive_tail = SIZE["xm_drive"], SIZE["xm_tail"]
drive_width = drive.ng * (drive.l + 0.38) + 0.3
row_ng = drive_tail.ng // TAIL_ROWS
row_width = row_ng * (drive_tail.l + 0.38) + 0.3
row_finger = drive_tail.w / drive_tail.ng
follower_y = 14.0
vdd_y = fg_track["D"] + 1.9                # Metal4 supply line under the coupling capacitors
vbn_y = out_track["D"] - 9.0               # Metal4 line to both tails' gates
columns_pins = {}

for side in (-1, 1):
    centre = side * column_u
    flip = side > 0
    column = Frame(centre, 0, flip=flip)
    pins = {}

    follower = mos(Frame(centre + side * drive_width / 2, follower_y, flip=flip), "nmos", drive.w, drive.l, drive.ng, bus=0.5)
    rows_y = [follower_y - row_finger - 1.6 - k * (row_finger + 1.6) for k in range(TAIL_ROWS)]
    for k, y in enumerate(rows_y):
        frame = Frame(centre + side * row_width / 2, y, flip=flip)
        tail_row = mos(frame, "nmos", drive_tail.w / TAIL_ROWS, drive_tail.l, row_ng, bus=0.5)
        frame.rect("m2", 0.9, row_finger + 0.7, row_width + 1.45, row_finger + 1.2)
        frame.stack(row_width + 1.05, row_finger + 0.7, row_width + 1.45, row_finger + 1.2, "m2", "m3")
        frame.rect("m1", -3.05, -0.8, 0.1, -0.4)
        gate = tail_row["gate"]
        stack(gate.left, gate.bottom, gate.right, gate.top, "m2", "m3")
    overlap = column.box(-3.6, follower_y - 0.8, 3.6, follower_y - 0.4)
    stack(overlap.left, overlap.bottom, overlap.right, overlap.top, "m1", "m2")

    # Drive node strap on the inner side, gate strap on the outer side
    top_row = rows_y[0]
    pins["strap"] = column.rect("m3", 5.6, rows_y[-1] + row_finger + 0.7, 6.0, dn_path + 0.4)
    column.rect("m3", -5.35, rows_y[-1] + row_finger + 0.08, -4.95, top_row + row_finger + 0.48)
    column.rect("m3", -5.35, vbn_y - 0.4, -4.95, rows_y[-1] + row_finger + 0.48)
    column.stack(-5.35, vbn_y - 0.4, -4.95, vbn_y + 0.4, "m3", "m4")

    # Gate to its port, drains to the supply line
    gate = follower["gate"]
    stack(gate.left, gate.bottom, gate.right, gate.top, "m2", "m3")
    pins["gate"] = column.rect("m3", -10.5, gate.bottom - 0.1, -5.65, gate.top + 0.1)
    drain = follower["drain"]
    column.stack(2.6, drain.bottom, 3.6, drain.top, "m2", "m4")
    column.rect("m4", 2.6, vdd_y - 0.4, 3.6, drain.top)

    # Substrate ring, tied by every tail row's source bar
    column.rect("m1", -7.6, rows_y[-1] - 0.8, -6.9, drain.top)
    ring_box = column.box(-8.2, rows_y[-1] - 2.0, 7.4, drain.top + 1.0)
    ring(ring_box.left, ring_box.bottom, ring_box.right, ring_box.top)
    pins["ring"] = ring_box
    columns_pins[side] = pins

# Drive nodes up to the loop
dn_strap = columns_pins[1]["strap"]
stack(dn_strap.left, dn_path - 0.4, dn_strap.right, dn_path + 0.4, "m3", "m5")
la_strap = columns_pins[-1]["strap"]


# ------------------------------------------------------------------------------
# Varactor gate to Cm1's top plate, well to Cm2's bottom plate
# ------------------------------------------------------------------------------

guard_top = well_box.top + 1.6

# Gate straps into Cm1's top plate on TopMetal1, one sheet outside the well
covers = [gate_strap["tm1"] for gate_strap in gate_straps]
for cover in covers:
    rect("tm1", cap_m1["top"].right - 1.0, cover.bottom, cover.right, cover.top)
rect("tm1", cap_m1["top"].right - 1.0, covers[0].bottom, well_box.left, covers[-1].top)

# Well bands into Cm2's bottom plate through one Metal5 spine
spine = rect("m5", array_x + array_width + 1.0, well_bands[0][0], cap_m2["bottom"].left + 1.0, well_bands[-1][1])
for low, high in well_bands:
    rect("m5", array_x - 0.3, low, spine.left, high)

well_ring_x = well_box.right - 1.1
for level in (array_y + 1.0, array_top - 1.0):
    stack(well_ring_x, level - 0.6, well_ring_x + 0.6, level + 0.6, "m1", "m5")
    rect("m5", well_ring_x, level - 0.6, cap_m2["bottom"].left + 1.0, level + 0.6)

# ------------------------------------------------------------------------------
# Precharge of the varactor nodes and the pre inverter
# ------------------------------------------------------------------------------

cluster_y = guard_top + 3.0
vdd_local = rect("m3", gate_column.left - 3.5, cluster_y - 2.45, 13.5, cluster_y - 1.95)
tg_g = switch(gate_column.left - 1.0, cluster_y, SIZE["xm_pre_g_n"], SIZE["xm_pre_g_p"])
inverter = switch(-1.8, cluster_y, SIZE["xm_pre_inv_n"], SIZE["xm_pre_inv_p"], joined=False)
tg_w = switch(9.0, cluster_y, SIZE["xm_pre_w_n"], SIZE["xm_pre_w_p"])
for pins in (inverter, tg_w):
    well = pins["well"]
    stack(well.left, well.bottom, well.right, well.top, "m1", "m2")
    rect("m2", well.left, vdd_local.bottom, well.right, well.top)
    stack(well.left, vdd_local.bottom, well.right, vdd_local.top, "m2", "m3")

# The gate switch's PMOS sits in a well of its own on vc, its drain, which
# keeps the body effect off its threshold when VC is near mid-supply.
gate_well, gate_drain = tg_g["well"], tg_g["drain"]
stack(gate_well.left, gate_well.bottom, gate_well.left + 0.5, gate_well.top, "m1", "m3")
rect("m3", gate_well.left, gate_well.bottom, gate_well.left + 0.5, gate_drain.top)
rect("m3", gate_drain.left + 0.3, gate_drain.top - 1.0, gate_well.left + 0.5, gate_drain.top)
stack(gate_drain.left + 0.3, gate_drain.top - 1.0, gate_drain.left + 0.8, gate_drain.top, "m2", "m3")

# Inverter: source of the PMOS to its tap, of the NMOS to the guard ring
inverter_p = inverter["p"]["source"]
rect("m1", inverter_p.left, inverter["well"].top, inverter_p.right, inverter_p.bottom)
inverter_n = inverter["n"]["source"]
rect("m1", inverter_n.left, guard_top - 0.6, inverter_n.left + 0.4, inverter_n.top)

# Gate node into its switch, well node into its switch
rect("m2", gate_column.left, gate_column.top, gate_column.right, tg_g["source"].top)
stack(gate_column.left, tg_g["source"].bottom, gate_column.right, tg_g["source"].top, "m1", "m2")
w_drop = tg_w["source"].right - 0.4
stack(w_drop, tg_w["source"].bottom, w_drop + 0.4, tg_w["source"].top, "m1", "m5")
rect("m5", w_drop, guard_top - 0.7, cap_m2["bottom"].left + 1.0, tg_w["source"].top)

# pre and pre_b on Metal3 above the cluster, reached on Metal4
control_top = max(pins["p"]["drain"].top for pins in (tg_g, inverter, tg_w)) + 1.0
pre_b_line = rect("m3", gate_column.left - 3.5, control_top, 13.5, control_top + 0.4)
pre_line = rect("m3", gate_column.left - 3.5, control_top + 1.0, 13.5, control_top + 1.4)
for pad, line in ((tg_g["n"]["gate"], pre_line), (tg_w["n"]["gate"], pre_line), (inverter["n"]["gate"], pre_line),
                  (inverter["p"]["gate"], pre_line), (tg_g["p"]["gate"], pre_b_line), (tg_w["p"]["gate"], pre_b_line)):
    stack(pad.left, pad.bottom, pad.right, pad.top, "m2", "m4")
    rect("m4", pad.left, pad.bottom, pad.right, line.top)
    stack(pad.left, line.bottom, pad.right, line.top, "m3", "m4")
inverter_out = inverter["drain"]
stack(inverter_out.left, inverter_out.top - 0.4, inverter_out.right, inverter_out.top, "m2", "m4")
rect("m4", inverter_out.left, inverter_out.top - 0.4, inverter_out.right, pre_b_line.top)
stack(inverter_out.left, pre_b_line.bottom, inverter_out.right, pre_b_line.top, "m3", "m4")

# ------------------------------------------------------------------------------
# Varactor bias resistors beside the plates they feed
# ------------------------------------------------------------------------------

gate_r, well_r = SIZE["xr_gate"], SIZE["xr_well"]
gate_x = cap_m1["bottom"].left - 1.9
gate_bias = rppd(Frame(gate_x, cap_m1["mim"].top - 2.0 - gate_r.l), gate_r.w, gate_r.l)
head = gate_bias["high"]
stack(head.left - 0.02, head.bottom, head.right + 0.02, head.top, "m1", "m5")
g_far = landing(head.center().x, head.center().y)
rect("tm1", g_far.left - 0.2, g_far.bottom - 0.2, cap_m1["top"].left + 1.0, g_far.top + 0.2)

well_x = cap_m2["bottom"].right + 1.4
well_bias = rppd(Frame(well_x, cap_m2["mim"].top - 2.0 - well_r.l), well_r.w, well_r.l)
head = well_bias["low"]
stack(head.left - 0.02, head.bottom, head.right + 0.02, head.top, "m1", "m5")
rect("m5", cap_m2["bottom"].right - 1.0, head.bottom, head.right + 0.02, head.top)


# ------------------------------------------------------------------------------
# Output follower gate bias: resistors and precharge switches from vbo
# ------------------------------------------------------------------------------

bias_r = SIZE["xr_out"]
bias_pitch = 1.4
bias_right = -group_edge - 1.6
bias_bottom = out_track["D"] - 2.1
bias_x = [bias_right - 0.5 - bias_pitch * (5 - k) for k in range(6)]       # dummy, A B C D, dummy
bias = [rppd(Frame(x, bias_bottom), bias_r.w, bias_r.l) for x in bias_x]
vbo_bar = rect("m1", bias_x[0] - 5.0, bias[0]["low"].bottom - 0.4, bias_x[-1] + 0.5, bias[0]["low"].top)
for k in (0, 5):
    rect("m1", bias_x[k] + 0.1, bias[k]["low"].top, bias_x[k] + 0.4, bias[k]["high"].bottom)

switch_n, switch_p = SIZE["xm_pre_out_n"], SIZE["xm_pre_out_p"]
switch_width = 2 * 0.81 + 1.2
switch_x = bias_x[0] - 1.6 - switch_width - 0.8
switch_pitch = 4.2
switch_y = [bias_bottom + 2.2 + switch_pitch * k for k in range(4)]
fg_left = bias_x[1] - 0.3
for k, name in enumerate("ABCD"):
    x = bias_x[k + 1]
    track = fg_track[name]
    rect("m4", fg_left, track - 0.2, group_edge + 1.0, track + 0.2)
    tg = switch(switch_x, switch_y[k], switch_n, switch_p)
    source = tg["source"]
    stack(source.right - 0.45, source.bottom, source.right - 0.05, source.top, "m1", "m2")
    rect("m2", source.right - 0.45, source.bottom, x + 0.4, source.top)
    stack(x + 0.1, source.bottom, x + 0.4, source.top, "m1", "m2")
    rect("m1", x + 0.1, source.bottom, x + 0.4, track + 0.25)
    stack(x + 0.05, track - 0.25, x + 0.45, track + 0.25, "m1", "m4")

    # vbo through the drains, pre and pre_b in columns over the gate pads, well to vdd
    drain = tg["drain"]
    rect("m2", drain.left, vbo_bar.bottom, drain.left + 0.4, drain.top)
    for pad in (tg["n"]["gate"], tg["p"]["gate"]):
        stack(pad.left, pad.bottom, pad.right, pad.top, "m2", "m3")
    well = tg["well"]
    stack(well.left, well.bottom, well.left + 0.8, well.top, "m1", "m4")
    if k == 0:
        switch_pins = tg

# Shields between the gate tracks, tied at their right ends
fg_spine = group_edge + 1.6
for n in range(5):
    y = fg_track["A"] - track_pitch / 2 + track_pitch * n
    rect("m4", fg_left, y - 0.15, fg_spine + 0.4, y + 0.15)
rect("m4", fg_spine, fg_track["A"] - track_pitch / 2 - 0.15, fg_spine + 0.4, fg_track["D"] + track_pitch / 2 + 0.15)
rect("m1", group_edge, 3.4, fg_spine + 0.4, 4.0)
stack(fg_spine, 3.4, fg_spine + 0.4, 4.0, "m1", "m4")

stack(switch_pins["drain"].left, vbo_bar.bottom, switch_pins["drain"].left + 0.4, vbo_bar.top, "m1", "m2")
pre_column = switch_pins["n"]["gate"]
pre_b_column = switch_pins["p"]["gate"]
well_column = switch_pins["well"]

# ------------------------------------------------------------------------------
# Supply, vss and control bundle from the varactor cluster to the left side
# ------------------------------------------------------------------------------

# Where two wires share a layer, the one turning first lies outside the other
outer_x, inner_x = cap_m1["bottom"].right + 0.4, cap_m1["bottom"].right + 1.5
upper_y, lower_y = loop_top + 1.5, loop_top + 0.6
vdd_x = columns_pins[-1]["ring"].right + 1.2

# pre (upper, outer) and pre_b (lower, inner) on Metal3
path("m3", 0.4, [(pre_line.left, pre_line.center().y), (outer_x, pre_line.center().y), (outer_x, upper_y),
                 (pre_column.center().x, upper_y), (pre_column.center().x, pre_column.bottom)])
path("m3", 0.4, [(pre_b_line.left, pre_b_line.center().y), (inner_x, pre_b_line.center().y), (inner_x, lower_y),
                 (pre_b_column.center().x, lower_y), (pre_b_column.center().x, pre_b_column.bottom)])

# vc (upper, outer) and vss (lower, inner) on Metal2
vc_drain = tg_g["drain"]
gate_head = gate_bias["low"]
vc_x = gate_bias["body"].left - 1.5
path("m2", 0.4, [(vc_drain.left, vc_drain.top - 0.2), (outer_x, vc_drain.top - 0.2), (outer_x, upper_y),
                 (vc_x, upper_y), (vc_x, gate_head.center().y), (gate_head.right, gate_head.center().y)])
stack(gate_head.left, gate_head.bottom, gate_head.right, gate_head.top, "m1", "m2")
guard_left = well_box.left - 1.6
stack(guard_left, array_y, guard_left + 0.6, array_y + 1.0, "m1", "m2")
left_ring = columns_pins[-1]["ring"]
path("m2", 0.4, [(guard_left + 0.3, array_y + 0.5), (inner_x, array_y + 0.5), (inner_x, lower_y),
                 (left_ring.right - 2.0, lower_y), (left_ring.right - 2.0, left_ring.top - 0.3)])
stack(left_ring.right - 2.2, left_ring.top - 0.6, left_ring.right - 1.8, left_ring.top, "m1", "m2")

# vdd on Metal4 from the cluster's rail to the supply line
stack(vdd_local.left, vdd_local.bottom, vdd_local.left + 0.5, vdd_local.top, "m3", "m4")
path("m4", 0.8, [(vdd_local.left + 0.25, vdd_local.center().y), (cap_m1["bottom"].right + 0.95, vdd_local.center().y),
                 (cap_m1["bottom"].right + 0.95, (upper_y + lower_y) / 2), (vdd_x, (upper_y + lower_y) / 2),
                 (vdd_x, vdd_y)])
vdd_line = rect("m4", columns_pins[-1]["ring"].left, vdd_y - 0.4, columns_pins[1]["ring"].right, vdd_y + 0.4)
path("m4", 0.8, [(well_column.left + 0.4, well_column.center().y), (vdd_x, well_column.center().y)])
rect("m4", well_column.left, well_column.bottom, well_column.left + 0.8, switch_y[-1] - 1.1)
rect("m4", vdd_x - 0.4, well_column.bottom, vdd_x + 0.4, vdd_y)

# Output group drains to the supply line
for x in (-group_edge + 1.3, group_edge - 1.3):
    stack(x - 0.25, drain_bus.bottom, x + 0.25, drain_bus.top, "m2", "m3")
    rect("m3", x - 0.25, drain_bus.bottom, x + 0.25, vdd_y + 0.4)
    stack(x - 0.25, vdd_y - 0.4, x + 0.25, vdd_y + 0.4, "m3", "m4")


# vw from its switch over Cm2 to the far end of its resistor
vw_drain = tg_w["drain"]
vw_x = vw_drain.center().x
vw_head = well_bias["high"]
vw_y = cap_m2["bottom"].top + 1.0
stack(vw_x - 0.2, vw_drain.top - 0.4, vw_x + 0.2, vw_drain.top, "m2", "m4")
path("m4", 0.4, [(vw_x, vw_drain.top - 0.2), (vw_x, vw_y), (vw_head.center().x, vw_y), (vw_head.center().x, vw_head.top)])
stack(vw_head.left - 0.02, vw_head.bottom - 0.1, vw_head.right + 0.02, vw_head.top + 0.1, "m1", "m4")

# ------------------------------------------------------------------------------
# Tail gate filter, decoupling and the vss return along the bottom
# ------------------------------------------------------------------------------

vbn_line = rect("m4", -column_u - 5.35, vbn_y - 0.4, column_u + 5.35, vbn_y + 0.4)
filter_c = SIZE["xc_vbn_drive"]
filter_cap = cmim(-filter_c.w / 2, vbn_y - 2.5 - filter_c.l, filter_c.w, filter_c.l)
filter_landing = landing(0, vbn_y)
stack(filter_landing.left, filter_landing.bottom, filter_landing.right, filter_landing.top, "m4", "m5")
rect("tm1", -1.0, filter_cap["top"].top - 1.5, 1.0, filter_landing.top + 0.2)

filter_r = SIZE["xr_vbn_drive"]
filter_x = filter_cap["bottom"].right + 1.5
filter_bias = rppd(Frame(filter_x, vbn_y - 2.2 - filter_r.l), filter_r.w, filter_r.l)
head = filter_bias["high"]
stack(head.left - 0.02, head.bottom, head.right + 0.02, head.top, "m1", "m4")
rect("m4", head.left - 0.02, head.bottom, head.right + 0.02, vbn_line.top)
vbn_head = filter_bias["low"]

decoupling = SIZE["xc_dec"]
dec_cap = cmim(filter_x + 5.0, vbn_y - 2.5 - decoupling.l, decoupling.w, decoupling.l)
dec_x = columns_pins[1]["ring"].left - 1.2
rect("m4", dec_x - 0.4, vbn_line.top + 0.6, dec_x + 0.4, vdd_y)
dec_landing = landing(dec_x, vbn_line.top + 1.3)
stack(dec_landing.left, dec_landing.bottom, dec_landing.right, dec_landing.top, "m4", "m5")
rect("tm1", dec_landing.left - 0.2, dec_cap["top"].top - 1.5, dec_landing.right + 0.2, dec_landing.top + 0.2)

vss_y = rows_y[-1] - 1.0
vss_line = rect("m2", columns_pins[-1]["ring"].left, vss_y - 0.3, columns_pins[1]["ring"].right, vss_y + 0.3)
for side in (-1, 1):
    ring_box = columns_pins[side]["ring"]
    for x in (ring_box.left, ring_box.right - 0.6):
        stack(x, vss_y - 0.3, x + 0.6, vss_y + 0.3, "m1", "m2")
rect("m2", -0.3, vss_y, 0.3, tail_y - 1.2)
stack(-0.3, tail_y - 1.8, 0.3, tail_y - 1.2, "m1", "m2")
for plate, x in ((filter_cap["bottom"], filter_cap["bottom"].left + 3.0), (dec_cap["bottom"], dec_cap["bottom"].right - 3.0)):
    rect("m5", x - 0.4, plate.top - 1.0, x + 0.4, vss_y + 0.3)
    stack(x - 0.4, vss_y - 0.3, x + 0.4, vss_y + 0.3, "m2", "m5")

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("m4", "vdd", 0, vdd_y)
label("m1", "vss", 0, tail_y - 1.5)
label("m3", "dp", columns_pins[-1]["gate"].left + 0.2, columns_pins[-1]["gate"].center().y)
label("m3", "dn", columns_pins[1]["gate"].right - 0.2, columns_pins[1]["gate"].center().y)
label("m3", "la", la_strap.center().x, la_strap.top - 0.2)
label("m5", "lb", x_wire.left + 0.3, x_wire.center().y)
label("m2", "vc", vc_x, gate_head.center().y)
label("m4", "vw", vw_head.center().x, vw_y)
for name, port in FOLLOWER.items():
    label("m3", port, group_edge + 3.5, out_track[name])
label("m1", "vbn", vbn_head.center().x, vbn_head.center().y)
label("m1", "vbo", vbo_bar.left + 0.3, vbo_bar.center().y)
label("m3", "pre", pre_line.right - 0.3, pre_line.center().y)

layout.write(OUTPUT)
