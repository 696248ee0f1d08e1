import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, mos, place, ring, tie_gate, write_block  # noqa: E402

CELL = "nbq_cmfb"
PORTS = ["outp", "outn", "vcm", "cmc", "lag", "vbc", "pdb", "vdd", "vss"]

# Resistor marker (poly.rs), not in the shared layer table
POLY_RESISTOR = (66, 13)

# SENSE RESISTORS
# Each resistor is SEGMENTS straight bodies of SEGMENT_LENGTH; the marker length is what Magic reports as l.
SEGMENTS = 32
SEGMENT_LENGTH = 37.5
RESISTOR_WIDTH = 0.35
# 0.21 um between bodies, the poly.2 minimum
RESISTOR_PITCH = 0.56
HEAD = 2.08

# LAG AND TAIL GATE RESISTORS
# Chains in the same array, right of the sense pair, with a segment length of their own
# The lag chain takes the first LAG_SEGMENTS of its LAG_COLUMNS, the rest are dummies on vss, so that the
# tail gate chain stays over the tail's gate strap.
LAG_COLUMNS = 32
LAG_SEGMENTS = 8
TAIL_GATE_SEGMENTS = 16
FILTER_SEGMENT_LENGTH = 37.5

# MIM HALVES
MIM_SIDE = 7.07
# between the outn and outp rows, the 1.34 um that Magic asks between a capm and unrelated met3
MIM_ROW_GAP = 1.48
MIM_COLUMN_GAP = 2.0


def grid(value):
    return round(value / 0.005) * 0.005


def marker(cell, x1, y1, x2, y2):
    index = cell.layout().layer(*POLY_RESISTOR)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_array(cell, name, x1, y1, x2, y2, size, space):
    """Cuts of one size filling a box, centred, at least one."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = grid((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            box(cell, name, x, y, x + size, y + size)


def via1(cell, x, y, horizontal=True):
    """met1 to met2 at a centre point."""
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if horizontal:
        box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    """met2 to met3 at a centre point, for a vertical met2 wire."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    """met3 to met4 at a centre point."""
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(cell, "met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# RESISTOR ARRAY

def resistor_column(cell, x, bottom, top):
    """One segment centred on x with its marker from bottom to top, heads on li and met1."""
    half = RESISTOR_WIDTH / 2
    box(cell, "poly", x - half, bottom - HEAD, x + half, top + HEAD)
    marker(cell, x - half, bottom, x + half, top)
    for edge, sign in ((top, 1), (bottom, -1)):
        box(cell, "licon", x - 0.095, edge, x + 0.095, edge + sign * 2.0)
        box(cell, "li", x - half, edge - sign * 0.08, x + half, edge + sign * 2.08)
        for k in range(6):
            y = edge + sign * (0.01 + 0.36 * k)
            box(cell, "mcon", x - 0.085, y, x + 0.085, y + sign * 0.17)
        box(cell, "met1", x - 0.125, edge - sign * 0.055, x + 0.125, edge + sign * 2.05)


def strap(cell, x_first, x_last, edge, sign, outer):
    """Joins two heads at one end; an outer strap clears the inner one beneath it."""
    head_end = edge + sign * 2.05
    if outer:
        for x in (x_first, x_last):
            box(cell, "met1", x - 0.125, head_end, x + 0.125, head_end + sign * 0.44)
        box(cell, "met1", x_first - 0.125, head_end + sign * 0.14, x_last + 0.125, head_end + sign * 0.44)
    else:
        box(cell, "met1", x_first - 0.125, head_end - sign * 0.3, x_last + 0.125, head_end)


def chain(cell, xs, bottom, top):
    """Serpentine of adjacent segments, joined at the top first, so that both ends are at the bottom."""
    for i in range(len(xs) - 1):
        if i % 2 == 0:
            strap(cell, xs[i], xs[i + 1], top, 1, outer=False)
        else:
            strap(cell, xs[i], xs[i + 1], bottom, -1, outer=False)


def draw_resistors(cell, x0, y0):
    """One array: the sense pair in ABBA units, then the lag and tail gate chains, a dummy column
    on vss at each end of every resistor.

    Returns the terminals at the bottom: x of the met1 head and y of its lower end.
    """
    sense_columns = 2 * SEGMENTS
    lag_first = sense_columns + 2
    tail_first = lag_first + LAG_COLUMNS + 1
    columns = tail_first + TAIL_GATE_SEGMENTS + 1
    dummies = [0, sense_columns + 1, *range(lag_first + LAG_SEGMENTS, tail_first), columns - 1]
    bottom = y0 + HEAD + 0.2 + 0.5
    sense_top = bottom + SEGMENT_LENGTH
    filter_top = bottom + FILTER_SEGMENT_LENGTH
    xs = [grid(x0 + 0.2 + RESISTOR_WIDTH / 2 + i * RESISTOR_PITCH) for i in range(columns)]
    tops = [sense_top if i <= sense_columns + 1 else filter_top for i in range(columns)]
    for x, top in zip(xs, tops):
        resistor_column(cell, x, bottom, top)

    # implants over the whole array
    poly = (xs[0] - 0.175, bottom - HEAD, xs[-1] + 0.175, max(tops) + HEAD)
    for name, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        box(cell, name, poly[0] - margin, poly[1] - margin, poly[2] + margin, poly[3] + margin)

    # sense straps: A on unit positions 0 and 3, B on 1 and 2
    units = SEGMENTS // 2
    for unit in range(units):
        c = 1 + 4 * unit
        strap(cell, xs[c], xs[c + 3], sense_top, 1, outer=True)
        strap(cell, xs[c + 1], xs[c + 2], sense_top, 1, outer=False)
        if unit + 1 < units:
            strap(cell, xs[c + 3], xs[c + 4], bottom, -1, outer=False)
            strap(cell, xs[c + 2], xs[c + 5], bottom, -1, outer=True)

    # sense end joined like an inner strap
    last = 4 * units
    strap(cell, xs[last - 1], xs[last], bottom, -1, outer=False)

    # lag and tail gate chains
    lag_xs = xs[lag_first:lag_first + LAG_SEGMENTS]
    tail_xs = xs[tail_first:tail_first + TAIL_GATE_SEGMENTS]
    chain(cell, lag_xs, bottom, filter_top)
    chain(cell, tail_xs, bottom, filter_top)

    # dummies: both heads joined over the body
    for c in dummies:
        box(cell, "met1", xs[c] - 0.125, bottom - 2.05, xs[c] + 0.125, tops[c] + 2.05)

    low = bottom - 2.05
    return {
        "outp": (xs[1], low),
        "outn": (xs[2], low),
        "sense": (xs[last], low),
        "lag_sense": (lag_xs[0], low),
        "lag": (lag_xs[-1], low),
        "gtail": (tail_xs[0], low),
        "vbc": (tail_xs[-1], low),
        "dummies": [(xs[c], low) for c in dummies],
    }


# BYPASS MIM HALVES

def mim_block(cell, x0, y0):
    """Four halves in two rows (outn below, outp above), the b halves on their own plates at the
    left and the a halves on the shared sense plate at the right.

    Each top plate reaches the bottom plate beside it through a met4 strip over its via3 row, so
    only three nets leave the block: outp and outn on the left plates, sense on the right one.
    Returns the met3 box of each plate.
    """
    side = MIM_SIDE
    left = x0 + 0.14
    right = left + side + MIM_COLUMN_GAP
    low = y0 + 0.14
    high = low + side + MIM_ROW_GAP
    for x in (left, right):
        for y in (low, high):
            box(cell, "capm", x, y, x + side, y + side)

    # left plates with room for the a landings, sense plate with a via2 band on its right edge
    plates = {
        "outn": db.DBox(left - 0.14, low - 0.14, left + side + 0.4, low + side + 0.14),
        "outp": db.DBox(left - 0.14, high - 0.14, left + side + 0.4, high + side + 0.14),
        "sense": db.DBox(right - 0.4, low - 0.14, right + side + 0.42, high + side + 0.14),
    }
    for plate in plates.values():
        box(cell, "met3", plate.left, plate.bottom, plate.right, plate.top)

    for outer_top, y in ((False, low), (True, high)):
        def span(a, b):
            # distance a..b from the outer edge of this row
            if outer_top:
                return y + side - b, y + side - a
            return y + a, y + b

        # a half: via3 row on the outer edge, met4 across to the left plate
        sy1, sy2 = span(0.14, 0.34)
        x = right + 0.14
        while x + 0.2 <= right + side - 0.14 + 1e-6:
            box(cell, "via3", x, sy1, x + 0.2, sy2)
            x += 0.4
        box(cell, "via3", left + side + 0.14, sy1, left + side + 0.34, sy2)
        my1, my2 = span(0.075, 0.405)
        box(cell, "met4", left + side + 0.075, my1, right + side - 0.075, my2)

        # b half: via3 column on the inner edge, met4 across to the shared plate
        via_column = []
        yv = 0.8
        while yv + 0.2 <= side - 0.14 + 1e-6:
            via_column.append(yv)
            yv += 0.4
        for yv in via_column:
            vy1, vy2 = span(yv, yv + 0.2)
            box(cell, "via3", left + side - 0.34, vy1, left + side - 0.14, vy2)
            box(cell, "via3", right - 0.34, vy1, right - 0.14, vy2)
        wy1, wy2 = span(0.735, via_column[-1] + 0.265)
        box(cell, "met4", left + side - 0.405, wy1, right - 0.075, wy2)

    return plates


# LAG CAPACITOR
LAG_CAP_WIDTH = 60.0
LAG_CAP_HEIGHT = 40.0


def lag_capacitor(cell, x0, y0, tab):
    """xcf over the resistor array, capm on lag and its met3 plate on vcm.

    A via3 row runs along the bottom edge of the capm under a met4 strip, and a met4 tab (x, lower y)
    leaves the strip downwards. No other met4 lies over the plate. Returns the plate's met3 box.
    """
    width, height = LAG_CAP_WIDTH, LAG_CAP_HEIGHT
    box(cell, "capm", x0, y0, x0 + width, y0 + height)
    plate = db.DBox(x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + height + 0.14)
    box(cell, "met3", plate.left, plate.bottom, plate.right, plate.top)

    x = x0 + 0.14
    while x + 0.2 <= x0 + width - 0.14 + 1e-6:
        box(cell, "via3", x, y0 + 0.14, x + 0.2, y0 + 0.34)
        x = grid(x + 0.4)
    box(cell, "met4", x0 + 0.075, y0 + 0.075, x0 + width - 0.075, y0 + 0.405)
    tab_x, tab_bottom = tab
    box(cell, "met4", tab_x - 0.2, tab_bottom, tab_x + 0.2, y0 + 0.405)
    return plate


# COUPLING CAPACITOR
COUPLING_CAP_SIDE = 6.3


def coupling_capacitor(cell, x0, y0, lag_x, pin_x, gate_y):
    """xcc over the gain stage's tail, capm on lag and its met3 plate on gtail.

    A via3 row runs along the top edge of the capm under a met4 strip, which reaches the lag tab at
    lag_x on the left and the lag pin's riser at pin_x on the right. The plate leaves by its right edge
    to a via stack on the tail's gate strap at gate_y. Returns the lower and upper y of the met4 strip.
    """
    side = COUPLING_CAP_SIDE
    box(cell, "capm", x0, y0, x0 + side, y0 + side)
    plate = db.DBox(x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    box(cell, "met3", plate.left, plate.bottom, plate.right, plate.top)

    top = y0 + side
    x = x0 + 0.14
    while x + 0.2 <= x0 + side - 0.14 + 1e-6:
        box(cell, "via3", x, top - 0.34, x + 0.2, top - 0.14)
        x = grid(x + 0.4)
    box(cell, "met4", min(x0 + 0.075, lag_x - 0.2), top - 0.405, pin_x + 0.2, top - 0.075)

    # gtail landing
    landing_x = grid(plate.right + 0.3)
    via1(cell, landing_x, gate_y)
    via2(cell, landing_x, gate_y)
    box(cell, "met3", plate.right - 0.1, gate_y - 0.165, landing_x + 0.165, gate_y + 0.165)
    return top - 0.405, top - 0.075


# MOS ROWS
UNIT_PITCH = 2.2
RING_WIDTH = 0.41
NMOS_INNER = (13.8, 13.3)
PMOS_INNER = (42.75, 6.6)
LOADS_OFFSET = 24.0
PAIR_ROW = 7.0
# top of the mirror's diffusion, above the loads
MIRROR_ROW = 6.0
MIRROR_A_DRAINS = (0, 3, 4, 7)


def diffusion_width(length):
    return grid(length + 0.29) + 0.29


def unit(cell, device, length, left, bottom, mirrored):
    """Places one single-finger unit; a mirrored unit has its drain on the left."""
    if mirrored:
        trans = db.DCplxTrans(1, 180, True, left + diffusion_width(length), bottom)
    else:
        trans = db.DCplxTrans(1, 0, False, left, bottom)
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    return trans


def terminals(trans, terms):
    return {name: [trans * b for b in boxes] for name, boxes in terms.items()}


def centre(b):
    return (b.left + b.right) / 2, (b.bottom + b.top) / 2


def cover_stripes(cell, terms):
    """li over the full length of each source and drain stripe.

    mos() leaves the last mcon of a 5 um stripe outside its li (ct.4), because the licon and
    mcon rows have different pitches; we cover the stripe here until that is mended."""
    for name in ("source", "drain"):
        for stripe in terms[name]:
            x = (stripe.left + stripe.right) / 2
            box(cell, "li", x - 0.085, stripe.bottom, x + 0.085, stripe.top)


def met2_wire(cell, x1, y1, x2, y2, width=0.3):
    """Straight met2 between two points on one axis, with square ends."""
    half = width / 2
    box(cell, "met2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_nmos(layout, cell, x, y):
    """Error pair (dummy A B B A dummy) above the tail, in a p+ ring on vss."""
    width, height = NMOS_INNER
    ring_cell, _ = ring(layout, "p", 0, 0, width, height, RING_WIDTH)
    place(cell, ring_cell, x, y)

    # tail, four fingers of 5 um
    tail, tail_terms = mos(layout, "nfet_01v8", 5, 2, 4)
    tail_x = x + (width - (4 * grid(2 + 0.29) + 0.29)) / 2
    trans = db.DCplxTrans(1, 0, False, tail_x, y + 0.6)
    cell.insert(db.DCellInstArray(tail.cell_index(), trans))
    tail_terms = terminals(trans, tail_terms)
    cover_stripes(cell, tail_terms)
    for stripe in tail_terms["source"]:
        box(cell, "met1", stripe.left, y - 0.1, stripe.right, stripe.top)

    # error pair units
    pair, pair_terms = mos(layout, "nfet_01v8", 5, 1, 1)
    pair_y = y + PAIR_ROW
    units = []
    for i in range(6):
        trans = unit(cell, pair, 1, x + 0.6 + i * UNIT_PITCH, pair_y, i >= 3)
        units.append(terminals(trans, pair_terms))
        cover_stripes(cell, units[-1])
    row_right = x + 0.6 + 5 * UNIT_PITCH + diffusion_width(1)
    box(cell, "nsdm", x + 0.475, pair_y - 0.125, row_right + 0.125, pair_y + 5.125)

    # dummies on vss
    for i, ring_x in ((0, x - 0.1), (5, x + width + 0.1)):
        terms = units[i]
        stripes = terms["source"] + terms["drain"]
        for stripe in stripes:
            box(cell, "met1", stripe.left, pair_y - 0.45, stripe.right, stripe.top)
        far = min(s.left for s in stripes) if i == 5 else max(s.right for s in stripes)
        box(cell, "met1", ring_x, pair_y - 0.45, far, pair_y - 0.15)
        gate = terms["gate"][0]
        box(cell, "met1", min(ring_x, gate.left), gate.bottom, max(ring_x, gate.right), gate.top)

    st_y = pair_y + 1.0
    cmc_y = pair_y + 2.3
    dsense_y = pair_y + 3.6
    sense_y = pair_y + 5.9

    # sources on st, with the tail drains brought up
    st_xs = [centre(units[i]["source"][0])[0] for i in (1, 2, 3, 4)]
    for sx in st_xs:
        via1(cell, sx, st_y)
    for stripe in tail_terms["drain"]:
        dx = centre(stripe)[0]
        via1(cell, dx, y + 3.1, horizontal=False)
        met2_wire(cell, dx, y + 3.1, dx, st_y)
    met2_wire(cell, min(st_xs), st_y, max(st_xs), st_y)

    # drains
    dsense_xs = [centre(units[i]["drain"][0])[0] for i in (1, 4)]
    cmc_xs = [centre(units[i]["drain"][0])[0] for i in (2, 3)]
    for dx in dsense_xs:
        via1(cell, dx, dsense_y)
    for dx in cmc_xs:
        via1(cell, dx, cmc_y)

    # gates: A on sense above, B on vcm at pad height
    sense_xs = []
    for i in (1, 4):
        gate = units[i]["gate"][0]
        gx = centre(gate)[0]
        box(cell, "met1", gx - 0.13, gate.bottom, gx + 0.13, sense_y)
        via1(cell, gx, sense_y, horizontal=False)
        sense_xs.append(gx)
    met2_wire(cell, sense_xs[0], sense_y, sense_xs[1], sense_y)
    vcm_xs = []
    for i in (2, 3):
        gx, gy = centre(units[i]["gate"][0])
        via1(cell, gx, gy)
        vcm_xs.append(gx)
    vcm_y = gy
    tail_gate = tail_terms["gate"][0]
    vbc_x = tail_gate.left + 0.2
    vbc_y = centre(tail_gate)[1]
    via1(cell, vbc_x, vbc_y)

    return {
        "cmc": (min(cmc_xs), cmc_y), "dsense": (min(dsense_xs), dsense_y),
        "sense": ((sense_xs[0] + sense_xs[1]) / 2, sense_y),
        "vcm": (max(vcm_xs), vcm_y), "vbc": (vbc_x, vbc_y),
        "outer": (x - RING_WIDTH, y - RING_WIDTH, x + width + RING_WIDTH, y + height + RING_WIDTH),
    }


GAIN_INNER = (44.4, 7.5)
GAIN_A_UNITS = (0, 3, 4, 7)


def draw_gain(layout, cell, x, y):
    """Gain pair (dummy ABBA ABBA dummy, two fingers a unit, one diffusion) and its tail beside it,
    in a p+ ring on vss. A is xmg1 (lag to mirror), B is xmg2 (vcm to cmc).

    The pair's lines run, from the bottom, cmc, mirror and gt over the diffusion, then lag and vcm
    over the gates. The end dummies have all terminals on gt, so LVS drops them.
    """
    width, height = GAIN_INNER
    ring_cell, _ = ring(layout, "p", 0, 0, width, height, RING_WIDTH)
    place(cell, ring_cell, x, y)

    row_y = y + 0.6
    left = x + 0.6
    end, end_terms = mos(layout, "nfet_01v8", 5, 1, 1)
    pair, pair_terms = mos(layout, "nfet_01v8", 5, 1, 2)
    finger = grid(1 + 0.29)
    units = []
    for k in range(8):
        trans = db.DCplxTrans(1, 0, False, left + finger + k * 2 * finger, row_y)
        cell.insert(db.DCellInstArray(pair.cell_index(), trans))
        units.append(terminals(trans, pair_terms))
        cover_stripes(cell, units[-1])
    ends = []
    for end_x in (left, left + finger + 16 * finger):
        trans = db.DCplxTrans(1, 0, False, end_x, row_y)
        cell.insert(db.DCellInstArray(end.cell_index(), trans))
        ends.append(terminals(trans, end_terms))
        cover_stripes(cell, ends[-1])
    pair_right = left + 18 * finger + 0.29

    # tail, seven fingers of 5 um
    tail, tail_terms = mos(layout, "nfet_01v8", 5, 2, 7)
    trans = db.DCplxTrans(1, 0, False, pair_right + 1.0, row_y)
    cell.insert(db.DCellInstArray(tail.cell_index(), trans))
    tail_terms = terminals(trans, tail_terms)
    cover_stripes(cell, tail_terms)
    for stripe in tail_terms["source"]:
        box(cell, "met1", stripe.left, y - 0.1, stripe.right, stripe.top)

    cmc_y = row_y + 1.0
    mirror_y = row_y + 2.3
    gt_y = row_y + 3.6
    lag_y = row_y + 5.9
    vcm_y = row_y + 6.5

    # gt: pair sources, dummy stripes and tail drains
    outer = [ends[0]["source"][0], ends[1]["drain"][0]]
    gt_stripes = [s for terms in units for s in terms["source"]] + outer + tail_terms["drain"]
    gt_xs = sorted({round(centre(s)[0], 3) for s in gt_stripes})
    for gx in gt_xs:
        via1(cell, gx, gt_y)
    met2_wire(cell, gt_xs[0], gt_y, gt_xs[-1], gt_y)
    for terms, stripe in zip(ends, outer):
        tie_gate(cell, terms["gate"][0], stripe)

    # drains and gates
    drains = {"a": [], "b": []}
    gates = {"a": [], "b": []}
    for k, terms in enumerate(units):
        side = "a" if k in GAIN_A_UNITS else "b"
        dx = centre(terms["drain"][0])[0]
        via1(cell, dx, mirror_y if side == "a" else cmc_y)
        drains[side].append(dx)
        gate = terms["gate"][0]
        gx = centre(gate)[0]
        line_y = lag_y if side == "a" else vcm_y
        box(cell, "met1", gx - 0.13, gate.bottom, gx + 0.13, line_y)
        via1(cell, gx, line_y, horizontal=False)
        gates[side].append(gx)
    met2_wire(cell, min(drains["a"]), mirror_y, max(drains["a"]), mirror_y)
    met2_wire(cell, min(gates["b"]), vcm_y, max(gates["b"]), vcm_y)

    return {
        "cmc": (min(drains["b"]), cmc_y), "mirror": (min(drains["a"]), mirror_y),
        "lag": (max(gates["a"]), lag_y), "lag_left": min(gates["a"]), "vcm": (max(gates["b"]), vcm_y),
        "tail_gate": tail_terms["gate"][0],
        "outer": (x - RING_WIDTH, y - RING_WIDTH, x + width + RING_WIDTH, y + height + RING_WIDTH),
    }


def draw_pmos(layout, cell, x, y):
    """Diode loads (dummy A B B A dummy) and the power-down switch on the bottom row, the gain stage
    mirror (dummy ABBA ABBA dummy on one gate) on the top row, in an n-well with an n+ ring on vdd.

    The mirror is drawn upside down, so that its gate strap lies between the rows and its sources
    reach the top of the ring. Its A drains (xmgd) join the strap in met1, and only its B drains
    (xmgo) sit on a cmc line of their own.
    """
    width, height = PMOS_INNER
    ring_cell, _ = ring(layout, "n", 0, 0, width, height, RING_WIDTH)
    place(cell, ring_cell, x, y)
    left = x
    cmc_y = y + 0.95
    dsense_y = y + 2.25
    mirror_cmc_y = y + MIRROR_ROW - 1.0

    # mirror, sixteen fingers of 2 um
    mirror, mirror_terms = mos(layout, "pfet_01v8", 2, 2, 16, dummies=True)
    trans = db.DCplxTrans(1, 0, True, x + 0.6, y + MIRROR_ROW)
    cell.insert(db.DCellInstArray(mirror.cell_index(), trans))
    mirror_terms = terminals(trans, mirror_terms)
    for stripe in mirror_terms["source"] + mirror_terms["dummy"]:
        box(cell, "met1", stripe.left, stripe.bottom, stripe.right, y + height + 0.1)
    mirror_gate = mirror_terms["gate"][0]
    mirror_drains = mirror_terms["drain"]
    mirror_cmc = []
    for k, drain in enumerate(mirror_drains):
        if k in MIRROR_A_DRAINS:
            box(cell, "met1", drain.left, mirror_gate.bottom, drain.right, drain.bottom + 0.1)
        else:
            mirror_cmc.append(centre(drain)[0])
            via1(cell, mirror_cmc[-1], mirror_cmc_y)

    # loads and switch, drawn from their own origin
    x = left + LOADS_OFFSET
    load, load_terms = mos(layout, "pfet_01v8", 2, 1, 1)
    units = []
    for i in range(6):
        trans = unit(cell, load, 1, x + 0.6 + i * UNIT_PITCH, y + 0.6, i >= 3)
        units.append(terminals(trans, load_terms))
    switch, switch_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    switch_x = x + 0.6 + 5 * UNIT_PITCH + diffusion_width(1) + 0.8
    trans = unit(cell, switch, 0.15, switch_x, y + 0.6, True)
    switch_terms = terminals(trans, switch_terms)
    row_right = switch_x + diffusion_width(0.15)
    box(cell, "psdm", x + 0.475, y + 0.475, row_right + 0.125, y + 2.725)

    # dummies on vdd, each gate tied to its outer stripe
    for i in (0, 5):
        terms = units[i]
        for stripe in terms["source"] + terms["drain"]:
            box(cell, "met1", stripe.left, y - 0.1, stripe.right, stripe.top)
        tie_gate(cell, terms["gate"][0], terms["source"][0])

    # loads: sources to the ring, each gate tied to its own drain
    drains = {}
    for i in (1, 2, 3, 4):
        terms = units[i]
        source = terms["source"][0]
        box(cell, "met1", source.left, y - 0.1, source.right, source.top)
        drain = terms["drain"][0]
        gate = terms["gate"][0]
        box(cell, "met1", drain.left, drain.top - 0.1, drain.right, gate.top)
        box(cell, "met1", min(gate.left, drain.left), gate.bottom, max(gate.right, drain.right), gate.top)
        drains[i] = centre(drain)[0]
    for i in (1, 4):
        via1(cell, drains[i], dsense_y)
    for i in (2, 3):
        via1(cell, drains[i], cmc_y)

    # power-down switch: source to the ring, drain on cmc, gate out to the right
    source = switch_terms["source"][0]
    box(cell, "met1", source.left, y - 0.1, source.right, source.top)
    switch_drain = centre(switch_terms["drain"][0])[0]
    via1(cell, switch_drain, cmc_y)
    gate = switch_terms["gate"][0]
    pdb_x = grid(source.right + 0.355)
    pdb_y = centre(gate)[1]
    box(cell, "met1", gate.left, gate.bottom, pdb_x + 0.16, gate.top)
    via1(cell, pdb_x, pdb_y)

    # mirror's cmc line, out to the switch drain's column
    met2_wire(cell, min(mirror_cmc), mirror_cmc_y, switch_drain, mirror_cmc_y)

    return {
        "cmc": (switch_drain, cmc_y), "cmc_drop": drains[2], "dsense": (drains[4], dsense_y),
        "pdb": (pdb_x, pdb_y), "mirror_gate": mirror_gate,
        "outer": (left - RING_WIDTH, y - RING_WIDTH, left + width + RING_WIDTH, y + height + RING_WIDTH),
    }


# BLOCK
# The bypass halves sit over the error pair, since the lag capacitor leaves no room for them over
# the array, and the vbc track passes between them and the lag capacitor.
NMOS_ORIGIN = (4.0, 0.6)
PMOS_ORIGIN = (20.02, 0.61)
GAIN_ORIGIN = (20.02, 8.71)
ARRAY_Y = 16.81
MIM_ORIGIN = (4.8, 0.2)
LAG_CAP_ORIGIN = (4.8, 19.05)
# over the tail, 1.34 um of capm clearance below the vbc track and left of the lag line on met3
COUPLING_CAP_ORIGIN = (46.8, 9.6)
PIN_WIDTH = 0.6
PIN_HEIGHT = 1.0
# The lag pin's riser runs over the gain stage's vss ring, clear of the vdd ring of the loads.
PIN_X = {"outp": 0.55, "vcm": 2.45, "vbc": 3.4, "vss": 5.0, "vdd": 21.0, "lag": 64.4}

# CHANNEL
# The vbc track keeps the 1.34 um that Magic asks between a capm and unrelated met3 from the
# halves below and from the lag capacitor above, and so does the lag landing.
VBC_TRACK_Y = 17.5
VBC_VIA3_RISE = 0.7
VCM_NECK_Y = 18.45
VCM_LEFT_NECK_Y = 20.05
LAG_VIA3_Y = 16.71
CMC_DROP_X = 18.75
DSENSE_DROP_X = 19.25
MIRROR_RISE_X = 23.7
STRAP_WIDTH = 0.5


def met3_wire(cell, x1, y1, x2, y2, width=0.3):
    """Straight met3 between two points on one axis, with square ends."""
    half = width / 2
    box(cell, "met3", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw(layout):
    cell = layout.create_cell(CELL)

    resistor = draw_resistors(cell, 0.0, ARRAY_Y)
    plates = mim_block(cell, *MIM_ORIGIN)
    nmos = draw_nmos(layout, cell, *NMOS_ORIGIN)
    pmos = draw_pmos(layout, cell, *PMOS_ORIGIN)
    gain = draw_gain(layout, cell, *GAIN_ORIGIN)
    pins = {}

    # RESISTOR TERMINALS
    drop_y = resistor["outp"][1] - 0.55
    for name in ("outp", "outn", "sense", "lag_sense", "lag", "gtail", "vbc"):
        rx, ry = resistor[name]
        box(cell, "met1", rx - 0.125, drop_y - 0.16, rx + 0.125, ry)
        via1(cell, rx, drop_y, horizontal=False)

    # VSS RAIL
    # It lies on the top side of the gain stage's ring and is strapped down to the error pair's ring.
    gain_outer = gain["outer"]
    rail_top = gain_outer[3]
    rail_bottom = rail_top - RING_WIDTH
    dummies = resistor["dummies"]
    box(cell, "met1", dummies[0][0] - 0.125, rail_bottom, dummies[-1][0] + 0.125, rail_top)
    for dx, dy in dummies:
        box(cell, "met1", dx - 0.125, rail_top - 0.1, dx + 0.125, dy)
    nmos_outer = nmos["outer"]
    for x1 in (nmos_outer[0], nmos_outer[2] - RING_WIDTH):
        box(cell, "met1", x1, nmos_outer[3] - 0.1, x1 + RING_WIDTH, rail_bottom + 0.1)

    # OUTP AND OUTN
    # Each pin rises to its resistor terminal, and its plate reaches the riser by a met3 strap.
    for name in ("outp", "outn"):
        terminal_x = resistor[name][0]
        rise = PIN_X.get(name, terminal_x)
        met2_wire(cell, rise, PIN_HEIGHT, rise, drop_y)
        if rise != terminal_x:
            met2_wire(cell, rise, drop_y, terminal_x, drop_y, width=0.34)
        plate = plates[name]
        strap_y = plate.center().y
        via2(cell, rise, strap_y)
        box(cell, "met3", rise - 0.165, strap_y - STRAP_WIDTH / 2, plate.left, strap_y + STRAP_WIDTH / 2)
        pins[name] = rise

    # SENSE
    # The error pair's sense line runs on to a via2 band along the right edge of the sense plate.
    nx, ny = nmos["sense"]
    met2_wire(cell, nx, ny, nx, drop_y)
    met2_wire(cell, nx, drop_y, resistor["lag_sense"][0], drop_y)
    plate = plates["sense"]
    band = db.DBox(plate.right - 0.28, ny - 0.2, plate.right - 0.08, plate.top - 0.14)
    via_array(cell, "via2", band.left, band.bottom, band.right, band.top, 0.2, 0.2)
    pad = db.DBox(band.left - 0.085, band.bottom - 0.085, band.right + 0.085, band.top + 0.085)
    box(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
    met2_wire(cell, nx, ny, pad.center().x, ny)

    # LAG AND COUPLING CAPACITORS
    # The lag capacitor's met4 tab runs down past the lag landing to the coupling capacitor's strip.
    lag_x = resistor["lag"][0]
    tail_gate_y = centre(gain["tail_gate"])[1]
    strip_bottom, strip_top = coupling_capacitor(cell, *COUPLING_CAP_ORIGIN, lag_x, PIN_X["lag"], tail_gate_y)
    cap = lag_capacitor(cell, *LAG_CAP_ORIGIN, (lag_x, min(strip_bottom, LAG_VIA3_Y - 0.165)))

    # VCM
    # The pin rises along the left edge to a neck of the lag capacitor's plate, which the gain pair
    # reaches by a neck of its own.
    vx = PIN_X["vcm"]
    gx, gy = nmos["vcm"]
    met2_wire(cell, vx, gy, gx, gy)
    met2_wire(cell, vx, PIN_HEIGHT, vx, VCM_LEFT_NECK_Y)
    via2(cell, vx, VCM_LEFT_NECK_Y)
    box(cell, "met3", vx - 0.165, VCM_LEFT_NECK_Y - 0.25, cap.left, VCM_LEFT_NECK_Y + 0.25)
    rx, ry = gain["vcm"]
    met2_wire(cell, rx, ry, rx, VCM_NECK_Y)
    via2(cell, rx, VCM_NECK_Y)
    box(cell, "met3", rx - 0.165, VCM_NECK_Y - 0.165, rx + 0.165, cap.bottom)
    pins["vcm"] = vx

    # LAG
    # The gain pair's lag line meets the resistor and rises to the lag capacitor's tab on met4.
    lag_left, ay = gain["lag_left"], gain["lag"][1]
    met2_wire(cell, lag_left, ay, lag_x, ay)
    met2_wire(cell, lag_x, ay, lag_x, drop_y)
    via2(cell, lag_x, ay)
    met3_wire(cell, lag_x, ay, lag_x, LAG_VIA3_Y, width=0.38)
    via3(cell, lag_x, LAG_VIA3_Y)
    # The pin rises to the coupling capacitor's met4 strip, which keeps the lag line two metals above
    # the tail's gate strap.
    strip_y = grid((strip_bottom + strip_top) / 2)
    via2(cell, PIN_X["lag"], strip_y)
    via3(cell, PIN_X["lag"], strip_y)
    # met3 landing of the stacked vias, grown to the met3 minimum area
    box(cell, "met3", PIN_X["lag"] - 0.25, strip_y - 0.25, PIN_X["lag"] + 0.25, strip_y + 0.25)
    met2_wire(cell, PIN_X["lag"], PIN_HEIGHT, PIN_X["lag"], strip_y)
    pins["lag"] = PIN_X["lag"]

    # VBC
    # The error tail takes it by the left edge and the tail gate resistor by a met3 track. Above the
    # tail it rises on met4, because the vcm branch crosses it on met2 and the output straps on met3.
    bx = PIN_X["vbc"]
    gx, gy = nmos["vbc"]
    met2_wire(cell, bx, PIN_HEIGHT, bx, gy)
    met2_wire(cell, bx, gy, gx, gy)
    via2(cell, bx, gy)
    rise_y = gy + VBC_VIA3_RISE
    met3_wire(cell, bx, gy, bx, rise_y, width=0.38)
    via3(cell, bx, rise_y)
    box(cell, "met4", bx - 0.165, rise_y, bx + 0.165, VBC_TRACK_Y)
    via3(cell, bx, VBC_TRACK_Y)
    tx = resistor["vbc"][0]
    met3_wire(cell, bx, VBC_TRACK_Y, tx, VBC_TRACK_Y)
    via2(cell, tx, VBC_TRACK_Y)
    met2_wire(cell, tx, VBC_TRACK_Y, tx, drop_y)
    pins["vbc"] = bx

    # GTAIL
    tx = resistor["gtail"][0]
    gate_y = centre(gain["tail_gate"])[1]
    via1(cell, tx, gate_y)
    met2_wire(cell, tx, gate_y, tx, drop_y)

    # CMC AND DSENSE
    # The error pair's lines turn down beside its ring to the loads' lines, which run under the mirror.
    for name, drop_x in (("cmc", CMC_DROP_X), ("dsense", DSENSE_DROP_X)):
        (x1, y1), (x2, y2) = nmos[name], pmos[name]
        met2_wire(cell, x1, y1, drop_x, y1)
        met2_wire(cell, drop_x, y1, drop_x, y2)
        met2_wire(cell, drop_x, y2, x2, y2)
    switch_x, cmc_y = pmos["cmc"]
    gcx, gcy = gain["cmc"]
    met2_wire(cell, gcx, gcy, switch_x, gcy)
    met2_wire(cell, switch_x, gcy, switch_x, cmc_y)
    met2_wire(cell, pmos["cmc_drop"], PIN_HEIGHT, pmos["cmc_drop"], cmc_y)
    pins["cmc"] = pmos["cmc_drop"]

    # MIRROR
    gate_y = centre(pmos["mirror_gate"])[1]
    via1(cell, MIRROR_RISE_X, gate_y)
    met2_wire(cell, MIRROR_RISE_X, gate_y, MIRROR_RISE_X, gain["mirror"][1])

    # PDB
    px, py = pmos["pdb"]
    met2_wire(cell, px, PIN_HEIGHT, px, py)
    pins["pdb"] = px

    # SUPPLIES
    for name, outer in (("vss", nmos["outer"]), ("vdd", pmos["outer"])):
        ring_y = outer[1] + RING_WIDTH / 2
        via1(cell, PIN_X[name], ring_y)
        pins[name] = PIN_X[name]

    # PINS
    ports = {}
    for name in PORTS:
        x = grid(pins[name])
        pin = db.DBox(x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, PIN_HEIGHT)
        box(cell, "met2", pin.left, pin.bottom, pin.right, pin.top)
        ports[name] = pin

    return cell, ports


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
