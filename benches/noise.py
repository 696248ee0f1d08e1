import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import ac_response, core_subcircuit, fixture, latest, main, noise_spectrum, trim, write_deck
from nunatak.spice import Session, SimulationError

START = 10e3
STOP = 1e6
GROUPS = {
    "pairs": r"xgm\d[._]xmi\d",
    "degeneration": r"xgm\d[._]xmd\b",
    "tails": r"xgm\d[._]xmt\d",
    "loads": r"xgm\d[._]xm[fc]\d",
    "sense": r"xcmfb[ab][._]xrs\d",
    "cmfb": r"xcmfb[ab][._]",
    "bias": r"xdut\.x(bias|tune)\.",
    "source": r"^rin[pn]$",
}
SIGNALS = ("inp", "inn", "ap", "an", "outp", "outn")
SUFFIX = re.compile(r"(\.(1overf|id|ig[bds]|rb(db|pb|pd|ps|sb)|rd|rg|rs)|_1overf|_thermal)$")
PREFIX = re.compile(r"^onoise_total(_r\.|\.|_)")


def extracted_groups():
    """Part of each device of a flat extracted core, told by the nets it joins, since extraction renumbers it."""
    text, flat = core_subcircuit()
    if not flat:
        return {}
    groups = {}
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        nets, model = fields[1:5], next((field for field in fields if field.startswith("sky130")), "")
        gate = nets[1]
        if "res_high_po" in model:
            group = "sense"
        elif "nfet_01v8_lvt" in model:
            group = "degeneration" if gate == "vtune" else "pairs" if gate in SIGNALS else "other"
        elif "nfet_01v8" in model and gate == "vbn" and any(re.match(r"xgm\d_s[pn]$", net) for net in nets):
            group = "tails"
        elif "pfet_01v8" in model and gate in ("vbp", "ctla", "ctlb"):
            group = "loads"
        elif any(net.startswith("xcmfb") for net in nets):
            group = "cmfb"
        else:
            group = "other"
        groups[fields[0]] = group
    return groups


def by_device(session, folder, total):
    """Integrated output noise of each device, grouped into the filter's parts, as shares of the total power."""
    plots = re.findall(r"^\s*(?:Current\s+)?(\w+)\s+.*Integrated Noise", session.command("setplot"), re.M)
    if not plots:
        raise SimulationError("the noise analysis left no integrated noise plot")
    listing = session.command(f"setplot {latest(plots)}", "display")
    names = [line.split(":")[0].strip() for line in listing.splitlines() if PREFIX.match(line.strip())]
    names = [name for name in names if not SUFFIX.search(name)]
    # Print a few at a time, because ngspice cuts a long command line.
    output = "".join(session.command("print " + " ".join(names[start:start + 8])) for start in range(0, len(names), 8))
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise SimulationError(f"no integrated noise printed for {name}")
        values[PREFIX.sub("", name)] = float(found[1]) ** 2
    power = sum(values.values())
    if not 0.9 < power / total ** 2 < 1.1:
        raise measure.MeasurementError(f"the devices' noise adds up to {np.sqrt(power):.3g} V against {total:.3g} V")
    (folder / "noise_by_device.txt").write_text("".join(
        f"{name} {100 * value / power:.3f}\n" for name, value in sorted(values.items(), key=lambda item: -item[1])))
    core = extracted_groups()
    shares = dict.fromkeys(GROUPS, 0.0) | {"other": 0.0}
    for name, value in values.items():
        found = re.search(r"xdut\.xcore\.(x\w+)\.", name)
        group = core.get(found[1] if found else None) or next(
            (group for group, pattern in GROUPS.items() if re.search(pattern, name)), "other")
        shares[group] += 100 * value / power
    return {f"share_{group}_pct": share for group, share in shares.items()}


def run():
    deck, folder = write_deck("noise", fixture())
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        freq, h = ac_response(session, folder, "gain", start=START, stop=STOP, points=20)
        noise_freq, output = noise_spectrum(session, folder, "v(outp,outn)", "vinp", f"dec 20 {START:g} {STOP:g} 1")
        shares = by_device(session, folder, float(np.sqrt(np.trapezoid(output ** 2, noise_freq))))
    if len(noise_freq) != len(freq) or not np.allclose(noise_freq, freq, rtol=1e-6):
        raise measure.MeasurementError("the noise and gain sweeps lie on different grids")
    density = output / np.abs(h)
    return {"vn_uv": float(np.sqrt(np.trapezoid(density ** 2, freq))) * 1e6, "code": code} | shares


if __name__ == "__main__":
    main(run)
