import os

import klayout.db as db

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    """Rectangle in um on a named layer."""
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# GRID AND RULES
GRID = 0.005
STRIPE = 0.29        # source and drain stripe, licon plus 0.06 each side
GATE_GAP = 0.16      # diffusion edge to gate strap poly, for licon.9 on PMOS
STRAP = 0.33         # gate strap poly height
POLY_OVERHANG = 0.13
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above, with (least, one direction) enclosures below and above
LEVELS = {
    "li": ("mcon", (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via1", (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", (0.06, 0.09), (0.065, 0.065)),
}

MOS_KINDS = {
    "nfet_01v8": ("nsdm", ()),
    "nfet_01v8_lvt": ("nsdm", ("lvtn",)),
    "pfet_01v8": ("psdm", ("nwell",)),
    "pfet_01v8_lvt": ("psdm", ("nwell", "lvtn")),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def cut_row(start, stop, size, space):
    """Centres of as many cuts of one size as fit between start and stop."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2) + size / 2
    return [round(first + i * (size + space), 4) for i in range(count)]


def cut_array(cell, layer_name, x1, y1, x2, y2):
    """Fill a box with contacts or vias of one layer; returns their count."""
    size, space = CUT[layer_name], CUT_SPACE[layer_name]
    xs = cut_row(x1, x2, size, space)
    ys = cut_row(y1, y2, size, space)
    for x in xs:
        for y in ys:
            box(cell, layer_name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)


def grow_to_area(pad, area):
    """Grow a box about its centre until it meets a minimum area."""
    while pad.width() * pad.height() < area - 1e-9:
        if pad.width() <= pad.height():
            pad = db.DBox(pad.left - GRID, pad.bottom, pad.right + GRID, pad.top)
        else:
            pad = db.DBox(pad.left, pad.bottom - GRID, pad.right, pad.top + GRID)
    return pad


# VIA STACK
def via_stack(cell, bottom, top, x1, y1, x2=None, y2=None):
    """Vias from one of li/met1/met2/met3 up to a higher metal over a box (or at a point); returns {metal: pad DBox}."""
    if x2 is None:
        x2, y2 = x1, y1
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    low, high = METALS.index(bottom), METALS.index(top)
    pads = {}
    for metal in METALS[low:high]:
        cut, below, above = LEVELS[metal]
        size = CUT[cut]
        tall = (y2 - y1) > (x2 - x1)
        least = max(below[0], above[0])
        most = max(below[1], above[1])
        ex, ey = (least, most) if tall else (most, least)
        if x2 - x1 == y2 - y1:
            ex = ey = most
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        half_w = max((x2 - x1) / 2, size / 2 + ex)
        half_h = max((y2 - y1) / 2, size / 2 + ey)
        region = db.DBox(snap(cx - half_w), snap(cy - half_h), snap(cx + half_w), snap(cy + half_h))
        cut_array(cell, cut, region.left + ex, region.bottom + ey, region.right - ex, region.top - ey)
        upper = METALS[METALS.index(metal) + 1]
        for layer_name in (metal, upper):
            pads[layer_name] = pads[layer_name] + region if layer_name in pads else region
    for layer_name, pad in pads.items():
        pad = grow_to_area(pad, MIN_AREA[layer_name])
        pads[layer_name] = pad
        box(cell, layer_name, pad.left, pad.bottom, pad.right, pad.top)
    return pads


# MOS
def mos_name(kind, width, length, fingers, dummies):
    text = f"nbq_{kind}_w{width:g}_l{length:g}_f{fingers}" + ("_d" if dummies else "")
    return text.replace(".", "p")


def mos(layout, kind, width, length, fingers=1, dummies=False):
    """MOS with diffusion from (0, 0), gates joined on a strap above and a shorted dummy at each end if asked; returns (cell, {"gate", "source", "drain"[, "dummy"]: [met1 DBox]})."""
    implant, markers = MOS_KINDS[kind]
    if width < 0.42:
        raise ValueError(f"{kind} finger of {width} um is under the 0.42 um the models cover")
    name = mos_name(kind, width, length, fingers, dummies)
    existing = layout.cell(name)
    cell = existing if existing is not None else layout.create_cell(name)
    draw = existing is None
    pitch = snap(length + STRIPE)
    extra = 1 if dummies else 0
    polys = fingers + 2 * extra
    diff_right = snap(polys * pitch + STRIPE)
    strap_bottom = snap(width + GATE_GAP)
    strap_top = snap(strap_bottom + STRAP)
    licon_bottom = snap(strap_bottom + 0.08)
    licon_top = snap(licon_bottom + 0.17)
    contact_y = (licon_bottom + licon_top) / 2
    terminals = {"gate": [], "source": [], "drain": []}
    if dummies:
        terminals["dummy"] = []

    def shape(layer_name, x1, y1, x2, y2):
        if draw:
            box(cell, layer_name, snap(x1), snap(y1), snap(x2), snap(y2))

    # DIFFUSION AND IMPLANTS
    shape("diff", 0, 0, diff_right, width)
    shape(implant, -0.125, -0.125, diff_right + 0.125, width + 0.125)
    if "lvtn" in markers:
        shape("lvtn", -0.18, -0.18, diff_right + 0.18, width + 0.18)
    if "nwell" in markers:
        grow = max(0.18, (0.84 - width) / 2)
        shape("nwell", -0.18, -grow, diff_right + 0.18, width + grow)

    # SOURCE AND DRAIN STRIPES
    licon_ys = cut_row(0.06, width - 0.06, 0.17, 0.17)
    mcon_ys = cut_row(0.06, width - 0.06, 0.17, 0.19)
    for stripe in range(polys + 1):
        x = stripe * pitch + STRIPE / 2
        for y in licon_ys:
            shape("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        li_bottom = min(licon_ys[0] - 0.17, mcon_ys[0] - 0.085)
        li_top = max(licon_ys[-1] + 0.17, mcon_ys[-1] + 0.085)
        shape("li", x - 0.085, li_bottom, x + 0.085, li_top)
        for y in mcon_ys:
            shape("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        bottom, top = mcon_ys[0] - 0.145, mcon_ys[-1] + 0.145
        if top - bottom < 0.33:
            middle = (top + bottom) / 2
            bottom, top = middle - 0.165, middle + 0.165
        metal = db.DBox(snap(x - 0.13), snap(bottom), snap(x + 0.13), snap(top))
        shape("met1", metal.left, metal.bottom, metal.right, metal.top)
        if dummies and stripe in (0, polys):
            terminals["dummy"].append(metal)
        else:
            terminals["source" if (stripe - extra) % 2 == 0 else "drain"].append(metal)

    # GATES
    poly_licons = []
    for finger in range(polys):
        left = finger * pitch + STRIPE
        right = left + length
        is_dummy = dummies and finger in (0, polys - 1)
        shape("poly", left, -POLY_OVERHANG, right, strap_top if is_dummy else strap_bottom)
        if not is_dummy:
            continue
        pad_left, pad_right = left, right
        if right - left < 0.27:
            if finger == 0:
                pad_left = right - 0.27
            else:
                pad_right = left + 0.27
        shape("poly", pad_left, strap_bottom, pad_right, strap_top)
        xs = cut_row(pad_left + 0.05, pad_right - 0.05, 0.17, 0.17)
        poly_licons += xs
        outer = 0 if finger == 0 else polys
        outer_x = outer * pitch + STRIPE / 2
        li_left = min(outer_x - 0.085, xs[0] - 0.165)
        li_right = max(outer_x + 0.085, xs[-1] + 0.165)
        shape("li", li_left, strap_bottom + 0.05, li_right, strap_bottom + 0.28)
        shape("li", outer_x - 0.085, width / 2, outer_x + 0.085, strap_bottom + 0.28)
    first = extra * pitch + STRIPE
    last = (extra + fingers) * pitch
    if last - first < 0.27:
        middle = (first + last) / 2
        first, last = middle - 0.135, middle + 0.135
    shape("poly", first, strap_bottom, last, strap_top)
    xs = cut_row(first + 0.05, last - 0.05, 0.17, 0.17)
    poly_licons += xs
    for x in poly_licons:
        shape("licon", x - 0.085, licon_bottom, x + 0.085, licon_top)
    shape("li", xs[0] - 0.165, strap_bottom + 0.05, xs[-1] + 0.165, strap_bottom + 0.28)
    # The strap metal stays 0.155 inside the outer gate edges where the length allows,
    # so that the end stripes can be run past it in met1.
    mcon_xs = cut_row(first + 0.215, last - 0.215, 0.17, 0.19)
    if not mcon_xs:
        mcon_xs = cut_row(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.19)
    for x in mcon_xs:
        shape("mcon", x - 0.085, licon_bottom, x + 0.085, licon_top)
    gate = db.DBox(snap(mcon_xs[0] - 0.145), snap(contact_y - 0.145), snap(mcon_xs[-1] + 0.145), snap(contact_y + 0.145))
    shape("met1", gate.left, gate.bottom, gate.right, gate.top)
    terminals["gate"].append(gate)
    shape("npc", min(poly_licons) - 0.185, licon_bottom - 0.1, max(poly_licons) + 0.185, licon_top + 0.1)
    return cell, terminals


# BODY-TAP RING
def ring(layout, kind, x1, y1, x2, y2, width=0.41, bare=()):
    """Tap ring ("p" on vss, "n" in n-well on vdd) inside which the box given lies, met1 on every side not named in bare; returns (cell, side DBoxes bottom, top, left, right)."""
    name = f"nbq_ring_{kind}_{x1:g}_{y1:g}_{x2:g}_{y2:g}_{width:g}".replace(".", "p").replace("-", "m")
    name += "".join("_" + side for side in bare)
    existing = layout.cell(name)
    cell = existing if existing is not None else layout.create_cell(name)
    w = width
    sides = [
        db.DBox(x1 - w, y1 - w, x2 + w, y1),
        db.DBox(x1 - w, y2, x2 + w, y2 + w),
        db.DBox(x1 - w, y1, x1, y2),
        db.DBox(x2, y1, x2 + w, y2),
    ]
    if existing is not None:
        return cell, sides
    implant = "psdm" if kind == "p" else "nsdm"
    for index, side in enumerate(sides):
        box(cell, "tap", side.left, side.bottom, side.right, side.top)
        box(cell, "li", side.left, side.bottom, side.right, side.top)
        covered = ("bottom", "top", "left", "right")[index] not in bare
        if covered:
            box(cell, "met1", side.left, side.bottom, side.right, side.top)
        if index < 2:
            xs = cut_row(side.left + 0.12, side.right - 0.12, 0.17, 0.17)
            mxs = cut_row(side.left + 0.12, side.right - 0.12, 0.17, 0.19)
            yc = (side.bottom + side.top) / 2
            for x in xs:
                box(cell, "licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            for x in mxs if covered else []:
                box(cell, "mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        else:
            ys = cut_row(side.bottom + 0.17, side.top - 0.17, 0.17, 0.17)
            mys = cut_row(side.bottom + 0.19, side.top - 0.19, 0.17, 0.19)
            xc = (side.left + side.right) / 2
            for y in ys:
                box(cell, "licon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
            for y in mys if covered else []:
                box(cell, "mcon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    box(cell, implant, x1 - w - 0.125, y1 - w - 0.125, x2 + w + 0.125, y1 + 0.125)
    box(cell, implant, x1 - w - 0.125, y2 - 0.125, x2 + w + 0.125, y2 + w + 0.125)
    box(cell, implant, x1 - w - 0.125, y1, x1 + 0.125, y2)
    box(cell, implant, x2 - 0.125, y1, x2 + w + 0.125, y2)
    if kind == "n":
        box(cell, "nwell", x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)
    return cell, sides


def place(parent, child, x, y, mirror_y=False):
    """Instance of child at (x, y) um, flipped top to bottom if asked."""
    trans = db.DCplxTrans(1, 0, mirror_y, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


# WIRING
def hline(cell, layer_name, x1, x2, y, width=0.4):
    """Horizontal wire of a width centred on y."""
    box(cell, layer_name, snap(min(x1, x2)), snap(y - width / 2), snap(max(x1, x2)), snap(y + width / 2))


def vline(cell, layer_name, x, y1, y2, width=0.3):
    """Vertical wire of a width centred on x."""
    box(cell, layer_name, snap(x - width / 2), snap(min(y1, y2)), snap(x + width / 2), snap(max(y1, y2)))


def centre_x(shape):
    return (shape.left + shape.right) / 2


def centre_y(shape):
    return (shape.bottom + shape.top) / 2


def stretch(cell, stripe, y):
    """Extend a met1 stripe up or down to y."""
    box(cell, "met1", stripe.left, min(stripe.bottom, y), stripe.right, max(stripe.top, y))


def stripe_via(cell, stripe, length=1.0):
    """met1 to met2 in the middle of a source or drain stripe."""
    middle = centre_y(stripe)
    half = min(length, stripe.height()) / 2
    via_stack(cell, "met1", "met2", stripe.left, snap(middle - half), stripe.right, snap(middle + half))


def gate_via(cell, gate, x):
    """Run a gate pad sideways in met1 to x and via it up there."""
    box(cell, "met1", min(gate.left, x - 0.16), gate.bottom, max(gate.right, x + 0.16), gate.top)
    via_stack(cell, "met1", "met2", snap(x - 0.15), gate.bottom, snap(x + 0.15), gate.top)


def tie_gate(cell, gate, stripe):
    """Join a gate pad to a source or drain stripe beside it in met1."""
    box(cell, "met1", stripe.left, min(stripe.bottom, gate.bottom), stripe.right, max(stripe.top, gate.top))
    box(cell, "met1", min(stripe.left, gate.left), gate.bottom, max(stripe.right, gate.right), gate.top)


def mos_width(length, fingers):
    """Diffusion length of a MOS from mos() with this many fingers."""
    return snap(fingers * snap(length + 0.29) + 0.29)


# BLOCK FILES
def write_block(draw, name):
    """Draw one block alone with its ports labelled on met2 into build/gds/NAME.gds, for testing it alone."""
    layout = new_layout()
    top, ports = draw(layout)
    for port, pin in ports.items():
        top.shapes(layer(layout, "met2_label")).insert(db.DText(port, db.DTrans(pin.center().x, pin.center().y)))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", name + ".gds"))
    extent = top.dbbox()
    print(f"{name}: {extent.width():.3f} x {extent.height():.3f} um, origin ({extent.left:.3f}, {extent.bottom:.3f})")
    return top, ports
