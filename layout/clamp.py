import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, centre_x, centre_y, gate_via, hline, mos, mos_width, place, ring, snap, stretch, stripe_via, tie_gate, via_stack, vline, write_block  # noqa: E402

CELL = "nbq_clamp"
PORTS = ["a", "b", "vcm", "pdb", "vbn", "vbc", "vdd", "vss"]

RING = 0.41
CLEAR = 0.6          # diffusion to ring
ISLAND = 0.7         # matched device to its dummy
LINE = 0.3           # met2 riser
STRIPE_LINE = 0.26   # met2 riser over a stripe
TRACK = 0.4          # met1 channel track
PIN = 0.6
PIN_HEIGHT = 1.2
GATE_REACH = 0.35    # gate via centre beyond the diffusion edge
GATE_LENGTH = 0.35   # lvt transmission gates, which conduct at 0.9 V at ss_cold


def track_via(cell, x, y, width=LINE):
    via_stack(cell, "met1", "met2", snap(x - width / 2), snap(y - TRACK / 2), snap(x + width / 2), snap(y + TRACK / 2))


def tie_dummy(cell, terms, outer, rail_y):
    """Gate, source and drain of a dummy on the rail at rail_y, the gate through its outer stripe."""
    stripes = terms["source"] + terms["drain"]
    for stripe in stripes:
        stretch(cell, stripe, rail_y)
    stripe = min(stripes, key=lambda s: s.left) if outer == "left" else max(stripes, key=lambda s: s.left)
    tie_gate(cell, terms["gate"][0], stripe)


def draw(layout):
    cell = layout.create_cell(CELL)
    ports = {}

    # DEVICES
    # The two transmission gates share vcm, as a|vcm|b in NMOS and vcm|a|vcm|b|vcm in PMOS.
    n_gate, n_gate_terms = mos(layout, "nfet_01v8_lvt", 4, 0.35, 2)
    n_dummy, n_dummy_terms = mos(layout, "nfet_01v8_lvt", 4, 0.35, 1)
    p_gate, p_gate_terms = mos(layout, "pfet_01v8_lvt", 4, 0.35, 4)
    p_dummy, p_dummy_terms = mos(layout, "pfet_01v8_lvt", 4, 0.35, 1)
    n_inverter2, n_inverter2_terms = mos(layout, "nfet_01v8", 1, 0.15, 1)
    p_inverter2, p_inverter2_terms = mos(layout, "pfet_01v8", 2, 0.15, 1)
    n_inverter1, n_inverter1_terms = mos(layout, "nfet_01v8", 0.5, 0.15, 1)
    p_inverter1, p_inverter1_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    n_detect, n_detect_terms = mos(layout, "nfet_01v8", 5, 4, 2)
    p_set, p_set_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    n_reference, n_reference_terms = mos(layout, "nfet_01v8", 4, 2, 1)
    p_mirror, p_mirror_terms = mos(layout, "pfet_01v8", 2, 2, 2)
    p_mirror_dummy, p_mirror_dummy_terms = mos(layout, "pfet_01v8", 2, 2, 1)
    short = mos_width(GATE_LENGTH, 1)

    # FLOORPLAN
    # The columns are, from the left, the transmission gates, the second inverter, the first
    # inverter and the release detector.
    # NMOS gates face up and PMOS gates face down, towards the channel between the rings.
    ring_left = snap(0.18 + RING)
    p_gate_x = snap(ring_left + CLEAR + short + ISLAND)
    gate_x = snap(p_gate_x + GATE_LENGTH + 0.29)
    inverter2_x = snap(p_gate_x + mos_width(GATE_LENGTH, 4) + ISLAND + short + 1.2)
    inverter1_x = snap(inverter2_x + 2.0)
    detect_x = snap(inverter1_x + 2.0)
    set_x = snap(detect_x + 3.85)
    mirror_x = snap(detect_x + 8.58)
    reference_x = snap(mirror_x + mos_width(2, 2) - mos_width(2, 1))
    ring_right = snap(mirror_x + mos_width(2, 2) + ISLAND + mos_width(2, 1) + CLEAR)

    n_ring_bottom = 2.4 + RING
    n_bottom = snap(n_ring_bottom + CLEAR)
    n_ring_top = snap(n_bottom + 5 + 0.49 + CLEAR)
    on_y = snap(n_ring_top + RING + 0.6)
    holdb_y = snap(on_y + 0.8)
    hold_y = snap(holdb_y + 0.8)
    p_ring_bottom = snap(hold_y + 0.6 + RING)
    p_strap = snap(p_ring_bottom + CLEAR)
    p_ring_top = snap(p_strap + 4 + 0.49 + 0.13 + CLEAR)

    def put(device, terms, x, nmos):
        """Place a device and return its terminals in cell coordinates."""
        if nmos:
            trans = place(cell, device, x, n_bottom)
        else:
            extent = terms["gate"][0].top + 0.04
            trans = place(cell, device, x, snap(p_strap + extent), mirror_y=True)
        return {key: [trans * shape for shape in value] for key, value in terms.items()}

    n_dummy_left = put(n_dummy, n_dummy_terms, snap(gate_x - ISLAND - short), True)
    n_pair = put(n_gate, n_gate_terms, gate_x, True)
    n_dummy_right = put(n_dummy, n_dummy_terms, snap(gate_x + mos_width(GATE_LENGTH, 2) + ISLAND), True)
    p_dummy_left = put(p_dummy, p_dummy_terms, snap(p_gate_x - ISLAND - short), False)
    p_pair = put(p_gate, p_gate_terms, p_gate_x, False)
    p_dummy_right = put(p_dummy, p_dummy_terms, snap(p_gate_x + mos_width(GATE_LENGTH, 4) + ISLAND), False)
    inverter2_n = put(n_inverter2, n_inverter2_terms, inverter2_x, True)
    inverter2_p = put(p_inverter2, p_inverter2_terms, inverter2_x, False)
    inverter1_n = put(n_inverter1, n_inverter1_terms, inverter1_x, True)
    inverter1_p = put(p_inverter1, p_inverter1_terms, inverter1_x, False)
    detector_n = put(n_detect, n_detect_terms, detect_x, True)
    set_p = put(p_set, p_set_terms, set_x, False)
    reference_n = put(n_reference, n_reference_terms, reference_x, True)
    mirror_p = put(p_mirror, p_mirror_terms, mirror_x, False)
    p_mirror_left = put(p_mirror_dummy, p_mirror_dummy_terms, snap(mirror_x - ISLAND - mos_width(2, 1)), False)
    p_mirror_right = put(p_mirror_dummy, p_mirror_dummy_terms, snap(mirror_x + mos_width(2, 2) + ISLAND), False)

    # The lvtn of each gate and its dummies is drawn as one piece, because the islands sit
    # closer than the lvtn spacing.
    for row in ((n_dummy_left, n_dummy_right), (p_dummy_left, p_dummy_right)):
        left, right = row[0]["gate"][0], row[1]["gate"][0]
        low = min(shape.bottom for device in row for shape in device["source"] + device["drain"])
        high = max(shape.top for device in row for shape in device["source"] + device["drain"])
        box(cell, "lvtn", left.left - 0.5, low - 0.3, right.right + 0.5, high + 0.3)

    # RINGS
    p_ring, p_sides = ring(layout, "p", ring_left, n_ring_bottom, ring_right, n_ring_top)
    place(cell, p_ring, 0, 0)
    n_ring, n_sides = ring(layout, "n", ring_left, p_ring_bottom, ring_right, p_ring_top)
    place(cell, n_ring, 0, 0)
    vss_rail = p_sides[0]
    vdd_rail = n_sides[1]

    # SUPPLIES
    for device in (inverter2_n, inverter1_n):
        stretch(cell, device["source"][0], vss_rail.top)
    for stripe in detector_n["source"] + reference_n["source"]:
        stretch(cell, stripe, vss_rail.top)
    for device in (inverter2_p, inverter1_p, set_p):
        stretch(cell, device["source"][0], vdd_rail.bottom)
    stretch(cell, mirror_p["drain"][0], vdd_rail.bottom)
    tie_dummy(cell, n_dummy_left, "left", vss_rail.top)
    tie_dummy(cell, n_dummy_right, "right", vss_rail.top)
    tie_dummy(cell, p_dummy_left, "left", vdd_rail.bottom)
    tie_dummy(cell, p_dummy_right, "right", vdd_rail.bottom)
    tie_dummy(cell, p_mirror_left, "left", vdd_rail.bottom)
    tie_dummy(cell, p_mirror_right, "right", vdd_rail.bottom)

    # TRANSMISSION GATES
    # a, vcm and b rise on met2 straight over the stripes that they join.
    n_a, n_vcm, n_b = sorted(n_pair["source"] + n_pair["drain"], key=lambda s: s.left)
    p_outer_left, p_a, p_vcm, p_b, p_outer_right = sorted(p_pair["source"] + p_pair["drain"], key=lambda s: s.left)
    for stripe in (n_a, n_vcm, n_b, p_a, p_vcm, p_b):
        stripe_via(cell, stripe, 2.0)
    strap_y = snap(p_vcm.top + 0.35)
    for stripe in (p_outer_left, p_vcm, p_outer_right):
        stretch(cell, stripe, strap_y + 0.15)
    hline(cell, "met1", p_outer_left.left, p_outer_right.right, strap_y, 0.3)
    fan_y = 1.7
    pin_x = {}
    for stripe, offset in ((n_a, -1.4), (n_vcm, 0.0), (n_b, 1.4)):
        x = centre_x(stripe)
        top = centre_y(p_a)
        vline(cell, "met2", x, fan_y - STRIPE_LINE / 2, top, STRIPE_LINE)
        pin_x[stripe] = snap(centre_x(n_vcm) + offset)
        hline(cell, "met2", pin_x[stripe], x, fan_y, STRIPE_LINE)
    ports["a"] = pin_x[n_a]
    ports["vcm"] = pin_x[n_vcm]
    ports["b"] = pin_x[n_b]

    # on to the NMOS pair, holdb to the PMOS pair
    n_pair_gate = n_pair["gate"][0]
    on_gate_x = snap(gate_x - GATE_REACH)
    gate_via(cell, n_pair_gate, on_gate_x)
    vline(cell, "met2", on_gate_x, centre_y(n_pair_gate), on_y + TRACK / 2)
    track_via(cell, on_gate_x, on_y)
    p_pair_gate = p_pair["gate"][0]
    holdb_gate_x = snap(p_gate_x + mos_width(GATE_LENGTH, 4) + GATE_REACH)
    gate_via(cell, p_pair_gate, holdb_gate_x)
    vline(cell, "met2", holdb_gate_x, holdb_y - TRACK / 2, centre_y(p_pair_gate))
    track_via(cell, holdb_gate_x, holdb_y)

    # INVERTERS
    # Each inverter has one met2 riser for its input and one for its output, each joining
    # the NMOS to the PMOS and taking its channel track on the way.
    for n_device, p_device, x, input_y, output_y in ((inverter2_n, inverter2_p, inverter2_x, holdb_y, on_y), (inverter1_n, inverter1_p, inverter1_x, hold_y, holdb_y)):
        input_x = snap(x - GATE_REACH)
        gate_via(cell, n_device["gate"][0], input_x)
        gate_via(cell, p_device["gate"][0], input_x)
        vline(cell, "met2", input_x, centre_y(n_device["gate"][0]), centre_y(p_device["gate"][0]))
        track_via(cell, input_x, input_y)
        n_drain, p_drain = n_device["drain"][0], p_device["drain"][0]
        output_x = centre_x(n_drain)
        stripe_via(cell, n_drain)
        stripe_via(cell, p_drain)
        vline(cell, "met2", output_x, centre_y(n_drain), centre_y(p_drain), STRIPE_LINE)
        track_via(cell, output_x, output_y, STRIPE_LINE)

    # RELEASE DETECTOR
    # The detector drain and the set device drain share one riser, which takes the hold track.
    hold_x = centre_x(detector_n["drain"][0])
    stripe_via(cell, detector_n["drain"][0])
    stripe_via(cell, set_p["drain"][0])
    vline(cell, "met2", hold_x, centre_y(detector_n["drain"][0]), centre_y(set_p["drain"][0]))
    track_via(cell, hold_x, hold_y)
    # The mirror pair is hold|vdd|mirror under one gate strap, with the reference drain right below
    # its diode side.
    mirror_hold, mirror_diode = sorted(mirror_p["source"], key=lambda s: s.left)
    stripe_via(cell, mirror_hold)
    vline(cell, "met2", centre_x(mirror_hold), hold_y - TRACK / 2, centre_y(mirror_hold))
    track_via(cell, centre_x(mirror_hold), hold_y)
    tie_gate(cell, mirror_p["gate"][0], mirror_diode)
    reference_drain = reference_n["drain"][0]
    stripe_via(cell, reference_drain)
    stripe_via(cell, mirror_diode)
    vline(cell, "met2", centre_x(reference_drain), centre_y(reference_drain), centre_y(mirror_diode))

    # CHANNEL
    hline(cell, "met1", on_gate_x - 0.2, centre_x(inverter2_n["drain"][0]) + 0.2, on_y)
    hline(cell, "met1", holdb_gate_x - 0.2, centre_x(inverter1_n["drain"][0]) + 0.2, holdb_y)
    hline(cell, "met1", inverter1_x - GATE_REACH - 0.2, centre_x(mirror_hold) + 0.2, hold_y)

    # BIAS AND SUPPLY PINS
    vbn_x = snap(detect_x + 1.9)
    vline(cell, "met2", vbn_x, 0, centre_y(detector_n["gate"][0]), PIN)
    via_stack(cell, "met1", "met2", vbn_x - 0.25, detector_n["gate"][0].bottom, vbn_x + 0.25, detector_n["gate"][0].top)
    ports["vbn"] = vbn_x

    pdb_x = snap(set_x - 0.5)
    gate_via(cell, set_p["gate"][0], pdb_x)
    vline(cell, "met2", pdb_x, 0, centre_y(set_p["gate"][0]), PIN)
    ports["pdb"] = pdb_x

    reference_gate = reference_n["gate"][0]
    vbc_x = snap(centre_x(reference_gate))
    vline(cell, "met2", vbc_x, 0, centre_y(reference_gate), PIN)
    via_stack(cell, "met1", "met2", vbc_x - 0.25, reference_gate.bottom, vbc_x + 0.25, reference_gate.top)
    ports["vbc"] = vbc_x

    vss_x = snap(inverter2_x + 1.3)
    vline(cell, "met2", vss_x, 0, vss_rail.top, PIN)
    via_stack(cell, "met1", "met2", vss_x - PIN / 2, vss_rail.bottom, vss_x + PIN / 2, vss_rail.top)
    ports["vss"] = vss_x

    vdd_x = snap(detect_x + 0.45)
    vdd_bottom = n_sides[0]
    vline(cell, "met2", vdd_x, 0, vdd_bottom.top, PIN)
    via_stack(cell, "met1", "met2", vdd_x - PIN / 2, vdd_bottom.bottom, vdd_x + PIN / 2, vdd_bottom.top)
    ports["vdd"] = vdd_x

    # PINS
    for name in ("a", "b", "vcm"):
        x = ports[name]
        vline(cell, "met2", x, 0, PIN_HEIGHT, PIN)
        vline(cell, "met2", x, PIN_HEIGHT - 0.1, fan_y + STRIPE_LINE / 2, STRIPE_LINE)
    pins = {name: db.DBox(snap(x - PIN / 2), 0, snap(x + PIN / 2), PIN_HEIGHT) for name, x in ports.items()}
    return cell, {name: pins[name] for name in PORTS}


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
