import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, mos, place, ring, write_block  # noqa: E402

CELL = "nbq_cmfb"
PORTS = ["outp", "outn", "vcm", "cmc", "vbc", "pdb", "vdd", "vss"]

# Resistor marker (poly.rs), not in the shared layer table
POLY_RESISTOR = (66, 13)

# SENSE RESISTORS
# Each resistor is SEGMENTS straight bodies of SEGMENT_LENGTH; the marker length is what Magic reports as l.
SEGMENTS = 32
SEGMENT_LENGTH = 37.5
RESISTOR_WIDTH = 0.35
RESISTOR_PITCH = 0.83
HEAD = 2.08

# MIM HALVES
MIM_SIDE = 7.07
MIM_COLUMN_GAP = 1.48
MIM_ROW_GAP = 2.0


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


# SENSE RESISTOR ARRAY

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


def draw_resistors(cell, x0, y0):
    """ABBA units of two columns per resistor, a dummy column at each end.

    Returns the terminals at the bottom: x of the met1 head and y of its lower end.
    """
    columns = 2 * SEGMENTS + 2
    bottom = y0 + HEAD + 0.2 + 0.5
    top = bottom + SEGMENT_LENGTH
    xs = [grid(x0 + 0.2 + RESISTOR_WIDTH / 2 + i * RESISTOR_PITCH) for i in range(columns)]
    for x in xs:
        resistor_column(cell, x, bottom, top)

    # implants over the whole array
    poly = (xs[0] - 0.175, bottom - HEAD, xs[-1] + 0.175, top + HEAD)
    for name, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        box(cell, name, poly[0] - margin, poly[1] - margin, poly[2] + margin, poly[3] + margin)

    # straps: A on unit positions 0 and 3, B on 1 and 2
    units = SEGMENTS // 2
    for unit in range(units):
        c = 1 + 4 * unit
        strap(cell, xs[c], xs[c + 3], top, 1, outer=True)
        strap(cell, xs[c + 1], xs[c + 2], top, 1, outer=False)
        if unit + 1 < units:
            strap(cell, xs[c + 3], xs[c + 4], bottom, -1, outer=False)
            strap(cell, xs[c + 2], xs[c + 5], bottom, -1, outer=True)

    # sense end joined like an inner strap
    last = 4 * units
    strap(cell, xs[last - 1], xs[last], bottom, -1, outer=False)

    # dummies: both heads joined over the body
    for c in (0, columns - 1):
        box(cell, "met1", xs[c] - 0.125, bottom - 2.05, xs[c] + 0.125, top + 2.05)

    low = bottom - 2.05
    terminals = {
        "outp": (xs[1], low),
        "outn": (xs[2], low),
        "sense": (xs[last], low),
        "dummy_left": (xs[0], low),
        "dummy_right": (xs[-1], low),
    }
    return terminals


# BYPASS MIM HALVES

def mim_block(cell, x0, y0):
    """Four halves in two columns (1 left, 2 right), the a halves above the b halves.

    The a halves share their bottom plate (sense). Each top plate reaches the bottom plate of
    the half below or above through a met4 strip over its via3 row, so only three nets leave
    the block: outp and outn on the lower plates, sense on the upper one.
    Returns the met3 band of each net that takes a via2 row.
    """
    side = MIM_SIDE
    left = x0 + 0.14
    right = left + side + MIM_COLUMN_GAP
    low = y0 + 0.42
    high = low + side + MIM_ROW_GAP
    for x in (left, right):
        box(cell, "capm", x, low, x + side, low + side)
        box(cell, "capm", x, high, x + side, high + side)

    # lower plates with via2 row below the capm, upper plate shared
    box(cell, "met3", left - 0.14, low - 0.42, left + side + 0.14, low + side + 0.4)
    box(cell, "met3", right - 0.14, low - 0.42, right + side + 0.14, low + side + 0.4)
    box(cell, "met3", left - 0.14, high - 0.4, right + side + 0.14, high + side + 0.42)

    for mirror, x in ((False, left), (True, right)):
        def span(a, b):
            # distance a..b from the outer edge of this column
            if mirror:
                return x + side - b, x + side - a
            return x + a, x + b

        # a half: via3 column on the outer edge, met4 down to the plate below
        sx1, sx2 = span(0.14, 0.34)
        y = high + 0.14
        while y + 0.2 <= high + side - 0.14 + 1e-6:
            box(cell, "via3", sx1, y, sx2, y + 0.2)
            y += 0.4
        box(cell, "via3", sx1, low + side + 0.14, sx2, low + side + 0.34)
        mx1, mx2 = span(0.075, 0.405)
        box(cell, "met4", mx1, low + side + 0.075, mx2, high + side - 0.075)

        # b half: via3 row on the top edge, met4 up to the shared plate
        via_row = []
        xv = 0.8
        while xv + 0.2 <= side - 0.14 + 1e-6:
            via_row.append(xv)
            xv += 0.4
        for xv in via_row:
            vx1, vx2 = span(xv, xv + 0.2)
            box(cell, "via3", vx1, low + side - 0.34, vx2, low + side - 0.14)
            box(cell, "via3", vx1, high - 0.34, vx2, high - 0.14)
        wx1, wx2 = span(0.735, via_row[-1] + 0.265)
        box(cell, "met4", wx1, low + side - 0.405, wx2, high - 0.075)

    return {
        "outp": (left, low - 0.42, left + side, low),
        "outn": (right, low - 0.42, right + side, low),
        "sense": (left, high + side, right + side, high + side + 0.42),
    }


# MOS ROWS
UNIT_PITCH = 2.2
RING_WIDTH = 0.41
NMOS_INNER = (13.8, 13.3)
PMOS_INNER = (15.6, 3.7)
PAIR_ROW = 7.0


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


def draw_pmos(layout, cell, x, y):
    """Diode loads (dummy A B B A dummy) and the power-down switch, in an n-well with an n+ ring on vdd."""
    width, height = PMOS_INNER
    ring_cell, _ = ring(layout, "n", 0, 0, width, height, RING_WIDTH)
    place(cell, ring_cell, x, y)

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

    cmc_y = y + 0.95
    dsense_y = y + 2.25

    # dummies on vdd
    for i in (0, 5):
        terms = units[i]
        for stripe in terms["source"] + terms["drain"]:
            box(cell, "met1", stripe.left, y - 0.1, stripe.right, stripe.top)
        gate = terms["gate"][0]
        gx = centre(gate)[0]
        box(cell, "met1", gx - 0.15, gate.bottom, gx + 0.15, y + height + 0.1)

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

    return {
        "cmc": (switch_drain, cmc_y), "cmc_drop": drains[2], "dsense": (drains[4], dsense_y),
        "pdb": (pdb_x, pdb_y),
        "outer": (x - RING_WIDTH, y - RING_WIDTH, x + width + RING_WIDTH, y + height + RING_WIDTH),
    }


# BLOCK
MIM_ORIGIN = (0.0, 1.5)
NMOS_ORIGIN = (19.01, 2.2)
PMOS_GAP = 1.4
ARRAY_Y = 19.67
SENSE_BUS_Y = 18.3
RAIL = (19.0, 19.4)
PIN_WIDTH = 0.6
PIN_HEIGHT = 1.0
PIN_X = {"outn": 12.0, "vcm": 16.5, "vbc": 17.9, "vss": 21.0, "vdd": 45.0}


def draw(layout):
    cell = layout.create_cell(CELL)

    resistor = draw_resistors(cell, 0.0, ARRAY_Y)
    plates = mim_block(cell, *MIM_ORIGIN)
    nmos = draw_nmos(layout, cell, *NMOS_ORIGIN)
    pmos_x = nmos["outer"][2] + PMOS_GAP + RING_WIDTH
    pmos_y = nmos["cmc"][1] - 0.95
    pmos = draw_pmos(layout, cell, pmos_x, pmos_y)

    # RESISTOR TERMINALS
    drop_y = resistor["outp"][1] - 0.55
    for name in ("outp", "outn", "sense"):
        rx, ry = resistor[name]
        box(cell, "met1", rx - 0.125, drop_y - 0.16, rx + 0.125, ry)
        via1(cell, rx, drop_y, horizontal=False)

    # VSS RAIL
    left_x = resistor["dummy_left"][0]
    right_x = resistor["dummy_right"][0]
    box(cell, "met1", left_x - 0.125, RAIL[0], right_x + 0.125, RAIL[1])
    for dx in (left_x, right_x):
        box(cell, "met1", dx - 0.125, RAIL[0], dx + 0.125, resistor["dummy_left"][1])
    strap_x = nmos["outer"][0] + 1.2
    box(cell, "met1", strap_x - 0.2, nmos["outer"][3] - 0.2, strap_x + 0.2, RAIL[1])

    # MIM CONTACTS
    pads = {}
    for name, (x1, y1, x2, y2) in plates.items():
        if name == "sense":
            middle = (x1 + x2) / 2
            x1, x2 = middle - 3.0, middle + 3.0
            row = (y1 + 0.14, y1 + 0.34)
        else:
            row = (y2 - 0.34, y2 - 0.14)
        via_array(cell, "via2", x1 + 0.2, row[0], x2 - 0.2, row[1], 0.2, 0.2)
        pad = db.DBox(x1 + 0.115, row[0] - 0.085, x2 - 0.115, row[1] + 0.085)
        box(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
        pads[name] = pad

    # OUTP AND OUTN
    ports = {}
    outp_x = resistor["outp"][0]
    met2_wire(cell, outp_x, drop_y, outp_x, pads["outp"].center().y)
    outn_x, jog_y = resistor["outn"][0], 9.0
    met2_wire(cell, outn_x, drop_y, outn_x, jog_y)
    met2_wire(cell, outn_x, jog_y, PIN_X["outn"], jog_y)
    met2_wire(cell, PIN_X["outn"], jog_y, PIN_X["outn"], pads["outn"].center().y)
    pin_x = {"outp": outp_x, "outn": PIN_X["outn"]}

    # SENSE
    sense_x = resistor["sense"][0]
    met2_wire(cell, sense_x, drop_y, sense_x, SENSE_BUS_Y)
    bus = pads["sense"]
    box(cell, "met2", bus.left, bus.bottom, sense_x + 0.15, bus.top)
    nx, ny = nmos["sense"]
    met2_wire(cell, nx, ny, nx, SENSE_BUS_Y)

    # GATE INPUTS
    for name in ("vcm", "vbc"):
        gx, gy = nmos[name]
        met2_wire(cell, PIN_X[name], gy, gx, gy)
        met2_wire(cell, PIN_X[name], PIN_HEIGHT, PIN_X[name], gy)
        pin_x[name] = PIN_X[name]

    # CMC AND DSENSE
    for name in ("cmc", "dsense"):
        (x1, y1), (x2, y2) = nmos[name], pmos[name]
        met2_wire(cell, x1, y1, x2, y2)
    met2_wire(cell, pmos["cmc_drop"], PIN_HEIGHT, pmos["cmc_drop"], pmos["cmc"][1])
    pin_x["cmc"] = pmos["cmc_drop"]
    px, py = pmos["pdb"]
    met2_wire(cell, px, PIN_HEIGHT, px, py)
    pin_x["pdb"] = px

    # SUPPLIES
    for name, outer in (("vss", nmos["outer"]), ("vdd", pmos["outer"])):
        ring_y = outer[1] + RING_WIDTH / 2
        via1(cell, PIN_X[name], ring_y)
        met2_wire(cell, PIN_X[name], PIN_HEIGHT, PIN_X[name], ring_y)
        pin_x[name] = PIN_X[name]

    # PINS
    for name in PORTS:
        x = grid(pin_x[name])
        pin = db.DBox(x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, PIN_HEIGHT)
        box(cell, "met2", pin.left, pin.bottom, pin.right, pin.top)
        ports[name] = pin
    met2_wire(cell, outp_x, PIN_HEIGHT, outp_x, pads["outp"].center().y)
    met2_wire(cell, PIN_X["outn"], PIN_HEIGHT, PIN_X["outn"], pads["outn"].center().y)

    return cell, ports


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
