import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capacitors  # noqa: E402
import clamp  # noqa: E402
import cmfb  # noqa: E402
import gm  # noqa: E402
from devices import box, layer, new_layout, snap, via_stack  # noqa: E402

CELL = "nbq_core"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vbp", "vbc", "vtune", "pdb",
         "ctla", "cfba", "ctlb", "cfbb", "vdd", "vss"]

# BLOCKS OF THE ROW
# instance, module, block port to core net; Gm1 Gm2 Gm4 share node A's loads and sit together
SUPPLIES = {"vdd": "vdd", "vss": "vss"}
BIAS = {"vbp": "vbp", "vbn": "vbn", "vtune": "vtune"} | SUPPLIES
# Each clamp sits right of its CMFB, so that their lag pins face each other across the gap.
ROW = [
    ("xgm1", gm, {"inp": "inp", "inn": "inn", "outp": "ap", "outn": "an", "ctl": "ctla"} | BIAS),
    ("xgm2", gm, {"inp": "ap", "inn": "an", "outp": "an", "outn": "ap", "ctl": "ctla"} | BIAS),
    ("xgm4", gm, {"inp": "outp", "inn": "outn", "outp": "an", "outn": "ap", "ctl": "ctla"} | BIAS),
    ("xgm3", gm, {"inp": "ap", "inn": "an", "outp": "outp", "outn": "outn", "ctl": "ctlb"} | BIAS),
    ("xcmfba", cmfb, {"outp": "ap", "outn": "an", "vcm": "vcm", "cmc": "cfba", "lag": "laga", "vbc": "vbc",
                      "pdb": "pdb"} | SUPPLIES),
    ("xclampa", clamp, {"a": "ap", "b": "an", "lag": "laga", "vcm": "vcm", "pdb": "pdb", "vbn": "vbn",
                        "vbc": "vbc"} | SUPPLIES),
    ("xcmfbb", cmfb, {"outp": "outp", "outn": "outn", "vcm": "vcm", "cmc": "cfbb", "lag": "lagb", "vbc": "vbc",
                      "pdb": "pdb"} | SUPPLIES),
    ("xclampb", clamp, {"a": "outp", "b": "outn", "lag": "lagb", "vcm": "vcm", "pdb": "pdb", "vbn": "vbn",
                        "vbc": "vbc"} | SUPPLIES),
]
# LAG BRIDGES
# A lag net is a high-impedance node that the gain stage amplifies, so it stays out of the channel, where
# its drops would cross vdd, pdb and the load-gate lines. It joins its two pins on met3 at pin height.
BRIDGED = {"laga", "lagb"}
BRIDGE_Y = 0.5
BRIDGE_WIDTH = 0.4
CAPACITORS = {"ap": "ap", "an": "an", "outp": "outp", "outn": "outn", "vss": "vss"}

# CHANNEL TRACKS
# From the row down to the capacitors. The bias lines sit under a met4 shield on the upper vss track,
# and the signal pairs run side by side on the lower tracks so that each pair's wiring is alike.
# A vss guard runs between the load-gate lines and the signal pairs, because an unequal coupling from a
# line that follows vdd to the two sides of a pair is a differential supply path that no mismatch cancels.
TRACKS = ["vdd", "vbp", "vbn", "vtune", "vbc", "vss_shield", "pdb", "vcm", "ctla", "cfba", "ctlb",
          "cfbb", "vss_guard", "inp", "inn", "ap", "an", "outp", "outn", "vss"]
WIDE = {"vdd": 1.6, "vss": 1.6, "vss_shield": 1.6}
GUARDS = {"vss_shield": "vss", "vss_guard": "vss"}
TRACK = 0.8
SPACE = 0.8
BLOCK_GAP = 4.0
CHANNEL_MARGIN = 2.0
DROP_SPACE = 0.3


def net_of(track):
    return GUARDS.get(track, track)


def channel(top):
    """Track centre y and width, from the top of the channel down."""
    tracks = {}
    y = top - CHANNEL_MARGIN
    for name in TRACKS:
        width = WIDE.get(name, TRACK)
        tracks[name] = (snap(y - width / 2), width)
        y -= width + SPACE
    return tracks, snap(y + SPACE - CHANNEL_MARGIN)


def drops_of(ports, mapping, trans, tracks, reach):
    """Vertical met2 runs from each pin to every track of its net: (net, x1, x2, y1, y2, track y list)."""
    runs = []
    for port, pin in ports.items():
        net = mapping[port]
        if net in BRIDGED:
            continue
        pin = trans * pin
        targets = [tracks[name][0] for name in TRACKS if net_of(name) == net]
        if not targets:
            raise ValueError(f"no channel track for net {net}")
        y_low = min(targets) - 0.4 if reach == "down" else pin.bottom
        y_high = pin.top if reach == "down" else max(targets) + 0.4
        runs.append((net, pin.left, pin.right, y_low, y_high, targets))
    return runs


def clashes(runs):
    for i, first in enumerate(runs):
        for second in runs[i + 1:]:
            if first[0] == second[0]:
                continue
            apart_x = first[2] + DROP_SPACE <= second[1] or second[2] + DROP_SPACE <= first[1]
            apart_y = first[4] + DROP_SPACE <= second[3] or second[4] + DROP_SPACE <= first[3]
            if not (apart_x or apart_y):
                return True
    return False


def draw(layout):
    core = layout.create_cell(CELL)

    # ROW
    placed = []
    x = 0.0
    cells = {}
    for instance, module, mapping in ROW:
        if module not in cells:
            cells[module] = module.draw(layout)
        cell, ports = cells[module]
        missing = set(ports) ^ set(mapping)
        if missing:
            raise ValueError(f"{instance}: ports and core nets differ in {sorted(missing)}")
        placed.append((instance, cell, ports, mapping, x))
        x = snap(x + cell.dbbox().width() + BLOCK_GAP)
    row_width = x - BLOCK_GAP

    tracks, channel_bottom = channel(0.0)
    runs = []
    bridges = {}
    for instance, cell, ports, mapping, left in placed:
        trans = db.DCplxTrans(1, 0, False, left, 0)
        core.insert(db.DCellInstArray(cell.cell_index(), trans))
        runs += drops_of(ports, mapping, trans, tracks, "down")
        for port, pin in ports.items():
            if mapping[port] in BRIDGED:
                bridges.setdefault(mapping[port], []).append((trans * pin).center().x)

    # LAG BRIDGES
    for net, xs in bridges.items():
        if len(xs) != 2:
            raise ValueError(f"{net}: a bridge joins two pins, not {len(xs)}")
        for x in xs:
            via_stack(core, "met2", "met3", x - 0.2, BRIDGE_Y - 0.2, x + 0.2, BRIDGE_Y + 0.2)
        box(core, "met3", min(xs) - 0.2, BRIDGE_Y - BRIDGE_WIDTH / 2, max(xs) + 0.2, BRIDGE_Y + BRIDGE_WIDTH / 2)

    # CAPACITORS
    # The array is shifted along the row until none of its pin runs meets a run of another net.
    cap_cell, cap_ports = capacitors.draw(layout)
    cap_top = channel_bottom - CHANNEL_MARGIN
    cap_height = cap_cell.dbbox().height()
    for step in range(400):
        offset = snap(step * 0.5)
        trans = db.DCplxTrans(1, 0, False, offset, cap_top - cap_height)
        cap_runs = drops_of(cap_ports, CAPACITORS, trans, tracks, "up")
        if not clashes(runs + cap_runs):
            break
    else:
        raise RuntimeError("no place for the capacitor array whose pin runs clear the row's")
    core.insert(db.DCellInstArray(cap_cell.cell_index(), trans))
    runs += cap_runs

    # TRACKS AND DROPS
    spans = {}
    for net, x1, x2, y1, y2, targets in runs:
        box(core, "met2", x1, y1, x2, y2)
        for y in targets:
            via_stack(core, "met2", "met3", x1, y - 0.3, x2, y + 0.3)
            spans.setdefault(y, []).extend([x1, x2])
    left_end = -2.0
    for name in TRACKS:
        y, width = tracks[name]
        right = max(spans.get(y, [0.0])) + 1.0
        box(core, "met3", left_end, y - width / 2, right, y + width / 2)

    # SHIELD
    # met4 over the bias tracks, tied to the upper vss track along its length
    shield_y, shield_width = tracks["vss_shield"]
    bias_top = tracks["vbp"][0] + TRACK / 2
    shield_right = max(spans.get(shield_y, [0.0])) + 1.0
    box(core, "met4", left_end, shield_y - shield_width / 2, shield_right, bias_top + 0.3)
    for x in range(int(left_end) + 1, int(shield_right) - 1, 10):
        via_stack(core, "met3", "met4", x, shield_y - 0.3, x + 1.0, shield_y + 0.3)

    # LABELS
    for name in PORTS:
        y, _ = tracks[name]
        core.shapes(layer(layout, "met3_label")).insert(db.DText(name, left_end + 0.5, y))
    return core, row_width


if __name__ == "__main__":
    layout = new_layout()
    core, _ = draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "gds", CELL + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    extent = core.dbbox()
    print(f"{CELL}: {extent.width():.2f} x {extent.height():.2f} um = {extent.width() * extent.height():.0f} um2")
