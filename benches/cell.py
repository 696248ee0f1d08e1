import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import REFERENCE, main, write_deck
from nunatak.spice import Session

CODE = 11
TARGET_Q = 0.8637
FREQUENCY = 10e3

# One cell whose outputs are held at vcm, so that the currents into the holding sources give Gm and the
# output conductance. Its own CMFB closes the common-mode loop on the same nodes. A second CMFB alone
# on its own held pair gives the sense conductance.
BLOCK = f"""
.param input_ac=1 output_ac=0
vsup vdd 0 {{vdd}}
vsupref vddref 0 {{vdd}}
vcmsource vcm 0 {{vcm}}
{REFERENCE}vinp inp 0 dc {{vcm}} ac {{0.5*input_ac}}
vinn inn 0 dc {{vcm}} ac {{-0.5*input_ac}}
voutp outp 0 dc {{vcm}} ac {{0.5*output_ac}}
voutn outn 0 dc {{vcm}} ac {{-0.5*output_ac}}
vsensep sensep 0 dc {{vcm}} ac {{0.5*output_ac}}
vsensen sensen 0 dc {{vcm}} ac {{-0.5*output_ac}}
vpd pd 0 0
vcode0 code0 0 {{vdd*{CODE & 1}}}
vcode1 code1 0 {{vdd*{CODE >> 1 & 1}}}
vcode2 code2 0 {{vdd*{CODE >> 2 & 1}}}
vcode3 code3 0 {{vdd*{CODE >> 3 & 1}}}
vcode4 code4 0 {{vdd*{CODE >> 4 & 1}}}
xbias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd 0 nbq_bias
xtune itune vcm vbn vtune pd vdd 0 nbq_tune
xcell inp inn outp outn ctl vbp vbn vtune vdd 0 nbq_gm
xcmfb outp outn vcm ctl vbc pdb vdd 0 nbq_cmfb
xsense sensep sensen vcm cmcsense vbc pdb vdd 0 nbq_cmfb
"""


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


def run():
    deck, folder = write_deck("cell", BLOCK)
    with Session(deck, folder) as session:
        gm = differential_current(session, folder, "gm", "voutp", "voutn")
        session.command("alterparam input_ac=0", "alterparam output_ac=1", "reset")
        node = -differential_current(session, folder, "node", "voutp", "voutn")
        sense = -differential_current(session, folder, "sense", "vsensep", "vsensen")
    output = node - sense
    loss_a, loss_b = 3 * output + sense, output + sense
    return {"gm_us": gm * 1e6, "output_us": output * 1e6, "sense_us": sense * 1e6,
            "loss_a_pct": 100 * loss_a / gm, "loss_b_pct": 100 * loss_b / gm,
            "ratio": capacitor_ratio(gm, loss_a, loss_b)}


if __name__ == "__main__":
    main(run)
