import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nunatak.capacitance import differential, read  # noqa: E402

MIM_F_PER_UM2 = 2.0e-15   # cap_mim_m3_1 at the typical corner
PAIRS = {"CA": ("ap", "an"), "CB": ("outp", "outn")}


def plates(mims, positive, negative):
    """The integrating capacitor alone: MIMs across the pair and from either node to vss."""
    values = {pair: MIM_F_PER_UM2 * sum(w * l for w, l in sizes) for pair, sizes in mims.items()
              if pair == {positive, negative} or pair in ({positive, "vss"}, {negative, "vss"})}
    return differential(values, positive, negative)


def main(netlist):
    mims, wiring = read(netlist.read_text())
    if not mims:
        raise SystemExit(f"{netlist}: no MIM capacitor found")
    print("| Capacitor | MIM as extracted (pF) | Wiring (pF) | Sum (pF) |")
    print("|---|---|---|---|")
    for name, (positive, negative) in PAIRS.items():
        mim = plates(mims, positive, negative)
        wires = differential(wiring, positive, negative)
        print(f"| {name} | {mim * 1e12:.3f} | {wires * 1e12:.3f} | {(mim + wires) * 1e12:.3f} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "nbq_core.spice")
