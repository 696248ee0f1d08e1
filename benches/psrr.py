import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import ac_response, fixture, main, trim, write_deck
from nunatak.spice import Session


def run():
    deck, folder = write_deck("psrr", fixture())
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        signal = ac_response(session, folder, "signal", start=1, stop=1e6, points=20)
        session.command(f"alterparam code={code}", "alterparam signal_ac=0", "alterparam supply_ac=1", "reset")
        supply = ac_response(session, folder, "supply", start=1, stop=1e6, points=20)
    worst, at_1meg = measure.rejection(signal[0], signal[1], supply[1])
    return {"psrr_db": worst, "psrr_1meg_db": at_1meg, "code": code}


if __name__ == "__main__":
    main(run)
