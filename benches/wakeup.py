import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import core_node, fixture, main, set_code, tail_current_vectors, trim, write_deck
from nunatak.spice import Session

RELEASE = 1e-6
STOP = 16e-6
INPUT = 0.1
WINDOW = 5e-6


def run():
    target = float(os.environ["SIGNOFF_VCM"])
    pd = f"dc 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 1e-9:g} 0)"
    # The trim runs with no input, as a user's would, and the 100 mV step is applied once the code is set.
    deck, folder = write_deck("wakeup", ".param held=0\n" + fixture(signal=f"dc {{vcm+SIGN{INPUT / 2:g}*held}}", pd=pd))
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        session.command("alterparam held=1")
        set_code(session, code)
        tail = tail_current_vectors()
        session.command("save all " + " ".join(tail), "tran 2n {:g} 0 5n".format(STOP),
                        "let differential = v(outp)-v(outn)", "let common = (v(outp)+v(outn))/2",
                        "let supply = -i(vsup)", f"let clamp = v({core_node('xclampa.on')})",
                        "let tail = " + "+".join(tail), "wrdata wakeup.txt differential common supply clamp tail")
    time, (differential, common, supply, clamp, tail) = measure.read_table(folder / "wakeup.txt", 5)
    if np.mean(differential[time > STOP - 2e-6]) <= 0:
        raise measure.MeasurementError("the output settles against the sign of the input")
    settle = measure.settling_time(time, differential, RELEASE)
    error = measure.common_mode_error(time, common, RELEASE + WINDOW, target)
    excursion = measure.common_mode_error(time, common, RELEASE, target)
    release = measure.falling_crossing(time, clamp, RELEASE, float(os.environ["SIGNOFF_VDD"]) / 2) - RELEASE
    idd = float(np.mean(supply[time > STOP - 2e-6]))
    # share of its settled current that a tail carries as the clamps let go, the detector's ratio
    settled = float(np.mean(tail[time > STOP - 2e-6]))
    if settled <= 0:
        raise measure.MeasurementError("the tail carries no current once settled")
    at_release = float(np.interp(RELEASE + release, time, tail))
    return {"settle_us": settle * 1e6, "cm_err_mv": error * 1e3, "excursion_mv": excursion * 1e3,
            "release_us": release * 1e6, "release_tail_pct": 100 * at_release / settled, "idd_ua": idd * 1e6,
            "code": code}


if __name__ == "__main__":
    main(run)
