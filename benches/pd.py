import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import check_operating_point, fixture, main, set_code, write_deck
from nunatak.spice import Session

CODE = 31
STOP = 20e-6
AVERAGE = 5e-6


def run():
    deck, folder = write_deck("pd", fixture(pd="dc {vdd}"))
    with Session(deck, folder) as session:
        set_code(session, CODE)
        check_operating_point(session, powered=False)
        # A failed operating point would leave the bias in a false state, so the currents come from a transient.
        session.command(f"tran 10n {STOP:g}", "wrdata pd.txt i(vsup) i(viref)")
    time, (supply, reference) = measure.read_table(folder / "pd.txt", 2)
    window = time >= STOP - AVERAGE
    span = time[window][-1] - time[window][0]
    ipd = -float(np.trapezoid(supply[window], time[window])) / span
    iref = abs(float(np.trapezoid(reference[window], time[window]))) / span
    return {"ipd_na": ipd * 1e9, "iref_na": iref * 1e9, "ipd_total_na": (ipd + iref) * 1e9}


if __name__ == "__main__":
    main(run)
