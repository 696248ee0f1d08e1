import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import fixture, main, trim, write_deck
from nunatak.spice import Session

FREQUENCY = 200e3
AMPLITUDE = 0.15           # peak differential, the specification's
PERIODS = 12
MEASURED_PERIODS = 6


def run():
    # A record of HD3 against amplitude sets another with --at amplitude=...; sign-off keeps the specification's.
    amplitude = float(os.environ.get("SIGNOFF_AMPLITUDE", AMPLITUDE))
    signal = f"dc {{vcm}} sin({{vcm}} SIGN{amplitude / 2:g} {FREQUENCY:g})"
    deck, folder = write_deck("hd3", fixture(signal=signal))
    period = 1 / FREQUENCY
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        session.command(f"tran {period / 512:.4g} {PERIODS * period:.4g} 0 {period / 512:.4g}",
                        "wrdata hd3.txt v(outp)-v(outn)")
    time, (output,) = measure.read_table(folder / "hd3.txt", 1)
    return {"hd3_dbc": measure.third_harmonic(time, output, FREQUENCY, MEASURED_PERIODS), "code": code}


if __name__ == "__main__":
    main(run)
