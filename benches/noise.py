import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import ac_response, fixture, main, trim, write_deck
from nunatak.spice import Session, SimulationError

START = 10e3
STOP = 1e6


def run():
    deck, folder = write_deck("noise", fixture())
    with Session(deck, folder) as session:
        code, _ = trim(session, folder)
        freq, h = ac_response(session, folder, "gain", start=START, stop=STOP, points=20)
        session.command(f"noise v(outp,outn) vinp dec 20 {START:g} {STOP:g}")
        plots = re.findall(r"^\s*(?:Current\s+)?(\w+)\s+.*Noise Spectral Density", session.command("setplot"), re.M)
        if not plots:
            raise SimulationError("the noise analysis left no spectral density plot")
        session.command(f"setplot {plots[-1]}", "wrdata noise.txt onoise_spectrum")
    noise_freq, (output,) = measure.read_table(folder / "noise.txt", 1)
    if len(noise_freq) != len(freq) or not np.allclose(noise_freq, freq, rtol=1e-6):
        raise measure.MeasurementError("the noise and gain sweeps lie on different grids")
    density = np.abs(output) / np.abs(h)
    return {"vn_uv": float(np.sqrt(np.trapezoid(density ** 2, freq))) * 1e6, "code": code}


if __name__ == "__main__":
    main(run)
