import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import check_operating_point, fixture, main, set_code, trim, write_deck
from nunatak.spice import Session

CODES = (0, 31)
LOOPS = ("a", "b")
NODES = {"a": ("xcore.ap", "xcore.an"), "b": ("outp", "outn")}
SWEEP = "ac dec 50 1k 1g"

# The core with both common-mode loops broken at their ctl and cfb ports by a Tian probe. Each probe keeps
# its loop closed at DC, and the sources inject from the load side, ctl. The test sources put a common-mode
# current into each node pair for the loop's transconductance.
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

* COMMON-MODE TEST CURRENTS
itestap 0 xcore.ap dc 0 ac 0
itestan 0 xcore.an dc 0 ac 0
itestbp 0 outp dc 0 ac 0
itestbn 0 outn dc 0 ac 0
"""


def injection(session, folder, loop, source):
    session.command(f"alter {source}{loop} acmag=1", SWEEP, f"alter {source}{loop} acmag=0",
                    f"wrdata {source}{loop}.txt v(ctl{loop}) i(vprobe{loop})")
    freq, (voltage, current) = measure.read_table(folder / f"{source}{loop}.txt", 2, complex_values=True)
    return freq, voltage, current


def loop_gain(session, folder, loop):
    freq, v1, i1 = injection(session, folder, loop, "vprobe")
    _, v2, i2 = injection(session, folder, loop, "iprobe")
    return freq, measure.tian_loop_gain(v1, i1, v2, i2)


def loop_transconductance(session, folder, loop, freq, gain):
    """Common-mode current that the loop returns to one side of its node per volt, on the probe's sweep."""
    positive, negative = NODES[loop]
    session.command(f"alter itest{loop}p acmag=1", f"alter itest{loop}n acmag=1", SWEEP,
                    f"alter itest{loop}p acmag=0", f"alter itest{loop}n acmag=0",
                    f"wrdata test{loop}.txt (v({positive})+v({negative}))/2")
    test_freq, (common,) = measure.read_table(folder / f"test{loop}.txt", 1, complex_values=True)
    if len(test_freq) != len(freq) or not np.allclose(test_freq, freq, rtol=1e-6):
        raise measure.MeasurementError("the probe and the common-mode test lie on different grids")
    return np.array([measure.loop_transconductance(1.0, c, g) for c, g in zip(common, gain)])


def run():
    deck, folder = write_deck("loops", fixture(dut=FILTER))
    figures = {}
    with Session(deck, folder) as session:
        trimmed, _ = trim(session, folder)
        for code in dict.fromkeys((*CODES, trimmed)):
            set_code(session, code)
            check_operating_point(session)
            for loop in LOOPS:
                freq, gain = loop_gain(session, folder, loop)
                margin, crossing = measure.phase_margin(freq, gain)
                curve = loop_transconductance(session, folder, loop, freq, gain)
                transconductance = curve[0] * 1e3
                if code == trimmed:
                    figures[f"loop_gm_{loop}_ua_mv"] = transconductance
                    figures[f"zero_{loop}_khz"] = measure.doublet_zero(freq, curve, crossing / 3) / 1e3
                if code in CODES:
                    figures[f"pm_{loop}_code{code}_deg"] = margin
                    figures[f"ugf_{loop}_code{code}_mhz"] = crossing / 1e6
                    figures[f"gain_{loop}_code{code}_db"] = float(20 * np.log10(abs(gain[0])))
                    figures[f"loop_gm_{loop}_code{code}_ua_mv"] = transconductance
    _, worst_margin = measure.worst({name: value for name, value in figures.items() if name.startswith("pm_")}, "min")
    _, weakest = measure.worst({loop: figures[f"loop_gm_{loop}_ua_mv"] for loop in LOOPS}, "min")
    return {"pm_deg": worst_margin, "loop_gm_ua_mv": weakest, "code": trimmed} | figures


if __name__ == "__main__":
    main(run)
