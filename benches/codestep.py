import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import measure
from nunatak.bench import core_node, fixture, main, set_code, trim, write_deck
from nunatak.spice import Session

INPUT = 0.1
EDGE = 1e-9
# Each step: its name, its time and the code it sets, as a function of the trimmed code.
STEPS = [
    ("up", 3e-6, lambda trimmed: 31),
    ("down", 7e-6, lambda trimmed: 0),
    ("trim", 11e-6, lambda trimmed: trimmed),
    ("plus", 14e-6, lambda trimmed: min(trimmed + 1, 31)),
    ("back", 16.5e-6, lambda trimmed: trimmed),
    ("minus", 19e-6, lambda trimmed: max(trimmed - 1, 0)),
    ("return", 21.5e-6, lambda trimmed: trimmed),
]
STOP = 24e-6


def bit(step, k):
    return f"(floor(step{step}/{2 ** k})-2*floor(step{step}/{2 ** (k + 1)}))"


def code_sources():
    """One PWL a code pin with 1 ns edges. Every step's code is a parameter that follows code during the trim."""
    sources = []
    for k in range(5):
        points = [f"0 {{{bit(0, k)}*vdd}}"]
        for index, (_, at, _) in enumerate(STEPS, start=1):
            points.append(f"{at:g} {{{bit(index - 1, k)}*vdd}} {at + EDGE:g} {{{bit(index, k)}*vdd}}")
        sources.append(f"pwl({' '.join(points)})")
    return sources


def run():
    supply = float(os.environ["SIGNOFF_VDD"])
    steps = "".join(f".param step{index}={{code}}\n" for index in range(len(STEPS) + 1))
    signal = f"dc {{vcm+SIGN{INPUT / 2:g}*held}}"
    deck, folder = write_deck("codestep", ".param held=0\n" + steps + fixture(signal=signal, code=code_sources()))
    # The trim runs with no input, as in the wakeup bench, and the 100 mV is held from the first step on.
    with Session(deck, folder) as session:
        trimmed, _ = trim(session, folder)
        session.command("alterparam held=1", "alterparam step0=0", *(f"alterparam step{index}={code(trimmed)}"
                                                for index, (_, _, code) in enumerate(STEPS, start=1)))
        set_code(session, trimmed)
        session.command(f"tran 2n {STOP:g} 0 5n", "let differential = v(outp)-v(outn)",
                        f"let gate_a = v({core_node('xclampa.on')})", f"let gate_b = v({core_node('xclampb.on')})",
                        "wrdata codestep.txt differential gate_a gate_b")
    time, (differential, gate_a, gate_b) = measure.read_table(folder / "codestep.txt", 3)
    if np.mean(differential[time > STEPS[0][1] - 0.5e-6]) <= 0:
        raise measure.MeasurementError("the output sits against the sign of the input")
    figures = {"clamp_gate_pct": 100 * float(np.max(np.abs(np.concatenate([gate_a, gate_b])))) / supply}
    ends = [at for _, at, _ in STEPS[1:]] + [STOP]
    for (name, start, _), end in zip(STEPS, ends):
        window = time <= end
        figures[f"settle_{name}_us"] = measure.settling_time(time[window], differential[window], start) * 1e6
    return figures | {"code": trimmed}


if __name__ == "__main__":
    main(run)
