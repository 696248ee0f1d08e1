import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, centre_x, centre_y, gate_via, hline, mos, mos_width, place, ring, snap, stretch, stripe_via, tie_gate, via_stack, vline, write_block  # noqa: E402

CELL = "nbq_bias"
PORTS = ["iref", "code0", "code1", "code2", "code3", "code4", "pd", "vbn", "vbp", "vbc", "itune", "pdb", "vdd", "vss"]

RING = 0.41
CLEAR = 0.6          # diffusion to ring
ISLAND = 0.7         # matched device to its dummy
LINE = 0.3           # met2 riser
PIN = 0.6
PIN_HEIGHT = 1.2
TRACK = 0.4          # met1 track in the channel between the NMOS and PMOS rings
TRACK_PITCH = 0.8
BUS = 0.32           # met2 track in a DAC channel
BUS_PITCH = 0.7
GATE_REACH = 0.35    # gate via centre beyond the diffusion edge
SWITCH_PITCH = 2.0
LEFT = 1.0           # inner left edge of every ring

# DAC ARRAY
# Each entry is one drain stripe, shared by the two unit fingers beside it. bit0 is a single
# finger and so ends its row on its own drain.
UPPER_A = ["bit4", "ref", "bit3", "base", "base", "bit3", "ref", "bit4"]
LOWER_A = ["ref", "bit4", "bit2", "base", "bit2", "bit4", "ref"]
UPPER_B = ["bit4", "ref", "ref", "bit1", "ref", "ref", "bit4", "bit0"]
LOWER_B = ["base", "bit3", "ref", "bit4", "bit4", "ref", "bit3", "base"]
UNIT_NET = {"ref": "vref", "base": "nbase", "bit0": "nbit0", "bit1": "nbit1", "bit2": "nbit2", "bit3": "nbit3", "bit4": "nbit4"}
# channel tracks, bottom to top
CHANNEL_A = ["nbit4", "nbit3", "vss", "vref", "nbase", "nbit2"]
CHANNEL_B = ["nbit4", "nbit3", "nbase", "vss", "vref", "nbit1", "nbit0"]
# switches left to right: name, source net, gate net, width
SWITCHES = [
    ("base", "nbase", "pdb", 2),
    ("bit0", "nbit0", "code0", 2),
    ("bit1", "nbit1", "code1", 2),
    ("bit2", "nbit2", "code2", 2),
    ("bit3", "nbit3", "code3", 2),
    ("bit4", "nbit4", "code4", 4),
]

# tracks of the channel between the rings, bottom to top
CHANNEL = ["vbpc", "vbn", "vbp", "vbc", "vbd", "pd", "pdb"]


def strap_via(cell, gate, x):
    via_stack(cell, "met1", "met2", snap(x - 0.25), gate.bottom, snap(x + 0.25), gate.top)


def stripes_of(terms):
    return sorted(terms["source"] + terms["drain"], key=lambda s: s.left)


def draw(layout):
    cell = layout.create_cell(CELL)
    pins = {}
    taps = {net: [] for net in CHANNEL}

    def put(device, terms, x, y, mirrored=False):
        """Place a device, its diffusion bottom at y, or flipped with its gate strap line at y."""
        if mirrored:
            trans = place(cell, device, x, snap(y + terms["gate"][0].top + 0.04), mirror_y=True)
        else:
            trans = place(cell, device, x, y)
        return {key: [trans * shape for shape in value] for key, value in terms.items()}

    # DEVICES
    unit_dummy, unit_dummy_terms = mos(layout, "nfet_01v8", 1, 4, 1)
    mirror, mirror_terms = mos(layout, "nfet_01v8", 15, 4, 8, dummies=True)
    tail_copy, tail_copy_terms = mos(layout, "nfet_01v8", 5, 2, 4, dummies=True)
    cascode, cascode_terms = mos(layout, "nfet_01v8_lvt", 10, 1, 4)
    n_off, n_off_terms = mos(layout, "nfet_01v8", 1, 0.15, 1)
    n_inverter, n_inverter_terms = mos(layout, "nfet_01v8", 0.5, 0.15, 1)
    switch2, switch2_terms = mos(layout, "nfet_01v8", 2, 0.15, 1)
    switch4, switch4_terms = mos(layout, "nfet_01v8", 4, 0.15, 1)
    series, series_terms = mos(layout, "nfet_01v8", 5, 0.15, 2)
    load, load_terms = mos(layout, "pfet_01v8", 4, 2, 6, dummies=True)
    diodes, diodes_terms = mos(layout, "pfet_01v8", 8, 2, 8)
    single, single_terms = mos(layout, "pfet_01v8", 8, 2, 1)
    p_off, p_off_terms = mos(layout, "pfet_01v8", 1, 0.15, 1)
    unit_pitch = snap(4 + 0.29)
    half_pitch = snap(unit_pitch / 2)
    unit_dummy_width = mos_width(4, 1)
    small = mos_width(0.15, 1)

    # FLOORPLAN
    # From the bottom: pins, the NMOS ring with the vbn, vbp and vbc mirrors and the vbp cascode, the
    # channel, the PMOS ring on the DAC diode, and the DAC ring with its switches at the right end.
    n_ring_bottom = 2.4
    n_bottom = snap(n_ring_bottom + CLEAR)
    n_ring_top = snap(n_bottom + 15 + 0.51 + CLEAR)
    channel_y = {net: snap(n_ring_top + RING + CLEAR + TRACK / 2 + index * TRACK_PITCH) for index, net in enumerate(CHANNEL)}
    p_ring_bottom = snap(channel_y[CHANNEL[-1]] + TRACK / 2 + CLEAR + RING)
    p_strap = snap(p_ring_bottom + CLEAR)
    p_ring_top = snap(p_strap + 0.51 + 8 + 0.13 + CLEAR)
    dac_bottom = snap(p_ring_top + RING + 0.18 + 0.9 + RING)
    lower_b_line = snap(dac_bottom + CLEAR)
    lower_b_top = snap(lower_b_line + 0.51 + 1)
    bus_b = {net: snap(lower_b_top + 0.7 + index * BUS_PITCH) for index, net in enumerate(CHANNEL_B)}
    upper_b_bottom = snap(bus_b[CHANNEL_B[-1]] + 0.7)
    lower_a_line = snap(upper_b_bottom + 1 + 0.51 + 0.6)
    lower_a_top = snap(lower_a_line + 0.51 + 1)
    bus_a = {net: snap(lower_a_top + 0.7 + index * BUS_PITCH) for index, net in enumerate(CHANNEL_A)}
    upper_a_bottom = snap(bus_a[CHANNEL_A[-1]] + 0.7)
    dac_top = snap(upper_a_bottom + 1 + 0.51 + CLEAR)

    # NMOS MIRRORS
    # xmn and xmnl share one row on vbn, drains vbn|vbpc|vbpc|vbn.
    mirror_x = snap(LEFT + CLEAR)
    mirror_n = put(mirror, mirror_terms, mirror_x, n_bottom)
    tail_copy_x = snap(mirror_x + mos_width(4, 10) + 0.8)
    tail_copy_n = put(tail_copy, tail_copy_terms, tail_copy_x, n_bottom)
    small_x = snap(tail_copy_x + mos_width(2, 6) + CLEAR + 1.0)
    n_off_x = [small_x, snap(small_x + 2.2)]
    inverter_x = snap(small_x + 4.4)
    vbn_off = put(n_off, n_off_terms, n_off_x[0], n_bottom)
    vbc_off = put(n_off, n_off_terms, n_off_x[1], n_bottom)
    inverter_n = put(n_inverter, n_inverter_terms, inverter_x, n_bottom)
    cascode_x = snap(inverter_x + 6.0)
    cascode_n = put(cascode, cascode_terms, cascode_x, n_bottom)

    # PMOS DIODES
    # The DAC diode and its copies share one diffusion with drains dac|vbn|vbc|dac|vbn on the even
    # stripes, which puts each single finger at an end; xmpt is an island of its own beside it.
    load_x = snap(LEFT + 2.0)
    load_p = put(load, load_terms, load_x, p_strap, True)
    dummy_left_x = snap(load_x + mos_width(2, 8) + ISLAND)
    diodes_x = snap(dummy_left_x + mos_width(2, 1) + ISLAND)
    tune_x = snap(diodes_x + mos_width(2, 8) + ISLAND)
    dummy_right_x = snap(tune_x + mos_width(2, 1) + ISLAND)
    dummy_left_p = put(single, single_terms, dummy_left_x, p_strap, True)
    diodes_p = put(diodes, diodes_terms, diodes_x, p_strap, True)
    tune_p = put(single, single_terms, tune_x, p_strap, True)
    dummy_right_p = put(single, single_terms, dummy_right_x, p_strap, True)
    p_off_x = [snap(inverter_x + 2.2), snap(inverter_x + 4.4)]
    inverter_p = put(p_off, p_off_terms, inverter_x, p_strap, True)
    vbp_off = put(p_off, p_off_terms, p_off_x[0], p_strap, True)
    vbd_off = put(p_off, p_off_terms, p_off_x[1], p_strap, True)
    p_right = snap(inverter_x + 4.4 + small + CLEAR)

    # DAC ROWS
    dac_x = snap(LEFT + CLEAR + unit_dummy_width + ISLAND)
    rows = [
        (UPPER_A, dac_x, upper_a_bottom, False, bus_a),
        (LOWER_A, snap(dac_x + half_pitch), lower_a_line, True, bus_a),
        (UPPER_B, snap(dac_x + 3 * half_pitch), upper_b_bottom, False, bus_b),
        (LOWER_B, dac_x, lower_b_line, True, bus_b),
    ]
    placed_rows = []
    dac_right = 0
    for pattern, x, y, mirrored, bus in rows:
        fingers = 2 * len(pattern) - (1 if pattern[-1] == "bit0" else 0)
        row, row_terms = mos(layout, "nfet_01v8", 1, 4, fingers)
        terms = put(row, row_terms, x, y, mirrored)
        right = snap(x + mos_width(4, fingers))
        left_dummy = put(unit_dummy, unit_dummy_terms, snap(x - ISLAND - unit_dummy_width), y, mirrored)
        right_dummy = put(unit_dummy, unit_dummy_terms, snap(right + ISLAND), y, mirrored)
        dac_right = max(dac_right, snap(right + ISLAND + unit_dummy_width))
        placed_rows.append((pattern, terms, left_dummy, right_dummy, mirrored, bus))

    # switch row, flipped like the lower rows, with the series switch and its off device at the end
    switch_x = snap(dac_right + 1.3)
    switch_rows = []
    for index, (name, source_net, gate_net, width) in enumerate(SWITCHES):
        device, terms = (switch4, switch4_terms) if width == 4 else (switch2, switch2_terms)
        switch_rows.append((name, source_net, gate_net, put(device, terms, snap(switch_x + index * SWITCH_PITCH), lower_b_line, True)))
    series_x = snap(switch_x + len(SWITCHES) * SWITCH_PITCH)
    series_n = put(series, series_terms, series_x, lower_b_line, True)
    ref_off_x = snap(series_x + 2.0)
    ref_off_n = put(n_off, n_off_terms, ref_off_x, lower_b_line, True)
    right_edge = snap(ref_off_x + small + CLEAR)

    # RINGS
    n_ring, n_sides = ring(layout, "p", LEFT, n_ring_bottom, right_edge, n_ring_top)
    place(cell, n_ring, 0, 0)
    p_ring, p_sides = ring(layout, "n", LEFT, p_ring_bottom, p_right, p_ring_top)
    place(cell, p_ring, 0, 0)
    dac_ring, dac_sides = ring(layout, "p", LEFT, dac_bottom, right_edge, dac_top)
    place(cell, dac_ring, 0, 0)
    vss_rail = n_sides[0]
    vdd_rail = p_sides[1]

    # NMOS SUPPLY AND DUMMIES
    for stripe in mirror_n["source"] + mirror_n["dummy"] + tail_copy_n["source"] + tail_copy_n["dummy"]:
        stretch(cell, stripe, vss_rail.top)
    for device in (vbn_off, vbc_off, inverter_n):
        stretch(cell, device["source"][0], vss_rail.top)

    # PMOS SUPPLY AND DUMMIES
    for stripe in load_p["source"] + load_p["dummy"] + diodes_p["drain"]:
        stretch(cell, stripe, vdd_rail.bottom)
    stretch(cell, tune_p["source"][0], vdd_rail.bottom)
    for device, outer in ((dummy_left_p, 0), (dummy_right_p, -1)):
        stripes = stripes_of(device)
        for stripe in stripes:
            stretch(cell, stripe, vdd_rail.bottom)
        tie_gate(cell, device["gate"][0], stripes[outer])
    for device in (inverter_p, vbp_off, vbd_off):
        stretch(cell, device["source"][0], vdd_rail.bottom)

    def up(net, x, start, width=LINE):
        """Riser from a device below the channel up to its track."""
        y = channel_y[net]
        vline(cell, "met2", x, start, y + TRACK / 2, width)
        via_stack(cell, "met1", "met2", snap(x - width / 2), y - TRACK / 2, snap(x + width / 2), y + TRACK / 2)
        taps[net].append(x)

    def down(net, x, start, width=LINE):
        """Riser from a device above the channel down to its track."""
        y = channel_y[net]
        vline(cell, "met2", x, y - TRACK / 2, start, width)
        via_stack(cell, "met1", "met2", snap(x - width / 2), y - TRACK / 2, snap(x + width / 2), y + TRACK / 2)
        taps[net].append(x)

    def pin(name, x, top):
        vline(cell, "met2", x, 0, top, PIN)
        pins[name] = db.DBox(snap(x - PIN / 2), 0, snap(x + PIN / 2), PIN_HEIGHT)

    # VBN AND VBP MIRRORS
    vbn_outer, vbp_left, vbp_right, vbn_inner = sorted(mirror_n["drain"], key=lambda s: s.left)
    for stripe, net in ((vbn_outer, "vbn"), (vbp_left, "vbpc"), (vbp_right, "vbpc"), (vbn_inner, "vbn")):
        stripe_via(cell, stripe)
        up(net, centre_x(stripe), centre_y(stripe))
    mirror_gate = mirror_n["gate"][0]
    vbn_x = snap(mirror_x + 4 * unit_pitch + 0.29 + 2.0)
    strap_via(cell, mirror_gate, vbn_x)
    up("vbn", vbn_x, centre_y(mirror_gate), PIN)
    pin("vbn", vbn_x, centre_y(mirror_gate))

    # VBP CASCODE
    # Its gate takes vref from the lower DAC channel on met3, which crosses the DAC's met2 tracks.
    for stripe in cascode_n["source"]:
        stripe_via(cell, stripe)
        up("vbpc", centre_x(stripe), centre_y(stripe))
    for stripe in cascode_n["drain"]:
        stripe_via(cell, stripe)
        up("vbp", centre_x(stripe), centre_y(stripe))
    vbp_drain = sorted(cascode_n["drain"], key=lambda s: s.left)[0]
    pin("vbp", centre_x(vbp_drain), centre_y(vbp_drain))
    cascode_gate = cascode_n["gate"][0]
    vref_x = snap(cascode_x + mos_width(1, 4) + 0.6)
    box(cell, "met1", cascode_gate.left, cascode_gate.bottom, snap(vref_x + 0.16), cascode_gate.top)
    via_stack(cell, "met1", "met3", snap(vref_x - 0.15), cascode_gate.bottom, snap(vref_x + 0.15), cascode_gate.top)
    vline(cell, "met3", vref_x, centre_y(cascode_gate), bus_b["vref"])
    via_stack(cell, "met2", "met3", snap(vref_x - 0.3), snap(bus_b["vref"] - BUS / 2), snap(vref_x + 0.3), snap(bus_b["vref"] + BUS / 2))

    # VBC DIODE
    for stripe in tail_copy_n["drain"]:
        stripe_via(cell, stripe)
        up("vbc", centre_x(stripe), centre_y(stripe))
    tail_copy_gate = tail_copy_n["gate"][0]
    vbc_x = snap(tail_copy_x + 2 * 2.29 + 0.29 + 1.0)
    strap_via(cell, tail_copy_gate, vbc_x)
    up("vbc", vbc_x, centre_y(tail_copy_gate), PIN)
    pin("vbc", vbc_x, centre_y(tail_copy_gate))

    # NMOS OFF DEVICES
    for device, x, net in ((vbn_off, n_off_x[0], "vbn"), (vbc_off, n_off_x[1], "vbc")):
        gate = device["gate"][0]
        gate_via(cell, gate, snap(x - GATE_REACH))
        up("pd", snap(x - GATE_REACH), centre_y(gate))
        drain = device["drain"][0]
        stripe_via(cell, drain)
        up(net, centre_x(drain), centre_y(drain))

    # INVERTER
    # One riser for the input and one for the output join the NMOS to the PMOS, take their
    # tracks on the way and run on down to the pins.
    pd_x = snap(inverter_x - 0.9)
    gate_via(cell, inverter_n["gate"][0], pd_x)
    gate_via(cell, inverter_p["gate"][0], pd_x)
    vline(cell, "met2", pd_x, 0, centre_y(inverter_p["gate"][0]), PIN)
    via_stack(cell, "met1", "met2", pd_x - PIN / 2, channel_y["pd"] - TRACK / 2, pd_x + PIN / 2, channel_y["pd"] + TRACK / 2)
    taps["pd"].append(pd_x)
    pin("pd", pd_x, PIN_HEIGHT)
    n_drain, p_drain = inverter_n["drain"][0], inverter_p["drain"][0]
    pdb_x = centre_x(n_drain)
    stripe_via(cell, n_drain)
    stripe_via(cell, p_drain)
    vline(cell, "met2", pdb_x, 0, centre_y(p_drain), PIN)
    via_stack(cell, "met1", "met2", pdb_x - PIN / 2, channel_y["pdb"] - TRACK / 2, pdb_x + PIN / 2, channel_y["pdb"] + TRACK / 2)
    taps["pdb"].append(pdb_x)
    pin("pdb", pdb_x, PIN_HEIGHT)

    # VBP DIODE
    for stripe in load_p["drain"]:
        stripe_via(cell, stripe)
        down("vbp", centre_x(stripe), centre_y(stripe))
    load_gate = load_p["gate"][0]
    load_gate_x = snap(load_x + 4 * 2.29 + 0.29 + 1.0)
    strap_via(cell, load_gate, load_gate_x)
    down("vbp", load_gate_x, centre_y(load_gate))

    # DAC DIODE AND ITS COPIES
    diode_stripes = sorted(diodes_p["source"], key=lambda s: s.left)
    for stripe, net in zip(diode_stripes, ["vbd", "vbn", "vbc", "vbd", "vbn"]):
        stripe_via(cell, stripe)
        down(net, centre_x(stripe), centre_y(stripe))
    diodes_gate = diodes_p["gate"][0]
    tune_gate = tune_p["gate"][0]
    box(cell, "met1", diodes_gate.right - 0.3, diodes_gate.bottom, tune_gate.left + 0.3, diodes_gate.top)
    diodes_gate_x = snap(diodes_x + 5 * 2.29 + 0.29 + 1.0)
    strap_via(cell, diodes_gate, diodes_gate_x)
    down("vbd", diodes_gate_x, centre_y(diodes_gate))
    tune_drain = tune_p["drain"][0]
    stripe_via(cell, tune_drain)
    pin("itune", centre_x(tune_drain), centre_y(tune_drain))

    # PMOS OFF DEVICES
    for device, x, net in ((vbp_off, p_off_x[0], "vbp"), (vbd_off, p_off_x[1], "vbd")):
        gate = device["gate"][0]
        x = snap(x - GATE_REACH)
        gate_via(cell, gate, x)
        down("pdb", x, centre_y(gate))
        drain = device["drain"][0]
        stripe_via(cell, drain)
        down(net, centre_x(drain), centre_y(drain))

    # SUPPLY PINS
    vdd_x = snap(LEFT + 1.6)
    vdd_side = p_sides[0]
    via_stack(cell, "met1", "met2", vdd_x - PIN / 2, vdd_side.bottom, vdd_x + PIN / 2, vdd_side.top)
    pin("vdd", vdd_x, vdd_side.top)
    vss_x = snap(LEFT + 7.0)
    via_stack(cell, "met1", "met2", vss_x - PIN / 2, vss_rail.bottom, vss_x + PIN / 2, vss_rail.top)
    pin("vss", vss_x, vss_rail.top)

    # DAC CHANNELS
    # Upper rows run their stripes down into the channel below them, lower rows up, each stripe to
    # the met2 track of its net. The lower row sits half a unit pitch over, so that the stripes of
    # the two rows interleave.
    bus_reach = {}

    def to_bus(stripe, net, bus):
        y = bus[net]
        stretch(cell, stripe, snap(y - BUS / 2))
        stretch(cell, stripe, snap(y + BUS / 2))
        via_stack(cell, "met1", "met2", stripe.left, snap(y - BUS / 2), stripe.right, snap(y + BUS / 2))
        key = (id(bus), net)
        left, right = bus_reach.get(key, (stripe.left, stripe.right))
        bus_reach[key] = (min(left, stripe.left), max(right, stripe.right))

    for pattern, terms, left_dummy, right_dummy, mirrored, bus in placed_rows:
        drains = sorted(terms["drain"], key=lambda s: s.left)
        for stripe, unit in zip(drains, pattern):
            to_bus(stripe, UNIT_NET[unit], bus)
        for stripe in terms["source"]:
            to_bus(stripe, "vss", bus)
        for dummy, outer in ((left_dummy, 0), (right_dummy, -1)):
            stripes = stripes_of(dummy)
            for stripe in stripes:
                to_bus(stripe, "vss", bus)
            tie_gate(cell, dummy["gate"][0], stripes[outer])

    # Each row's gate strap reaches vref through a met1 line across its own fingers, down (or up)
    # the channel onto a reference drain of the other row of the pair.
    for upper, lower in ((placed_rows[0], placed_rows[1]), (placed_rows[2], placed_rows[3])):
        bus = upper[5]
        for row, other in ((upper, lower), (lower, upper)):
            gate = row[1]["gate"][0]
            other_drains = sorted(other[1]["drain"], key=lambda s: s.left)
            candidates = [s for s, unit in zip(other_drains, other[0]) if unit == "ref" and gate.left + 0.3 < centre_x(s) < gate.right - 0.3]
            stripe = candidates[len(candidates) // 2]
            y = bus["vref"]
            if row[4]:
                box(cell, "met1", stripe.left, gate.bottom, stripe.right, snap(y + BUS / 2))
            else:
                box(cell, "met1", stripe.left, snap(y - BUS / 2), stripe.right, gate.top)

    # SWITCHES
    # Each switch sits under a met1 line that drops from its net's tracks onto its source.
    drops = {}
    switch_drains = []
    for name, source_net, gate_net, device in switch_rows:
        source, drain = device["source"][0], device["drain"][0]
        drops[source_net] = (source, device)
        switch_drains.append(drain)
    vbd_bar_y = snap(lower_b_line + 0.51 + 1.0)
    for drain in switch_drains:
        via_stack(cell, "met1", "met2", drain.left, snap(vbd_bar_y - BUS / 2), drain.right, snap(vbd_bar_y + BUS / 2))
    hline(cell, "met2", switch_drains[0].left, switch_drains[-1].right, vbd_bar_y, BUS)
    vbd_x = snap(centre_x(switch_rows[0][3]["gate"][0]) + 1.0)
    vline(cell, "met2", vbd_x, channel_y["vbd"] - TRACK / 2, vbd_bar_y)
    via_stack(cell, "met1", "met2", vbd_x - LINE / 2, channel_y["vbd"] - TRACK / 2, vbd_x + LINE / 2, channel_y["vbd"] + TRACK / 2)
    taps["vbd"].append(vbd_x)

    for name, source_net, gate_net, device in switch_rows:
        gate = device["gate"][0]
        x = snap(centre_x(gate))
        gate_via(cell, gate, x)
        if gate_net == "pdb":
            down("pdb", x, centre_y(gate))
        else:
            pin(gate_net, x, centre_y(gate))

    # series switch vref|iref|vref and its off device, joined on vref above the diffusion
    series_stripes = stripes_of(series_n)
    ref_off_stripes = stripes_of(ref_off_n)
    vref_stripes = [series_stripes[0], series_stripes[2], ref_off_stripes[0]]
    vref_bar_y = snap(max(s.top for s in vref_stripes) + 0.42)
    for stripe in vref_stripes:
        stretch(cell, stripe, vref_bar_y + 0.15)
    hline(cell, "met1", series_stripes[0].left, ref_off_stripes[0].right, vref_bar_y, 0.3)
    drops["vref"] = (series_stripes[0], series_n)
    iref_stripe = series_stripes[1]
    stripe_via(cell, iref_stripe, 2.0)
    pin("iref", centre_x(iref_stripe), centre_y(iref_stripe))
    series_gate = series_n["gate"][0]
    series_gate_x = snap(series_stripes[2].right + 0.35)
    gate_via(cell, series_gate, series_gate_x)
    down("pdb", series_gate_x, centre_y(series_gate))
    ref_off_gate = ref_off_n["gate"][0]
    ref_off_gate_x = snap(centre_x(ref_off_gate))
    gate_via(cell, ref_off_gate, ref_off_gate_x)
    down("pd", ref_off_gate_x, centre_y(ref_off_gate))
    dac_right_side = dac_sides[3]
    ground = ref_off_stripes[1]
    box(cell, "met1", ground.left, ground.bottom, dac_right_side.left, ground.top)

    # drops from the channel tracks onto the switch sources
    for net, (source, device) in drops.items():
        levels = [bus[net] for bus in (bus_a, bus_b) if net in bus]
        x = centre_x(source)
        top = max(levels)
        box(cell, "met1", source.left, source.bottom, source.right, snap(top + BUS / 2))
        for bus in (bus_a, bus_b):
            if net not in bus:
                continue
            y = bus[net]
            via_stack(cell, "met1", "met2", source.left, snap(y - BUS / 2), source.right, snap(y + BUS / 2))
            key = (id(bus), net)
            left, right = bus_reach.get(key, (source.left, source.right))
            bus_reach[key] = (min(left, source.left), max(right, source.right))

    # DAC TRACKS
    dac_left_side = dac_sides[2]
    for bus in (bus_a, bus_b):
        for net, y in bus.items():
            left, right = bus_reach[(id(bus), net)]
            if net == "vss":
                left = dac_left_side.left
                via_stack(cell, "met1", "met2", dac_left_side.left, snap(y - BUS / 2), dac_left_side.right, snap(y + BUS / 2))
            hline(cell, "met2", left, right, y, BUS)

    # DAC GROUND
    # The DAC ring reaches vss through the NMOS ring, by a met2 link clear of the PMOS ring.
    link_x = snap((p_right + RING + 0.18 + switch_x) / 2)
    dac_bottom_side = dac_sides[0]
    n_top_side = n_sides[1]
    vline(cell, "met2", link_x, n_top_side.bottom, dac_bottom_side.top, PIN)
    via_stack(cell, "met1", "met2", link_x - PIN / 2, dac_bottom_side.bottom, link_x + PIN / 2, dac_bottom_side.top)
    via_stack(cell, "met1", "met2", link_x - PIN / 2, n_top_side.bottom, link_x + PIN / 2, n_top_side.top)

    # CHANNEL TRACKS
    for net, xs in taps.items():
        hline(cell, "met1", min(xs) - 0.3, max(xs) + 0.3, channel_y[net])

    return cell, {name: pins[name] for name in PORTS}


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
    for name in PORTS:
        print(f"  {name:6s} {pins[name].left:8.3f} {pins[name].right:8.3f}")
