import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import check_operating_point, fixture, main, set_code, write_deck
from nunatak.spice import Session

CODES = (0, 31)
LOOPS = ("a", "b")

# The core with both common-mode loops broken at their ctl and cfb ports by a Tian probe. Each probe keeps
# its loop closed at DC, and the sources inject from the load side, ctl.
FILTER = """
xcore inp inn outp outn vcm vbn vbp vbc vtune pdb ctla cfba ctlb cfbb vdd 0 nbq_core
xbias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd 0 nbq_bias
xtune itune vcm vbn vbc vtune pd vdd 0 nbq_tune

* LINES BETWEEN THE BLOCKS
cwvbn vbn 0 30f
cwvbp vbp 0 30f
cwvbc vbc 0 30f
cwvtune vtune 0 30f
cwpdb pdb 0 30f

* PROBES
vprobea ctla cfba dc 0 ac 0
iprobea 0 ctla dc 0 ac 0
vprobeb ctlb cfbb dc 0 ac 0
iprobeb 0 ctlb dc 0 ac 0
"""


def injection(session, folder, loop, source):
    session.command(f"alter {source}{loop} acmag=1", "ac dec 50 1k 1g", f"alter {source}{loop} acmag=0",
                    f"wrdata {source}{loop}.txt v(ctl{loop}) i(vprobe{loop})")
    freq, (voltage, current) = measure.read_table(folder / f"{source}{loop}.txt", 2, complex_values=True)
    return freq, voltage, current


def run():
    deck, folder = write_deck("loops", fixture(dut=FILTER))
    figures = {}
    with Session(deck, folder) as session:
        for code in CODES:
            set_code(session, code)
            check_operating_point(session)
            for loop in LOOPS:
                freq, v1, i1 = injection(session, folder, loop, "vprobe")
                _, v2, i2 = injection(session, folder, loop, "iprobe")
                gain = measure.tian_loop_gain(v1, i1, v2, i2)
                margin, crossing = measure.phase_margin(freq, gain)
                figures[f"pm_{loop}_code{code}_deg"] = margin
                figures[f"ugf_{loop}_code{code}_mhz"] = crossing / 1e6
                figures[f"gain_{loop}_code{code}_db"] = float(20 * np.log10(abs(gain[0])))
    _, worst_margin = measure.worst({name: value for name, value in figures.items()
                                               if name.startswith("pm_")}, "min")
    return {"pm_deg": worst_margin} | figures


if __name__ == "__main__":
    main(run)
