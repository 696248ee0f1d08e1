import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import MODEL_SOURCE, READ_ERRORS, RECORDS, RUNS, Run  # noqa: E402

RECORD = "rejection"
SCRIPT = "scripts/record_rejection.py"
TARGET = "record-rejection"
CORNER = "tt"
SAMPLES = 20
FIGURES = {"model": ("f3db_mhz", "f3db_transistors_mhz", "idd_ua", "code"), "psrr": ("psrr_db", "code")}
FREQUENCIES = np.geomspace(1e3, 10e6, 81)
BAND_STOP_HZ = 1e6
LIMIT_DB = 40
SOURCES = [MODEL_SOURCE,
           "model rejection is the 10 kHz signal gain over the gain from VDD, from the supply currents that each "
           "mismatched sample's cells push into the differential and common-mode halves of the node pairs",
           f"transistor rejection from the psrr bench's own {SAMPLES} samples at tt (AC on VDD, 10 kHz signal gain "
           "over the gain from VDD, worst from 1 Hz to 1 MHz)",
           "sample N of both runs has the same seed, so the same mismatch draw"]


# STATISTICS

def minimum_in_band(rejection):
    """Each sample's smallest rejection from 1 kHz to 1 MHz."""
    return np.min(rejection[:, FREQUENCIES <= BAND_STOP_HZ * (1 + 1e-9)], axis=1)


def draw(path, rejection, worst, median, transistors):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import EngFormatter

    from nunatak import plot

    fig, axis = plot.figure(height=3.8)
    for curve in rejection:
        axis.semilogx(FREQUENCIES, curve, color="0.7", linewidth=0.6)
    count = len(rejection)
    axis.semilogx(FREQUENCIES, worst, color="tab:red", linewidth=1.6, label=f"model, worst of {count} samples")
    axis.semilogx(FREQUENCIES, median, color="tab:blue", linewidth=1.6, label=f"model, median of {count} samples")
    axis.hlines(LIMIT_DB, FREQUENCIES[0], BAND_STOP_HZ, color="black", linestyle="--", linewidth=1.0,
                label="specification, 40 dB to 1 MHz")
    handles, labels = axis.get_legend_handles_labels()
    handles.insert(0, Line2D([], [], color="0.7", linewidth=0.6))
    labels.insert(0, "model, each sample")
    if transistors:
        handles.append(Line2D([], [], linestyle="none"))
        labels.append(f"transistors (psrr bench): worst {min(transistors):.1f} dB, "
                      f"median {np.median(transistors):.1f} dB")
    axis.legend(handles, labels, loc="upper right")
    axis.set_xlim(FREQUENCIES[0], FREQUENCIES[-1])
    axis.set_ylim(min(LIMIT_DB, np.min(rejection)) - 10, np.max(rejection) + 30)
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.set_xlabel("Frequency")
    axis.set_ylabel("Supply rejection (dB)")
    plot.footer(fig, f"Supply rejection at tt, {count} mismatch samples, model from block benches on the extracted "
                     f"layout, runs {RUNS / RECORD}. {SCRIPT}")
    plot.save(fig, path, SCRIPT)


# MAIN

def main():
    started = time.monotonic()
    runs = [Run(RECORD, "model", CORNER, samples=SAMPLES), Run(RECORD, "psrr", CORNER, samples=SAMPLES)]
    model_run, psrr_run = runs
    records.simulate_all(runs, FIGURES)
    problems, curves, codes, notes = [], {}, {}, []

    # model
    if not model_run.failure:
        for sample, printed in model_run.sample_figures.items():
            try:
                files = model_run.files(sample)
                point = records.read_model(files, printed)
                curves[sample] = point.biquad.rejection(FREQUENCIES)
                codes[sample] = point.code
            except READ_ERRORS as error:
                model_run.sample_failures[sample] = str(error)
        try:
            nominal = records.read_model(model_run.files(), model_run.figures).biquad.rejection(FREQUENCIES)
            at_stop = np.interp(np.log(BAND_STOP_HZ), np.log(FREQUENCIES), nominal)
            notes.append(f"the nominal run (no mismatch, code {model_run.figures['code']:g}) is left out of the "
                         f"statistics, since a matched filter has almost no differential supply coupling: its model "
                         f"rejection is {nominal[0]:.0f} dB at 1 kHz and {at_stop:.1f} dB at 1 MHz")
        except (*READ_ERRORS, KeyError) as error:
            problems.append(f"the nominal model run cannot be read: {error}")
    samples = sorted(curves)
    rejection = np.array([curves[sample] for sample in samples])
    transistors = {sample: figures["psrr_db"] for sample, figures in psrr_run.sample_figures.items()}
    transistor_codes = {sample: int(figures["code"]) for sample, figures in psrr_run.sample_figures.items()}

    # statistics
    summary = []
    if samples:
        worst, median = rejection.min(axis=0), np.median(rejection, axis=0)
        lowest = minimum_in_band(rejection)
        summary.append(["worst", float(lowest.min()), min(transistors.values()) if transistors else None])
        summary.append(["median", float(np.median(lowest)),
                        float(np.median(list(transistors.values()))) if transistors else None])
        if len(samples) < SAMPLES:
            problems.append(f"the model statistics take {len(samples)} of {SAMPLES} samples")
    else:
        problems.append("no model sample gave a rejection, so no record was drawn")
    if len(transistors) < SAMPLES:
        problems.append(f"the transistor statistics take {len(transistors)} of {SAMPLES} samples")
    differing = [sample for sample in samples
                 if sample in transistor_codes and transistor_codes[sample] != codes[sample]]
    if differing:
        notes.append(f"samples {', '.join(map(str, differing))} trimmed to another code in the psrr run than in "
                     f"the model run")

    # figures
    print(f"{'':<8}{'model min 1 kHz to 1 MHz (dB)':>31}{'transistors psrr_db (dB)':>26}")
    for name, modelled, measured in summary:
        print(f"{name:<8}{modelled:>31.1f}" + (f"{measured:>26.1f}" if measured is not None else f"{'failed':>26}"))
    for note in notes:
        print(note)

    # records
    header = ["frequency_hz", "worst_db", "median_db", *(f"sample_{sample}_db" for sample in samples)]
    rows = np.column_stack([FREQUENCIES, worst, median, rejection.T]) if samples else []
    band = ["the model's rejection is taken from 1 kHz, where the block records begin, while the psrr bench takes "
            "1 Hz to 1 MHz; both divide the 10 kHz signal gain by the gain from VDD",
            *notes, *problems]
    records.write_csv(RECORDS / "rejection.csv", SCRIPT, TARGET, runs, header, rows, SOURCES, band)
    rows = [[sample, codes.get(sample), float(minimum_in_band(curves[sample][None])[0]) if sample in curves else None,
             transistor_codes.get(sample), transistors.get(sample)] for sample in range(1, SAMPLES + 1)]
    records.write_csv(RECORDS / "rejection_samples.csv", SCRIPT, TARGET, runs,
                      ["sample", "model_code", "model_min_db", "transistors_code", "transistors_psrr_db"], rows,
                      SOURCES, ["model_min_db is the model's smallest rejection from 1 kHz to 1 MHz", *band])
    records.write_csv(RECORDS / "rejection_summary.csv", SCRIPT, TARGET, runs,
                      ["statistic", "model_min_db", "transistors_psrr_db"], summary, SOURCES,
                      ["over the 20 mismatch samples, the nominal run left out", *band])
    if samples:
        draw(RECORDS / "rejection.png", rejection, worst, median, list(transistors.values()))
    print(f"{SCRIPT} took {records.elapsed(started)}")
    return records.report_failures(runs, problems)


if __name__ == "__main__":
    sys.exit(main())
