# driver28_core layout, drawn with the kit's PCells under klayout -zz
import os
import sys

import klayout.db as db

# the shared helpers sit beside this script, which klayout runs without its folder on the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import M1, M2, M3, M4, M5, TM1, METALS, Drawing

OUTPUT = os.environ.get("CORE_GDS", "build/layout/driver28_core.gds")

# stage 1
Q1_HALF = 8               # Nx=1 devices a half
N1_NX = (3, 3)            # neutralization devices a side
MIRROR1 = 4
MIRROR1_BASE = 4          # Rbx units in parallel, half on each side
BALLAST1 = 8
EMITTER1 = ("2.22u", "1.58u")
MIRROR1_EMITTER = ("14u", "1.58u")
RC1 = ("2u", "3.85u")
RF1 = ("2u", "2.78u")     # collector-to-base feedback of each half
CF1 = ("20u", "20u")      # its DC block
CCB1 = ("5.65u", "5.65u")
CE1 = ("50u", "50u")      # XCe1a and XCe1b together

# stage 2
Q2_HALF = 16
N2_NX = (6, 7)
MIRROR2 = 6
REPLICA = 2
BALLAST2 = 16
EMITTER2 = ("3.8u", "1.58u")
MIRROR2_EMITTER = ("1u", "2.83u")
REPLICA_EMITTER = ("3.8u", "1.58u")
RC2 = ("2u", "10.52u")
CC2 = ("2.59u", "2.59u")   # output tuning cap across the collectors
COLLECTOR_CAP_X = 6.5      # landings on the collector track, clear of the shunt's ties
RF2 = ("2u", "2.63u")
CF2 = ("20u", "20u")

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
TRACK = 0.4               # RF tracks
BAND_TRACK = 0.8
TRACK_SPACE = 2.0
COLUMN = 0.6
GAP = 6.7                 # centre gap for the base crossing
ROW_OFFSET = 3.6          # device row from the base-track centre line
BASE_TRACK = 1.3          # base track from that line
COLLECTOR_TRACK = 2.4     # collector track from its row
STRAP = 1.0               # half width of the Metal4 emitter straps
RISER_START = 1.5
RISER_PITCH = 2.0
RISERS = 6                # collector, base and emitter nets of the end devices, two rows
EMITTER_ROW = 6.0         # emitter resistor body from its device row
EMITTER_SHIFT = 1.6       # emitter resistor centre from its device, outwards
RESISTOR_HEAD = 0.83      # rppd terminal pad beyond the body
SLOT = 1.7                # MIM edge from the centre of a p strap, room for its contacts
CONTACT = (2.2, 1.0)      # p landing on Metal5 at every p device, Via4 block at every n device
FEEDBACK_CLEAR = 2.5      # feedback resistor body from the end of the array
BYPASS_CLEAR = 1.2        # bypass plates from the Metal5 collector bridge
JOIN = 2.0                # plate joins across the centre
DROP = 2.0                # half width of the TopVia1 drop in each join
RUN = 2.0                 # unbypassed emitter joins, TopMetal1 runs from the centre line
RUN_STEP = 2.5            # n join outside the p join
CENTRE_RISER = 2.0        # base and collector risers of the centre device
SHUNT_PITCH = 2.5         # stacked base resistors at the band ends
SPINE = 6.0               # vss spines on Metal4 at both sides


drawing = Drawing("driver28_core")
layout, top = drawing.layout, drawing.top
rect, pcell, place, via_array = drawing.rect, drawing.pcell, drawing.place, drawing.via_array
label = drawing.label


def layer(spec):
    return layout.layer(*spec)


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


def stack(x1, y1, x2, y2, lower, upper, metal=True):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        if metal:
            rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            via_array(METALS[index], x1, y1, x2, y2)


# folded stages
#
# A stage is two rows of devices with the base tracks shared between them. The upper row holds
# the p half on the left and the n half on the right, the lower row the reverse, so both halves
# have their centroid at the middle of the stage. Collectors run to one track outside each row,
# and the collector tracks of the two rows are joined by Metal4 links that cross once over the upper row.

NETS = {
    "a": ("cp", "bp", "vss"), "b": ("cn", "bn", "vss"),
    "na": ("cn", "bp", "bp"), "nb": ("cp", "bn", "bn"),
    "x": ("x", "xb", "xe"), "r": ("rc", "rb", "re"),
    "m": ("x", "xb", None),
}


def row_roles(half, neut, aux_left, aux_right, upper):
    inner, outer = ("a", "b") if upper else ("b", "a")
    centre = [("nb", neut), ("na", neut)] if upper else [("na", neut), ("nb", neut)]
    return [(role, 1) for role in aux_left] + [(inner, 1)] * half + centre + [(outer, 1)] * half + [(role, 1) for role in aux_right]


def place_row(y, roles, upper):
    split = next(i for i, (role, _) in enumerate(roles) if role.startswith("n")) + 1
    placed = []
    x = -GAP / 2
    for role, nx in reversed(roles[:split]):
        cell = pcell("npn13G2", Nx=nx)
        box = cell.dbbox()
        x -= box.width()
        trans = place(cell, x - box.left, y, 0, not upper)
        placed.append((role, cell, trans, -1))
    x = GAP / 2
    for role, nx in roles[split:]:
        cell = pcell("npn13G2", Nx=nx)
        box = cell.dbbox()
        placed.append((role, cell, place(cell, x + box.right, y, 180, upper), 1))
        x += box.width()
    return placed


def column(x, y1, y2, via_low, via_high):
    rect(M1, x - COLUMN / 2, min(y1, y2), x + COLUMN / 2, max(y1, y2))
    via_array(M1, x - COLUMN / 2, via_low, x + COLUMN / 2, via_high)


def riser_pad(x, y):
    rect(M1, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    stack(x - 0.4, y - 0.4, x + 0.4, y + 0.4, M1, M3)


def draw_stage(ym, half, neut, aux, bypass, emitter_sizes, centre_reach=0.0, centre_role=None):
    """Draws both rows of a stage about the base-track centre line ym; returns its geometry.

    centre_role is the role of a device placed in the centre gap of the lower row."""
    y_rows = {"upper": ym + ROW_OFFSET, "lower": ym - ROW_OFFSET}
    base_tracks = {"upper": (ym + BASE_TRACK, ym + BASE_TRACK + TRACK),
                   "lower": (ym - BASE_TRACK - TRACK, ym - BASE_TRACK)}
    # p on the upper track at the left and on the lower track at the right
    base_track_of = {(-1, "bp"): "upper", (-1, "bn"): "lower", (1, "bn"): "upper", (1, "bp"): "lower"}
    link = link_of(neut)

    geometry = {"collector": {}, "risers": [], "base_reach": {}, "rows": y_rows, "straps": {}, "rails": {},
                "emitters": {}, "reach": {}}
    base_columns = {key: [] for key in base_track_of}
    edges = []
    risers = {}
    next_riser = {-1: 0, 1: 0}

    for row_name, upper, nx in (("upper", True, neut[0]), ("lower", False, neut[1])):
        y = y_rows[row_name]
        s = 1 if upper else -1
        roles = row_roles(half, nx, aux[row_name][0], aux[row_name][1], upper)
        placed = place_row(y, roles, upper)
        if centre_role and not upper:
            cell = pcell("npn13G2", Nx=1)
            assert abs(cell.dbbox().width() - GAP) < 0.001, "the centre device must fill the gap"
            placed.append((centre_role, cell, place(cell, 0, y, 0, True), 0))
        c_low, c_high = sorted((y + s * COLLECTOR_TRACK, y + s * (COLLECTOR_TRACK + TRACK)))
        collector_columns = {-1: [], 1: []}
        strap = {-1: [], 1: []}
        units = []

        for role, cell, trans, side in placed:
            box = cell.dbbox().transformed(trans)
            edges += [box.left, box.right]
            collector, base = sorted(pins(cell, M1, trans), key=lambda pin: -s * pin.center().y)
            emitter = pins(cell, M2, trans)[0]
            collector_net, base_net, emitter_net = NETS[role]

            if side == 0:
                # The centre device takes its emitter straight down to its resistor. Base and
                # collector rise on Metal3 beside the emitter, step out past the resistor pads
                # under the row and go on down to the band.
                via_array(M2, emitter.left, emitter.bottom, emitter.right, emitter.top)
                rect(M3, emitter.left, emitter.bottom, emitter.right, emitter.top)
                units.append((emitter.center().x, emitter_sizes[role], 0))
                jog = box.bottom - 0.6
                reach = microns(emitter_sizes[role][0]) / 2 + 0.9
                for pin, net, way in ((base, base_net, -1), (collector, collector_net, 1)):
                    x = way * CENTRE_RISER
                    rect(M1, min(x, pin.center().x), pin.bottom, max(x, pin.center().x), pin.top)
                    riser_pad(x, pin.center().y)
                    rect(M3, x - 0.4, jog - 0.4, x + 0.4, pin.center().y + 0.4)
                    rect(M3, min(x, way * reach) - 0.4, jog - 0.4, max(x, way * reach) + 0.4, jog + 0.4)
                    geometry["risers"].append((net, way * reach, jog))
            elif role in ("x", "r", "m"):
                # Mirror and replica devices at the row ends take stubs out to Metal3 risers, one
                # riser a net and side. The stubs of the inner devices of a group run over the
                # pins of the outer ones, which carry the same nets. X1 devices ("m") keep their
                # emitters apart, each on its own resistor.
                for pin, net in ((collector, collector_net), (base, base_net), (emitter, emitter_net)):
                    if net is None:
                        continue
                    if (side, net) not in risers:
                        x = side * (ARRAY_REACH + RISER_START + next_riser[side] * RISER_PITCH)
                        risers[(side, net)] = x
                        next_riser[side] += 1
                        riser_pad(x, pin.center().y)
                        geometry["risers"].append((net, x, pin.center().y))
                    x = risers[(side, net)]
                    if pin is emitter:
                        rect(M2, min(x, pin.center().x), pin.center().y - 0.2, max(x, pin.center().x), pin.center().y + 0.2)
                    else:
                        rect(M1, min(x, pin.center().x), pin.bottom, max(x, pin.center().x), pin.top)

                # own emitter strap, wide enough to take the riser to its resistor
                middle = emitter.center().x
                end = middle + side * (EMITTER_SHIFT + 0.4)
                rect(M3, min(middle - side * 0.925, end), y - 0.785, max(middle - side * 0.925, end), y + 0.77)
                via_array(M2, emitter.left, emitter.bottom, emitter.right, emitter.top)
                units.append((middle + side * EMITTER_SHIFT, emitter_sizes[role], 90 if role == "m" else 0))
            elif role in ("a", "b"):
                middle = collector.center().x
                column(middle, collector.top if not upper else collector.bottom, c_high if upper else c_low, c_low, c_high)
                collector_columns[side].append(middle)
                middle = base.center().x
                low, high = base_tracks[base_track_of[(side, base_net)]]
                column(middle, base.bottom if upper else base.top, low if upper else high, low, high)
                base_columns[(side, base_net)].append(middle)
                strap[side].append(box)
                geometry["emitters"].setdefault((row_name, side), []).append(emitter.center().x)
                units.append((emitter.center().x + side * EMITTER_SHIFT, emitter_sizes["stage"], 0))
                via_array(M2, emitter.left, emitter.bottom, emitter.right, emitter.top)
                via_array(M3, emitter.left, emitter.bottom, emitter.right, emitter.top)
            else:
                # neutralization: collector and base taken at the outer end, emitter tied to base
                outer = base.left + 0.6 if side < 0 else base.right - 0.6
                inner = base.right - 0.6 if side < 0 else base.left + 0.6
                middle = collector.left + 0.6 if side < 0 else collector.right - 0.6
                column(middle, collector.top if not upper else collector.bottom, c_high if upper else c_low, c_low, c_high)
                collector_columns[side].append(middle)
                # the upper row takes its base at the outer end and the lower row at the inner
                # end, so the two columns that cross the base tracks never meet
                middle = outer if upper else inner
                low, high = base_tracks[base_track_of[(side, base_net)]]
                column(middle, base.bottom if upper else base.top, low if upper else high, low, high)
                base_columns[(side, base_net)].append(middle)
                tie_low, tie_high = (base.top, emitter.bottom) if upper else (emitter.top, base.bottom)
                for finger in range(int(round(emitter.width() / 1.85))):
                    centre = emitter.left + 0.745 + finger * 1.85
                    rect(M1, centre - 0.35, tie_low - 0.05, centre + 0.35, tie_high + 0.05)

        # emitter straps on Metal3 and Metal4 over each half-row
        for side in (-1, 1):
            boxes = strap[side]
            left = min(box.left for box in boxes)
            right = max(box.right for box in boxes)
            rect(M3, left, y - 0.785, right, y + 0.77)
            rect(M4, left, y - STRAP, right, y + STRAP)
            geometry["straps"][(row_name, side)] = (left, right)

        # emitter resistors in a row outside the collector track, vss rail beyond them
        outer_pads = [emitter_resistor(size, x, y, s, rotation) for x, size, rotation in units]
        flat = [pad for pad, unit in zip(outer_pads, units) if not unit[2]]
        low = min(pad.bottom for pad in flat) - (0 if upper else 1.0)
        high = max(pad.top for pad in flat) + (1.0 if upper else 0)
        rect(M4, -SPINE_X, low, SPINE_X, high)
        geometry["rails"][row_name] = (low, high)
        geometry["reach"][row_name] = (min(low, min(pad.bottom for pad in outer_pads) - 1.0),
                                       max(high, max(pad.top for pad in outer_pads) + 1.0))

        # collector tracks, p on the left in the upper row and on the right in the lower row
        for side in (-1, 1):
            xs = collector_columns[side] + [side * link] + ([side * centre_reach] if centre_reach and upper else [])
            rect(M2, min(xs) - 0.4, c_low, max(xs) + 0.4, c_high)
            net = ("cp" if side < 0 else "cn") if upper else ("cn" if side < 0 else "cp")
            geometry["collector"][(row_name, side)] = (net, min(xs) - 0.4, max(xs) + 0.4, c_low, c_high)

    # base tracks with one crossing at the centre
    for (side, net), xs in base_columns.items():
        low, high = base_tracks[base_track_of[(side, net)]]
        if side < 0:
            end = 0.5 if net == "bp" else -1.0
            rect(M2, min(xs) - 0.4, low, end, high)
        else:
            end = -0.5 if net == "bp" else 1.0
            rect(M2, end, low, max(xs) + 0.4, high)
        geometry["base_reach"][(side, net)] = (min(xs) - 0.4, max(xs) + 0.4, low, high)
    upper_low, upper_high = base_tracks["upper"]
    lower_low, lower_high = base_tracks["lower"]
    rect(M2, -0.5, lower_low, 0.5, upper_high)
    rect(M3, -2.0, lower_low, -1.1, ym + 0.3)
    via_array(M2, -2.0, lower_low, -1.1, lower_high)
    rect(M3, -2.0, ym - 0.3, 2.0, ym + 0.3)
    rect(M3, 1.1, ym - 0.3, 2.0, upper_high)
    via_array(M2, 1.1, upper_low, 2.0, upper_high)

    # collector links: cp on Metal4 all the way, cn with a Metal5 bridge over the crossing
    y_upper, y_lower = y_rows["upper"], y_rows["lower"]
    top_low, top_high = geometry["collector"][("upper", -1)][3:]
    bottom_low, bottom_high = geometry["collector"][("lower", 1)][3:]
    for x, low, high in ((-link, top_low, top_high), (link, bottom_low, bottom_high),
                         (link, top_low, top_high), (-link, bottom_low, bottom_high)):
        stack(x - 0.4, low, x + 0.4, high, M2, M4)
    rect(M4, -link - 0.4, y_upper - 0.4, -link + 0.4, top_high)
    rect(M4, -link - 0.4, y_upper - 0.4, link + 0.4, y_upper + 0.4)
    rect(M4, link - 0.4, bottom_low, link + 0.4, y_upper + 0.4)
    rect(M4, link - 0.4, y_upper + 0.9, link + 0.4, top_high)
    stack(link - 0.4, y_upper + 0.9, link + 0.4, y_upper + 1.7, M4, M5)
    rect(M5, -link + 0.8, y_upper + 0.9, link + 0.4, y_upper + 1.7)
    rect(M5, -link + 0.8, y_upper - 1.7, -link + 1.6, y_upper + 1.7)
    stack(-link + 0.8, y_upper - 1.7, -link + 1.6, y_upper - 0.9, M4, M5)
    rect(M4, -link - 0.4, y_upper - 1.7, -link + 1.6, y_upper - 0.9)
    rect(M4, -link - 0.4, bottom_low, -link + 0.4, y_upper - 0.9)

    geometry["left"], geometry["right"] = min(edges), max(edges)
    geometry["top"], geometry["bottom"] = geometry["reach"]["upper"][1], geometry["reach"]["lower"][0]
    if bypass:
        plate_top, plate_bottom = bypass_units(geometry, ym, neut, half, aux_count(aux), bypass)
        geometry["top"] = max(plate_top, geometry["top"])
        geometry["bottom"] = min(plate_bottom, geometry["bottom"])
    else:
        emitter_joins(geometry, ym)
    return geometry


def aux_count(aux):
    return max(len(ends) for row in aux.values() for ends in row)


def link_of(neut):
    return GAP / 2 + pcell("npn13G2", Nx=neut[0]).dbbox().width() - 2.2


def bypass_frame(neut, half, aux, bypass):
    """Inner and outer MIM edge of the bypass units on one side, and the height of the short unit.

    Each side carries two units, one across the rows and a short one beyond the upper strap,
    and the four add up to the schematic's area."""
    inner = link_of(neut) + 0.4 + BYPASS_CLEAR + 0.6
    outer = half_width(half, neut, aux)
    width = round(outer - inner, 2)
    area = microns(bypass[0]) * microns(bypass[1])
    short = round(area / (4 * width) - ROW_OFFSET, 2)
    assert short > 1.14, "bypass cap too small for the short units"
    return inner, inner + width, short


def height_above(neut, half, aux, bypass, sizes):
    """Extent of a stage above its base-track centre line, with sizes the emitter units of its upper row."""
    rail = ROW_OFFSET + EMITTER_ROW + max(microns(size[1]) for size in sizes) + RESISTOR_HEAD + 1.0
    if not bypass:
        return rail
    short = bypass_frame(neut, half, aux, bypass)[2]
    return max(rail, ROW_OFFSET + SLOT + short + 0.6)


def emitter_joins(geometry, ym):
    """Joins the two quadrants of each emitter node across the centre of an unbypassed stage.

    p drops on Metal5 from the upper-left strap to a TopMetal1 run above the centre line and
    from there down to the lower-right strap. n is the mirror image of p about the centre line,
    RUN_STEP further out, so both nodes carry the same wiring. Both runs reach out to the n
    drops, so their TopMetal1 is the same length as well."""
    y_upper, y_lower = geometry["rows"]["upper"], geometry["rows"]["lower"]
    inner = max(-right if side < 0 else left for (row_name, side), (left, right) in geometry["straps"].items())
    x_p = inner + 1.0
    x_n = x_p + RUN_STEP
    for run, drops in ((ym + RUN, ((-x_p, y_upper), (x_p, y_lower))),
                       (ym - RUN, ((x_n, y_upper), (-x_n, y_lower)))):
        rect(TM1, -x_n - 1.0, run - 1.0, x_n + 1.0, run + 1.0)
        for x, y in drops:
            rect(M5, x - 0.5, min(y - STRAP, run), x + 0.5, max(y + STRAP, run))
            via_array(M4, x - 0.5, y - STRAP, x + 0.5, y + STRAP)
            rect(M5, x - 1.0, run - 1.0, x + 1.0, run + 1.0)
            via_array(M5, x - 1.0, run - 1.0, x + 1.0, run + 1.0)


def bypass_units(geometry, ym, neut, half, aux, bypass):
    """Bypass units over the rows of a stage; returns the top and bottom of their plates.

    On the left the p strap is in the upper row and the n strap in the lower row, on the
    right the other way round. A side has a long unit over both rows and a short unit beyond
    the upper strap, with a slot between them along that strap. The bottom plates take Via4
    blocks from the lower strap at every device and join across the slot between the
    landings. A TopMetal1 sheet over both units lands on Metal5 islands in the slot at every
    device of the upper strap, so the p and n leads are a few um long. The bottom plate is n
    on the left and p on the right, so each emitter node carries the substrate capacitance of
    one side's plates."""
    inner, outer, short = bypass_frame(neut, half, aux, bypass)
    width = outer - inner
    long = short + 2 * ROW_OFFSET
    y_upper, y_lower = geometry["rows"]["upper"], geometry["rows"]["lower"]
    for side in (-1, 1):
        x_middle = side * (inner + width / 2)

        # long unit across both rows, short unit beyond the upper strap
        size_long = (f"{width:.2f}u", f"{long:.2f}u")
        size_short = (f"{width:.2f}u", f"{short:.2f}u")
        mim_long, plate_long = capacitor(size_long, x_middle, y_upper - SLOT - long / 2)
        mim_short, _ = capacitor(size_short, x_middle, y_upper + SLOT + short / 2)
        rect(TM1, mim_long.left - 0.04, mim_long.bottom - 0.04, mim_long.right + 0.04, mim_short.top + 0.04)

        # top plate landings in the slot, bottom plates joined between them
        width_contact, height_contact = CONTACT
        landings = sorted(geometry["emitters"][("upper", side)])
        for x in landings:
            box = (x - width_contact / 2, y_upper - height_contact / 2,
                   x + width_contact / 2, y_upper + height_contact / 2)
            rect(M5, *box)
            via_array(M4, *box)
            via_array(M5, *box)
        edges = [plate_long.left]
        for x in landings:
            edges += [x - width_contact / 2 - 0.6, x + width_contact / 2 + 0.6]
        edges.append(plate_long.right)
        for left, right in zip(edges[::2], edges[1::2]):
            if right - left > 0.6:
                rect(M5, left, y_upper - SLOT + 0.6, right, y_upper + SLOT - 0.6)

        # bottom plate blocks under the long unit
        for x in geometry["emitters"][("lower", side)]:
            via_array(M4, x - width_contact / 2, y_lower - STRAP, x + width_contact / 2, y_lower + STRAP)

    # The two halves of each emitter node meet only here. The joins carry the DC difference of
    # the halves, while the bypass current stays within each side. p runs from the left top
    # plate to the right bottom plate across the top ends of the units, and n the other way
    # across the bottom ends, each dropping through TopVia1 at the centre.
    mim_top = ym + ROW_OFFSET + SLOT + short
    for sign, top_side in ((1, -1), (-1, 1)):
        edge = ym + sign * (mim_top - ym)
        sheet = (edge + sign * 0.04, edge - sign * (JOIN - 0.04))
        plate = (edge + sign * 0.6, edge - sign * (JOIN - 0.6))
        rect(TM1, top_side * inner, sheet[0], -top_side * DROP, sheet[1])
        rect(M5, -top_side * (inner - 0.6), plate[0], top_side * DROP, plate[1])
        via_array(M5, -DROP, max(min(sheet), min(plate)), DROP, min(max(sheet), max(plate)))

    plate_top = mim_top + 0.6
    return plate_top, 2 * ym - plate_top


def emitter_resistor(size, x, y, s, rotation=0):
    """One emitter unit centred at x beside the row at y (s = 1 above it); returns its vss pad."""
    width, length = microns(size[0]), microns(size[1])
    if rotation:
        return standing_resistor(size, x, y, s)
    body = y + EMITTER_ROW if s > 0 else y - EMITTER_ROW - length
    bottom, top_pad = resistor(size, x - width / 2, body)
    inner, outer = (bottom, top_pad) if s > 0 else (top_pad, bottom)
    stack(inner.left, inner.bottom, inner.right, inner.top, M1, M3)
    rect(M3, x - 0.4, min(y, inner.center().y), x + 0.4, max(y, inner.center().y))
    stack(outer.left, outer.bottom, outer.right, outer.top, M1, M4)
    return outer


def standing_resistor(size, x, y, s):
    """A wide emitter unit turned across the row, its emitter pad at x; returns its vss pad.

    The unit is wider than a device pitch, so it stands on its side, reaches away from the row
    and lies outwards from x. Its vss pad is stacked to Metal4, where it meets the row's rail."""
    width, length = microns(size[0]), microns(size[1])
    side = 1 if x > 0 else -1
    cell = pcell("rppd", w=size[0], l=size[1], b=0)
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    body = shapes_of(cell, (128, 0), turn)[0]
    terminals = sorted(pins(cell, M1, turn), key=lambda pin: pin.center().x)
    near = terminals[0] if side > 0 else terminals[-1]
    left = x - (near.center().x - body.left)
    bottom = y + EMITTER_ROW if s > 0 else y - EMITTER_ROW - width
    pads = resistor(size, left, bottom, 90)
    inner, outer = (pads[0], pads[1]) if side > 0 else (pads[1], pads[0])
    stack(inner.left, inner.bottom, inner.right, inner.top, M1, M3)
    end = inner.top if s < 0 else inner.bottom
    rect(M3, x - 0.4, min(y, end), x + 0.4, max(y, end))
    stack(outer.left, outer.bottom, outer.right, outer.top, M1, M4)
    return outer


def stage_ports(geometry, names):
    for (side, net), (left, right, low, high) in geometry["base_reach"].items():
        if side < 0:
            label(M2, names[net], left + 0.5, (low + high) / 2)
    for (row_name, side), (net, left, right, low, high) in geometry["collector"].items():
        if row_name == "upper":
            label(M2, names[net], left + 0.5 if side < 0 else right - 0.5, (low + high) / 2)


def collector_shunt(geometry, size):
    """An rppd above the upper collector track, each end tied to the piece on its side."""
    net, left, right, low, high = geometry["collector"][("upper", -1)]
    for pad in resistor(size, -microns(size[1]) / 2, high + 1.5, 90):
        tie(pad, low, high)


def collector_cap(geometry, size, shunt_size):
    """A cmim above the collector shunt, its bottom plate dropped to the n piece on the right
    and its top plate carried over to the p piece on the left."""
    net, left, right, low, high = geometry["collector"][("upper", 1)]
    half = microns(size[0]) / 2
    y = high + 1.5 + microns(shunt_size[0]) + 2.0 + half + 0.6
    mim, plate = capacitor(size, COLLECTOR_CAP_X, y)
    x1, x2 = COLLECTOR_CAP_X - 0.75, COLLECTOR_CAP_X + 0.75
    stack(x1, low, x2, high, M2, M5)
    rect(M5, x1, low, x2, plate.bottom + 0.1)
    landing = (-x2, y - 0.9, -x1, y + 0.9)
    top_plate(mim, *landing)
    rect(M5, -x2, low, -x1, y + 0.9)
    stack(-x2, low, -x1, high, M2, M5)


def feedback(geometry, resistor_size, cap_size, start, limit):
    """Collector-to-base feedback of each half beside the ends of the upper row.

    The upper row ends in the p collector and base tracks on the left and the n tracks on the
    right. Each resistor lies along its collector track, start from the centre, and feeds the
    top plate of its DC block, and the bottom plate comes back to the base track. The n side
    mirrors the p side, and neither plate may reach limit."""
    ym = sum(geometry["rows"].values()) / 2
    length = microns(resistor_size[1])
    cap_width = microns(cap_size[0])
    for side, base_net in ((-1, "bp"), (1, "bn")):
        net, left, right, c_low, c_high = geometry["collector"][("upper", side)]
        b_left, b_right, b_low, b_high = geometry["base_reach"][(side, base_net)]
        body_x = -start - length if side < 0 else start
        pads = resistor(resistor_size, body_x, c_low - 0.5, 90)
        inner, outer = (pads[1], pads[0]) if side < 0 else (pads[0], pads[1])

        # collector track out to the inner pad
        tie(inner, c_low, c_high)
        if side < 0:
            rect(M2, inner.left, c_low, left, c_high)
        else:
            rect(M2, right, c_low, inner.right, c_high)

        # outer pad up to a TopMetal1 landing beside the cap
        stack(outer.left, outer.bottom, outer.right, outer.top, M1, M5)
        near = outer.right if side < 0 else outer.left
        far = near + side * max(1.4, outer.width())
        landing = (min(near, far), outer.bottom, max(near, far), outer.top)
        plate_edge = far + side * 0.8
        mim, plate = capacitor(cap_size, plate_edge + side * (0.6 + cap_width / 2), ym)
        assert max(-plate.left, plate.right) < limit, "feedback cap out of its room"
        top_plate(mim, *landing)

        # The kit's cap_cmim takes the top plate first, so the base gets the bottom plate and
        # its substrate capacitance.
        tab_inner = plate_edge - side * 2.6
        rect(M5, min(tab_inner, plate_edge + side * 0.5), b_low, max(tab_inner, plate_edge + side * 0.5), b_high)
        stack(min(tab_inner, plate_edge - side * 0.8), b_low, max(tab_inner, plate_edge - side * 0.8), b_high, M2, M5)
        if side < 0:
            rect(M2, tab_inner, b_low, b_left, b_high)
        else:
            rect(M2, b_right, b_low, tab_inner, b_high)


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


def bias_band(geometry, y_top, ballasts, nets, shunts, ct_name):
    """Band tracks for the mirror and replica, ballasts and the centre-tap RC under a stage.

    Returns the band tracks and the bottom of its vss rail."""
    tracks = {}
    for index, net in enumerate(nets):
        high = y_top - index * (BAND_TRACK + TRACK_SPACE)
        tracks[net] = (high - BAND_TRACK, high)
        rect(M2, -ARRAY_REACH - RISER_START - RISERS * RISER_PITCH, high - BAND_TRACK, ARRAY_REACH + RISER_START + RISERS * RISER_PITCH, high)

    # risers land on their own band track
    for net, x, y in geometry["risers"]:
        low, high = tracks[net]
        rect(M3, x - 0.4, low, x + 0.4, y + 0.4)
        via_array(M2, x - 0.4, low, x + 0.4, high)

    x_low, x_high = tracks["x"]
    pitch = microns(BALLAST[0]) + 1.0
    body_top = x_low - 2.0
    body_bottom = body_top - microns(BALLAST[1])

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

    # mirror and replica base resistors lie flat at the ends of the band, stacked downwards
    level = {-1: 0, 1: 0}
    for net, side in shunts:
        length = microns(BALLAST[1])
        x = reach + 2.0 if side > 0 else -reach - 2.0 - length
        pads = resistor(BALLAST, x, body_top - microns(BALLAST[0]) - level[side] * SHUNT_PITCH, 90)
        level[side] += 1
        near, far = (pads[1], pads[0]) if side < 0 else (pads[0], pads[1])
        tie(near, x_low, x_high)
        tie(far, *tracks[net])

    # centre-tap RC, top plate up to the ct track
    mim, plate = capacitor(CCT, 0, ct_low - 3.0 - microns(CCT[1]) / 2)
    top_plate(mim, -2.0, ct_low - 0.6, 2.0, ct_high + 0.6)
    stack(-2.0, ct_low, 2.0, ct_high, M2, M5)
    rct_top = plate.bottom - 2.0
    bottom, top_pad = resistor(RCT, -microns(RCT[0]) / 2, rct_top - microns(RCT[1]))
    rect(M5, plate.left, top_pad.bottom, plate.right, plate.bottom)
    stack(top_pad.left, top_pad.bottom, top_pad.right, top_pad.top, M1, M5)

    return tracks, vss_rail(bottom)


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



# array size, for the risers and spines

def half_width(half, neut, aux):
    device = pcell("npn13G2", Nx=1).dbbox().width()
    return GAP / 2 + pcell("npn13G2", Nx=max(neut)).dbbox().width() + (half + aux) * device


def row_ends(role, count):
    """Devices at the left and right ends of a row, the odd one on the left."""
    return ([role] * (count - count // 2), [role] * (count // 2))


# The mirrors sit in the lower rows, next to the bands their risers land on. X1, X2 and the
# replica are split evenly between the two ends of their rows, so both halves of each stage
# see the same neighbours and each group has its centroid on the centre line.
assert MIRROR1 % 2 == 0 and MIRROR1_BASE % 2 == 0, "X1 and its base resistors are split between the row ends"
STAGE1_AUX = {"upper": ([], []), "lower": row_ends("m", MIRROR1)}
STAGE2_AUX = {"upper": row_ends("r", REPLICA), "lower": row_ends("x", MIRROR2)}
STAGE1_EMITTERS = {"stage": EMITTER1, "m": MIRROR1_EMITTER}
STAGE2_EMITTERS = {"stage": EMITTER2, "x": MIRROR2_EMITTER, "r": REPLICA_EMITTER}
ARRAY_REACH = max(half_width(Q1_HALF // 2, N1_NX, aux_count(STAGE1_AUX)), half_width(Q2_HALF // 2, N2_NX, aux_count(STAGE2_AUX)))
RISER_REACH = ARRAY_REACH + RISER_START + (RISERS - 1) * RISER_PITCH + 0.4

# Stage 2 ends in its mirror and replica devices, so its feedback goes beyond their risers and
# the spines move out to make room for it.
FEEDBACK2_START = RISER_REACH + FEEDBACK_CLEAR
FEEDBACK2_REACH = FEEDBACK2_START + microns(RF2[1]) + microns(CF2[0]) + 4.0
SPINE_X = max(RISER_REACH + 1.6, FEEDBACK2_REACH + 1.0) + 2.0 + SPINE / 2

# stage 1
ym1 = 0.0
rc1_reach = microns(RC1[1]) / 2 - 0.2
stage1 = draw_stage(ym1, Q1_HALF // 2, N1_NX, STAGE1_AUX, CE1, STAGE1_EMITTERS, rc1_reach)
stage_ports(stage1, {"bp": "b1p", "bn": "b1n", "cp": "c1p", "cn": "c1n"})
collector_shunt(stage1, RC1)
feedback(stage1, RF1, CF1, max(-stage1["left"], stage1["right"]) + FEEDBACK_CLEAR, ARRAY_REACH + RISER_START - 1.0)
spine_top = stage1["top"] + 3.0

# base capacitor over the crossing, top plate to bp on the left, bottom plate to bn on the right
upper_low, upper_high = ym1 + BASE_TRACK, ym1 + BASE_TRACK + TRACK
mim, plate = capacitor(CCB1, 0, ym1)
top_plate(mim, plate.left - 3.6, ym1 + 0.6, plate.left - 0.8, ym1 + 2.4)
stack(plate.left - 3.6, upper_low, plate.left - 0.8, upper_high, M2, M5)
rect(M5, plate.right - 0.5, upper_low, plate.right + 2.6, upper_high)
stack(plate.right + 0.8, upper_low, plate.right + 2.6, upper_high, M2, M5)

band1_top = stage1["bottom"] - 3.0
band1, rail1 = bias_band(stage1, band1_top, BALLAST1, ["xb", "x"], [("xb", -1), ("xb", 1)] * (MIRROR1_BASE // 2), "ct1")
label(M2, "x1", -ARRAY_REACH, sum(band1["x"]) / 2)

# stage 2
ym2 = rail1 - 4.0 - height_above(N2_NX, Q2_HALF // 2, aux_count(STAGE2_AUX), None, [EMITTER2, REPLICA_EMITTER])
rc2_reach = microns(RC2[1]) / 2 - 0.2
stage2 = draw_stage(ym2, Q2_HALF // 2, N2_NX, STAGE2_AUX, None, STAGE2_EMITTERS, rc2_reach)
assert stage2["top"] < rail1, "stage 2 reaches into the stage-1 band"
stage_ports(stage2, {"bp": "b2p", "bn": "b2n", "cp": "c2p", "cn": "c2n"})
collector_shunt(stage2, RC2)
collector_cap(stage2, CC2, RC2)
feedback(stage2, RF2, CF2, FEEDBACK2_START, FEEDBACK2_REACH)

band2_top = stage2["bottom"] - 3.0
band2, rail2 = bias_band(stage2, band2_top, BALLAST2, ["xe", "re", "xb", "rb", "rc", "x"], [("xb", -1), ("rb", 1)], "ct2")
label(M2, "x2", -ARRAY_REACH, sum(band2["x"]) / 2)
left2 = stage2["left"]
rc_riser = min((x for net, x, y in stage2["risers"] if net == "rc"))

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
rect(M2, rc_riser - 0.4, rc_low, rc_pad.right, rc_high)
label(M1, "sense", sense_pad.center().x, sense_pad.center().y)
label(M1, "ref", ref_pad.center().x, ref_pad.center().y)

# rc riser goes on down to the sense string
rect(M3, rc_riser - 0.4, rc_low, rc_riser + 0.4, band2["rc"][1])
via_array(M2, rc_riser - 0.4, rc_low, rc_riser + 0.4, rc_high)

# dummies shorted on Metal1 and tied to the substrate beside them
for (bottom, top_pad), side in zip(dummies, (-1, 1)):
    rect(M1, bottom.left, bottom.bottom, bottom.right, top_pad.top)
    edge = bottom.left - 1.5 if side < 0 else bottom.right + 1.5
    ptap(min(edge, edge + side * 1.5), bottom.bottom, max(edge, edge + side * 1.5), top_pad.top, upper=M1)
    rect(M1, min(edge, bottom.left), bottom.bottom, max(edge, bottom.right), bottom.top)

# supply decoupling: Cdd from vdd, damped by Rdd to vss
cdd_side = microns(CDD[0])
# beside the stage-2 centre-tap cap, which reaches down over the string band
cdd_x = max(sense_x + SENSE_UNITS * pitch + 6.0, microns(CCT[0]) / 2 + 8.0) + cdd_side / 2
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
spine_bottom = min(rail_low, vdd_low - 2.0)
for side in (-1, 1):
    x1, x2 = side * SPINE_X - SPINE / 2, side * SPINE_X + SPINE / 2
    rect(M4, x1, spine_bottom, x2, spine_top)
    for number in range(int((spine_top - spine_bottom - 8.0) // 20.0) + 1):
        y = spine_top - 6.0 - number * 20.0
        ptap(x1 + 1.0, y, x2 - 1.0, y + 4.0)
label(M4, "vss", -SPINE_X, ym1)

layout.write(OUTPUT)
