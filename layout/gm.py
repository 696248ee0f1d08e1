import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, hline, mos, place, ring, snap, stretch, via_stack, vline, write_block  # noqa: E402

CELL = "nbq_gm"
PORTS = ["inp", "inn", "outp", "outn", "ctl", "vbp", "vbn", "vtune", "vdd", "vss"]

LINE = 0.6           # side line and pin width
LINE_PITCH = 1.4
PIN_HEIGHT = 1.2
TRACK = 0.4
RING = 0.41
CLEAR = 0.6          # diffusion to ring and between islands

# Side lines are listed outermost first. A line's track must lie above the tracks of the lines inside it.
LEFT_LINES = ["vbp", "vdd", "outp", "inp"]
RIGHT_LINES = ["ctl", "vtune", "outn", "inn"]


def drop(cell, stripe, track_y):
    """Run a met1 stripe to a met2 track and via it there."""
    stretch(cell, stripe, track_y - TRACK / 2)
    stretch(cell, stripe, track_y + TRACK / 2)
    via_stack(cell, "met1", "met2", stripe.left, track_y - TRACK / 2, stripe.right, track_y + TRACK / 2)


def strap_via(cell, gate, x):
    """Via from a gate strap to met2 at x; returns the met2 pad."""
    return via_stack(cell, "met1", "met2", x - 0.25, gate.bottom, x + 0.25, gate.top)["met2"]


def moved(trans, boxes):
    return [trans * b for b in boxes]


def draw(layout):
    cell = layout.create_cell(CELL)
    ports = {}

    # DEVICES
    tail, tail_terms = mos(layout, "nfet_01v8", 15, 4, 8, dummies=True)
    pair, pair_terms = mos(layout, "nfet_01v8_lvt", 3, 1, 1)
    degeneration, degeneration_terms = mos(layout, "nfet_01v8_lvt", 1.5, 4, 1)
    fixed, fixed_terms = mos(layout, "pfet_01v8", 4, 2, 8, dummies=True)
    common, common_terms = mos(layout, "pfet_01v8", 2, 1, 4, dummies=True)
    tail_width = snap(10 * (4 + 0.29) + 0.29)
    pair_width = snap(1 + 2 * 0.29)
    degeneration_width = snap(4 + 2 * 0.29)
    fixed_width = snap(10 * (2 + 0.29) + 0.29)
    common_width = snap(6 * (1 + 0.29) + 0.29)

    # FLOORPLAN
    channel = 3 * LINE_PITCH + LINE
    ring_left = snap(channel + 0.5 + RING)
    tail_left = snap(ring_left + CLEAR)
    tail_right = snap(tail_left + tail_width)
    ring_right = snap(tail_right + CLEAR)
    width = snap(ring_right + RING + 0.5 + channel)
    center = (tail_left + tail_right) / 2
    ring_bottom = 0.8
    tail_bottom = snap(ring_bottom + 1.0)
    tail_top = snap(tail_bottom + 15)
    pair_bottom = snap(tail_top + 2.6)
    ring_top = snap(pair_bottom + 5.6)
    well_bottom = snap(ring_top + RING + 0.39 + RING)
    pmos_bottom = snap(well_bottom + 0.8)
    well_top = snap(pmos_bottom + 4 + 0.49 + 0.6)
    height = snap(well_top + RING + 0.18)

    # track heights
    vss_y = snap(tail_bottom + 7.5)
    sn_y = snap(tail_top + 0.8)
    sp_y = snap(tail_top + 1.6)
    inn_y = snap(pair_bottom + 4.1)
    inp_y = snap(pair_bottom + 4.9)
    outp_y = snap(ring_top + 0.1)
    outn_y = snap(ring_top + 0.8)
    vtune_y = snap(ring_top + 1.5)
    vdd_y = snap(pmos_bottom + 0.5)
    vdd_stub_y = snap(pmos_bottom + 2.5)

    def line_x(net):
        if net in LEFT_LINES:
            return LEFT_LINES.index(net) * LINE_PITCH + LINE / 2
        return width - RIGHT_LINES.index(net) * LINE_PITCH - LINE / 2

    # TAILS
    # Flipped so that the vbn strap faces the pins and the drains face the pair.
    tail_trans = place(cell, tail, tail_left, tail_top, mirror_y=True)
    tail_gate = moved(tail_trans, tail_terms["gate"])[0]
    tail_sources = moved(tail_trans, tail_terms["source"] + tail_terms["dummy"])
    tail_drains = moved(tail_trans, tail_terms["drain"])
    tail_sp = tail_drains[0::2]
    tail_sn = tail_drains[1::2]

    # INPUT PAIR AND DEGENERATION
    # row order dummy, A1, B1, degeneration, B2, A2, dummy
    widths = [pair_width] * 3 + [degeneration_width] + [pair_width] * 3
    row_width = sum(widths) + CLEAR * (len(widths) - 1)
    x = snap(center - row_width / 2)
    islands = []
    for index, island_width in enumerate(widths):
        device, terms = (degeneration, degeneration_terms) if index == 3 else (pair, pair_terms)
        trans = place(cell, device, x, pair_bottom)
        islands.append({key: moved(trans, value) for key, value in terms.items()})
        x = snap(x + island_width + CLEAR)
    row_left = snap(center - row_width / 2)
    row_right = snap(row_left + row_width)
    box(cell, "nsdm", row_left - 0.125, pair_bottom - 0.125, row_right + 0.125, pair_bottom + 3.125)
    box(cell, "lvtn", row_left - 0.18, pair_bottom - 0.18, row_right + 0.18, pair_bottom + 3.18)
    dummy_left, a1, b1, md, b2, a2, dummy_right = islands

    def stripes(island):
        return island["source"][0], island["drain"][0]

    a1_outn, a1_sp = stripes(a1)
    b1_outp, b1_sn = stripes(b1)
    md_sp, md_sn = stripes(md)
    b2_sn, b2_outp = stripes(b2)
    a2_sp, a2_outn = stripes(a2)

    # PMOS LOADS
    # The loads sit 2.58 um left of centre, so that no load stripe lands beside a drain riser of the pair.
    pmos_left = snap(center - (fixed_width + 1.0 + common_width) / 2 - 2.58)
    fixed_trans = place(cell, fixed, pmos_left, pmos_bottom)
    common_left = snap(pmos_left + fixed_width + 1.0)
    common_trans = place(cell, common, common_left, pmos_bottom)
    fixed_drains = moved(fixed_trans, fixed_terms["drain"])
    common_drains = moved(common_trans, common_terms["drain"])
    load_outp = fixed_drains[0::2] + common_drains[0::2]
    load_outn = fixed_drains[1::2] + common_drains[1::2]
    load_vdd = moved(fixed_trans, fixed_terms["source"] + fixed_terms["dummy"])
    load_vdd += moved(common_trans, common_terms["source"] + common_terms["dummy"])
    fixed_gate = moved(fixed_trans, fixed_terms["gate"])[0]
    common_gate = moved(common_trans, common_terms["gate"])[0]

    # RINGS
    p_ring, p_sides = ring(layout, "p", ring_left, ring_bottom, ring_right, ring_top, bare=("top",))
    place(cell, p_ring, 0, 0)
    well_left = snap(pmos_left - CLEAR)
    well_right = snap(common_left + common_width + CLEAR)
    n_ring, n_sides = ring(layout, "n", well_left, well_bottom, well_right, well_top, bare=("bottom",))
    place(cell, n_ring, 0, 0)
    p_left, p_right = p_sides[2], p_sides[3]
    n_left, n_right = n_sides[2], n_sides[3]

    # VSS
    hline(cell, "met2", p_left.left, p_right.right, vss_y, 0.6)
    for stripe in tail_sources:
        via_stack(cell, "met1", "met2", stripe.left, vss_y - 0.3, stripe.right, vss_y + 0.3)
    for side in (p_left, p_right):
        via_stack(cell, "met1", "met2", side.left, vss_y - 0.3, side.right, vss_y + 0.3)
    for dummy, outer in ((dummy_left, p_left.right), (dummy_right, p_right.left)):
        gate = dummy["gate"][0]
        for stripe in dummy["source"] + dummy["drain"]:
            stretch(cell, stripe, gate.top)
        inner = dummy["drain"][0] if outer < center else dummy["source"][0]
        box(cell, "met1", min(outer, inner.right), gate.bottom, max(outer, inner.left), gate.top)
    vss_x = snap(center - 2.0)
    vline(cell, "met2", vss_x, 0, p_sides[0].top, LINE)
    via_stack(cell, "met1", "met2", vss_x - LINE / 2, p_sides[0].bottom, vss_x + LINE / 2, p_sides[0].top)
    ports["vss"] = db.DBox(vss_x - LINE / 2, 0, vss_x + LINE / 2, PIN_HEIGHT)

    # VBN
    vline(cell, "met2", center, 0, tail_gate.top, LINE)
    via_stack(cell, "met1", "met2", center - 0.25, tail_gate.bottom, center + 0.25, tail_gate.top)
    ports["vbn"] = db.DBox(center - LINE / 2, 0, center + LINE / 2, PIN_HEIGHT)

    # SOURCE NODES
    sp_stripes = tail_sp + [a1_sp, md_sp, a2_sp]
    for stripe in sp_stripes:
        stretch(cell, stripe, sp_y - TRACK / 2)
        stretch(cell, stripe, sp_y + TRACK / 2)
    hline(cell, "met1", min(s.left for s in sp_stripes), max(s.right for s in sp_stripes), sp_y)
    sn_pair = [b1_sn, md_sn, b2_sn]
    for stripe in tail_sn:
        drop(cell, stripe, sn_y)
    for stripe in sn_pair:
        pad = via_stack(cell, "met1", "met2", stripe.left, stripe.bottom, stripe.right, stripe.bottom + 0.4)["met2"]
        box(cell, "met2", pad.left, sn_y - TRACK / 2, pad.right, pad.top)
    sn_all = tail_sn + sn_pair
    hline(cell, "met2", min(s.left for s in sn_all), max(s.right for s in sn_all), sn_y)

    # GATES OF THE PAIR
    def gate_riser(island, track_y):
        gate = island["gate"][0]
        x = (gate.left + gate.right) / 2
        riser = db.DBox(snap(x - 0.13), gate.top, snap(x + 0.13), snap(track_y + TRACK / 2))
        box(cell, "met1", riser.left, riser.bottom, riser.right, riser.top)
        drop(cell, riser, track_y)
        return riser

    inp_risers = [gate_riser(a1, inp_y), gate_riser(a2, inp_y)]
    inn_risers = [gate_riser(b1, inn_y), gate_riser(b2, inn_y)]
    md_gate = md["gate"][0]
    vtune_x = snap(md_gate.right - 1.0)
    vtune_riser = db.DBox(vtune_x - 0.13, md_gate.top, vtune_x + 0.13, vtune_y + TRACK / 2)
    box(cell, "met1", vtune_riser.left, vtune_riser.bottom, vtune_riser.right, vtune_riser.top)
    drop(cell, vtune_riser, vtune_y)

    # OUTPUTS
    for stripe in [b1_outp, b2_outp] + load_outp:
        drop(cell, stripe, outp_y)
    for stripe in [a1_outn, a2_outn] + load_outn:
        drop(cell, stripe, outn_y)

    # VDD
    hline(cell, "met2", n_left.left, n_right.right, vdd_y, TRACK)
    for stripe in load_vdd:
        via_stack(cell, "met1", "met2", stripe.left, vdd_y - TRACK / 2, stripe.right, vdd_y + TRACK / 2)
    for side in (n_left, n_right):
        via_stack(cell, "met1", "met2", side.left, vdd_y - TRACK / 2, side.right, vdd_y + TRACK / 2)
    via_stack(cell, "met1", "met2", n_left.left, vdd_stub_y - TRACK / 2, n_left.right, vdd_stub_y + TRACK / 2)

    # LOAD GATES
    vbp_pad = strap_via(cell, fixed_gate, fixed_gate.left + 0.4)
    ctl_pad = strap_via(cell, common_gate, common_gate.right - 0.4)

    # SIDE LINES
    # Each net runs on met2 from its farthest tap out to its side line and down to its pin.
    # The outn and inn tracks are the outp and inp tracks reflected about the centre line.
    outp_far = max(s.right for s in [b1_outp, b2_outp] + load_outp)
    outn_far = min(s.left for s in [a1_outn, a2_outn] + load_outn)
    outp_far = max(outp_far, width - outn_far)
    inp_far = max(r.right for r in inp_risers)
    inn_far = min(r.left for r in inn_risers)
    inp_far = max(inp_far, width - inn_far)
    reach = {
        "outp": (outp_y, outp_far),
        "outn": (outn_y, width - outp_far),
        "inp": (inp_y, inp_far),
        "inn": (inn_y, width - inp_far),
        "vtune": (vtune_y, vtune_riser.left),
        "vdd": (vdd_stub_y, n_left.right),
        "vbp": ((vbp_pad.bottom + vbp_pad.top) / 2, vbp_pad.right),
        "ctl": ((ctl_pad.bottom + ctl_pad.top) / 2, ctl_pad.left),
    }
    for net, (y, far) in reach.items():
        x = line_x(net)
        hline(cell, "met2", x, far, y)
        vline(cell, "met2", x, 0, y + TRACK / 2, LINE)
        ports[net] = db.DBox(snap(x - LINE / 2), 0, snap(x + LINE / 2), PIN_HEIGHT)

    return cell, ports


if __name__ == "__main__":
    top, pins = write_block(draw, CELL)
