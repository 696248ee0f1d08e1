import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, centre_x, centre_y, hline, layer, mos, mos_width, place, ring, snap, stretch, via_stack, vline, write_block  # noqa: E402

CELL = "nbq_tune"
PORTS = ["itune", "vcm", "vbn", "vbc", "vtune", "pd", "vdd", "vss"]

RING = 0.41
CLEAR = 0.6          # diffusion to ring and between islands
LINE = 0.3           # met2 riser
TRACK = 0.4          # met1 bus
PIN = 0.6
PIN_HEIGHT = 1.2
PIN_SPACE = 0.35     # between pins of two nets, which the core drops straight down

# Resistor marker (poly.rs), not in the shared layer table
POLY_RESISTOR = (66, 13)
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTH = 10.0
HEAD = 2.08
RESISTOR_CLEAR = 1.0  # resistor poly to any diffusion or other poly
RPM_WIDTH = 1.27      # rpm.1a, wider than the usual 0.2 um margin around a 0.35 um body


def stripe_via(cell, stripe, y, length=0.4):
    """met1 to met2 on a stripe about y; returns the met2 pad."""
    return via_stack(cell, "met1", "met2", stripe.left, snap(y - length / 2), stripe.right, snap(y + length / 2))["met2"]


def gate_via(cell, gate, x):
    """met1 to met2 on a gate pad at x; returns the met2 pad."""
    return via_stack(cell, "met1", "met2", snap(x - 0.25), gate.bottom, snap(x + 0.25), gate.top)["met2"]


def moved(trans, terms):
    return {name: [trans * shape for shape in shapes] for name, shapes in terms.items()}


# OUTPUT RESISTOR
def resistor(cell, x, y):
    """Horizontal res_high_po segment with its poly from x, centred on y; returns the met1 heads (left, right)."""
    layout = cell.layout()
    half = RESISTOR_WIDTH / 2
    body_left = snap(x + HEAD)
    body_right = snap(body_left + RESISTOR_LENGTH)
    poly = db.DBox(x, y - half, snap(body_right + HEAD), y + half)
    box(cell, "poly", poly.left, poly.bottom, poly.right, poly.top)
    cell.shapes(layout.layer(*POLY_RESISTOR)).insert(db.DBox(body_left, y - half, body_right, y + half))
    heads = []
    for edge, sign in ((body_left, -1), (body_right, 1)):
        box(cell, "licon", edge, y - 0.095, edge + sign * 2.0, y + 0.095)
        box(cell, "li", edge - sign * 0.08, y - half, edge + sign * 2.08, y + half)
        for k in range(6):
            start = edge + sign * (0.01 + 0.36 * k)
            box(cell, "mcon", start, y - 0.085, start + sign * 0.17, y + 0.085)
        head = db.DBox(min(edge - sign * 0.055, edge + sign * 2.05), y - 0.125,
                       max(edge - sign * 0.055, edge + sign * 2.05), y + 0.125)
        box(cell, "met1", head.left, head.bottom, head.right, head.top)
        heads.append(head)
    for name, margin in (("npc", 0.095), ("psdm", 0.11)):
        box(cell, name, poly.left - margin, poly.bottom - margin, poly.right + margin, poly.top + margin)
    box(cell, "rpm", poly.left - 0.2, y - RPM_WIDTH / 2, poly.right + 0.2, y + RPM_WIDTH / 2)
    return heads


def draw(layout):
    cell = layout.create_cell(CELL)
    pin_x = {}

    # DEVICES
    tail, tail_terms = mos(layout, "nfet_01v8", 15, 4, 2, dummies=True)
    sink, sink_terms = mos(layout, "nfet_01v8", 5, 2, 2, dummies=True)
    replica, replica_terms = mos(layout, "nfet_01v8_lvt", 3, 1, 1)
    dummy, dummy_terms = mos(layout, "nfet_01v8_lvt", 3, 1, 1)
    degeneration, degeneration_terms = mos(layout, "nfet_01v8_lvt", 1.5, 4, 1)
    switch, switch_terms = mos(layout, "nfet_01v8", 1, 0.15, 1)
    tail_width = mos_width(4, 4)
    sink_width = mos_width(2, 4)
    replica_width = mos_width(1, 1)
    dummy_width = mos_width(1, 1)
    degeneration_width = mos_width(4, 1)
    switch_width = mos_width(0.15, 1)

    # FLOORPLAN
    ring_left = snap(RING + 0.125)
    ring_bottom = 0.8
    row_left = snap(ring_left + CLEAR)
    row_bottom = 2.0
    row_top = snap(row_bottom + 3)
    xs_y = snap(row_top + 0.8)
    tail_bottom = snap(xs_y + TRACK / 2 + CLEAR)
    tail_top = snap(tail_bottom + 15)
    # The sink stands a six-finger width right of the tail's start, which leaves the replica row below
    # room for its pins left of vbc.
    sink_left = snap(row_left + mos_width(4, 6) + CLEAR)
    # The vbc riser passes between the sink and the vbn riser on the ring's right side.
    ring_right = snap(sink_left + sink_width + LINE + PIN_SPACE + PIN)
    ring_top = snap(tail_top + 1.0)
    vss_y = snap(tail_bottom + 2.5)
    resistor_y = snap(row_bottom + 1.5)

    p_ring, p_sides = ring(layout, "p", ring_left, ring_bottom, ring_right, ring_top)
    place(cell, p_ring, 0, 0)
    ring_bottom_side, ring_left_side, ring_right_side = p_sides[0], p_sides[2], p_sides[3]

    # TAILS
    tail_trans = place(cell, tail, row_left, tail_bottom)
    sink_trans = place(cell, sink, sink_left, tail_bottom)
    tails = [moved(tail_trans, tail_terms), moved(sink_trans, sink_terms)]
    box(cell, "nsdm", row_left + tail_width, tail_bottom - 0.125, sink_left, tail_bottom + 5.125)
    tail_gates = [terms["gate"][0] for terms in tails]
    tail_drains = [stripe for terms in tails for stripe in terms["drain"]]
    tail_sources = [stripe for terms in tails for stripe in terms["source"] + terms["dummy"]]

    # REPLICA ROW
    # Flipped so that the gates face the pins.
    # row order dummy, input device, degeneration, dummy
    row = [(dummy, dummy_terms, dummy_width, 3), (replica, replica_terms, replica_width, 3),
           (degeneration, degeneration_terms, degeneration_width, 1.5), (dummy, dummy_terms, dummy_width, 3)]
    islands = []
    x = row_left
    for device, terms, island_width, finger in row:
        trans = place(cell, device, x, snap(row_bottom + finger), mirror_y=True)
        islands.append(moved(trans, terms))
        x = snap(x + island_width + CLEAR)
    row_right = snap(x - CLEAR)
    box(cell, "nsdm", row_left - 0.125, row_bottom - 0.125, row_right + 0.125, row_top + 0.125)
    box(cell, "lvtn", row_left - 0.18, row_bottom - 0.18, row_right + 0.18, row_top + 0.18)
    dummy_left, mr, mrd, dummy_right = islands

    # RESISTOR AND SWITCH
    resistor_left = snap(row_right + RESISTOR_CLEAR)
    head_itune, head_vtune = resistor(cell, resistor_left, resistor_y)
    switch_left = snap(resistor_left + 2 * HEAD + RESISTOR_LENGTH + RESISTOR_CLEAR)
    # Mirrored in x so that the drain faces the resistor.
    switch_trans = db.DCplxTrans(1, 180, True, switch_left + switch_width, resistor_y - 0.5)
    cell.insert(db.DCellInstArray(switch.cell_index(), switch_trans))
    off = moved(switch_trans, switch_terms)

    # VSS
    hline(cell, "met2", ring_left_side.left, max(s.right for s in tail_sources), vss_y, 0.6)
    for stripe in tail_sources + [ring_left_side]:
        via_stack(cell, "met1", "met2", stripe.left, vss_y - 0.3, stripe.right, vss_y + 0.3)
    for island in (dummy_left, dummy_right):
        stripes = island["source"] + island["drain"]
        gate = island["gate"][0]
        for stripe in stripes:
            stretch(cell, stripe, gate.top)
        box(cell, "met1", min(s.left for s in stripes), ring_bottom_side.top, max(s.right for s in stripes), gate.top)
    off_source = off["source"][0]
    stretch(cell, off_source, ring_bottom_side.top)
    pin_x["vss"] = snap(ring_left + 1.0)
    via_stack(cell, "met1", "met2", pin_x["vss"] - PIN / 2, ring_bottom_side.bottom,
              pin_x["vss"] + PIN / 2, ring_bottom_side.top)
    vline(cell, "met2", pin_x["vss"], 0, ring_bottom_side.top, PIN)

    # SOURCE NODE
    mr_sources = mr["source"]
    mrd_source = mrd["source"][0]
    xs_stripes = tail_drains + mr_sources + [mrd_source]
    for stripe in tail_drains:
        stretch(cell, stripe, xs_y - TRACK / 2)
    for stripe in mr_sources + [mrd_source]:
        stretch(cell, stripe, xs_y + TRACK / 2)
    hline(cell, "met1", min(s.left for s in xs_stripes), max(s.right for s in xs_stripes), xs_y)

    # VBN AND VBC
    # Each gate runs right on met2 and drops to its pin, vbn on the ring's right side.
    tail_gate, sink_gate = tail_gates
    pin_x["vbn"] = snap(centre_x(ring_right_side))
    pin_x["vbc"] = snap(pin_x["vbn"] - PIN - PIN_SPACE)
    for name, gate in (("vbn", tail_gate), ("vbc", sink_gate)):
        pad = gate_via(cell, gate, gate.right - 0.25)
        hline(cell, "met2", pad.left, pin_x[name] + LINE / 2, centre_y(pad), LINE)
        vline(cell, "met2", pin_x[name], 0, centre_y(pad) + LINE / 2)

    # VCM AND VDD
    mr_gate = mr["gate"][0]
    vcm_pad = gate_via(cell, mr_gate, mr_gate.left + 0.25)
    pin_x["vcm"] = snap(centre_x(vcm_pad))
    vline(cell, "met2", pin_x["vcm"], 0, vcm_pad.top)
    mr_drain = mr["drain"][0]
    vdd_pad = stripe_via(cell, mr_drain, mr_drain.bottom + 0.3)
    drain_x = snap(centre_x(mr_drain))
    # The drain lies under one pin pitch from the gate pin, so its riser steps right above the pins.
    pin_x["vdd"] = snap(pin_x["vcm"] + PIN + 0.85)
    jog_y = PIN_HEIGHT - LINE / 2
    vline(cell, "met2", drain_x, jog_y - LINE / 2, vdd_pad.top)
    hline(cell, "met2", drain_x - LINE / 2, pin_x["vdd"], jog_y, LINE)

    # ITUNE
    mrd_gate = mrd["gate"][0]
    mrd_drain = mrd["drain"][0]
    stretch(cell, mrd_drain, mrd_gate.bottom)
    box(cell, "met1", mrd_gate.left, mrd_gate.bottom, mrd_drain.right, mrd_gate.top)
    itune_pad = gate_via(cell, mrd_gate, centre_x(mrd_gate))
    pin_x["itune"] = snap(centre_x(itune_pad))
    vline(cell, "met2", pin_x["itune"], 0, itune_pad.top)
    drain_pad = stripe_via(cell, mrd_drain, resistor_y)
    head_pad = via_stack(cell, "met1", "met2", head_itune.left + 0.3, head_itune.bottom,
                         head_itune.left + 0.8, head_itune.top)["met2"]
    hline(cell, "met2", drain_pad.left, head_pad.right, resistor_y, LINE)

    # VTUNE
    off_drain = off["drain"][0]
    box(cell, "met1", head_vtune.left, head_vtune.bottom, off_drain.right, head_vtune.top)
    stretch(cell, off_drain, row_bottom)
    vtune_pad = stripe_via(cell, off_drain, row_bottom + 0.2)
    pin_x["vtune"] = snap(centre_x(off_drain))
    vline(cell, "met2", pin_x["vtune"], 0, vtune_pad.top)

    # PD
    off_gate = off["gate"][0]
    pd_pad = gate_via(cell, off_gate, centre_x(off_gate))
    pin_x["pd"] = snap(pin_x["vtune"] + PIN + 0.85)
    hline(cell, "met2", pd_pad.left, pin_x["pd"] + LINE / 2, centre_y(pd_pad), LINE)
    vline(cell, "met2", pin_x["pd"], 0, centre_y(pd_pad) + LINE / 2)

    # PINS
    ports = {}
    for name in PORTS:
        pin = db.DBox(snap(pin_x[name] - PIN / 2), 0, snap(pin_x[name] + PIN / 2), PIN_HEIGHT)
        box(cell, "met2", pin.left, pin.bottom, pin.right, pin.top)
        ports[name] = pin
    return cell, ports


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
    for name, pin in sorted(pins.items(), key=lambda item: item[1].left):
        print(f"  {name:6s} x {pin.left:.3f} .. {pin.right:.3f}")
