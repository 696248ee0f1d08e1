import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cmfb import HEAD, RESISTOR_PITCH, RESISTOR_WIDTH, resistor_column, strap  # noqa: E402
from devices import box, centre_x, centre_y, gate_via, hline, mos, mos_width, place, ring, snap, stretch, stripe_via, tie_gate, via_stack, vline, write_block  # noqa: E402

CELL = "nbq_clamp"
PORTS = ["a", "b", "lag", "vcm", "pdb", "vbn", "vbc", "vdd", "vss"]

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
DELAY_LENGTH = 0.5   # delay inverters, long for low leakage in power-down
MIRROR_FINGER = 2.0
MIRROR_LENGTH = 2.0
ROW_GAP = 0.5        # between the two mirror rows, which holds their vdd bar
RING_GAP = 0.3       # tap of the delay's n ring above the n ring of the rows
SEGMENTS = 16        # delay resistor, in straight bodies of SEGMENT_LENGTH
SEGMENT_LENGTH = 37.5
RESISTOR_CLEAR = 0.53   # poly resistor to n+ tap (rpm.3 + rpm.6 + nsd.5a)


def track_via(cell, x, y, width=LINE):
    via_stack(cell, "met1", "met2", snap(x - width / 2), snap(y - TRACK / 2), snap(x + width / 2), snap(y + TRACK / 2))


def tie_dummy(cell, terms, outer, rail_y):
    """Gate, source and drain of a dummy on the rail at rail_y, the gate through its outer stripe."""
    stripes = terms["source"] + terms["drain"]
    for stripe in stripes:
        stretch(cell, stripe, rail_y)
    stripe = min(stripes, key=lambda s: s.left) if outer == "left" else max(stripes, key=lambda s: s.left)
    tie_gate(cell, terms["gate"][0], stripe)


def moved(trans, terms):
    return {key: [trans * shape for shape in value] for key, value in terms.items()}


def inverter_risers(cell, n_device, p_device, x, input_y, output_y):
    """One met2 riser for the input and one for the output, each joining the NMOS to the PMOS and taking its channel track on the way."""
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
    return input_x, output_x


def delay_resistor(cell, right, poly_bottom):
    """SEGMENTS bodies in series between a dummy on each side, the last column centred on right.

    Returns the column centres and the lower and upper ends of the bodies. Both ends of the
    chain, in columns 1 and SEGMENTS, are at the bottom.
    """
    columns = SEGMENTS + 2
    xs = [snap(right - (columns - 1 - i) * RESISTOR_PITCH) for i in range(columns)]
    bottom = snap(poly_bottom + HEAD)
    top = snap(bottom + SEGMENT_LENGTH)
    for x in xs:
        resistor_column(cell, x, bottom, top)
    poly = (xs[0] - RESISTOR_WIDTH / 2, bottom - HEAD, xs[-1] + RESISTOR_WIDTH / 2, top + HEAD)
    for name, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        box(cell, name, snap(poly[0] - margin), snap(poly[1] - margin), snap(poly[2] + margin), snap(poly[3] + margin))
    for column in range(1, SEGMENTS, 2):
        strap(cell, xs[column], xs[column + 1], top, 1, outer=False)
    for column in range(2, SEGMENTS, 2):
        strap(cell, xs[column], xs[column + 1], bottom, -1, outer=False)
    for column in (0, columns - 1):
        box(cell, "met1", xs[column] - 0.125, bottom - 2.05, xs[column] + 0.125, top + 2.05)
    return xs, bottom, top


def draw(layout):
    cell = layout.create_cell(CELL)
    ports = {}

    # DEVICES
    # The two transmission gates share vcm, as a|vcm|b in NMOS and vcm|a|vcm|b|vcm in PMOS.
    n_gate, n_gate_terms = mos(layout, "nfet_01v8_lvt", 4, GATE_LENGTH, 2)
    n_dummy, n_dummy_terms = mos(layout, "nfet_01v8_lvt", 4, GATE_LENGTH, 1)
    p_gate, p_gate_terms = mos(layout, "pfet_01v8_lvt", 4, GATE_LENGTH, 4)
    p_dummy, p_dummy_terms = mos(layout, "pfet_01v8_lvt", 4, GATE_LENGTH, 1)
    n_lag, n_lag_terms = mos(layout, "nfet_01v8_lvt", 0.42, GATE_LENGTH, 1)
    p_lag, p_lag_terms = mos(layout, "pfet_01v8_lvt", 0.84, GATE_LENGTH, 1)
    n_inverter2, n_inverter2_terms = mos(layout, "nfet_01v8", 1, 0.15, 1)
    p_inverter2, p_inverter2_terms = mos(layout, "pfet_01v8", 2, 0.15, 1)
    n_inverter1, n_inverter1_terms = mos(layout, "nfet_01v8", 0.5, 0.15, 1)
    p_inverter1, p_inverter1_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    n_delay_inverter, n_delay_inverter_terms = mos(layout, "nfet_01v8", 0.5, DELAY_LENGTH, 1)
    p_delay_inverter, p_delay_inverter_terms = mos(layout, "pfet_01v8", 1, DELAY_LENGTH, 1)
    n_capacitor, n_capacitor_terms = mos(layout, "nfet_01v8", 10, 12, 1)
    n_latch, n_latch_terms = mos(layout, "nfet_01v8", 1, 0.5, 1)
    n_sink, n_sink_terms = mos(layout, "nfet_01v8", 15, 1, 1)
    p_set, p_set_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    n_reference, n_reference_terms = mos(layout, "nfet_01v8", 5, 2, 1)
    n_detect, n_detect_terms = mos(layout, "nfet_01v8", 15, 4, 1)
    p_lower, p_lower_terms = mos(layout, "pfet_01v8", MIRROR_FINGER, MIRROR_LENGTH, 6)
    p_upper, p_upper_terms = mos(layout, "pfet_01v8", MIRROR_FINGER, MIRROR_LENGTH, 5)
    p_mirror_dummy, p_mirror_dummy_terms = mos(layout, "pfet_01v8", MIRROR_FINGER, MIRROR_LENGTH, 1)
    short = mos_width(GATE_LENGTH, 1)
    latch_pitch = snap(0.5 + 0.29)
    mirror_dummy = mos_width(MIRROR_LENGTH, 1)

    # FLOORPLAN
    # The columns are, from the left, the transmission gates with the lag reset, the second inverter,
    # the first inverter, the latch with the set device, and the release detector.
    # NMOS gates face up and PMOS gates face down, towards the channel between the rings.
    # The delay of the lag reset sits above the rings, its resistor at the right over the full height.
    # The latch's vbn sink stands in its own p ring above the delay, reached on met3.
    ring_left = snap(0.18 + RING)
    p_gate_x = snap(ring_left + CLEAR + short + ISLAND)
    gate_x = snap(p_gate_x + GATE_LENGTH + 0.29)
    lag_x = snap(p_gate_x + mos_width(GATE_LENGTH, 4) + ISLAND + short + CLEAR)
    lag_gate_x = snap(lag_x + short + GATE_REACH)
    inverter2_x = snap(lag_gate_x + 1.0 + GATE_REACH)
    inverter1_x = snap(inverter2_x + 2.0)
    latch_x = snap(inverter1_x + 1.6)
    # The set drain sits right over the latch's hold stripe.
    set_x = snap(latch_x - 0.44)
    mirror_x = snap(latch_x + 5.1)
    mirror_dummy_x = snap(mirror_x - ISLAND - mirror_dummy)
    mirror_line_x = snap(mirror_x - ISLAND / 2)
    # The reference drain sits right under the mirror line in the gap before the mirror rows.
    reference_x = snap(mirror_line_x - mirror_dummy + 0.145)
    detect_x = snap(reference_x + mirror_dummy + CLEAR)
    mirror_right = snap(mirror_x + mos_width(MIRROR_LENGTH, 6) + ISLAND + mirror_dummy)
    ring_right = snap(max(mirror_right, detect_x + 15 + 0.49) + CLEAR)

    # The p ring runs under the met2 pins, which keeps the delay resistor above the rows within 60 um.
    n_ring_bottom = 0.2 + RING
    n_bottom = snap(n_ring_bottom + CLEAR)
    n_ring_top = snap(n_bottom + 5 + 0.49 + CLEAR)
    on_y = snap(n_ring_top + RING + 0.6)
    holdb_y = snap(on_y + 0.8)
    hold_y = snap(holdb_y + 0.8)
    p_ring_bottom = snap(hold_y + 0.6 + RING)
    p_strap = snap(p_ring_bottom + CLEAR)
    lower_top = snap(p_strap + p_lower_terms["gate"][0].top + 0.04)
    vdd_bar_y = snap(lower_top + ROW_GAP / 2)
    upper_bottom = snap(lower_top + ROW_GAP)
    p_ring_top = snap(upper_bottom + MIRROR_FINGER + 0.49 + 0.35)

    def put(device, terms, x, nmos):
        """Place a device and return its terminals in cell coordinates."""
        if nmos:
            trans = place(cell, device, x, n_bottom)
        else:
            extent = terms["gate"][0].top + 0.04
            trans = place(cell, device, x, snap(p_strap + extent), mirror_y=True)
        return moved(trans, terms)

    n_dummy_left = put(n_dummy, n_dummy_terms, snap(gate_x - ISLAND - short), True)
    n_pair = put(n_gate, n_gate_terms, gate_x, True)
    n_dummy_right = put(n_dummy, n_dummy_terms, snap(gate_x + mos_width(GATE_LENGTH, 2) + ISLAND), True)
    p_dummy_left = put(p_dummy, p_dummy_terms, snap(p_gate_x - ISLAND - short), False)
    p_pair = put(p_gate, p_gate_terms, p_gate_x, False)
    p_dummy_right = put(p_dummy, p_dummy_terms, snap(p_gate_x + mos_width(GATE_LENGTH, 4) + ISLAND), False)
    lag_n = put(n_lag, n_lag_terms, lag_x, True)
    lag_p = put(p_lag, p_lag_terms, lag_x, False)
    inverter2_n = put(n_inverter2, n_inverter2_terms, inverter2_x, True)
    inverter2_p = put(p_inverter2, p_inverter2_terms, inverter2_x, False)
    inverter1_n = put(n_inverter1, n_inverter1_terms, inverter1_x, True)
    inverter1_p = put(p_inverter1, p_inverter1_terms, inverter1_x, False)
    # The two latch devices share their middle stripe, the latch node.
    stack_top = put(n_latch, n_latch_terms, latch_x, True)
    stack_foot = put(n_latch, n_latch_terms, snap(latch_x + latch_pitch), True)
    set_p = put(p_set, p_set_terms, set_x, False)
    reference_n = put(n_reference, n_reference_terms, reference_x, True)
    # The detector lies on its side, its source along the vss rail, drain on top and gate at the right.
    detect_trans = db.DCplxTrans(1, 90, True, detect_x, n_bottom)
    cell.insert(db.DCellInstArray(n_detect.cell_index(), detect_trans))
    detector_n = moved(detect_trans, n_detect_terms)

    # The mirror is folded into two rows about a vdd bar, the lower row gated at its foot and the
    # upper row at its head, each with a dummy at each end.
    lower = put(p_lower, p_lower_terms, mirror_x, False)
    lower_dummies = [put(p_mirror_dummy, p_mirror_dummy_terms, mirror_dummy_x, False),
                     put(p_mirror_dummy, p_mirror_dummy_terms, snap(mirror_x + mos_width(MIRROR_LENGTH, 6) + ISLAND), False)]
    upper = moved(place(cell, p_upper, mirror_x, upper_bottom), p_upper_terms)
    upper_dummies = [moved(place(cell, p_mirror_dummy, x, upper_bottom), p_mirror_dummy_terms)
                     for x in (mirror_dummy_x, snap(mirror_x + mos_width(MIRROR_LENGTH, 5) + ISLAND))]

    # The lvtn of each gate, its dummies and the lag reset is drawn as one piece, because the
    # islands sit closer than the lvtn spacing.
    for row, lag in (((n_dummy_left, n_dummy_right), lag_n), ((p_dummy_left, p_dummy_right), lag_p)):
        left = row[0]["gate"][0]
        low = min(shape.bottom for device in row for shape in device["source"] + device["drain"])
        high = max(shape.top for device in row for shape in device["source"] + device["drain"])
        box(cell, "lvtn", left.left - 0.5, low - 0.3, lag["drain"][0].right + 0.195, high + 0.3)
    # Implants closer than their spacing are bridged the same way.
    box(cell, "nsdm", latch_x - 0.125, n_bottom - 0.125, detect_x + 15.125, n_bottom + 5.125)
    box(cell, "psdm", mirror_dummy_x - 0.125, lower_top, mirror_right + 0.125, upper_bottom)
    for left, right in ((p_dummy_right, lag_p), (inverter1_p, set_p)):
        stripes = right["source"] + right["drain"]
        box(cell, "psdm", max(s.right for s in left["source"] + left["drain"]), min(s.bottom for s in stripes) - 0.3,
            min(s.left for s in stripes), max(s.top for s in stripes) + 0.3)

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
    stretch(cell, reference_n["source"][0], vss_rail.top)
    detect_source = detector_n["source"][0]
    box(cell, "met1", detect_source.left, vss_rail.top, detect_source.right, detect_source.top)
    for device in (inverter2_p, inverter1_p, set_p):
        stretch(cell, device["source"][0], vdd_rail.bottom)
    tie_dummy(cell, n_dummy_left, "left", vss_rail.top)
    tie_dummy(cell, n_dummy_right, "right", vss_rail.top)
    tie_dummy(cell, p_dummy_left, "left", vdd_rail.bottom)
    tie_dummy(cell, p_dummy_right, "right", vdd_rail.bottom)
    for row in (lower, upper):
        for stripe in row["source"]:
            stretch(cell, stripe, vdd_bar_y)
    for left, right in (lower_dummies, upper_dummies):
        tie_dummy(cell, left, "left", vdd_bar_y)
        tie_dummy(cell, right, "right", vdd_bar_y)
    hline(cell, "met1", mirror_dummy_x, n_sides[3].right, vdd_bar_y, 0.3)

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

    # LAG RESET
    # lag rises from its pin over the right stripes, and the left stripes reach the vcm strap of the
    # PMOS pair above its right dummy.
    n_lag_vcm, n_lag_lag = lag_n["source"][0], lag_n["drain"][0]
    p_lag_vcm, p_lag_lag = lag_p["source"][0], lag_p["drain"][0]
    for stripe in (n_lag_vcm, n_lag_lag, p_lag_vcm, p_lag_lag):
        stripe_via(cell, stripe)
    ports["lag"] = snap(centre_x(n_lag_lag))
    vline(cell, "met2", ports["lag"], PIN_HEIGHT - 0.1, centre_y(p_lag_lag), STRIPE_LINE)
    lag_vcm_x = centre_x(n_lag_vcm)
    vline(cell, "met2", lag_vcm_x, centre_y(n_lag_vcm), strap_y + STRIPE_LINE / 2, STRIPE_LINE)
    strap_end_x = centre_x(p_outer_right)
    hline(cell, "met2", strap_end_x - STRIPE_LINE / 2, lag_vcm_x + STRIPE_LINE / 2, strap_y, STRIPE_LINE)
    via_stack(cell, "met1", "met2", strap_end_x - 0.13, strap_y - 0.15, strap_end_x + 0.13, strap_y + 0.15)
    # reset and resetb come down from the delay above, resetb to the PMOS gate in the old column
    # and reset beside it through the PMOS row and the channel to the NMOS gate.
    resetb_x = lag_gate_x
    reset_x = snap(lag_gate_x + 0.5)
    gate_via(cell, lag_n["gate"][0], reset_x)
    gate_via(cell, lag_p["gate"][0], resetb_x)

    # INVERTERS
    inverter_risers(cell, inverter2_n, inverter2_p, inverter2_x, holdb_y, on_y)
    inverter_risers(cell, inverter1_n, inverter1_p, inverter1_x, hold_y, holdb_y)

    # LATCH
    # The latch's hold stripe and the set drain share one riser, which takes the hold track.
    latch_hold = stack_top["source"][0]
    set_drain = set_p["drain"][0]
    latch_hold_x = centre_x(latch_hold)
    stripe_via(cell, latch_hold)
    stripe_via(cell, set_drain)
    vline(cell, "met2", latch_hold_x, centre_y(latch_hold), centre_y(set_drain), STRIPE_LINE)
    track_via(cell, latch_hold_x, hold_y, STRIPE_LINE)
    latch_holdb_x = snap(centre_x(stack_top["gate"][0]) + 0.06)
    gate_via(cell, stack_top["gate"][0], latch_holdb_x)
    vline(cell, "met2", latch_holdb_x, centre_y(stack_top["gate"][0]), holdb_y + TRACK / 2)
    track_via(cell, latch_holdb_x, holdb_y)
    # pdb rises from its pin through the lower latch gate to the set gate.
    pdb_x = snap(centre_x(stack_foot["gate"][0]))
    via_stack(cell, "met1", "met2", pdb_x - 0.15, stack_foot["gate"][0].bottom, pdb_x + 0.15, stack_foot["gate"][0].top)
    gate_via(cell, set_p["gate"][0], pdb_x)
    vline(cell, "met2", pdb_x, 0, centre_y(set_p["gate"][0]))
    ports["pdb"] = pdb_x
    # The stack node leaves the lower latch device on met3, in the gap before the reference device.
    stack_stripe = stack_foot["drain"][0]
    stack_x = snap(stack_stripe.right + 0.175)
    box(cell, "met1", stack_stripe.left, stack_stripe.bottom, stack_x + 0.15, stack_stripe.top)
    via_stack(cell, "met1", "met3", stack_x - 0.15, stack_stripe.bottom, stack_x + 0.15, stack_stripe.top)

    # RELEASE DETECTOR
    # Lower row vdd|H|vdd|M|vdd|H|vdd and upper row vdd|M|vdd|H|vdd|M, which puts the five diode
    # fingers and the six hold fingers about one centre. The diode stripes join their gate straps,
    # and both straps and the reference drain meet on one line left of the rows.
    lower_hold = [lower["drain"][0], lower["drain"][2]]
    lower_diode = lower["drain"][1]
    upper_diode = [upper["drain"][0], upper["drain"][2]]
    upper_hold = upper["drain"][1]
    lower_gate, upper_gate = lower["gate"][0], upper["gate"][0]
    stretch(cell, lower_diode, centre_y(lower_gate))
    stretch(cell, upper_diode[0], centre_y(upper_gate))
    tie_gate(cell, upper_gate, upper_diode[1])
    reference_drain = reference_n["drain"][0]
    stripe_via(cell, reference_drain)
    gate_via(cell, lower_gate, mirror_line_x)
    gate_via(cell, upper_gate, mirror_line_x)
    vline(cell, "met2", mirror_line_x, centre_y(reference_drain), centre_y(upper_gate))

    # hold joins the lower row on a met2 bar, rises to the upper row and drops to the detector drain.
    for stripe in lower_hold + [upper_hold]:
        stripe_via(cell, stripe)
    hold_bar_y = centre_y(lower_hold[0])
    hline(cell, "met2", centre_x(lower_hold[0]) - LINE / 2, centre_x(lower_hold[1]) + LINE / 2, hold_bar_y, LINE)
    vline(cell, "met2", centre_x(upper_hold), hold_bar_y, centre_y(upper_hold))
    hold_x = centre_x(lower_hold[0])
    detect_drain = detector_n["drain"][0]
    via_stack(cell, "met1", "met2", hold_x - 0.2, detect_drain.bottom, hold_x + 0.2, detect_drain.top)
    vline(cell, "met2", hold_x, centre_y(detect_drain), hold_bar_y)
    track_via(cell, hold_x, hold_y)

    # CHANNEL
    hline(cell, "met1", on_gate_x - 0.2, centre_x(inverter2_n["drain"][0]) + 0.2, on_y)
    hline(cell, "met1", holdb_gate_x - 0.2, latch_holdb_x + 0.2, holdb_y)
    hline(cell, "met1", inverter1_x - GATE_REACH - 0.2, hold_x + 0.2, hold_y)

    # BIAS AND SUPPLY PINS
    detect_gate = detector_n["gate"][0]
    vbn_x = snap(centre_x(detect_gate))
    via_stack(cell, "met1", "met2", detect_gate.left, centre_y(detect_gate) - 0.5, detect_gate.right, centre_y(detect_gate) + 0.5)
    vline(cell, "met2", vbn_x, 0, centre_y(detect_gate))
    ports["vbn"] = vbn_x

    reference_gate = reference_n["gate"][0]
    vbc_x = snap(centre_x(reference_gate))
    via_stack(cell, "met1", "met2", vbc_x - 0.25, reference_gate.bottom, vbc_x + 0.25, reference_gate.top)
    vline(cell, "met2", vbc_x, 0, centre_y(reference_gate))
    ports["vbc"] = vbc_x

    vss_x = snap(inverter2_x + 1.3)
    vline(cell, "met2", vss_x, 0, vss_rail.top, PIN)
    via_stack(cell, "met1", "met2", vss_x - PIN / 2, vss_rail.bottom, vss_x + PIN / 2, vss_rail.top)
    ports["vss"] = vss_x

    # vdd rises over the detector, right of the hold riser, to the lower side of the n ring.
    vdd_x = snap(hold_x + 2.0)
    vdd_bottom = n_sides[0]
    vline(cell, "met2", vdd_x, 0, vdd_bottom.top, PIN)
    via_stack(cell, "met1", "met2", vdd_x - PIN / 2, vdd_bottom.bottom, vdd_x + PIN / 2, vdd_bottom.top)
    ports["vdd"] = vdd_x

    # DELAYED RESET
    # on charges the gate capacitor through the resistor, and two inverters square the delayed node
    # up into resetb and reset. The inverters' PMOS sit in a small n ring on the rows' n ring, their
    # NMOS and the capacitor in a p ring above it, all gates facing a channel between the two rings.
    base = n_sides[1].top
    inverter_width = mos_width(DELAY_LENGTH, 1)
    delay_n_bottom = snap(base + RING_GAP + RING)
    delay_p_row = snap(delay_n_bottom + CLEAR)
    inverter3_x = snap(ring_left + 0.3 + GATE_REACH + 0.16)   # input via 0.3 inside the rings
    inverter4_x = snap(inverter3_x + 2.0 + DELAY_LENGTH - 0.15)
    delay_n_right = snap(inverter4_x + inverter_width + CLEAR)
    delay_n_top = snap(delay_p_row + 1 + 0.49 + 0.35)
    reset_y = snap(delay_n_top + RING + 0.6)
    resetb_y = snap(reset_y + 0.8)
    delayed_y = snap(resetb_y + 0.8)
    delay_p_bottom = snap(delayed_y + 0.6 + RING)
    delay_strap = snap(delay_p_bottom + CLEAR)
    capacitor_x = snap(inverter4_x + inverter_width + 1.5)
    delay_p_right = snap(capacitor_x + mos_width(12, 1) + CLEAR)
    delay_p_top = snap(delay_strap + n_capacitor_terms["gate"][0].top + 0.04 + CLEAR)

    delay_n_ring, delay_n_sides = ring(layout, "n", ring_left, delay_n_bottom, delay_n_right, delay_n_top)
    place(cell, delay_n_ring, 0, 0)
    delay_p_ring, delay_p_sides = ring(layout, "p", ring_left, delay_p_bottom, delay_p_right, delay_p_top)
    place(cell, delay_p_ring, 0, 0)
    # The small n ring hangs on the rows' n ring through met1 across the gap between their taps,
    # where the nsdm is bridged too.
    bridge = delay_n_sides[0]
    box(cell, "met1", bridge.left, n_sides[1].bottom, bridge.right, bridge.top)
    box(cell, "nsdm", bridge.left - 0.125, n_sides[1].top, bridge.right + 0.125, bridge.bottom)

    def flipped(device, terms, x):
        """NMOS of the delay with its gate facing down into the delay channel."""
        trans = place(cell, device, x, snap(delay_strap + terms["gate"][0].top + 0.04), mirror_y=True)
        return moved(trans, terms)

    inverter3_p = moved(place(cell, p_delay_inverter, inverter3_x, delay_p_row), p_delay_inverter_terms)
    inverter4_p = moved(place(cell, p_delay_inverter, inverter4_x, delay_p_row), p_delay_inverter_terms)
    inverter3_n = flipped(n_delay_inverter, n_delay_inverter_terms, inverter3_x)
    inverter4_n = flipped(n_delay_inverter, n_delay_inverter_terms, inverter4_x)
    capacitor = flipped(n_capacitor, n_capacitor_terms, capacitor_x)
    for device in (inverter3_p, inverter4_p):
        stretch(cell, device["source"][0], delay_n_sides[0].top)
    for stripe in (inverter3_n["source"][0], inverter4_n["source"][0], capacitor["source"][0], capacitor["drain"][0]):
        stretch(cell, stripe, delay_p_sides[1].bottom)
    inverter3_in, inverter3_out = inverter_risers(cell, inverter3_n, inverter3_p, inverter3_x, delayed_y, resetb_y)
    _, inverter4_out = inverter_risers(cell, inverter4_n, inverter4_p, inverter4_x, resetb_y, reset_y)

    # reset and resetb drop from their tracks to the lag gates.
    hline(cell, "met1", inverter4_out - 0.2, reset_x + 0.2, reset_y)
    hline(cell, "met1", inverter3_out - 0.2, resetb_x + 0.2, resetb_y)
    track_via(cell, reset_x, reset_y)
    track_via(cell, resetb_x, resetb_y)
    vline(cell, "met2", reset_x, centre_y(lag_n["gate"][0]), reset_y + TRACK / 2)
    vline(cell, "met2", resetb_x, centre_y(lag_p["gate"][0]), resetb_y + TRACK / 2)

    # The resistor's two ends are at its foot, on in the last body and delayed in the first, and
    # both are reached on met2 under the heads from the left.
    block_right = snap(ring_right + RING + 0.18)
    xs, body_bottom, body_top = delay_resistor(cell, snap(block_right - 0.2 - RESISTOR_WIDTH / 2), snap(base + RESISTOR_CLEAR))
    head_bottom = body_bottom - HEAD
    on_run_y = snap(head_bottom + 0.5)
    delayed_run_y = snap(head_bottom + 1.5)
    on_drain = inverter2_p["drain"][0]
    on_x = centre_x(on_drain)
    vline(cell, "met2", on_x, centre_y(on_drain), on_run_y + LINE / 2, STRIPE_LINE)
    hline(cell, "met2", on_x - STRIPE_LINE / 2, xs[SEGMENTS] + 0.13, on_run_y, LINE)
    via_stack(cell, "met1", "met2", xs[SEGMENTS] - 0.13, on_run_y - 0.15, xs[SEGMENTS] + 0.13, on_run_y + 0.15)
    delayed_x = snap(reset_x + 0.8)
    hline(cell, "met1", inverter3_in - 0.2, delayed_x + 0.2, delayed_y)
    track_via(cell, delayed_x, delayed_y)
    gate_via(cell, capacitor["gate"][0], delayed_x)
    vline(cell, "met2", delayed_x, delayed_run_y - LINE / 2, centre_y(capacitor["gate"][0]))
    hline(cell, "met2", delayed_x - LINE / 2, xs[1] + 0.13, delayed_run_y, LINE)
    via_stack(cell, "met1", "met2", xs[1] - 0.13, delayed_run_y - 0.15, xs[1] + 0.13, delayed_run_y + 0.15)

    # The left dummy ties to the p ring in met1, the right one to the left one over the upper heads.
    hline(cell, "met1", delay_p_sides[3].left, xs[0] + 0.125, centre_y(delay_p_sides[3]), LINE)
    dummy_run_y = snap(body_top + 1.0)
    hline(cell, "met2", xs[0] - 0.13, xs[-1] + 0.13, dummy_run_y, LINE)
    for x in (xs[0], xs[-1]):
        via_stack(cell, "met1", "met2", x - 0.13, dummy_run_y - 0.15, x + 0.13, dummy_run_y + 0.15)

    # vss reaches the delay's p ring on met2 over the left sides of the rings.
    vss_riser_x = snap(ring_left - RING / 2)
    riser_ends = [centre_y(p_sides[2]), centre_y(delay_p_sides[2])]
    for y in riser_ends:
        via_stack(cell, "met1", "met2", vss_riser_x - 0.15, y - 0.3, vss_riser_x + 0.15, y + 0.3)
    vline(cell, "met2", vss_riser_x, riser_ends[0], riser_ends[1])

    # LATCH SINK
    # The sink's left stripe, on stack, sits right over the stack riser, and its right stripe
    # ties to its ring. Its p ring hangs on the delay's p ring through met1 across the gap.
    sink_x = snap(stack_x - STRIPE_LINE / 2 - 0.015)
    sink_ring_bottom = snap(delay_p_sides[1].top + RING_GAP + RING)
    sink_bottom = snap(sink_ring_bottom + CLEAR)
    sink_ring_top = snap(sink_bottom + n_sink_terms["gate"][0].top + 0.04 + CLEAR)
    sink_ring, sink_sides = ring(layout, "p", snap(sink_x - CLEAR), sink_ring_bottom,
                                 snap(sink_x + mos_width(1, 1) + CLEAR), sink_ring_top)
    place(cell, sink_ring, 0, 0)
    bridge = sink_sides[0]
    box(cell, "met1", bridge.left, delay_p_sides[1].bottom, bridge.right, bridge.top)
    box(cell, "psdm", bridge.left - 0.125, delay_p_sides[1].top, bridge.right + 0.125, bridge.bottom)
    sink = moved(place(cell, n_sink, sink_x, sink_bottom), n_sink_terms)
    sink_stack, sink_vss = sink["source"][0], sink["drain"][0]
    stretch(cell, sink_vss, sink_sides[0].top)
    via_stack(cell, "met1", "met3", sink_stack.left, sink_stack.bottom, sink_stack.right, snap(sink_stack.bottom + 1.0))
    vline(cell, "met3", stack_x, centre_y(stack_stripe), snap(sink_stack.bottom + 0.5), 0.4)

    # vbn reaches the sink's gate on met3 from the detector's gate, up between the delay and the resistor.
    sink_gate = sink["gate"][0]
    via_stack(cell, "met1", "met3", sink_gate.left, sink_gate.bottom, sink_gate.right, sink_gate.top)
    via_stack(cell, "met2", "met3", detect_gate.left, centre_y(detect_gate) - 0.5, detect_gate.right, centre_y(detect_gate) + 0.5)
    vbn_run_x = snap(sink_sides[3].right + 3.0)
    hline(cell, "met3", vbn_run_x - 0.2, vbn_x, centre_y(detect_gate))
    vline(cell, "met3", vbn_run_x, centre_y(detect_gate), centre_y(sink_gate), 0.4)
    hline(cell, "met3", centre_x(sink_gate), vbn_run_x + 0.2, centre_y(sink_gate))

    # PINS
    for name in ("a", "b", "vcm"):
        x = ports[name]
        vline(cell, "met2", x, PIN_HEIGHT - 0.1, fan_y + STRIPE_LINE / 2, STRIPE_LINE)
    pins = {name: db.DBox(snap(x - PIN / 2), 0, snap(x + PIN / 2), PIN_HEIGHT) for name, x in ports.items()}
    for pin in pins.values():
        box(cell, "met2", pin.left, pin.bottom, pin.right, pin.top)
    return cell, {name: pins[name] for name in PORTS}


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
    for name, pin in sorted(pins.items(), key=lambda item: item[1].left):
        print(f"  {name:6s} x {pin.left:.3f} .. {pin.right:.3f}")
