import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import record_response  # noqa: E402
from record_response import CELLS, COLORS, CONFIG, CORNERS, JOBS, RECORDS, RUNS, RecordError, agree  # noqa: E402, F401

from nunatak import measure, model  # noqa: E402
from nunatak.bench import TARGET_MHZ  # noqa: E402

# Errors that a run folder can raise while it is read, each naming the file at fault
READ_ERRORS = (RecordError, model.RecordError, measure.MeasurementError)
MODEL_SOURCE = ("model figures from nunatak/model.py (from_records) fed by the block records that benches/model.py "
                "wrote in each run folder, simulated on the extracted layout")
EXTRACTED = f"every run simulates {', '.join(CELLS)} from the capacitance extraction of their layouts"
LISTED_RUNS = 12


def root():
    return record_response.ROOT


# RUNS

@dataclass
class Run:
    record: str
    bench: str
    corner: str
    code: object = None          # a fixed code, or None for the code that the bench's trim picks
    samples: int = 0
    parameter: str = "code"      # the parameter that code sets with --at, when it is not the code
    figures: dict = field(default_factory=dict)
    spread: dict = field(default_factory=dict)
    sample_figures: dict = field(default_factory=dict)
    sample_failures: dict = field(default_factory=dict)
    failure: str = ""
    unmet: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.bench} {self.corner}" + ("" if self.code is None else f" {self.parameter} {self.code}")

    @property
    def folder(self):
        setting = "" if self.parameter == "code" else self.parameter
        name = f"{self.bench}.{self.corner}" + ("" if self.code is None else f".{setting}{self.code}")
        return RUNS / self.record / name

    @property
    def jobs(self):
        return JOBS if self.samples else 1

    @property
    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "-j", str(self.jobs),
                   "--samples", str(self.samples), "--out", str(self.folder)]
        if self.code is not None:
            command += ["--at", f"{self.parameter}={self.code}"]
        return command

    @property
    def template(self):
        return " ".join(Run(self.record, self.bench, "CORNER", None if self.code is None else self.parameter.upper(),
                            self.samples, parameter=self.parameter).command)

    def files(self, sample=None):
        """The folder of one run of this command: the nominal run, or a mismatch sample."""
        name = self.corner
        if self.code is not None:
            name += f"_{self.parameter}_{float(self.code)}"
        if sample is not None:
            name += f"_sample_{sample}"
        path = root() / self.folder / "spec" / self.bench / name
        if not path.is_dir():
            raise RecordError(f"run folder {relative(path)} is missing")
        return path


def relative(path):
    try:
        return Path(path).relative_to(root())
    except ValueError:
        return Path(path)


# PRINTED FIGURES

def printed_body(text, bench, corner, code=None, mismatch=False, parameter="code"):
    """What follows 'BENCH CORNER[ PARAMETER=N][ mismatch]: ' in the output of signoff sim."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: {parameter}=(?P<code>\S+?))?"
                         r"(?P<mismatch> mismatch)?: (?P<body>.*)$")
    for line in text.splitlines():
        found = pattern.match(line)
        if not found or bool(found["mismatch"]) != mismatch or (found["code"] is None) != (code is None):
            continue
        try:
            if code is not None and float(found["code"]) != float(code):
                continue
        except ValueError:
            raise RecordError(f"cannot read the {parameter} in the line {line.strip()!r}") from None
        return found["body"].strip()
    kind = "mismatch figures" if mismatch else "figures"
    where = f"{bench} {corner}" + ("" if code is None else f" {parameter}={code}")
    raise RecordError(f"signoff sim printed no line of {kind} for {where}")


def split_items(body, where):
    """Name and text of each 'name=value' item; a first item without one is the reason of a failed run."""
    items = [item.strip() for item in body.split(", ")]
    pairs = []
    for index, item in enumerate(items):
        name, sign, value = item.partition("=")
        if not sign or not re.fullmatch(r"[A-Za-z_]\w*", name):
            if index == 0:
                raise RecordError(f"{where} failed: {body}")
            raise RecordError(f"{where}: cannot read {item!r} among the printed figures: {body}")
        pairs.append((name, value))
    return pairs


def number(text, name, where, body):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RecordError(f"{where}: cannot read {name}={text} among the printed figures: {body}")
    return value


def require(figures, names, where, body):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)} among the printed figures: {body}")
    return figures


def parse_figures(text, bench, corner, names, code=None, parameter="code"):
    body = printed_body(text, bench, corner, code, parameter=parameter)
    where = f"{bench} {corner}" + ("" if code is None else f" {parameter}={code}")
    figures = {name: number(value, name, where, body) for name, value in split_items(body, where)}
    return require(figures, names, where, body)


def parse_spread(text, bench, corner, names):
    """Smallest and largest value of each figure over the mismatch samples, from 'name=low..high(sigma s)'."""
    body = printed_body(text, bench, corner, mismatch=True)
    where = f"{bench} {corner} mismatch"
    spread = {}
    for name, value in split_items(body, where):
        found = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma \S+\)", value)
        low, high = (found[1], found[2]) if found else (value, value)
        spread[name] = (number(low, name, where, body), number(high, name, where, body))
    return require(spread, names, where, body)


def read_report(path, names):
    """Figures that a bench reported as 'name = value' lines in its command.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{relative(path)} cannot be read: {error.strerror or error}") from None
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        if found:
            figures[found[1]] = number(found[2], found[1], relative(path), line.strip())
    missing = [name for name in names if name not in figures]
    if missing:
        failed = [line.strip() for line in text.splitlines() if line.startswith("bench failed")]
        reason = failed[-1] if failed else f"no {', '.join(missing)} reported"
        raise RecordError(f"{relative(path)}: {reason}")
    return figures


def unmet_rows(text):
    return record_response.unmet_rows(text)


# SIMULATION

def simulate(run, names):
    shutil.rmtree(root() / run.folder, ignore_errors=True)
    result = subprocess.run(run.command, cwd=root(), capture_output=True, text=True)
    text = result.stdout + result.stderr
    run.unmet = unmet_rows(text)
    try:
        # A mismatch run prints its nominal run only when one of the bench's rows has no samples.
        if not run.samples or re.search(rf"^{re.escape(run.bench)} {re.escape(run.corner)}: ", text, re.M):
            run.figures = parse_figures(text, run.bench, run.corner, names, run.code, run.parameter)
            record_response.check_extracted(run.files() / "cells.spice")
        if run.samples:
            run.spread = parse_spread(text, run.bench, run.corner, names)
            read_samples(run, names)
        if result.returncode != 0 and not run.unmet:
            raise RecordError(f"signoff sim exited with {result.returncode} and named no row")
    except RecordError as error:
        run.failure = str(error)
    return run


def read_samples(run, names):
    """Each sample's figures from its command.log, checked against the spread that signoff sim printed."""
    for sample in range(1, run.samples + 1):
        try:
            files = run.files(sample)
            record_response.check_extracted(files / "cells.spice")
            run.sample_figures[sample] = read_report(files / "command.log", names)
        except RecordError as error:
            run.sample_failures[sample] = str(error)
    if not run.sample_figures:
        raise RecordError("no mismatch sample gave figures")
    if run.sample_failures:
        return
    for name in names:
        values = [figures[name] for figures in run.sample_figures.values()]
        low, high = run.spread[name]
        if not (agree(min(values), low, 1e-9) and agree(max(values), high, 1e-9)):
            raise RecordError(f"the samples' command.log give {name} from {min(values):.5g} to {max(values):.5g}, "
                              f"signoff sim printed {low:.5g} to {high:.5g}")


def simulate_all(runs, names):
    """Single runs three at a time on one core each, then each mismatch run alone on three cores."""
    single = [run for run in runs if not run.samples]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda run: simulate(run, names[run.bench]), single))
    for run in runs:
        if run.samples:
            simulate(run, names[run.bench])
    return runs


# MODEL RUNS

@dataclass
class ModelPoint:
    biquad: model.Biquad
    freq: np.ndarray
    model: dict
    transistors: dict
    code: int
    supply_ua: float


def read_model(files, printed):
    """The model from a run folder's block records, with the transistors' response of the same run.

    Every figure is checked against what the bench printed, so that a model changed since the run is caught.
    """
    biquad = model.from_records(files)
    freq, (h,) = measure.read_table(files / "response.txt", 1, complex_values=True)
    transistors = measure.response(freq, h)
    predicted = biquad.cutoff(freq)
    conditions = model.read_conditions(files)
    if "supply_current" not in conditions:
        raise RecordError(f"{relative(files)}/conditions.csv has no supply_current")
    point = ModelPoint(biquad, freq, predicted, transistors, int(conditions["code"]),
                       conditions["supply_current"] * 1e6)
    check(files, printed, {"f3db_mhz": predicted["f3db_mhz"], "f3db_transistors_mhz": transistors["f3db_mhz"],
                           "code": point.code, "idd_ua": point.supply_ua})
    return point


def check(files, printed, values, absolute=1e-4):
    for name, value in values.items():
        if name not in printed:
            raise RecordError(f"{relative(files)}: the run printed no {name}")
        if not agree(value, printed[name], absolute):
            raise RecordError(f"{relative(files)}: {name} reads {value:.6g} from the run folder, the run printed "
                              f"{printed[name]:.6g}")


# PICKING

def pick_code(cutoffs, target=TARGET_MHZ):
    """Code whose cutoff lies nearest the target on a log scale, the lower code on a tie, as the trim picks."""
    if not cutoffs:
        raise RecordError("no cutoff to pick a code from")
    for code, cutoff in cutoffs.items():
        if not (math.isfinite(cutoff) and cutoff > 0):
            raise RecordError(f"code {code} has the cutoff {cutoff}")
    return min(sorted(cutoffs), key=lambda code: abs(math.log(cutoffs[code] / target)))


def step_sizes(cutoffs):
    """Mean and largest rise of the cutoff from one code to the next, in %, over successive codes present."""
    codes = sorted(cutoffs)
    steps = [100 * (cutoffs[high] / cutoffs[low] - 1) for low, high in zip(codes, codes[1:]) if high == low + 1]
    if not steps:
        raise RecordError("no two successive codes to take a step from")
    return float(np.mean(steps)), float(max(steps))


# CSV

def format_value(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def write_csv(path, script, target, runs, header, rows, sources, notes=()):
    """A record with opening comment lines: how it was made, what it read and what failed."""
    lines = [f"# generated by {script}, do not edit", f"# made by: make {target}"]
    for template in dict.fromkeys(run.template for run in runs):
        lines.append(f"# runs: {template}")
    lines += [f"# {source}" for source in sources]
    lines.append(f"# {EXTRACTED}")
    failed = [run for run in runs if run.failure]
    if len(runs) <= LISTED_RUNS:
        for run in runs:
            state = f"failed: {run.failure}" if run.failure else "read"
            lines.append(f"# run {run.label}, {run.folder}: {state}")
    else:
        lines.append(f"# read {len(runs) - len(failed)} of {len(runs)} runs under {RUNS / runs[0].record}")
        lines += [f"# failed run {run.label}, {run.folder}: {run.failure}" for run in failed]
    for run in runs:
        lines += [f"# failed sample {sample} of {run.label}: {reason}"
                  for sample, reason in run.sample_failures.items()]
    lines += unmet_summary(runs)
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(header))
    lines += [",".join(format_value(value) for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def unmet_summary(runs):
    """One line for each row that signoff sim found unmet, with the runs where it did."""
    rows = {}
    for run in runs:
        for line in run.unmet:
            found = re.match(r"row (\w+), ([^:]+)", line)
            key = (found[1], found[2]) if found else (line, "")
            rows.setdefault(key, []).append(run.label)
    lines = [f"# signoff sim, row {name} {state} in {len(labels)} runs: {', '.join(labels)}"
             for (name, state), labels in rows.items()]
    if lines:
        lines.append("# signoff sim judges each row at the corner and code it is given, rows held at tt only included")
    return lines


# REPORTING

def report_failures(runs, problems=()):
    failures = [f"{run.label}: {run.failure}" for run in runs if run.failure]
    failures += [f"{run.label} sample {sample}: {reason}"
                 for run in runs for sample, reason in run.sample_failures.items()]
    failures += list(problems)
    for failure in failures:
        print(f"record failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def elapsed(started):
    seconds = time.monotonic() - started
    return f"{int(seconds // 60)} min {seconds % 60:.0f} s"

