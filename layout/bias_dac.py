# bias_dac layout, drawn with the kit's PCells under klayout -zz
import os
import sys

import klayout.db as db

# the shared helpers sit beside this script, which klayout runs without its folder on the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import M1, M2, M3, M4, M5, TM1, METALS, VIA, Drawing

OUTPUT = os.environ.get("DAC_GDS", "build/layout/bias_dac.gds")

# array
ROWS = 6
COLUMNS = 15
HOLE_ROWS = (2, 3)         # rows of the hole left for the diode block
HOLE = (4, 10)             # its first and last column
PITCH = 16.5               # slot pitch
ROW_PITCH = 25.4
UNIT = "1u"                # length of every source in the array
FINGER = 6.0               # source finger width
SWITCH = "0.13u"

# Bits of the upper half of the array, rows 5, 4 and 3 (row 3 without the hole). Every slot has
# a partner reflected through the centre of the array that holds the same bit, so each bit has
# its centroid at the centre: b for base units, 0 to 4 for the bits, d for a tied-off dummy.
# Two slots have partners of another kind: b0 pairs with the half-unit pair h, and the odd
# base unit B pairs with a dummy.
UPPER = [
    "b4b3bb4b4bb3b4b",
    "4b2bb4b3b4bb2b4",
    "b3B10bbb",
]
PARTNER = {"0": "h", "B": "d"}
BIT_COUNTS = {"b": 43, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "h": 1, "d": 1}

# Bias devices in the hole, one line a row, left to right: output cascode bias n, copy
# cascodes c, and the iref diodes a interleaved with their copies p, ABBAABBA below and
# BAABBAAB above, so both share one centroid at the centre of the array.
HOLE_LINES = ["ncappaappacn", "cpaappaapc"]

# bias devices below the array
SINK = ("80u", "8u", 8)           # both sink halves in one device, fingers ABBA
NCASCODE = ("48u", "1u", 4)
FOLLOW = ("1.5u", "1u")
FOLLOW_SINK = ("10u", "8u")
LEAK = ("1u", "5u")
NBIAS_DIODE = ("5u", "10u")
FILTER = ("4u", "1u")
FILTER_CAP = ("36.5u", "36.5u")

# row geometry, from the bottom of a row
TAP_Y = 0.0                   # ntap strip, 1 um high
SOURCE_Y = 2.0                # bottom of the source active
SWITCH_Y = 9.6                # bottom of the switch active
CHANNEL_Y = 15.2              # first channel track
TRACK = 0.4
TRACK_PITCH = 0.7
SOURCE_BARS = {"vdd": 2.4, "s1": 4.6, "s2": 6.6}
SWITCH_BARS = {"s1": 9.72, "s2": 10.42, "vss": 11.12, "x2": 11.82, "x1": 12.52}
HOLE_BARS = {"copy_top": 4.0, "ncascode": 5.2, "copy": 6.4, "iref": 7.6}

# column risers of a slot on Metal3
RISERS = {"s1": 1.0, "s2": 3.0, "n": 11.2, "b": 13.2}
SWITCH_X = 4.2

GATE_NETS = ["vss", "d0_n", "d1_n", "d2_n", "d3_n", "d4_n", "ce_b",
             "d0_b", "d1_b", "d2_b", "d3_b", "d4_b", "ce_n"]
SOURCE_NETS = ["s1b", "s10", "s11", "s12", "s13", "s14", "s1h",
               "s2b", "s20", "s21", "s22", "s23", "s24", "s2h"]

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)

drawing = Drawing("bias_dac")
layout, top = drawing.layout, drawing.top
rect, pcell, place = drawing.rect, drawing.pcell, drawing.place
label = drawing.label


def shapes_of(cell, spec, trans):
    found = set()
    it = cell.begin_shapes_rec(layout.layer(*spec))
    while not it.at_end():
        if not it.shape().is_text():
            found.add(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
        it.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def via(lower, x, y):
    """One via from lower to the next metal at (x, y), with 0.4 um pads on both."""
    upper = METALS[METALS.index(lower) + 1]
    rect(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y, lower, upper):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(METALS[index], x, y)


def hline(spec, x1, x2, y, width=TRACK):
    rect(spec, x1, y, x2, y + width)


def vline(spec, x, y1, y2, width=TRACK):
    rect(spec, x - width / 2, y1, x + width / 2, y2)


# MOS devices

class Mos:
    """A placed MOS PCell with its strips (Metal1, left to right) and gate fingers."""

    def __init__(self, kind, w, l, ng, x, y):
        self.cell = pcell(kind, w=w, l=l, ng=ng)
        self.trans = place(self.cell, x, y)
        self.strips = [box for box in shapes_of(self.cell, M1, self.trans) if box.height() > 0.5]
        self.gates = shapes_of(self.cell, POLY, self.trans)
        self.active = max(shapes_of(self.cell, ACTIV, self.trans), key=lambda box: box.area())

    def tap(self, index, y):
        """Via1 from strip index up to a Metal2 bar whose bottom is at y."""
        strip = self.strips[index]
        x = strip.center().x
        rect(M1, x - 0.145, y - 0.01, x + 0.145, y + TRACK + 0.01)
        rect(VIA[M1], x - 0.095, y + TRACK / 2 - 0.095, x + 0.095, y + TRACK / 2 + 0.095)

    def gate_bar(self, fingers, side, x_reach=None):
        """Poly bar joining the given fingers beyond one end of the active (side -1 below, 1
        above), 0.18 um clear of the other fingers' end caps, with contacts and Metal1 over it.
        Returns the Metal1 bar (y1, y2)."""
        edge = self.active.bottom if side < 0 else self.active.top
        near, far = edge + side * 0.36, edge + side * 0.76
        low, high = min(near, far), max(near, far)
        chosen = [self.gates[i] for i in fingers]
        left = min(gate.left for gate in chosen)
        right = max(gate.right for gate in chosen)
        for gate in chosen:
            end = gate.bottom if side < 0 else gate.top
            rect(POLY, gate.left, end, gate.right, near)
        if right - left < 0.4:
            middle = (left + right) / 2
            left, right = middle - 0.2, middle + 0.2
        rect(POLY, left, low, right, high)
        count = max(1, int((right - left - 0.3) // 0.5) + 1)
        start = (left + right) / 2 - (count - 1) * 0.25
        y = (low + high) / 2
        for i in range(count):
            x = start + i * 0.5
            rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        m1_left = min(left, x_reach - 0.2) if x_reach is not None else left
        m1_right = max(right, x_reach + 0.2) if x_reach is not None else right
        rect(M1, m1_left, low + 0.02, m1_right, high - 0.02)
        return low + 0.02, high - 0.02


# slots

def slot_origin(row, column):
    return column * PITCH, row * ROW_PITCH


def in_hole(row, column):
    return row in HOLE_ROWS and HOLE[0] <= column <= HOLE[1]


def slot_map():
    """The bit of every slot, from the upper half and its reflection through the centre."""
    grid = {}
    for index, line in enumerate(UPPER):
        row = ROWS - 1 - index
        columns = [column for column in range(COLUMNS) if not in_hole(row, column)]
        assert len(columns) == len(line), f"row {row} of the map"
        for column, bit in zip(columns, line):
            grid[(row, column)] = "b" if bit == "B" else bit
            grid[(ROWS - 1 - row, COLUMNS - 1 - column)] = PARTNER.get(bit, bit)
    counts = {bit: sum(1 for value in grid.values() if value == bit) for bit in BIT_COUNTS}
    assert counts == BIT_COUNTS, f"slot map holds {counts}"
    assert len(grid) == ROWS * COLUMNS - len(HOLE_ROWS) * (HOLE[1] - HOLE[0] + 1)
    return grid


def draw_source(row, column, bit):
    """Source device of a slot: an X1 unit split around its X2 unit, or a tied-off dummy."""
    x0, y0 = slot_origin(row, column)
    y = y0 + SOURCE_Y
    if bit == "h":
        mos = Mos("pmos", "30u", UNIT, 5, x0, y)
        nets = ["vdd", "s1", "vdd", "s1", "vdd", "s2"]
    else:
        mos = Mos("pmos", "60u", UNIT, 10, x0, y)
        nets = ["vdd", "s1", "vdd", "s1", "vdd", "s2", "vdd", "s1", "vdd", "s1", "vdd"]
    if bit == "d":
        nets = ["vdd"] * len(nets)
    for index, net in enumerate(nets):
        mos.tap(index, y0 + SOURCE_BARS[net])
    if bit == "d":
        tie_off(mos, y0)
        return mos
    mos.gate_bar(range(len(mos.gates)), -1)

    # local bars and the risers to the channel
    for net in ("s1", "s2"):
        xs = [mos.strips[i].center().x for i, name in enumerate(nets) if name == net]
        riser = x0 + RISERS[net]
        hline(M2, min(xs + [riser]) - 0.2, max(xs + [riser]) + 0.2, y0 + SOURCE_BARS[net])
        via(M2, riser, y0 + SOURCE_BARS[net] + TRACK / 2)
    return mos


def tie_off(mos, y0):
    """Dummy gates to vdd, through a bar above the active and a Metal2 drop to the vdd bar."""
    low, high = mos.gate_bar(range(len(mos.gates)), 1)
    x = mos.strips[1].center().x
    y = (low + high) / 2
    via(M1, x, y)
    vline(M2, x, y0 + SOURCE_BARS["vdd"], y + 0.2)


def draw_switches(row, column, bit):
    """Switches under a slot's source: to x1 and x2 on the n gates, to vss on the b gates."""
    x0, y0 = slot_origin(row, column)
    y = y0 + SWITCH_Y
    n_net, b_net = {"b": ("vss", None), "h": ("ce_b", "ce_n")}.get(bit, (f"d{bit}_n", f"d{bit}_b"))
    if bit == "b":
        first = Mos("pmos", "16u", SWITCH, 4, x0 + SWITCH_X, y)
        second = Mos("pmos", "4u", SWITCH, 1, x0 + SWITCH_X + 3.2, y)
        plan = [(first, ["s1", "x1", "s1", "x1", "s1"], [0, 1, 2, 3]), (second, ["s2", "x2"], [0])]
    else:
        mos = Mos("pmos", "40u", SWITCH, 10, x0 + SWITCH_X, y)
        plan = [(mos, ["vss", "s1", "x1", "s1", "vss", "s1", "x1", "s1", "vss", "s2", "x2"], [1, 2, 5, 6, 9])]
    for mos, nets, n_fingers in plan:
        for index, net in enumerate(nets):
            mos.tap(index, y0 + SWITCH_BARS[net])

    # gates, n towards the source and b towards the channel
    n_riser, b_riser = x0 + RISERS["n"], x0 + RISERS["b"]
    low, high = None, None
    for mos, nets, n_fingers in plan:
        low, high = mos.gate_bar(n_fingers, -1, n_riser if mos is plan[-1][0] else None)
    if bit == "b":
        rect(M1, plan[0][0].gates[0].left, low, n_riser, high)
    via(M1, n_riser, (low + high) / 2)
    via(M2, n_riser, (low + high) / 2)
    channel_riser(n_riser, (low + high) / 2, y0, M2, n_net)
    if b_net:
        mos = plan[0][0]
        b_fingers = [i for i in range(len(mos.gates)) if i not in plan[0][2]]
        low, high = mos.gate_bar(b_fingers, 1, b_riser)
        via(M1, b_riser, (low + high) / 2)
        via(M2, b_riser, (low + high) / 2)
        channel_riser(b_riser, (low + high) / 2, y0, M2, b_net)

    # local source bars from the switches out to their risers
    for net in ("s1", "s2"):
        xs = [mos.strips[i].center().x for mos, nets, _ in plan for i, name in enumerate(nets) if name == net]
        riser = x0 + RISERS[net]
        hline(M2, min(xs + [riser]) - 0.2, max(xs + [riser]) + 0.2, y0 + SWITCH_BARS[net])
        via(M2, riser, y0 + SWITCH_BARS[net] + TRACK / 2)
        channel_riser(riser, y0 + SOURCE_BARS[net] + TRACK / 2, y0, M4, f"{net}{bit}")


def track_y(y0, net):
    if net in GATE_NETS:
        return y0 + CHANNEL_Y + GATE_NETS.index(net) * TRACK_PITCH
    return y0 + CHANNEL_Y + SOURCE_NETS.index(net) * TRACK_PITCH


def channel_riser(x, y_start, y0, layer, net):
    """A Metal3 riser from y_start up to the net's channel track, with the via to it."""
    y = track_y(y0, net) + TRACK / 2
    vline(M3, x, y_start - 0.2, y + 0.2)
    if layer == M2:
        via(M2, x, y)
    else:
        via(M3, x, y)


# the array

DUMMY = ("12u", UNIT, 2)
SOURCE_WIDTH = 14.1
DEVICE_GAP = 0.6
dummy_width = pcell("pmos", w=DUMMY[0], l=DUMMY[1], ng=DUMMY[2]).dbbox().width() - 0.62
ARRAY_LEFT = -DEVICE_GAP - dummy_width
ARRAY_RIGHT = (COLUMNS - 1) * PITCH + SOURCE_WIDTH + DEVICE_GAP + dummy_width
HOLE_LEFT = (HOLE[0] - 1) * PITCH + SOURCE_WIDTH + DEVICE_GAP + dummy_width
HOLE_RIGHT = (HOLE[1] + 1) * PITCH - DEVICE_GAP - dummy_width
CENTRE = (COLUMNS - 1) // 2 * PITCH + SOURCE_WIDTH / 2

# buses beside the array on Metal3, left: supplies, outputs, gate nets and source nets
LEFT_BUS = ["vdd", "bias", "x2", "x1", "vss"] + GATE_NETS[1:] + SOURCE_NETS
BUS_X = {net: -5.0 - index * 0.8 for index, net in enumerate(LEFT_BUS)}
RIGHT_BUS = {net: ARRAY_RIGHT + 1.6 + index * 0.8 for index, net in enumerate(["x1", "x2", "vss"])}
BUS_LEFT = min(BUS_X.values()) - 0.2
TAP_LEFT = BUS_X["vdd"] - 0.4

grid = slot_map()
for (row, column), bit in sorted(grid.items()):
    draw_source(row, column, bit)
    if bit != "d":
        draw_switches(row, column, bit)


def row_dummy(x, y0):
    mos = Mos("pmos", *DUMMY, x, y0 + SOURCE_Y)
    for index in range(len(mos.strips)):
        mos.tap(index, y0 + SOURCE_BARS["vdd"])
    tie_off(mos, y0)


for row in range(ROWS):
    y0 = row * ROW_PITCH

    # dummies at the row ends, and at the hole
    row_dummy(ARRAY_LEFT, y0)
    row_dummy(ARRAY_RIGHT - dummy_width, y0)
    if row in HOLE_ROWS:
        row_dummy(HOLE_LEFT - dummy_width, y0)
        row_dummy(HOLE_RIGHT, y0)
    rect(PSD, ARRAY_LEFT - 0.18, y0 + SOURCE_Y - 0.3, ARRAY_RIGHT + 0.18, y0 + SOURCE_Y + FINGER + 0.3)

    # ntap strip, bias rail and vdd bar
    tap_cell = pcell("ntap1", w=f"{ARRAY_RIGHT + 0.5 - TAP_LEFT:.2f}u", l="1u")
    place(tap_cell, TAP_LEFT, y0 + TAP_Y)
    stack(BUS_X["vdd"], y0 + TAP_Y + 0.5, M1, M3)
    bias_low = y0 + SOURCE_Y - 0.74
    rect(M1, BUS_X["bias"] - 0.2, bias_low, ARRAY_RIGHT, bias_low + 0.36)
    via(M1, BUS_X["bias"], bias_low + 0.18)
    via(M2, BUS_X["bias"], bias_low + 0.18)
    hline(M2, BUS_X["vdd"] - 0.2, ARRAY_RIGHT, y0 + SOURCE_BARS["vdd"])
    via(M2, BUS_X["vdd"], y0 + SOURCE_BARS["vdd"] + 0.2)

    # switch row bars, broken at the hole
    for net in ("x1", "x2", "vss"):
        y = y0 + SWITCH_BARS[net]
        pieces = [(BUS_X[net] - 0.2, RIGHT_BUS[net] + 0.2)]
        if row in HOLE_ROWS:
            pieces = [(BUS_X[net] - 0.2, HOLE_LEFT), (HOLE_RIGHT, RIGHT_BUS[net] + 0.2)]
        for x1, x2 in pieces:
            hline(M2, x1, x2, y)
        via(M2, BUS_X[net], y + 0.2)
        via(M2, RIGHT_BUS[net], y + 0.2)

    # channel tracks out to the left bus
    for net in GATE_NETS:
        y = track_y(y0, net)
        hline(M2, BUS_LEFT, ARRAY_RIGHT, y)
        via(M2, BUS_X[net], y + 0.2)
    for net in SOURCE_NETS:
        y = track_y(y0, net)
        hline(M4, BUS_LEFT, ARRAY_RIGHT, y)
        via(M3, BUS_X[net], y + 0.2)

rect(NWELL, TAP_LEFT - 0.5, -0.5, ARRAY_RIGHT + 1.0, ROWS * ROW_PITCH - 0.3)
for net, x in RIGHT_BUS.items():
    vline(M3, x, SWITCH_BARS[net] - 0.2, (ROWS - 1) * ROW_PITCH + SWITCH_BARS[net] + 0.6)


# diode block in the hole
#
# The diodes and their copies lie in two lines, one in each hole row, with the copy cascodes
# and the output cascode bias beside them. Their gates share the array's bias rail (copies and
# output cascode bias) or take bars above the active (diodes and cascodes), and their drains
# run on bars of their own below the switch bars of the row.

HOLE_DEVICES = {
    "n": (("16u", UNIT, 2), ["vdd", "ncascode", "vdd"], None),
    "c": (("16u", UNIT, 2), ["copy_top", "copy", "copy_top"], "cascode_gate"),
    "a": (("32u", "2u", 4), ["vdd", "iref", "vdd", "iref", "vdd"], "iref"),
    "p": (("32u", "2u", 4), ["vdd", "copy_top", "vdd", "copy_top", "vdd"], None),
}
HOLE_BARS["vdd"] = SOURCE_BARS["vdd"]
HOLE_GAP = 0.8
CASCODE_GATE_Y = 11.2


def hole_width(kind):
    size = HOLE_DEVICES[kind][0]
    return pcell("pmos", w=size[0], l=size[1], ng=size[2]).dbbox().width() - 0.62


def draw_hole_line(line, y0):
    """One row of the diode block, its matched part centred on the array; returns the x reach
    of each net's bar."""
    matched = [kind for kind in line if kind in "ap"]
    first = line.index(matched[0])
    width = sum(hole_width(kind) for kind in matched) + (len(matched) - 1) * HOLE_GAP
    x = CENTRE - width / 2 - sum(hole_width(kind) + HOLE_GAP for kind in line[:first])
    assert x > HOLE_LEFT + 0.6 and x + sum(hole_width(kind) + HOLE_GAP for kind in line) < HOLE_RIGHT, "hole too narrow"
    reach, bars = {}, {}
    for kind in line:
        size, nets, gate = HOLE_DEVICES[kind]
        mos = Mos("pmos", *size, x, y0 + SOURCE_Y)
        for index, net in enumerate(nets):
            mos.tap(index, y0 + HOLE_BARS[net])
            reach.setdefault(net, []).append(mos.strips[index].center().x)
        if gate is None:
            mos.gate_bar(range(len(mos.gates)), -1)
        else:
            low, high = mos.gate_bar(range(len(mos.gates)), 1)
            bars.setdefault(gate, []).append((mos, low, high))
        x += hole_width(kind) + HOLE_GAP
    rect(PSD, HOLE_LEFT, y0 + SOURCE_Y - 0.3, HOLE_RIGHT, y0 + SOURCE_Y + 8.3)
    for net, xs in reach.items():
        if net != "vdd":
            hline(M2, min(xs) - 0.2, max(xs) + 0.2, y0 + HOLE_BARS[net])

    # each diode's gate down to its drain bar
    for mos, low, high in bars["iref"]:
        x = mos.strips[1].center().x
        via(M1, x, (low + high) / 2)
        vline(M2, x, y0 + HOLE_BARS["iref"], high)

    # cascode gates joined above the line
    xs = []
    for mos, low, high in bars["cascode_gate"]:
        x = mos.strips[1].center().x
        via(M1, x, (low + high) / 2)
        vline(M2, x, low, y0 + CASCODE_GATE_Y + TRACK)
        xs.append(x)
    hline(M2, min(xs) - 0.2, max(xs) + 0.2, y0 + CASCODE_GATE_Y)
    reach["cascode_gate"] = xs
    return reach


lower_y, upper_y = (row * ROW_PITCH for row in HOLE_ROWS)
reach = draw_hole_line(HOLE_LINES[0], lower_y)
upper_reach = draw_hole_line(HOLE_LINES[1], upper_y)

# the two lines joined on Metal3 across the channel between them
LINKS = {"copy_top": CENTRE - 6.0, "copy": CENTRE + 6.0, "iref": CENTRE + 9.0, "cascode_gate": CENTRE + 12.0}
for net, x in LINKS.items():
    ys = [y + (CASCODE_GATE_Y if net == "cascode_gate" else HOLE_BARS[net]) + 0.2 for y in (lower_y, upper_y)]
    for y in ys:
        via(M2, x, y)
    vline(M3, x, ys[0] - 0.2, ys[1] + 0.2)
    for spans in (reach, upper_reach):
        assert min(spans[net]) < x < max(spans[net]), f"{net} link off its bar"
y0 = lower_y
CASCODE_GATE_Y += y0

# Metal5 drops from the block to the bias devices below the array
TOP = -5.0
FOLLOW_SINK_X = CENTRE - 17.5
FOLLOW_X = CENTRE - 22.0
LEAK_X = CENTRE - 29.0
FILTER_X, FILTER_Y = CENTRE - 23.0, TOP - 8.0
DROP_X = {"cascode_gate": CENTRE - 12.0, "iref": FOLLOW_X + 0.84, "bias": CENTRE - 19.4,
          "copy": CENTRE, "ncascode": CENTRE + 3.0}
DROP_START = {"bias": y0 + SOURCE_Y - 0.56, "iref": y0 + HOLE_BARS["iref"] + 0.2,
              "copy": y0 + HOLE_BARS["copy"] + 0.2, "ncascode": y0 + HOLE_BARS["ncascode"] + 0.2,
              "cascode_gate": CASCODE_GATE_Y + 0.2}
for net, x in DROP_X.items():
    spans = reach.get(net, [HOLE_LEFT, HOLE_RIGHT])
    assert min(spans) < x < max(spans), f"{net} drop off its bar"
    stack(x, DROP_START[net], M1 if net == "bias" else M2, M5)


# bias devices below the array
#
# The sink pair is one device with its fingers ABBA, and the output cascodes stand above it.
# The follower, its sink, the leak and the filter resistor are on the left, the cascode bias
# diode on the right.

def pad(mos, index, side, length=0.8):
    """A strip carried out of the active on Metal1 to a via pad; returns the pad centre."""
    strip = mos.strips[index]
    edge = mos.active.top if side > 0 else mos.active.bottom
    y = edge + side * length
    rect(M1, strip.left, min(edge, y), strip.right, max(edge, y))
    via(M1, strip.center().x, y)
    return strip.center().x, y


def to_tap(mos, index, y):
    """A strip carried up on Metal1 to a substrate tap whose Metal1 starts at y."""
    strip = mos.strips[index]
    rect(M1, strip.left, mos.active.top, strip.right, y + 0.1)


def ptap(x1, x2, y):
    place(pcell("ptap1", w=f"{x2 - x1:.2f}u", l="1u"), x1, y)


# sink pair
sink = Mos("nmos", *SINK, CENTRE - 33.67, TOP - 27.0)
sink_nets = ["vss", "sink1", "vss", "sink2", "vss", "sink2", "vss", "sink1", "vss"]
SINK_BARS = {"sink1": TOP - 19.0, "sink2": TOP - 21.0, "vss": TOP - 25.0}
for index, net in enumerate(sink_nets):
    sink.tap(index, SINK_BARS[net])
for net in ("sink1", "sink2"):
    xs = [sink.strips[i].center().x for i, name in enumerate(sink_nets) if name == net]
    hline(M2, min(xs) - 0.2, max(xs) + 0.2, SINK_BARS[net])
SIDE = 36.0
hline(M2, CENTRE - SIDE - 0.2, CENTRE + SIDE + 0.2, SINK_BARS["vss"])
sink_gate = sink.gate_bar(range(len(sink.gates)), -1)
sink_gate_y = sum(sink_gate) / 2

# output cascodes, the copy side on the left
cascodes = {}
for name, x, nets in (("copy", CENTRE - 7.0, ["sink1", "copy", "sink1", "copy", "sink1"]),
                      ("ref", CENTRE + 1.18, ["sink2", "ref", "sink2", "ref", "sink2"])):
    mos = Mos("nmos", *NCASCODE, x, TOP - 12.0)
    bars = {nets[0]: TOP - 11.0, name: TOP - 4.0 if name == "copy" else TOP - 6.0}
    for index, net in enumerate(nets):
        mos.tap(index, bars[net])
    for net, y in bars.items():
        xs = [mos.strips[i].center().x for i, each in enumerate(nets) if each == net]
        if net == "copy":
            xs.append(DROP_X["copy"])
        hline(M2, min(xs) - 0.2, max(xs) + 0.2, y)
    cascodes[name] = (mos, mos.gate_bar(range(len(mos.gates)), 1), bars)
for name, net, x in (("copy", "sink1", CENTRE - 4.1), ("ref", "sink2", CENTRE + 4.1)):
    y = cascodes[name][2][net] + 0.2
    via(M2, x, y)
    vline(M3, x, SINK_BARS[net], y + 0.2)
    via(M2, x, SINK_BARS[net] + 0.2)
label(M2, "ref", CENTRE + 4.0, cascodes["ref"][2]["ref"] + 0.2)

# copy: drop onto the copy drain bar, then down to the sink gates
stack(DROP_X["copy"], cascodes["copy"][2]["copy"] + 0.2, M2, M5)
vline(M3, DROP_X["copy"], sink_gate_y - 0.2, cascodes["copy"][2]["copy"] + 0.4)
stack(DROP_X["copy"], sink_gate_y, M1, M3)

# cascode bias diode beside the ref cascode, its gate bar joined to the cascode gates
diode = Mos("nmos", *NBIAS_DIODE, 1, CENTRE + 9.0, TOP - 5.0)
diode_gate = diode.gate_bar([0], 1, diode.strips[1].center().x)
rect(M1, diode.strips[1].left, diode.active.top, diode.strips[1].right, diode_gate[0] + 0.1)
gate_low, gate_high = cascodes["copy"][1]
rect(M1, cascodes["copy"][0].gates[0].left, gate_low, diode.gates[0].left + 0.1, gate_high)
stack(DROP_X["ncascode"], (gate_low + gate_high) / 2, M1, M5)
x, y = pad(diode, 0, -1)
via(M2, x, y)
vline(M3, x, SINK_BARS["vss"], y + 0.2)
via(M2, x, SINK_BARS["vss"] + 0.2)

# follower, its sink and the leak on the cascode gate run
follow_sink = Mos("nmos", *FOLLOW_SINK, 1, FOLLOW_SINK_X, TOP - 10.0)
follower = Mos("nmos", *FOLLOW, 1, FOLLOW_X, TOP - 1.5)
leak = Mos("nmos", *LEAK, 1, LEAK_X, TOP - 1.0)
TAP_Y = -2.5
RUN_Y = -3.0
points = [pad(follow_sink, 1, 1), pad(leak, 1, 1), pad(follower, 0, 1)]
to_tap(follow_sink, 0, TAP_Y + 0.16)
to_tap(leak, 0, TAP_Y + 0.16)
for x, y in points:
    via(M2, x, y)
    vline(M3, x, y - 0.2, RUN_Y + 0.2)
    via(M2, x, RUN_Y)
run = [x for x, _ in points] + [DROP_X["cascode_gate"]]
hline(M2, min(run) - 0.2, max(run) + 0.2, RUN_Y - 0.2)
stack(DROP_X["cascode_gate"], RUN_Y, M2, M5)

# follower sink gate down to the sink's gate bar
low, high = follow_sink.gate_bar([0], -1)
x = follow_sink.gates[0].center().x + 2.5
stack(x, (low + high) / 2, M1, M3)
vline(M3, x, sink_gate_y - 0.2, (low + high) / 2 + 0.2)
stack(x, sink_gate_y, M1, M3)

# iref on the follower gate, vdd on its drain and on the leak gate
low, high = follower.gate_bar([0], -1)
stack(DROP_X["iref"], (low + high) / 2, M1, M5)
VDD_RUN_Y = TOP + 0.8
x, y = pad(follower, 1, 1)
stack(x, y, M2, M4)
hline(M4, BUS_X["vdd"] - 0.2, x + 0.2, y - 0.2)
low, high = leak.gate_bar([0], -1)
x = leak.gates[0].center().x
stack(x, (low + high) / 2, M1, M4)
vline(M4, x, (low + high) / 2 - 0.2, VDD_RUN_Y + 0.2)

# filter resistor under the follower: iref on the upper terminal, bias on the lower
cell = pcell("rppd", w=FILTER[0], l=FILTER[1], b=0)
trans = place(cell, FILTER_X, FILTER_Y)
terminals = sorted(shapes_of(cell, (8, 2), trans), key=lambda box: box.center().y)
stack(DROP_X["iref"], terminals[1].center().y, M1, M5)
stack(DROP_X["bias"], terminals[0].center().y, M1, M5)
for net in ("iref", "bias"):
    end = terminals[1 if net == "iref" else 0].center().y
    vline(M5, DROP_X[net], end - 0.2, DROP_START[net] + 0.2)
for net in ("copy", "ncascode", "cascode_gate"):
    ends = {"copy": cascodes["copy"][2]["copy"] + 0.2, "ncascode": (gate_low + gate_high) / 2, "cascode_gate": RUN_Y}
    vline(M5, DROP_X[net], ends[net] - 0.2, DROP_START[net] + 0.2)
label(M5, "iref", DROP_X["iref"], -1.0)

# substrate ties above and below, joined at the sides and run out to the vss bus
ptap(CENTRE - SIDE - 1.0, CENTRE + SIDE + 1.0, TAP_Y)
BOTTOM_TAP_Y = sink_gate[0] - 2.5
ptap(CENTRE - SIDE - 1.0, CENTRE + SIDE + 1.0, BOTTOM_TAP_Y)
for side in (-1, 1):
    x = CENTRE + side * SIDE
    stack(x, TAP_Y + 0.5, M1, M3)
    stack(x, BOTTOM_TAP_Y + 0.5, M1, M4)
    vline(M3, x, BOTTOM_TAP_Y + 0.3, TAP_Y + 0.7)
    via(M2, x, SINK_BARS["vss"] + 0.2)
VSS_RAIL_Y = BOTTOM_TAP_Y + 0.5
hline(M4, BUS_X["vss"] - 0.2, CENTRE + SIDE + 0.2, VSS_RAIL_Y - 0.2)
stack(CENTRE, BOTTOM_TAP_Y + 0.5, M1, M4)


# input inverters
#
# Each code input drives two inverters in a row, for the switch gates d_n and d_b, and
# compare_enable drives ce_n and ce_b the same way. The outputs rise on Metal3 to a fan of
# Metal2 tracks that runs out to the gate buses.

INVERTERS = [(f"d{bit}", f"d{bit}_n", f"d{bit}_b", ("2u", "1u") if bit < 3 else ("4u", "2u")) for bit in range(5)]
INVERTERS.append(("compare_enable", "ce_n", "ce_b", ("2u", "1u")))
INVERTER_PITCH = 3.0
FAN = [net for net in GATE_NETS if net != "vss"]
FAN_Y = {net: -2.0 - index * TRACK_PITCH for index, net in enumerate(FAN)}
PMOS_BOTTOM = -17.2
NMOS_TOP = -19.6
GATE_Y = (PMOS_BOTTOM + NMOS_TOP) / 2
first_x = BUS_LEFT - 3.0 - 2 * len(INVERTERS) * INVERTER_PITCH
x = first_x
for port, middle, last, (p_width, n_width) in INVERTERS:
    for net_in, net_out in ((port, middle), (middle, last)):
        nmos = Mos("nmos", n_width, SWITCH, 1, x, NMOS_TOP - float(n_width.rstrip("u")))
        pmos = Mos("pmos", p_width, SWITCH, 1, x, PMOS_BOTTOM)
        gate = nmos.gates[0]
        rect(POLY, gate.left, gate.top, gate.right, pmos.gates[0].bottom)
        rect(POLY, x - 0.55, GATE_Y - 0.2, gate.right, GATE_Y + 0.2)
        rect(CONT, x - 0.38, GATE_Y - 0.08, x - 0.22, GATE_Y + 0.08)
        rect(M1, x - 0.5, GATE_Y - 0.2, x - 0.1, GATE_Y + 0.2)
        if net_in == port:
            label(M1, port, x - 0.3, GATE_Y)
        drain_n, drain_p = nmos.strips[1], pmos.strips[1]
        rect(M1, drain_n.left, drain_n.top, drain_n.right, drain_p.bottom)
        rect(M1, pmos.strips[0].left, pmos.active.top, pmos.strips[0].right, -12.5 + 0.26)
        rect(M1, nmos.strips[0].left, -23.5 + 0.74, nmos.strips[0].right, nmos.active.bottom)
        out_x = drain_n.center().x
        if net_in == port:
            rect(M1, out_x, GATE_Y - 0.2, x + INVERTER_PITCH - 0.1, GATE_Y + 0.2)
        via(M1, out_x, GATE_Y)
        via(M2, out_x, GATE_Y)
        vline(M3, out_x, GATE_Y - 0.2, FAN_Y[net_out] + 0.4)
        via(M2, out_x, FAN_Y[net_out] + 0.2)
        hline(M2, out_x - 0.2, BUS_X[net_out] + 0.2, FAN_Y[net_out])
        via(M2, BUS_X[net_out], FAN_Y[net_out] + 0.2)
        x += INVERTER_PITCH
last_x = x - INVERTER_PITCH + 1.0
place(pcell("ntap1", w=f"{last_x - first_x + 1.0:.2f}u", l="1u"), first_x - 0.5, -12.5)
ptap(first_x - 0.5, last_x + 0.5, -23.5)
rect(NWELL, first_x - 1.0, PMOS_BOTTOM - 0.6, last_x + 0.8, -12.5 + 1.24)
rect(M1, last_x, -12.34, BUS_X["vdd"] + 0.2, -11.66)
stack(BUS_X["vdd"], -12.0, M1, M3)
rect(M1, last_x, -23.34, BUS_X["vss"] + 0.2, -22.66)
stack(BUS_X["vss"], -23.0, M1, M3)


# buses
bus_low = {net: FAN_Y[net] for net in FAN}
bus_low.update({"vdd": -12.0, "vss": VSS_RAIL_Y, "bias": SOURCE_Y - 0.56,
                "x1": SWITCH_BARS["x1"] + 0.2, "x2": SWITCH_BARS["x2"] + 0.2})
bus_high = {"vdd": SOURCE_BARS["vdd"] + 0.2, "bias": SOURCE_Y - 0.56,
            "x1": SWITCH_BARS["x1"] + 0.2, "x2": SWITCH_BARS["x2"] + 0.2}
for net, x in BUS_X.items():
    low = bus_low[net] if net in bus_low else track_y(0, net) + 0.2
    high = (ROWS - 1) * ROW_PITCH + (bus_high[net] if net in bus_high else track_y(0, net) + 0.2)
    vline(M3, x, low - 0.2, high + 0.2)
via(M3, BUS_X["vss"], VSS_RAIL_Y)
via(M3, BUS_X["vdd"], VDD_RUN_Y)
for net in ("vdd", "vss", "x1", "x2"):
    label(M3, net, BUS_X[net], SWITCH_BARS["x1"] + 0.2 + ROW_PITCH)


# filter cap over the upper rows: bottom plate on vdd, top plate on the bias rail of row 4
cap = pcell("cmim", w=FILTER_CAP[0], l=FILTER_CAP[1])
mim = shapes_of(cap, (36, 0), db.DCplxTrans())[0]
cap_y = (ROWS - 1) * ROW_PITCH + SOURCE_BARS["vdd"] + 0.2
trans = place(cap, CENTRE - mim.center().x, cap_y - mim.center().y)
mim = shapes_of(cap, (36, 0), trans)[0]
plate = shapes_of(cap, M5, trans)[0]
for row in (ROWS - 2, ROWS - 1):
    y = row * ROW_PITCH + SOURCE_BARS["vdd"] + 0.2
    if plate.bottom + 0.5 < y < plate.top - 0.5:
        for x in (CENTRE - 12.0, CENTRE, CENTRE + 12.0):
            stack(x, y, M2, M5)
landing_y = (ROWS - 1) * ROW_PITCH + SOURCE_Y - 0.56
landing_x = plate.left - 2.4
stack(landing_x, landing_y, M1, M5)
rect(M5, landing_x - 1.2, landing_y - 1.2, landing_x + 1.2, landing_y + 1.2)
rect(TM1, landing_x - 1.2, landing_y - 1.2, mim.center().x, landing_y + 1.2)
rect(VIA[M5], landing_x - 0.21, landing_y - 0.21, landing_x + 0.21, landing_y + 0.21)

layout.write(OUTPUT)
