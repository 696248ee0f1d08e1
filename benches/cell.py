import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import REFERENCE, core_subcircuit, main, write_deck
from nunatak.spice import Session, SimulationError

CODE = 11
TARGET_Q = 0.8637
FREQUENCY = 10e3

# The core with node A brought out as two more ports, so that both node pairs and the input can be held
# at vcm by sources. The currents into the holding sources give each Gm and the loss on each node.
BLOCK = f"""
.param input_ac=0 a_ac=0 b_ac=0
vsup vdd 0 {{vdd}}
vsupref vddref 0 {{vdd}}
vcmsource vcm 0 {{vcm}}
{REFERENCE}
vinp inp 0 dc {{vcm}} ac {{0.5*input_ac}}
vinn inn 0 dc {{vcm}} ac {{-0.5*input_ac}}
vap ap 0 dc {{vcm}} ac {{0.5*a_ac}}
van an 0 dc {{vcm}} ac {{-0.5*a_ac}}
voutp outp 0 dc {{vcm}} ac {{0.5*b_ac}}
voutn outn 0 dc {{vcm}} ac {{-0.5*b_ac}}
vpd pd 0 0
vcode0 code0 0 {{vdd*{CODE & 1}}}
vcode1 code1 0 {{vdd*{CODE >> 1 & 1}}}
vcode2 code2 0 {{vdd*{CODE >> 2 & 1}}}
vcode3 code3 0 {{vdd*{CODE >> 3 & 1}}}
vcode4 code4 0 {{vdd*{CODE >> 4 & 1}}}
xbias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd 0 nbq_bias
xtune itune vcm vbn vtune pd vdd 0 nbq_tune
xcore inp inn outp outn vcm vbn vbp vbc vtune pdb ctla ctla ctlb ctlb vdd 0 ap an nbq_core_open
"""


def open_core():
    """The simulated nbq_core, extracted or schematic, with its nets ap and an added to its ports."""
    text, _ = core_subcircuit()
    lines = text.splitlines()
    header = 1
    while lines[header].startswith("+"):
        header += 1
    body = "\n".join(lines[header:])
    if not (re.search(r"\sap\s", body) and re.search(r"\san\s", body)):
        raise SimulationError("the nbq_core netlist names no nets ap and an")
    lines[0] = re.sub(r"nbq_core", "nbq_core_open", lines[0], count=1, flags=re.I)
    lines[header - 1] += " ap an"
    return "\n".join(lines) + "\n"


def differential_current(session, folder, name, source_p, source_n):
    session.command("ac lin 1 {0:g} {0:g}".format(FREQUENCY), f"wrdata {name}.txt i({source_p}) i({source_n})")
    _, (current_p, current_n) = measure.read_table(folder / f"{name}.txt", 2, complex_values=True)
    # ngspice counts a source's current from its + node through the source, so a cell driving the node is positive.
    return float(np.real((current_p[0] - current_n[0]) / 2))


def capacitor_ratio(gm, loss_a, loss_b):
    """CA/CB that gives the prototype's Q with the measured node losses."""
    def quality(ratio):
        return np.sqrt((gm ** 2 + (gm + loss_a) * loss_b) * ratio) / (ratio * loss_b + gm + loss_a) - TARGET_Q
    return brentq(quality, 0.1, 10)


def drive(session, source):
    session.command(*(f"alterparam {name}={int(name == source)}" for name in ("input_ac", "a_ac", "b_ac")), "reset")


def run():
    deck, folder = write_deck("cell", open_core() + BLOCK)
    with Session(deck, folder) as session:
        drive(session, "input_ac")
        gm1 = differential_current(session, folder, "input", "vap", "van")
        drive(session, "a_ac")
        node_a = -differential_current(session, folder, "a_on_a", "vap", "van")
        gm3 = differential_current(session, folder, "a_on_b", "voutp", "voutn")
        drive(session, "b_ac")
        gm4 = -differential_current(session, folder, "b_on_a", "vap", "van")
        loss_b = -differential_current(session, folder, "b_on_b", "voutp", "voutn")

    # Gm2 damps node A with the loss there, so the mean of the other three cells stands in for it.
    gm = (gm1 + gm3 + gm4) / 3
    loss_a = node_a - gm
    return {"gm_us": gm * 1e6, "gm1_us": gm1 * 1e6, "gm3_us": gm3 * 1e6, "gm4_us": gm4 * 1e6,
            "loss_a_pct": 100 * loss_a / gm, "loss_b_pct": 100 * loss_b / gm,
            "ratio": capacitor_ratio(gm, loss_a, loss_b)}


if __name__ == "__main__":
    main(run)
