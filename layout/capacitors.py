import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, snap, write_block  # noqa: E402

CELL = "nbq_capacitors"
PORTS = ["ap", "an", "outp", "outn", "vss"]

# SIZES
CA_FLOATING = 24.88
CA_GROUNDED = 20.6
CB_FLOATING = 26.48

PLATE_SURROUND = 0.14
PLATE_GAP = 2.0
GROUP_GAP = 3.0
MARGIN = 0.0

# Track heights above the plate tops. The landing pads sit 1.45 um above the plates because
# met3 that is not a bottom plate must keep 1.2 um from one (1.34 um from the capm in Magic).
LANDING = 1.85
LOW = 3.1
CROSS = 4.3
HIGH = 5.5
GROUND = 6.7
PIN_HEIGHT = 1.0
TOP = 8.7

TRACK = 0.6
WIRE = 0.5
PIN_WIDTH = 0.8
PIN_OFFSET = 2.5


# VIAS
def via1(cell, x, y):
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, "met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(cell, "met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def vertical(cell, layer_name, x, y1, y2, width=WIRE):
    box(cell, layer_name, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, layer_name, y, x1, x2, width=TRACK):
    box(cell, layer_name, x1, y - width / 2, x2, y + width / 2)


# CAPACITOR
def mim(cell, left, top, size, mirrored):
    """One cap_mim_m3_1 with its plate top at `top`; returns the x of its top and bottom stubs.

    The top plate is reached through one row of via3 along the upper edge, and metal 4 covers
    only that row and a stub that leaves the plate upward, so that Magic adds no plate area.
    """
    right = left + size
    bottom = top - size
    box(cell, "capm", left, bottom, right, top)
    box(cell, "met3", left - PLATE_SURROUND, bottom - PLATE_SURROUND,
        right + PLATE_SURROUND, top + PLATE_SURROUND)

    # via3 strip
    y = top - 0.24
    count = int((size - 0.28 - 0.2) / 0.4) + 1
    start = snap(left + (size - (count - 1) * 0.4) / 2)
    for index in range(count):
        x = start + index * 0.4
        box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met4", start - 0.165, y - 0.165, start + (count - 1) * 0.4 + 0.165, y + 0.165)

    near, far = snap(left + 0.3 * size), snap(left + 0.7 * size)
    top_x, bottom_x = (far, near) if mirrored else (near, far)

    # top plate up to its landing
    vertical(cell, "met4", top_x, y - 0.165, top + LANDING + 0.4, 0.6)
    via3(cell, top_x, top + LANDING)
    via2(cell, top_x, top + LANDING)
    via1(cell, top_x, top + LANDING)

    # bottom plate tab
    vertical(cell, "met3", bottom_x, top, top + LANDING + 0.4, 0.8)
    via2(cell, bottom_x, top + LANDING)
    via1(cell, bottom_x, top + LANDING)
    return top_x, bottom_x


# FLOATING PAIR
def crossover(cell, top, centre, pin_y):
    """Swap the two nodes of a pair between tracks at `centre` and bring up their pins.

    Left of the centre the high track carries the positive node and the low track the negative
    one, right of it the other way round. The positive node crosses in met1 and the negative
    one in met2.
    """
    low, cross, high = top + LOW, top + CROSS, top + HIGH
    # positive node
    via1(cell, centre - 1.5, high)
    vertical(cell, "met1", centre - 1.5, cross, high)
    horizontal(cell, "met1", cross, centre - 1.5 - WIRE / 2, centre + 1.5 + WIRE / 2, WIRE)
    vertical(cell, "met1", centre + 1.5, low, cross)
    via1(cell, centre + 1.5, low)
    # negative node
    vertical(cell, "met2", centre, low - TRACK / 2, high + TRACK / 2, TRACK)
    # pins from the high track
    positive_x, negative_x = centre - PIN_OFFSET, centre + PIN_OFFSET
    for x in (positive_x, negative_x):
        via1(cell, x, high)
        vertical(cell, "met1", x, high, pin_y + PIN_HEIGHT / 2)
        via1(cell, x, pin_y + PIN_HEIGHT / 2)
    return positive_x, negative_x


def pin(x, height):
    return db.DBox(x - PIN_WIDTH / 2, height - PIN_HEIGHT, x + PIN_WIDTH / 2, height)


def draw(layout):
    cell = layout.create_cell(CELL)
    top = snap(MARGIN + PLATE_SURROUND + CB_FLOATING)
    height = snap(top + TOP)
    pin_y = height - PIN_HEIGHT
    low, high, ground = top + LOW, top + HIGH, top + GROUND

    # CA PLACEMENT
    # grounded positive, floating a, floating b, grounded negative; the right half mirrors the left
    x = MARGIN + PLATE_SURROUND
    grounded_p = mim(cell, x, top, CA_GROUNDED, False)
    x += CA_GROUNDED + PLATE_GAP
    floating_a = mim(cell, x, top, CA_FLOATING, False)
    x += CA_FLOATING + PLATE_GAP
    floating_b = mim(cell, x, top, CA_FLOATING, True)
    x += CA_FLOATING + PLATE_GAP
    grounded_n = mim(cell, x, top, CA_GROUNDED, True)
    x += CA_GROUNDED
    ca_centre = snap((MARGIN + PLATE_SURROUND + x) / 2)

    # CA ROUTING
    # top plates of ap go to the high track on the left, bottom plates to the low track
    vertical(cell, "met1", grounded_p[0], top + LANDING, high)
    vertical(cell, "met1", floating_a[0], top + LANDING, high)
    vertical(cell, "met1", floating_a[1], top + LANDING, low)
    vertical(cell, "met1", floating_b[0], top + LANDING, high)
    vertical(cell, "met1", floating_b[1], top + LANDING, low)
    vertical(cell, "met1", grounded_n[0], top + LANDING, high)
    for stub in (grounded_p[0], floating_a[0], floating_a[1], floating_b[0], floating_b[1], grounded_n[0]):
        via1(cell, stub, low if stub in (floating_a[1], floating_b[1]) else high)
    horizontal(cell, "met2", high, grounded_p[0] - 0.3, ca_centre - 1.5 + 0.3)
    horizontal(cell, "met2", low, floating_a[1] - 0.3, ca_centre + 0.3)
    horizontal(cell, "met2", high, ca_centre - 0.3, grounded_n[0] + 0.3)
    horizontal(cell, "met2", low, ca_centre + 1.5 - 0.3, floating_b[1] + 0.3)
    ap_x, an_x = crossover(cell, top, ca_centre, pin_y)

    # grounded bottom plates to vss
    for stub in (grounded_p[1], grounded_n[1]):
        vertical(cell, "met1", stub, top + LANDING, ground)
        via1(cell, stub, ground)
    horizontal(cell, "met2", ground, grounded_p[1] - 0.3, grounded_n[1] + 0.3)
    vss_x = ca_centre
    vertical(cell, "met2", vss_x, ground - TRACK / 2, height, PIN_WIDTH)

    # CB PLACEMENT
    x += PLATE_SURROUND + GROUP_GAP + PLATE_SURROUND
    cb_left = x
    floating_c = mim(cell, x, top, CB_FLOATING, False)
    x += CB_FLOATING + PLATE_GAP
    floating_d = mim(cell, x, top, CB_FLOATING, True)
    x += CB_FLOATING
    cb_centre = snap((cb_left + x) / 2)
    width = snap(x + PLATE_SURROUND + MARGIN)

    # CB ROUTING
    for stub, track in ((floating_c[0], high), (floating_c[1], low), (floating_d[0], high), (floating_d[1], low)):
        vertical(cell, "met1", stub, top + LANDING, track)
        via1(cell, stub, track)
    horizontal(cell, "met2", high, floating_c[0] - 0.3, cb_centre - 1.5 + 0.3)
    horizontal(cell, "met2", low, floating_c[1] - 0.3, cb_centre + 0.3)
    horizontal(cell, "met2", high, cb_centre - 0.3, floating_d[0] + 0.3)
    horizontal(cell, "met2", low, cb_centre + 1.5 - 0.3, floating_d[1] + 0.3)
    outp_x, outn_x = crossover(cell, top, cb_centre, pin_y)

    # PINS
    ports = {
        "ap": pin(ap_x, height),
        "an": pin(an_x, height),
        "vss": pin(vss_x, height),
        "outp": pin(outp_x, height),
        "outn": pin(outn_x, height),
    }
    for name in ("ap", "an", "outp", "outn"):
        pad = ports[name]
        box(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
    return cell, ports


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
