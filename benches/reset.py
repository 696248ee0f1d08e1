import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from logic import ROOT, parse, run_folder, simulate
from nunatak.bench import main
from nunatak.spice import SimulationError

BENCH = ROOT / "benches" / "logic" / "nbq_cal_reset.sv"
MARKER = "nbq_cal_reset finished"
FIGURES = ("unknown_outputs", "samples")


def run():
    text = simulate(BENCH, run_folder("reset"))
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            print(line, file=sys.stderr)
    figures = parse(text, FIGURES, MARKER)
    if figures["samples"] < 1:
        raise SimulationError("the reset test took no samples")
    return figures


if __name__ == "__main__":
    main(run)
