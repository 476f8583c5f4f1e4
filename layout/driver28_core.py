# driver28_core layout, drawn with the kit's PCells under klayout -zz
import os

import klayout.db as db

OUTPUT = os.environ.get("CORE_GDS", "build/layout/driver28_core.gds")

# stage 1
Q1_HALF = 8               # Nx=1 devices a half
N1_NX = (3, 3)            # neutralization devices a side
MIRROR1 = 2
BALLAST1 = 8
RD1 = ("4u", "2.19u")
RC1 = ("4u", "2.04u")
CCB1 = ("5.2u", "5.2u")

# stage 2
Q2_HALF = 16
N2_NX = (6, 7)
MIRROR2 = 2
REPLICA = 2
BALLAST2 = 16
RD2 = ("4u", "1.27u")

# both stages
BALLAST = ("1u", "5.88u")  # also Rbx and Rrb
CCT = ("31.6u", "31.6u")
RCT = ("20u", "0.88u")

# sense and reference strings
STRING = ("2u", "2.81u")
REFERENCE_UNITS = 5
SENSE_UNITS = 4

# supply decoupling
CDD = ("51.6u", "51.6u")
RDD = ("40u", "0.5u")

# wiring
TRACK = 0.8
TRACK_SPACE = 3.0
COLUMN = 0.8
GAP = 4.0                 # centre gap where p and n tracks cross
SPINE = 6.0               # vss spines on Metal4 at both sides

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
METALS = [M1, M2, M3, M4, M5, TM1]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("driver28_core")
cells = {}


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(spec)).insert(box)


def label(spec, text, x, y):
    top.shapes(layout.layer(spec[0], 25)).insert(db.DText(text, x, y))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_of(cell, spec, trans):
    found = []
    it = cell.begin_shapes_rec(layout.layer(*spec))
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
        it.next()
    return found


def pins(cell, spec, trans):
    return shapes_of(cell, (spec[0], 2), trans)


def via_array(lower, x1, y1, x2, y2):
    # Via1 to Via4 are 0.19 um, TopVia1 0.42 um with 0.42 um of TopMetal1 around it
    size, space, margin = (0.42, 0.42, 0.45) if lower == M5 else (0.19, 0.29, 0.07)
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(VIA[lower], x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper, metal=True):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        if metal:
            rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            via_array(METALS[index], x1, y1, x2, y2)


# pseudo-differential rows

def half_pattern(half):
    # ABBA order, so each half has the same centroid as its partner
    return ["a" if i % 4 in (0, 3) else "b" for i in range(half)]


def stage_row(half, neut, aux):
    left = half_pattern(half)
    left = left[: half // 2] + aux + left[half // 2:]
    swap = {"a": "b", "b": "a"}
    right = [swap.get(role, role) for role in reversed(left)]
    left = [(role, 1) for role in left] + [("na", neut[0]), ("nb", neut[1])]
    right = [("na", neut[1]), ("nb", neut[0])] + [(role, 1) for role in right]
    return left, right


def draw_stage(y, half, neut, aux, aux_nets, base_tracks, collector_tracks):
    """Draws one row with its tracks; returns the track positions and the row's x extent."""
    left, right = stage_row(half, neut, aux)
    nets = {
        "a": ("cp", "bp", "vss"), "b": ("cn", "bn", "vss"),
        "na": ("cn", "bp", "bp"), "nb": ("cp", "bn", "bn"),
    }
    nets.update(aux_nets)

    # device placement, the right half mirrored about x = 0
    placed = []
    x = -GAP / 2
    for role, nx in reversed(left):
        cell = pcell("npn13G2", Nx=nx)
        box = cell.dbbox()
        x -= box.width()
        placed.append((role, cell, place(cell, x - box.left, y), "left"))
    row_left = x
    x = GAP / 2
    for role, nx in right:
        cell = pcell("npn13G2", Nx=nx)
        box = cell.dbbox()
        placed.append((role, cell, place(cell, x + box.right, y, 180, True), "right"))
        x += box.width()
    row_right = x

    def track_y(side, index):
        pitch = TRACK + TRACK_SPACE
        if side == "c":
            return y + 4.6 + index * pitch, y + 4.6 + index * pitch + TRACK
        return y - 4.6 - index * pitch - TRACK, y - 4.6 - index * pitch

    def track_of(net, half_name):
        if net in collector_tracks[half_name]:
            return "c", collector_tracks[half_name][net]
        return "b", base_tracks[half_name][net]

    # terminals to tracks
    for role, cell, trans, half_name in placed:
        collector, base = sorted(pins(cell, M1, trans), key=lambda box: -box.center().y)
        emitter = pins(cell, M2, trans)[0]
        collector_net, base_net, emitter_net = nets[role]

        side, index = track_of(base_net, half_name)
        low, high = track_y(side, index)
        middle = base.center().x
        rect(M1, middle - COLUMN / 2, low, middle + COLUMN / 2, base.top)
        via_array(M1, middle - COLUMN / 2, low, middle + COLUMN / 2, high)

        side, index = track_of(collector_net, half_name)
        low, high = track_y(side, index)
        if side == "c":
            middle = collector.center().x
            rect(M1, middle - COLUMN / 2, collector.bottom, middle + COLUMN / 2, high)
            via_array(M1, middle - COLUMN / 2, low, middle + COLUMN / 2, high)
        else:
            # aux collectors drop beside their own base to the lower tracks
            outward = 1 if half_name == "left" else -1
            inner = collector.center().x + outward * 1.6
            outer = collector.center().x + outward * 2.4
            rect(M1, collector.center().x, collector.bottom, outer, collector.top)
            rect(M1, inner, collector.top, outer, low)
            via_array(M1, inner, low, outer, high)

        if emitter_net == "vss":
            via_array(M2, emitter.left, emitter.bottom, emitter.right, emitter.top)
            via_array(M3, emitter.left, emitter.bottom, emitter.right, emitter.top)
        else:
            # neutralization devices: emitter tied to base on Metal1, finger by finger
            for finger in range(int(round(emitter.width() / 1.85))):
                centre = emitter.left + 0.745 + finger * 1.85
                rect(M1, centre - 0.35, base.top - 0.05, centre + 0.35, emitter.bottom + 0.05)

    # emitter strap and vss straps
    rect(M3, row_left, y - 0.785, row_right, y + 0.77)
    rect(M4, row_left, y - 2.8, row_right, y + 2.8)

    # tracks, with p and n crossing once at the centre
    for side, tracks in (("c", collector_tracks), ("b", base_tracks)):
        for net, index in tracks["left"].items():
            low, high = track_y(side, index)
            if index > 1:
                rect(M2, row_left, low, row_right, high)
            elif index == 1:
                rect(M2, row_left, low, 0.5, high)
            else:
                rect(M2, row_left, low, -1.0, high)
        for net, index in tracks["right"].items():
            low, high = track_y(side, index)
            if index == 1:
                rect(M2, 1.0, low, row_right, high)
            elif index == 0:
                rect(M2, -0.5, low, row_right, high)
        outer_low, outer_high = track_y(side, 1)
        inner_low, inner_high = track_y(side, 0)
        rect(M2, -0.5, min(outer_low, inner_low), 0.5, max(outer_high, inner_high))
        middle = (max(inner_low, outer_low) + min(inner_high, outer_high)) / 2
        rect(M3, -2.0, inner_low, -1.1, inner_high)
        via_array(M2, -2.0, inner_low, -1.1, inner_high)
        rect(M3, -2.0, min(middle, (inner_low + inner_high) / 2), -1.1, max(middle, (inner_low + inner_high) / 2))
        rect(M3, -2.0, middle - 0.3, 2.0, middle + 0.3)
        rect(M3, 1.1, min(middle, (outer_low + outer_high) / 2), 2.0, max(middle, (outer_low + outer_high) / 2))
        rect(M3, 1.1, outer_low, 2.0, outer_high)
        via_array(M2, 1.1, outer_low, 2.0, outer_high)

    return track_y, row_left, row_right


# passives

def microns(value):
    return float(value.rstrip("u"))


def resistor(size, x, y, rotation=0):
    """Places an rppd with its body's lower left corner at (x, y); returns its terminals as pads."""
    w, l = size
    cell = pcell("rppd", w=w, l=l, b=0)
    body = shapes_of(cell, (128, 0), db.DCplxTrans(1, rotation, False, 0, 0))[0]
    trans = place(cell, x - body.left, y - body.bottom, rotation)
    body = shapes_of(cell, (128, 0), trans)[0]
    pads = []
    for terminal in pins(cell, M1, trans):
        # widen each terminal away from the body so it takes two rows of vias
        if rotation:
            step = -0.4 if terminal.center().x < body.center().x else 0.4
            pad = db.DBox(min(terminal.left, terminal.left + step), terminal.bottom, max(terminal.right, terminal.right + step), terminal.top)
        else:
            step = -0.4 if terminal.center().y < body.center().y else 0.4
            pad = db.DBox(terminal.left, min(terminal.bottom, terminal.bottom + step), terminal.right, max(terminal.top, terminal.top + step))
        rect(M1, pad.left, pad.bottom, pad.right, pad.top)
        pads.append(pad)
    pads.sort(key=lambda pad: pad.center().x if rotation else pad.center().y)
    return pads


def capacitor(size, x, y):
    """Places a cmim centred at (x, y); returns its MIM box and bottom plate."""
    w, l = size
    cell = pcell("cmim", w=w, l=l)
    mim = shapes_of(cell, (36, 0), db.DCplxTrans())[0]
    trans = place(cell, x - mim.center().x, y - mim.center().y)
    return shapes_of(cell, (36, 0), trans)[0], shapes_of(cell, M5, trans)[0]


def top_plate(mim, x1, y1, x2, y2):
    """Takes a MIM top plate out on TopMetal1 to a Metal5 landing at x1..x2, y1..y2."""
    rect(TM1, x1, y1, x2, y2)
    if x2 < mim.left or x1 > mim.right:
        rect(TM1, x1, y1, mim.center().x, y2)
    else:
        rect(TM1, x1, y1, x2, mim.center().y)
    rect(M5, x1, y1, x2, y2)
    via_array(M5, x1, y1, x2, y2)


def ptap(x1, y1, x2, y2, upper=M4):
    cell = pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
    place(cell, x1, y1)
    stack(x1, y1, x2, y2, M1, upper)


def tie(pad, low, high):
    """Metal1 from a pad to a Metal2 track between low and high, with its Via1."""
    rect(M1, pad.left, min(pad.bottom, low), pad.right, max(pad.top, high))
    via_array(M1, pad.left, low, pad.right, high)


def bias_band(track_y, y_top, ballasts, x_track, rd, shunts, ct_name):
    """Base shunt, ballasts and the centre-tap RC under one row; returns the bottom of its vss rail."""
    pitch = microns(BALLAST[0]) + 1.0
    body_top = y_top - 1.0
    body_bottom = body_top - microns(BALLAST[1])
    x_low, x_high = track_y("b", x_track)
    bp_low, bp_high = track_y("b", 1)

    # base shunt across the outer p and n tracks
    for pad in resistor(rd, -microns(rd[1]) / 2, body_top - microns(rd[0]), 90):
        tie(pad, bp_low, bp_high)

    # ballasts, half on each side
    ct_high = body_bottom - 1.4
    ct_low = ct_high - TRACK
    first = 4.5
    for unit in range(ballasts):
        step = unit % (ballasts // 2)
        x = first + step * pitch
        x = -x - microns(BALLAST[0]) if unit < ballasts // 2 else x
        bottom, top_pad = resistor(BALLAST, x, body_bottom)
        tie(top_pad, x_low, x_high)
        tie(bottom, ct_low, ct_high)
    reach = first + (ballasts // 2) * pitch
    rect(M2, -reach, ct_low, reach, ct_high)
    label(M2, ct_name, -reach + 0.5, (ct_low + ct_high) / 2)

    # mirror and replica base resistors lie flat at the ends of the band
    for net_track, side in shunts:
        length = microns(BALLAST[1])
        x = reach + 2.0 if side > 0 else -reach - 2.0 - length
        pads = resistor(BALLAST, x, body_top - microns(BALLAST[0]), 90)
        near, far = (pads[1], pads[0]) if side < 0 else (pads[0], pads[1])
        tie(near, x_low, x_high)
        tie(far, *track_y("b", net_track))

    # centre-tap RC, top plate up to the ct track
    mim, plate = capacitor(CCT, 0, ct_low - 3.0 - microns(CCT[1]) / 2)
    top_plate(mim, -2.0, ct_low - 0.6, 2.0, ct_high + 0.6)
    stack(-2.0, ct_low, 2.0, ct_high, M2, M5)
    rct_top = plate.bottom - 2.0
    bottom, top_pad = resistor(RCT, -microns(RCT[0]) / 2, rct_top - microns(RCT[1]))
    rect(M5, plate.left, top_pad.bottom, plate.right, plate.bottom)
    stack(top_pad.left, top_pad.bottom, top_pad.right, top_pad.top, M1, M5)

    return vss_rail(bottom)


def vss_rail(pad):
    """A Metal4 rail across the core under a pad, tied to the substrate; returns its bottom."""
    high = pad.bottom - 1.0
    low = high - 4.0
    rect(M1, pad.left, high - 1.0, pad.right, pad.bottom)
    stack(pad.left, low + 0.5, pad.right, high - 0.5, M1, M4)
    ptap(pad.left, low + 0.5, pad.right, high - 0.5)
    rect(M4, -SPINE_X, low, SPINE_X, high)
    return low


def string(units, x, y, side):
    """A series string of rppd units joined on Metal1; returns the pads of its two ends."""
    pitch = microns(STRING[0]) + 1.0
    pads = [resistor(STRING, x + unit * pitch, y) for unit in range(units)]
    first = 0 if side == "bottom" else 1
    for unit in range(units - 1):
        joined = (first + 1 + unit) % 2
        a, b = pads[unit][joined], pads[unit + 1][joined]
        rect(M1, a.left, a.bottom, b.right, a.top)
    last = (first + units) % 2
    return pads[0][first], pads[-1][last]


# rows

def row_reach(half, neut, aux):
    left, _ = stage_row(half, neut, aux)
    return GAP / 2 + sum(pcell("npn13G2", Nx=nx).dbbox().width() for _, nx in left)


STAGE1_BASES = {"left": {"bn": 0, "bp": 1, "xb": 2, "x": 3}, "right": {"bp": 0, "bn": 1, "xb": 2, "x": 3}}
STAGE2_BASES = {"left": {"bn": 0, "bp": 1, "xb": 2, "x": 3, "rb": 4, "rc": 5},
                "right": {"bp": 0, "bn": 1, "xb": 2, "x": 3, "rb": 4, "rc": 5}}
COLLECTORS = {"left": {"cn": 0, "cp": 1}, "right": {"cp": 0, "cn": 1}}
MIRROR_NETS = {"x": ("x", "xb", "vss"), "r": ("rc", "rb", "vss")}
STAGE1_AUX = ["x"] * (MIRROR1 // 2)
STAGE2_AUX = ["x"] * (MIRROR2 // 2) + ["r"] * (REPLICA // 2)

SPINE_X = max(row_reach(Q1_HALF, N1_NX, STAGE1_AUX), row_reach(Q2_HALF, N2_NX, STAGE2_AUX)) + 3.0 + SPINE / 2


def stage_ports(track_y, reach, names):
    low, high = track_y("b", 1)
    label(M2, names["bp"], -reach + 0.5, (low + high) / 2)
    label(M2, names["bn"], reach - 0.5, (low + high) / 2)
    low, high = track_y("c", 1)
    label(M2, names["cp"], -reach + 0.5, (low + high) / 2)
    label(M2, names["cn"], reach - 0.5, (low + high) / 2)
    low, high = track_y("b", 3)
    label(M2, names["x"], -reach + 0.5, (low + high) / 2)


# stage 1
y1 = 0.0
track1, left1, right1 = draw_stage(y1, Q1_HALF, N1_NX, STAGE1_AUX, MIRROR_NETS, STAGE1_BASES, COLLECTORS)
rect(M4, -SPINE_X, y1 - 2.8, SPINE_X, y1 + 2.8)
stage_ports(track1, right1, {"bp": "b1p", "bn": "b1n", "cp": "c1p", "cn": "c1n", "x": "x1"})

# collector shunt above the outer collector tracks
low, high = track1("c", 1)
for pad in resistor(RC1, -microns(RC1[1]) / 2, high + 1.5, 90):
    tie(pad, low, high)

# base capacitor over the base tracks, top plate to bp on the left
low, high = track1("b", 1)
mim, plate = capacitor(CCB1, 0, (low + high) / 2)
top_plate(mim, plate.left - 3.6, (low + high) / 2 - 0.9, plate.left - 0.8, (low + high) / 2 + 0.9)
stack(plate.left - 3.6, low, plate.left - 0.8, high, M2, M5)
rect(M5, plate.right - 0.5, low, plate.right + 2.6, high)
stack(plate.right + 0.8, low, plate.right + 2.6, high, M2, M5)

rail1 = bias_band(track1, track1("b", 3)[0] - 1.0, BALLAST1, 3, RD1, [(2, -1)], "ct1")

# stage 2
y2 = rail1 - 12.0
track2, left2, right2 = draw_stage(y2, Q2_HALF, N2_NX, STAGE2_AUX, MIRROR_NETS, STAGE2_BASES, COLLECTORS)
rect(M4, -SPINE_X, y2 - 2.8, SPINE_X, y2 + 2.8)
stage_ports(track2, right2, {"bp": "b2p", "bn": "b2n", "cp": "c2p", "cn": "c2n", "x": "x2"})
rail2 = bias_band(track2, track2("b", 5)[0] - 1.0, BALLAST2, 3, RD2, [(2, -1), (4, 1)], "ct2")

# Rrep among the Rref units, a dummy at each end
pitch = microns(STRING[0]) + 1.0
length = microns(STRING[1])
band_top = rail2 - 3.0
body = band_top - 4.0 - length
x = left2 + 4.0
dummies = [resistor(STRING, x, body), resistor(STRING, x + (REFERENCE_UNITS + 2) * pitch, body)]
before = REFERENCE_UNITS // 2
vdd_a, r_mid = string(before, x + pitch, body, "bottom")
rep_bottom, rep_top = resistor(STRING, x + (before + 1) * pitch, body)
r_mid_b, ref_pad = string(REFERENCE_UNITS - before, x + (before + 2) * pitch, body, "bottom")

# joins under the row: the string's break across Rrep, then vdd
low_a = rep_bottom.bottom - 1.0 - TRACK
for pad in (r_mid, r_mid_b):
    tie(pad, low_a, low_a + TRACK)
rect(M2, r_mid.left, low_a, r_mid_b.right, low_a + TRACK)
vdd_high = low_a - TRACK_SPACE
vdd_low = vdd_high - 2.0
for pad in (vdd_a, rep_bottom):
    tie(pad, vdd_low, vdd_high)

# sense string from rc
sense_x = x + (REFERENCE_UNITS + 4) * pitch
rc_pad, sense_pad = string(SENSE_UNITS, sense_x, body, "top")
rc_low = rep_top.top + 1.0
rc_high = rc_low + TRACK
for pad in (rep_top, rc_pad):
    tie(pad, rc_low, rc_high)
rect(M2, left2 - 2.5, rc_low, rc_pad.right, rc_high)
label(M1, "sense", sense_pad.center().x, sense_pad.center().y)
label(M1, "ref", ref_pad.center().x, ref_pad.center().y)

# rc comes down from stage 2 on Metal3 beside the row
low, high = track2("b", 5)
rect(M2, left2 - 2.5, low, left2, high)
rect(M3, left2 - 2.5, rc_low, left2 - 1.0, high)
via_array(M2, left2 - 2.5, low, left2 - 1.0, high)
via_array(M2, left2 - 2.5, rc_low, left2 - 1.0, rc_high)

# dummies shorted on Metal1 and tied to the substrate beside them
for (bottom, top_pad), side in zip(dummies, (-1, 1)):
    rect(M1, bottom.left, bottom.bottom, bottom.right, top_pad.top)
    edge = bottom.left - 1.5 if side < 0 else bottom.right + 1.5
    ptap(min(edge, edge + side * 1.5), bottom.bottom, max(edge, edge + side * 1.5), top_pad.top, upper=M1)
    rect(M1, min(edge, bottom.left), bottom.bottom, max(edge, bottom.right), bottom.top)

# supply decoupling: Cdd from vdd, damped by Rdd to vss
cdd_side = microns(CDD[0])
cdd_x = sense_x + SENSE_UNITS * pitch + 6.0 + cdd_side / 2
vdd_middle = (vdd_low + vdd_high) / 2
mim, plate = capacitor(CDD, cdd_x, vdd_middle)
landing = plate.left - 4.4, vdd_middle - 1.2, plate.left - 0.8, vdd_middle + 1.2
top_plate(mim, *landing)
stack(landing[0], vdd_low, landing[2], vdd_high, M2, M5)
rect(M2, vdd_a.left, vdd_low, landing[2], vdd_high)
label(M2, "vdd", vdd_a.center().x, vdd_middle)

rdd_top = plate.bottom - 2.0
bottom, top_pad = resistor(RDD, cdd_x - microns(RDD[0]) / 2, rdd_top - microns(RDD[1]))
rect(M5, plate.left, top_pad.bottom, plate.right, plate.bottom)
stack(top_pad.left, top_pad.bottom, top_pad.right, top_pad.top, M1, M5)
rail_low = vss_rail(bottom)

# vss spines with substrate ties
spine_top = track1("c", 1)[1] + 7.0
spine_bottom = min(rail_low, vdd_low - 2.0)
for side in (-1, 1):
    x1, x2 = side * SPINE_X - SPINE / 2, side * SPINE_X + SPINE / 2
    rect(M4, x1, spine_bottom, x2, spine_top)
    for number in range(int((spine_top - spine_bottom - 8.0) // 20.0) + 1):
        y = spine_top - 6.0 - number * 20.0
        ptap(x1 + 1.0, y, x2 - 1.0, y + 4.0)
label(M4, "vss", -SPINE_X, y1)

layout.write(OUTPUT)
