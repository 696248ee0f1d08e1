import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import ac_response, fixture, main, trim, write_deck
from nunatak.spice import Session


def run():
    deck, folder = write_deck("response", fixture())
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        figures = measure.response(*ac_response(session, folder, points=100))
    return figures | {"code": code}


if __name__ == "__main__":
    main(run)
