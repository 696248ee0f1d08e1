import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MIM_FF_PER_UM2 = 2.0   # cap_mim_m3_1 at the typical corner
PAIRS = {"CA": ("ap", "an"), "CB": ("outp", "outn")}
VALUE = re.compile(r"^([\d.]+(?:e[-+]?\d+)?)([fpnu]?)", re.I)
SCALE = {"": 1e15, "f": 1, "p": 1e3, "n": 1e6, "u": 1e9}


def femtofarads(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def read(netlist):
    """MIM areas and wiring capacitances between nets of the flat extracted netlist."""
    mim, wiring = defaultdict(float), defaultdict(float)
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if "cap_mim_m3_1" in line:
            size = dict(re.findall(r"\b([wl])=([\d.]+)", line))
            mim[frozenset(fields[1:3])] += float(size["w"]) * float(size["l"]) * MIM_FF_PER_UM2
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            wiring[frozenset(fields[1:3])] += femtofarads(fields[3])
    return mim, wiring


def differential(caps, positive, negative):
    """A capacitance between the nodes counts whole, one from a node to elsewhere counts a quarter."""
    total = caps.get(frozenset((positive, negative)), 0.0)
    for pair, value in caps.items():
        if len(pair & {positive, negative}) == 1:
            total += value / 4 if len(pair) == 2 else 0.0
    return total


def main(netlist):
    mim, wiring = read(netlist)
    if not mim:
        raise SystemExit(f"{netlist}: no MIM capacitor found")
    print("| Capacitor | MIM as extracted (pF) | Wiring (pF) | Sum (pF) |")
    print("|---|---|---|---|")
    for name, (positive, negative) in PAIRS.items():
        # grounded plates count half, as wiring to elsewhere does
        plates = mim.get(frozenset((positive, negative)), 0.0)
        plates += (mim.get(frozenset((positive, "vss")), 0.0) + mim.get(frozenset((negative, "vss")), 0.0)) / 4
        wires = differential(wiring, positive, negative)
        print(f"| {name} | {plates / 1e3:.3f} | {wires / 1e3:.3f} | {(plates + wires) / 1e3:.3f} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "nbq_core.spice")
