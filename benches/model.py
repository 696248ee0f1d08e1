import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import capacitance, measure, model
from nunatak.bench import (ac_response, core_node, core_subcircuit, fixture, main, noise_spectrum, operating_point,
                           set_code, trim, write_deck)
from nunatak.spice import Session, SimulationError, signoff_files

SWEEP = "dec 20 1k 100meg"
NOISE_SWEEP = "dec 10 1k 10meg"
CAPACITANCE_HZ = 100e3
RAMP = 0.3          # each side, so the differential input spans +-0.6 V
RAMP_TIME = 1e-3
HELD = "1m"
OPEN = "1e12"
HOLDERS = ("vholdap", "vholdan", "vholdbp", "vholdbn")
DRIVES = ("signal_ac", "a_ac", "b_ac", "a_cm", "b_cm", "supply_ac")


# HOLDING SOURCES

def holders():
    """Sources that hold node pairs A and B of the filter itself, through resistors switched by alterparam.

    The block figures come from the same instance as the filter's response, so a mismatch sample is one
    draw for both. The holding resistors are noiseless, since 1 mOhm would swamp the cells' noise currents.
    """
    nodes = {"ap": core_node("ap"), "an": core_node("an"), "bp": "outp", "bn": "outn"}
    lines = [".param hold=1e12 a_ac=0 b_ac=0 a_cm=0 b_cm=0 ap_dc={vcm} an_dc={vcm} bp_dc={vcm} bn_dc={vcm}"]
    for side, node in nodes.items():
        sign = "" if side.endswith("p") else "-"
        pair = side[0]
        lines += [f"vhold{side} hold{side} 0 dc {{{side}_dc}} ac {{{sign}0.5*{pair}_ac+{pair}_cm}}",
                  f"rhold{side} hold{side} {node} {{hold}} noisy=0",
                  f"hsense{side} sense{side} 0 vhold{side} 1"]
    return "\n* HOLDING SOURCES\n" + "\n".join(lines) + "\n"


def drive(session, code, source, sweep, name):
    """Currents that the cells push into the four ports (PORTS of the model) for one driven source."""
    settings = {name: int(name == source) for name in DRIVES}
    session.command(f"alterparam code={code}", *(f"alterparam {key}={value}" for key, value in settings.items()),
                    "reset", f"ac {sweep}", f"wrdata {name}.txt " + " ".join(f"i({holder})" for holder in HOLDERS))
    freq, (holdap, holdan, holdbp, holdbn) = measure.read_table(
        Path(os.environ["SIGNOFF_DIR"]) / f"{name}.txt", 4, complex_values=True)
    # differential halves carry half the difference, common-mode halves the sum
    return freq, np.array([(holdap - holdan) / 2, (holdbp - holdbn) / 2, holdap + holdan, holdbp + holdbn])


# CAPACITORS OF THE NETLIST

def netlist_capacitors():
    """MIM sizes and wiring capacitors of the simulated core, which must be the flat extraction."""
    text, flat = core_subcircuit()
    if not flat:
        raise SimulationError("the model reads its capacitors from the extracted core, and this run simulates "
                              "the schematic")
    return capacitance.read(text)


def stripped_netlist(folder):
    """The simulated netlist with every capacitor of the core taken out, to leave the devices' own."""
    _, netlist, _ = signoff_files()
    text, _ = core_subcircuit()
    kept = [line for line in text.splitlines()
            if not (capacitance.MIM in line or re.match(r"^c\S*\s+\S+\s+\S+\s+\S+", line, re.I))]
    path = folder / "stripped.spice"
    path.write_text(netlist.read_text().replace(text, "\n".join(kept)))
    return path


def node_capacitance(code, gm2, mims, wiring):
    """MIMs at this corner (measured on one device of each size), wiring, and devices with no capacitor."""
    sizes = sorted({size for group in mims.values() for size in group})
    probes = "\n* MIM PROBES\n.param probe_ac=0\n" + "".join(
        f"vprobe{index} probe{index} 0 dc 0 ac {{probe_ac}}\n"
        f"xprobe{index} probe{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}\n"
        for index, (w, l) in enumerate(sizes))
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck, _ = write_deck("devices", fixture() + holders() + probes, netlist=stripped_netlist(folder))
    omega = 2 * np.pi * CAPACITANCE_HZ
    with Session(deck, folder, log_name="devices.log") as session:
        session.command("alterparam hold=" + HELD, "alterparam probe_ac=1")
        _, into_a = drive(session, code, "a_ac", f"lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "devices_a")
        _, into_b = drive(session, code, "b_ac", f"lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "devices_b")
        session.command(f"wrdata probes.txt " + " ".join(f"i(vprobe{index})" for index in range(len(sizes))))
        _, currents = measure.read_table(folder / "probes.txt", len(sizes), complex_values=True)
    per_size = {size: abs(float(current[0].imag)) / omega for size, current in zip(sizes, currents)}
    mim = {pair: sum(per_size[size] for size in group) for pair, group in mims.items()}

    # the holders supply the node's admittance, the negative of what the cells inject
    devices_a = model.device_capacitance(CAPACITANCE_HZ, -into_a[0][0], gm2)
    devices_b = model.device_capacitance(CAPACITANCE_HZ, -into_b[1][0]) - model.LOAD / 2
    node_a = {"mim": capacitance.differential(mim, "ap", "an"), "wiring": capacitance.differential(wiring, "ap", "an"),
              "devices": devices_a}
    node_b = {"mim": capacitance.differential(mim, "outp", "outn"),
              "wiring": capacitance.differential(wiring, "outp", "outn"), "devices": devices_b}
    return node_a, node_b


# BENCH

def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    mims, wiring = netlist_capacitors()
    ramp = f"dc {{vcm}} pwl(0 {{vcm-(SIGN{RAMP})}} {RAMP_TIME:g} {{vcm+(SIGN{RAMP})}})"
    deck, _ = write_deck("model", fixture(signal=ramp) + holders())
    with Session(deck, folder) as session:
        # transistors
        code, _ = trim(session, folder)
        freq, h = ac_response(session, folder, points=100)
        transistors = measure.response(freq, h)
        nodes = [core_node("ap"), core_node("an"), "outp", "outn"]
        point = operating_point(session, *(f"v({node})" for node in nodes), "i(vsup)")

        # cells with both node pairs held where the filter put them
        levels = [f"alterparam {side}_dc={point[f'v({node})']:.9g}" for side, node in zip(("ap", "an", "bp", "bn"), nodes)]
        session.command(f"alterparam hold={HELD}", *levels)
        driven = {source: drive(session, code, source, SWEEP, f"ports_{source}") for source in DRIVES}
        freq_ports = driven["supply_ac"][0]

        # noise currents into the held pairs, each against a source that reaches it
        session.command(*(f"alterparam {source}={int(source in ('signal_ac', 'a_ac'))}" for source in DRIVES))
        set_code(session, code)
        noise_freq, noise_a = noise_spectrum(session, folder, "v(senseap,sensean)", "vinp", NOISE_SWEEP, "noise_a")
        noise_b_freq, noise_b = noise_spectrum(session, folder, "v(sensebp,sensebn)", "vholdap", NOISE_SWEEP, "noise_b")
        if not np.allclose(noise_freq, noise_b_freq, rtol=1e-9):
            raise measure.MeasurementError("the two noise runs lie on different grids")

        # DC transfer of Gm1 from a slow differential ramp
        # The default tolerances leave errors near the cells' own third harmonic, so the ramp runs tighter.
        session.command("option reltol=1e-6 abstol=1e-15 vntol=1e-9",
                        f"tran {RAMP_TIME / 1000:g} {RAMP_TIME:g} 0 {RAMP_TIME / 1000:g}",
                        "wrdata transfer.txt v(inp)-v(inn) i(vholdap) i(vholdan)")
        _, (vin, holdap, holdan) = measure.read_table(folder / "transfer.txt", 3)

    # records
    # The holders supply each port's admittance, the negative of what the cells push in.
    admittance = {source: -driven[source][1] for source in ("a_ac", "b_ac", "a_cm", "b_cm")}
    columns = dict(zip(model.PORTS, ("a_ac", "b_ac", "a_cm", "b_cm")))
    gm1 = driven["signal_ac"][1][0]
    model.write_record(folder, "cell", frequency=freq_ports, gm1=gm1, y_aa=admittance["a_ac"][0],
                       y_ba=admittance["a_ac"][1], y_ab=admittance["b_ac"][0], y_bb=admittance["b_ac"][1])
    common = {}
    for term in model.COMMON_TERMS:
        _, row, column = term.split("_")
        common[term] = admittance[columns[column]][model.PORTS.index(row)]
    model.write_record(folder, "common", frequency=freq_ports, **common)
    model.write_record(folder, "supply", frequency=freq_ports, **dict(zip(model.PORTS, driven["supply_ac"][1])))
    model.write_record(folder, "noise", frequency=noise_freq, a=noise_a / 2, b=noise_b / 2)
    order = np.argsort(vin)
    model.write_record(folder, "transfer", input=vin[order], current=((holdap - holdan) / 2)[order])
    cell = model.read_record(folder, "cell")
    node_a, node_b = node_capacitance(code, model.transconductors(cell)[1], mims, wiring)
    model.write_capacitance(folder, node_a, node_b)
    model.write_conditions(folder, temperature=float(os.environ["SIGNOFF_TEMP"]), code=code,
                           supply_current=-point["i(vsup)"])

    # the model at this corner and code
    biquad = model.from_records(folder)
    predicted = biquad.cutoff(freq)
    omega = 2 * np.pi * freq_ports[0]
    measured_a = (cell["y_aa"][0].imag - biquad.gm2.at(freq_ports[0]).imag) / omega
    measured_b = cell["y_bb"][0].imag / omega
    return {
        "f3db_err_pct": 100 * abs(predicted["f3db_mhz"] / transistors["f3db_mhz"] - 1),
        "f3db_mhz": predicted["f3db_mhz"], "f3db_transistors_mhz": transistors["f3db_mhz"],
        "ripple_db": predicted["ripple_db"], "ripple_transistors_db": transistors["ripple_db"],
        "hd3_dbc": biquad.hd3(), "im3_dbc": biquad.im3(), "vn_uv": biquad.integrated_noise() * 1e6,
        "gm_us": biquad.gm1.gm * 1e6, "loss_a_pct": 100 * biquad.loss_a / biquad.gm2.gm,
        "loss_b_pct": 100 * biquad.loss_b / biquad.gm2.gm, "ca_pf": biquad.ca * 1e12, "cb_pf": biquad.cb * 1e12,
        "ca_gap_pct": 100 * (biquad.ca / measured_a - 1), "cb_gap_pct": 100 * (biquad.cb / measured_b - 1),
        "idd_ua": -point["i(vsup)"] * 1e6, "code": code,
    }


if __name__ == "__main__":
    main(run)
