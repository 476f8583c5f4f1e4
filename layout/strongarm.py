# strongarm layout, drawn with the kit's PCells under klayout -zz
import os
import sys

import klayout.db as db

# the shared helpers sit beside this script, which klayout runs without its folder on the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import M1, M2, M3, M4, M5, TM1, METALS, Drawing, snap

OUTPUT = os.environ.get("STRONGARM_GDS", "build/layout/strongarm.gds")

# device sizes (w, l, ng), as in the schematic
PAIR_UNIT = ("45u", "2u", 3)      # a quarter of XMinp or XMinn
PAIR_UNITS = 4
LATCH_N = ("128u", "2u", 4)
LATCH_P = ("16u", "2u", 2)
PRECHARGE = ("2u", "0.13u", 1)
TAIL = ("1u", "1u", 1)
HOLD_CAP = ("36.5u", "36.5u")

# wiring
STRIPE = 0.26             # source and drain stripes widened for Via1
PAD = 0.6                 # height of Metal2 and Metal3 landing pads
TRACK = 0.4
LEVEL = 0.9               # track pitch in the channels
UNIT_GAP = 0.8            # between pair units
AXIS_GAP = 4.0            # between the two inner pair units, room for the tail device
LATCH_GAP = 2.0           # between the latch halves, room for the clock
CHANNEL = 3.6             # between the latch rows
LOGIC_GAP = 4.6           # between the logic rows
LOGIC_PITCH = 1.6
DRIVER_CLEAR = 0.2        # more room beside the clock driver's wider PMOS, for pSD.b
CAP_GAP = 3.0             # between the hold caps' bottom plates

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)

drawing = Drawing("strongarm")
layout, top = drawing.layout, drawing.top
rect, pcell, place, via_array = drawing.rect, drawing.pcell, drawing.place, drawing.via_array


def label(spec, text, x, y):
    drawing.label(spec, text, snap(x), snap(y))


def stack(x1, y1, x2, y2, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            via_array(METALS[index], x1, y1, x2, y2)


def pad(x, y, lower, upper):
    """A landing of STRIPE by PAD centred at (x, y), from lower to upper metal."""
    stack(x - STRIPE / 2, y - PAD / 2, x + STRIPE / 2, y + PAD / 2, lower, upper)


def strip(spec, x, y1, y2):
    rect(spec, x - STRIPE / 2, y1, x + STRIPE / 2, y2)


def microns(value):
    return float(value.rstrip("u"))


def active_width(size):
    w, l, ng = size
    return ng * (microns(l) + 0.38) + 0.3


# MOS devices
#
# The kit's MOS PCells carry no gate contact, so each device gets a poly bar with contacts on
# one side of its active, and its stripes are widened on Metal1 so that Via1 fits on them.

class Mos:
    def __init__(self, kind, size, x, y, gate="top"):
        w, l, ng = size
        cell = pcell(kind, w=w, l=l, ng=str(ng))
        place(cell, x, y)
        self.left, self.right = x, x + active_width(size)
        self.bottom, self.top = y, y + microns(w) / ng
        pitch = microns(l) + 0.38
        self.stripes = [snap(x + 0.15 + index * pitch) for index in range(ng + 1)]
        for stripe_x in self.stripes:
            strip(M1, stripe_x, self.bottom, self.top)

        # poly bar and its Metal1 over the gate side
        sign = 1 if gate == "top" else -1
        edge = self.top if gate == "top" else self.bottom
        rect(POLY, self.left, edge + sign * 0.10, self.right, edge + sign * 0.60)
        count = int((self.right - self.left - 0.14 - 0.16) // 0.36) + 1
        start = (self.left + self.right) / 2 - ((count - 1) * 0.36 + 0.16) / 2
        for index in range(count):
            cx = start + index * 0.36
            rect(CONT, cx, edge + sign * 0.27, cx + 0.16, edge + sign * 0.43)
        self.gate = (edge + sign * 0.22, edge + sign * 0.48)
        rect(M1, self.left, self.gate[0], self.right, self.gate[1])
        self.gate_low, self.gate_high = sorted(self.gate)

    @property
    def middle(self):
        return (self.left + self.right) / 2

    def lift(self, index, y1=None, y2=None):
        """Via1 up the whole stripe and a Metal2 strip over it, stretched to y1 and y2."""
        x = self.stripes[index]
        via_array(M1, x - STRIPE / 2, self.bottom, x + STRIPE / 2, self.top)
        strip(M2, x, min(self.bottom, y1 if y1 is not None else self.bottom), max(self.top, y2 if y2 is not None else self.top))
        return x

    def extend(self, index, y):
        """Stretches a Metal1 stripe to y, outside the active."""
        x = self.stripes[index]
        rect(M1, x - STRIPE / 2, min(y, self.bottom), x + STRIPE / 2, max(y, self.top))


def jumper(a, b, y):
    """Metal1 between two stripes at y, stripes stretched to meet it."""
    (device_a, index_a), (device_b, index_b) = a, b
    xa, xb = device_a.stripes[index_a], device_b.stripes[index_b]
    device_a.extend(index_a, y)
    device_b.extend(index_b, y)
    rect(M1, xa - STRIPE / 2, y - 0.15, xb + STRIPE / 2, y + 0.15)


def ptap(x1, y1, x2, y2):
    place(pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1)
    rect(M1, x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    place(pcell("ntap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1)
    rect(M1, x1, y1, x2, y2)


def capacitor(size, x, y):
    """Places a cmim centred at (x, y); returns its MIM box and bottom plate."""
    w, l = size
    cell = pcell("cmim", w=w, l=l)
    place(cell, x - microns(w) / 2, y - microns(l) / 2)
    mim = db.DBox(x - microns(w) / 2, y - microns(l) / 2, x + microns(w) / 2, y + microns(l) / 2)
    return mim, mim.enlarged(0.6, 0.6)


def top_plate(mim, x1, y1, x2, y2):
    """Takes a MIM top plate out on TopMetal1 to a Metal5 landing at x1..x2, y1..y2 below it."""
    rect(TM1, x1, y1, x2, mim.center().y)
    rect(M5, x1, y1, x2, y2)
    via_array(M5, x1, y1, x2, y2)


# vertical plan, from the bottom
RAIL = 1.0
Y_VSS = (0.0, RAIL)
Y_LOGIC_N = Y_VSS[1] + 0.6 + 4.0            # top of the logic NMOS row
Y_LOGIC_P = Y_LOGIC_N + LOGIC_GAP           # bottom of the logic PMOS row
Y_VDD = (Y_LOGIC_P + 4.0 + 0.6, Y_LOGIC_P + 4.0 + 0.6 + RAIL)
Y_LATCH_P = Y_VDD[1] + 0.6 + microns(LATCH_P[0]) / LATCH_P[2]   # top of the PMOS latch row
Y_LATCH_N = Y_LATCH_P + CHANNEL             # bottom of the NMOS latch row
Y_LATCH_N_TOP = Y_LATCH_N + microns(LATCH_N[0]) / LATCH_N[2]
Y_PAIR = Y_LATCH_N_TOP + 6.6                # bottom of the pair row
Y_PAIR_TOP = Y_PAIR + microns(PAIR_UNIT[0]) / PAIR_UNIT[2]

# side spines, outside the rows
PAIR_WIDTH = active_width(PAIR_UNIT)
PAIR_REACH = AXIS_GAP / 2 + PAIR_UNITS * PAIR_WIDTH + (PAIR_UNITS - 1) * UNIT_GAP
FEED_X = PAIR_REACH + 1.4                   # hold-cap feeds
VSS_SPINE = (PAIR_REACH + 0.8, PAIR_REACH + 2.2)
CAP_SIDE = microns(HOLD_CAP[0])
CAP_REACH = CAP_GAP / 2 + 0.6 + CAP_SIDE + 0.6
VDD_SPINE = (CAP_REACH - 1.8, CAP_REACH)
assert VDD_SPINE[0] > VSS_SPINE[1] + 1.0, "the spines overlap"
assert FEED_X + 1.2 < VDD_SPINE[0] - 0.5, "the cap feeds reach the vdd spines"


# input pair
#
# Each input device is four units of a quarter of its width, in one row ABBA BAAB, so both
# have their centroid on the axis and the right half is the left half with inp and inn
# exchanged. Sources run down to one tail bar, drains down on Metal2 to node_p and node_n
# on Metal3 below the tail, gates up to inp and inn on Metal2 above the row.
PATTERN = "ABBABAAB"
assert len(PATTERN) == 2 * PAIR_UNITS
units = []
for index, role in enumerate(PATTERN):
    if index < PAIR_UNITS:
        x = -PAIR_REACH + index * (PAIR_WIDTH + UNIT_GAP)
    else:
        x = AXIS_GAP / 2 + (index - PAIR_UNITS) * (PAIR_WIDTH + UNIT_GAP)
    units.append((role, Mos("nmos", PAIR_UNIT, x, Y_PAIR, "top"), index < PAIR_UNITS))

tail_bar = (Y_PAIR - 0.75, Y_PAIR - 0.35)
gate_tracks = {"A": Y_PAIR_TOP + 1.1, "B": Y_PAIR_TOP + 2.0}       # inp lower, inn upper
node_tracks = {"A": Y_PAIR - 4.5, "B": Y_PAIR - 5.4}               # node_p upper, node_n lower
rect(M1, -PAIR_REACH, tail_bar[0], PAIR_REACH, tail_bar[1])
for role, unit, left_half in units:
    # sources on the even stripes counted from the outer end
    for index in range(len(unit.stripes)):
        outer = index if left_half else len(unit.stripes) - 1 - index
        if outer % 2 == 0:
            unit.extend(index, tail_bar[0])
        else:
            low = node_tracks[role] - 0.2
            x = unit.lift(index, y1=low)
            via_array(M2, x - STRIPE / 2, low, x + STRIPE / 2, node_tracks[role] + 0.2)
    y = gate_tracks[role]
    rect(M1, unit.middle - 0.5, unit.gate_low, unit.middle + 0.5, y + TRACK / 2)
    via_array(M1, unit.middle - 0.5, y - TRACK / 2, unit.middle + 0.5, y + TRACK / 2)

# gate tracks, inp reaching out to its feed on the left and inn on the right
for role, side in (("A", -1), ("B", 1)):
    y = gate_tracks[role]
    ends = sorted((-side * PAIR_REACH, side * (FEED_X + 0.4)))
    rect(M2, ends[0], y - TRACK / 2, ends[1], y + TRACK / 2)
label(M2, "inp", -PAIR_REACH + 0.5, gate_tracks["A"])
label(M2, "inn", PAIR_REACH - 0.5, gate_tracks["B"])

for role in "AB":
    y = node_tracks[role]
    rect(M3, -PAIR_REACH, y - TRACK / 2, PAIR_REACH, y + TRACK / 2)


# tail device on the axis under the tail bar, drain up to the bar, source down to the ptap
# strip, gate from the clock spine
tail_device = Mos("nmos", TAIL, -0.84, Y_PAIR - 2.2, "bottom")
tail_device.extend(1, tail_bar[1])
ptap_strip = (Y_PAIR - 3.8, Y_PAIR - 3.2)
ptap(-VSS_SPINE[1], ptap_strip[0], VSS_SPINE[1], ptap_strip[1])
source_x = tail_device.lift(0, y1=ptap_strip[0] + 0.1)
via_array(M1, source_x - STRIPE / 2, ptap_strip[0] + 0.1, source_x + STRIPE / 2, ptap_strip[1] - 0.1)
tail_gate = sum(tail_device.gate) / 2
pad(0, tail_gate, M1, M4)


# latch
#
# Each half is a column of its NMOS above its PMOS, gates joined on Metal1 across the channel
# and drains on one Metal2 strip, and the halves cross over on Metal3 tracks in the channel.
# The precharge devices sit in the PMOS row, left and right of the axis and at the outer ends
# beneath the node_p and node_n drops, all gated from one clock track.
latch_width = active_width(LATCH_N)
latch_p_width = active_width(LATCH_P)
precharge_width = active_width(PRECHARGE)
precharge_height = microns(PRECHARGE[0])
column_x = LATCH_GAP / 2 + latch_width / 2
# The clock track runs between the two cross-over tracks, so that it couples alike into both.
channel = {"left": Y_LATCH_P + 1.0, "clock": Y_LATCH_P + 1.9, "right": Y_LATCH_P + 2.8}
s_bar = (Y_LATCH_N_TOP + 0.35, Y_LATCH_N_TOP + 0.75)
outer_x = column_x + latch_width / 2 + 0.4 + precharge_width / 2   # node precharge, under its drop
drop_x = outer_x + precharge_width / 2 - 0.15
gate_pad_x = column_x + 1.5                        # cross-coupled gates, outwards of the drain strip
logic_reach = 5 * LOGIC_PITCH + DRIVER_CLEAR + 0.255   # left and right drops to the logic buffers

for side, own, other, role in ((-1, "left", "right", "A"), (1, "right", "left", "B")):
    x_c = side * column_x

    # NMOS, sources up to its node track from the two inner stripes. The outer stripe stays
    # on Metal1, because a pair drain passes down beside it to node_n.
    n = Mos("nmos", LATCH_N, x_c - latch_width / 2, Y_LATCH_N, "bottom")
    for index in (0, 2, 4):
        n.extend(index, s_bar[1])
    rect(M1, n.left, s_bar[0], n.right, s_bar[1])
    for index in (2, 4) if side < 0 else (0, 2):
        x = n.stripes[index]
        y = node_tracks[role]
        strip(M2, x, s_bar[0], y + 0.2)
        via_array(M1, x - STRIPE / 2, s_bar[0], x + STRIPE / 2, s_bar[1])
        via_array(M2, x - STRIPE / 2, y - 0.2, x + STRIPE / 2, y + 0.2)

    # drains on a Metal2 bar across the NMOS, down the middle to the PMOS
    for index in (1, 3):
        n.lift(index)
    middle = (n.bottom + n.top) / 2
    rect(M2, n.stripes[1] - STRIPE / 2, middle - 0.3, n.stripes[3] + STRIPE / 2, middle + 0.3)

    p = Mos("pmos", LATCH_P, x_c - latch_p_width / 2, Y_LATCH_P - microns(LATCH_P[0]) / LATCH_P[2], "top")
    for index in (0, 2):
        p.extend(index, Y_VDD[1])
    p.lift(1, y2=middle + 0.3)
    track = channel[own]
    via_array(M2, x_c - STRIPE / 2, track - 0.2, x_c + STRIPE / 2, track + 0.2)

    # gates joined across the channel, fed from the other half's track
    rect(M1, p.left, p.gate_low, p.right, n.gate_high)
    pad(side * gate_pad_x, channel[other], M1, M3)

    # cross-over tracks: own drain out to the logic drop and over to the other half's gate
    ends = sorted((side * (logic_reach + 0.15), -side * (gate_pad_x + 0.15)))
    rect(M3, ends[0], track - TRACK / 2, ends[1], track + TRACK / 2)

    # precharge of left or right, beside the axis, drain joined to the column in the PMOS row
    x = side * (LATCH_GAP / 2 + 0.6 + precharge_width / 2)
    inner = Mos("pmos", PRECHARGE, x - precharge_width / 2, Y_LATCH_P - precharge_height, "top")
    drain, source = (1, 0) if side < 0 else (0, 1)
    inner.extend(source, Y_VDD[1])
    dx = inner.lift(drain)
    y = Y_LATCH_P - precharge_height / 2
    rect(M2, min(dx, x_c), y - 0.3, max(dx, x_c), y + 0.3)
    pad(inner.stripes[source], channel["clock"], M1, M3)
    rect(M1, inner.left, inner.gate_low, inner.right, channel["clock"] + PAD / 2)

    # precharge of node_p or node_n under its drop, which rises past the NMOS to the node track
    x = side * outer_x
    outer = Mos("pmos", PRECHARGE, x - precharge_width / 2, Y_LATCH_P - precharge_height, "top")
    drain, source = (0, 1) if side < 0 else (1, 0)
    outer.extend(source, Y_VDD[1])
    dx = outer.lift(drain, y2=node_tracks[role] + 0.2)
    via_array(M2, dx - STRIPE / 2, node_tracks[role] - 0.2, dx + STRIPE / 2, node_tracks[role] + 0.2)
    pad(outer.stripes[source], channel["clock"], M1, M3)
    rect(M1, outer.left, outer.gate_low, outer.right, channel["clock"] + PAD / 2)
    clock_reach = abs(outer.stripes[source]) + 0.15

rect(M3, -clock_reach, channel["clock"] - TRACK / 2, clock_reach, channel["clock"] + TRACK / 2)

# Substrate tie on the axis between the latch NMOS, the full height of their active, so that
# every part of it lies within the 20 um of the kit's latch-up rule LU.b of a tie (the ptap
# strip under the tail alone leaves their lower 14.8 um farther). It is 0.6 um wide, centred in
# the 2 um LATCH_GAP: 0.7 um to each NMOS's active and 0.72 um to its Metal1 source stripe.
# Metal1 of the same width takes it up past the source bars to that strip.
ptap(-0.3, Y_LATCH_N, 0.3, Y_LATCH_N_TOP)
rect(M1, -0.3, Y_LATCH_N_TOP, 0.3, ptap_strip[0] + 0.3)


# logic: buffers on left and right, the SR latch, the clock gate and the clock driver
#
# Columns of an NMOS below a PMOS with their gates joined across a channel, as in a standard
# cell row. Stripes name their nets left to right; rails run on Metal1, stripes of the same
# net in neighbouring columns are joined by Metal1 jumpers beside the rows, and everything else
# meets on Metal3 tracks in the channel.
LOGIC_N = {"1u": ("1u", "0.13u", 1), "2u": ("2u", "0.13u", 1), "4u": ("4u", "0.13u", 1)}
COLUMNS = [
    # slot, NMOS width and stripes, PMOS width, fingers and stripes, gate net, gate pad
    # (NMOS stripe and level), and the stripes taken into the channel: ("n", i) or ("p", i)
    # up or down to the net's track, ("np", i, j) one strip from NMOS to PMOS
    (-5, "1u", ["vss", "left_b"], ("2u", 1), ["vdd", "left_b"], "left", (0, "d"), [("np", 1, 1)]),
    (-4, "1u", ["vss", "hold_b"], ("2u", 1), ["vdd", "hold_b_mid"], "left_b", (0, "a"), [("n", 1)]),
    (-3, "1u", ["hold_b", "vss"], ("2u", 1), ["hold_b_mid", "hold_b"], "hold", (0, "c"), [("p", 1)]),
    (-2, "2u", ["clk_n", "gate_mid"], ("2u", 1), ["vdd", "clk_n"], "clk", (0, "d"), [("n", 0), ("p", 1)]),
    (-1, "2u", ["gate_mid", "vss"], ("2u", 1), ["clk_n", "vdd"], "enable", (0, "d"), []),
    (0, "4u", ["vss", "clock"], ("8u", 2), ["vdd", "clock", "vdd"], "clk_n", (0, "a"), [("np", 1, 1)]),
    (1, "1u", ["vss", "out"], ("2u", 1), ["vdd", "out"], "hold", (0, "c"), [("np", 1, 1)]),
    (2, "1u", ["vss", "hold"], ("2u", 1), ["hold", "hold_mid"], "hold_b", (0, "b"), [("n", 1), ("p", 0)]),
    (3, "1u", ["hold", "vss"], ("2u", 1), ["hold_mid", "vdd"], "right_b", (1, "a"), []),
    (5, "1u", ["right_b", "vss"], ("2u", 1), ["right_b", "vdd"], "right", (1, "d"), [("np", 0, 0)]),
]
TRACKS = {"left_b": "a", "clk_n": "a", "right_b": "a", "hold_b": "b", "hold": "c"}
levels = {name: Y_LOGIC_N + 1.0 + index * LEVEL for index, name in enumerate("abcd")}

reach = {}
columns = []
for slot, n_width, n_nets, (p_width, p_ng), p_nets, gate_net, (gate_stripe, gate_level), taken in COLUMNS:
    x = slot * LOGIC_PITCH + (slot > 0) * DRIVER_CLEAR - (slot < 0) * DRIVER_CLEAR
    # the driver's NMOS puts its clock stripe on the axis, under the PMOS's middle stripe
    n_left = -0.66 if slot == 0 else x - 0.405
    n = Mos("nmos", LOGIC_N[n_width], n_left, Y_LOGIC_N - microns(n_width), "top")
    p = Mos("pmos", (p_width, "0.13u", p_ng), x - active_width((p_width, "0.13u", p_ng)) / 2, Y_LOGIC_P, "bottom")
    columns.append((n, p, n_nets, p_nets))
    rect(M1, max(n.left, p.left), n.gate_low, min(n.right, p.right), p.gate_high)

    # rails
    for index, net in enumerate(n_nets):
        if net == "vss":
            n.extend(index, Y_VSS[1])
    for index, net in enumerate(p_nets):
        if net == "vdd":
            p.extend(index, Y_VDD[0])

    # gate pad on the gate's track, or on level d for the nets that leave on Metal4
    gate_x = n.stripes[gate_stripe]
    y = levels[TRACKS.get(gate_net, gate_level)]
    pad(gate_x, y, M1, M3)
    reach.setdefault(gate_net, []).append(gate_x)
    if gate_net in ("left", "right"):
        via_array(M3, gate_x - 0.15, y - PAD / 2, gate_x + 0.15, y + PAD / 2)
        rect(M4, gate_x - 0.15, y - PAD / 2, gate_x + 0.15, channel[gate_net] + 0.2)
        via_array(M3, gate_x - 0.15, channel[gate_net] - 0.2, gate_x + 0.15, channel[gate_net] + 0.2)
    elif gate_net in ("clk", "enable"):
        via_array(M3, gate_x - 0.15, y - PAD / 2, gate_x + 0.15, y + PAD / 2)
        rect(M4, gate_x - 0.15, Y_VSS[0], gate_x + 0.15, y + PAD / 2)
        label(M4, gate_net, gate_x, Y_VSS[0] + 0.3)

    for link in taken:
        if link[0] == "np":
            net = n_nets[link[1]]
            sx = n.lift(link[1], y2=p.bottom)
            p.lift(link[2])
            if net in TRACKS:
                y = levels[TRACKS[net]]
                via_array(M2, sx - STRIPE / 2, y - 0.2, sx + STRIPE / 2, y + 0.2)
                reach.setdefault(net, []).append(sx)
            elif net == "clock":
                # up the axis from the driver's PMOS to the tail
                y = (p.bottom + p.top) / 2
                pad(sx, y, M2, M4)
                rect(M4, -0.15, y - PAD / 2, 0.15, tail_gate + PAD / 2)
                via_array(M3, -0.15, channel["clock"] - 0.2, 0.15, channel["clock"] + 0.2)
            else:
                y = (n.bottom + n.top) / 2
                pad(sx, y, M2, M4)
                rect(M4, sx - 0.15, Y_VSS[0], sx + 0.15, y + PAD / 2)
                label(M4, net, sx, Y_VSS[0] + 0.3)
        else:
            device, nets = (n, n_nets) if link[0] == "n" else (p, p_nets)
            net = nets[link[1]]
            y = levels[TRACKS[net]]
            if device is n:
                sx = n.lift(link[1], y2=y + 0.2)
            else:
                sx = p.lift(link[1], y1=y - 0.2)
            via_array(M2, sx - STRIPE / 2, y - 0.2, sx + STRIPE / 2, y + 0.2)
            reach.setdefault(net, []).append(sx)

# jumpers between neighbours that share a net, below the NMOS row and above the PMOS row
for (n_a, p_a, n_nets_a, p_nets_a), (n_b, p_b, n_nets_b, p_nets_b) in zip(columns, columns[1:]):
    if n_nets_a[-1] == n_nets_b[0] and n_nets_a[-1] != "vss":
        jumper((n_a, len(n_nets_a) - 1), (n_b, 0), min(n_a.bottom, n_b.bottom) - 0.5)
    if p_nets_a[-1] == p_nets_b[0] and p_nets_a[-1] != "vdd":
        jumper((p_a, len(p_nets_a) - 1), (p_b, 0), max(p_a.top, p_b.top) + 0.5)

for net, level in TRACKS.items():
    xs = reach[net]
    y = levels[level]
    rect(M3, min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)


# rails and wells
ptap(-VSS_SPINE[1], Y_VSS[0], VSS_SPINE[1], Y_VSS[1])
well_reach = drop_x + 1.0
rect(NWELL, -well_reach, Y_LOGIC_P - 0.6, well_reach, Y_LATCH_P + 0.6)
ntap(-well_reach + 0.3, Y_VDD[0], well_reach - 0.3, Y_VDD[1])
rect(M1, -VDD_SPINE[1], Y_VDD[0], VDD_SPINE[1], Y_VDD[1])

# vss spines join the bottom rail and the ptap strip; vdd spines run from the vdd rail up
# under the hold caps' bottom plates
for side in (-1, 1):
    x1, x2 = sorted((side * VSS_SPINE[0], side * VSS_SPINE[1]))
    rect(M2, x1, Y_VSS[0], x2, ptap_strip[1])
    rect(M3, x1, Y_VSS[0], x2, ptap_strip[1])
    stack(x1, Y_VSS[0], x2, Y_VSS[1], M1, M3)
    stack(x1, ptap_strip[0], x2, ptap_strip[1], M1, M3)
label(M3, "vss", -VSS_SPINE[1] + 0.7, Y_VSS[1] + 3.0)


# hold caps, top plates fed down to the gate tracks at the row ends
cap_bottom = Y_PAIR_TOP + 7.0
cap_y = cap_bottom + CAP_SIDE / 2
landing = (Y_PAIR_TOP + 3.0, Y_PAIR_TOP + 5.4)
for role, side in (("A", -1), ("B", 1)):
    mim, plate = capacitor(HOLD_CAP, side * (CAP_GAP / 2 + 0.6 + CAP_SIDE / 2), cap_y)
    x1, x2 = sorted((side * (FEED_X - 1.2), side * (FEED_X + 1.2)))
    top_plate(mim, x1, landing[0], x2, landing[1])
    stack(x1, landing[0], x2, landing[1], M3, M5)
    y = gate_tracks[role]
    rect(M3, side * FEED_X - 0.3, y - TRACK / 2, side * FEED_X + 0.3, landing[0])
    via_array(M2, side * FEED_X - 0.3, y - TRACK / 2, side * FEED_X + 0.3, y + TRACK / 2)

    x1, x2 = sorted((side * VDD_SPINE[0], side * VDD_SPINE[1]))
    stack(x1, Y_VDD[0], x2, Y_VDD[1], M1, M4)
    rect(M4, x1, Y_VDD[0], x2, plate.top - 1.0)
    via_array(M4, x1, plate.bottom + 1.0, x2, plate.top - 1.0)
label(M4, "vdd", -VDD_SPINE[1] + 0.9, Y_VDD[1] + 3.0)

layout.write(OUTPUT)
