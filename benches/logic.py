import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak.bench import main
from nunatak.measure import MeasurementError
from nunatak.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "nbq_cal_bench.sv"
CODE_MAP = ROOT / "doc" / "records" / "code_map.csv"
MARKER = "nbq_cal_bench finished"
FIGURES = ("failures", "misses", "cases", "error_pct", "error_low_pct", "code_distance", "wrong_picks",
           "wrong_picks_wide", "search_us", "search_clocks")
FIGURE = re.compile(r"^(\w+)\s*=(.*)$")


# SIMULATION

def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(bench, folder, *arguments):
    """Compile the RTL with one bench in Icarus and run it. Each step leaves its log in the folder."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no RTL under rtl/")
    compiled = folder / f"{bench.stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources), str(bench)],
                           cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.stem}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.exists():
        raise SimulationError(f"iverilog failed on {bench.name}: {(build.stderr or build.stdout).strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode} on {bench.name}: {run.stdout[-2000:]}{run.stderr}")
    return run.stdout


# LOG

def parse(text, names, marker):
    """Figures named in names from a bench log, which must end its figures with the marker line."""
    figures = {}
    finished = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line == marker:
            finished = True
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        if finished:
            raise MeasurementError(f"log line {number} follows the finish marker: {line}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"log line {number} has no number: {line}") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"log line {number} is not finite: {line}")
    if not finished:
        raise MeasurementError(f"no line '{marker}', so the simulation did not finish")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} in the log")
    return {name: figures[name] for name in names}


def run():
    folder = run_folder("logic")
    if not CODE_MAP.exists():
        raise SimulationError(f"no code map at {CODE_MAP}")
    text = simulate(BENCH, folder, f"+map={CODE_MAP}")
    for line in text.splitlines():
        if line.startswith("FAILED"):
            print(line, file=sys.stderr)
    try:
        return parse(text, FIGURES, MARKER)
    except MeasurementError as error:
        # A bench with no judged search prints no error figures, so its failure count goes with the reason.
        counts = [line.strip() for line in text.splitlines() if line.startswith("failures =")]
        raise MeasurementError(f"{error} ({counts[0]})" if counts else str(error)) from None


if __name__ == "__main__":
    main(run)
