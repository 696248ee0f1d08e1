import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import COLORS, MODEL_SOURCE, READ_ERRORS, RECORDS, RUNS, Run  # noqa: E402

from nunatak import model  # noqa: E402

RECORD = "distortion"
SCRIPT = "scripts/record_distortion.py"
TARGET = "record-distortion"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = {"model": ("f3db_mhz", "f3db_transistors_mhz", "idd_ua", "code", "hd3_dbc", "im3_dbc"),
           "hd3": ("hd3_dbc", "code")}
HD3_AMPLITUDES = np.geomspace(10e-3, 400e-3, 49)
IM3_AMPLITUDES = np.geomspace(10e-3, 250e-3, 43)
CHECK_AMPLITUDE = model.DRIVE_AMPLITUDE
# more transistor points, set on the hd3 bench with --at amplitude=...
EXTRA_AMPLITUDES = (0.025, 0.05, 0.1, 0.3)
HD3_LIMIT_DBC = -40
SOURCES = [MODEL_SOURCE,
           f"model HD3 at {model.HD3_HZ / 1e3:g} kHz and IM3 of two tones at {model.TONES_HZ[0] / 1e3:g} and "
           f"{model.TONES_HZ[1] / 1e3:g} kHz, each tone at the amplitude, amplitudes peak differential at the input",
           "transistor HD3 from the hd3 bench of the same corner (transient, 200 kHz), at the specification's 150 mV "
           "peak differential and at the amplitudes that --at amplitude=... sets"]


# SWEEPS

def sweep(measure, amplitudes, label, problems):
    values = []
    for amplitude in amplitudes:
        try:
            values.append(measure(amplitude))
        except model.RecordError as error:
            problems.append(f"{label} at {amplitude * 1e3:.3g} mV: {error}")
            values.append(np.nan)
    return np.array(values)


def draw(path, curves, transistors):
    from matplotlib.ticker import ScalarFormatter

    from nunatak import plot

    fig, axis = plot.figure(height=4.0)
    axis.axhline(HD3_LIMIT_DBC, color="tab:red", linestyle="--", linewidth=0.9,
                 label="specification, HD3 at 150 mV ≤ −40 dBc")
    for corner, (code, hd3, im3) in curves.items():
        color = COLORS[corner]
        axis.semilogx(HD3_AMPLITUDES * 1e3, hd3, color=color, label=f"{corner}, code {code}, model HD3")
        axis.semilogx(IM3_AMPLITUDES * 1e3, im3, color=color, linestyle=":", linewidth=1.3,
                      label=f"{corner}, code {code}, model IM3")
        if corner in transistors:
            amplitudes = sorted(transistors[corner])
            axis.plot([amplitude * 1e3 for amplitude in amplitudes], [transistors[corner][a] for a in amplitudes], "D",
                      color=color, markersize=5, markeredgecolor="black", markeredgewidth=0.5,
                      label=f"{corner}, transistors HD3")
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.set_xticks([10, 20, 50, 100, 150, 200, 400])
    axis.set_xlim(HD3_AMPLITUDES[0] * 1e3, HD3_AMPLITUDES[-1] * 1e3)
    axis.set_xlabel("Input amplitude, peak differential (mV)")
    axis.set_ylabel("Distortion re fundamental (dBc)")
    axis.legend(loc="upper left", ncol=2)
    top = max(np.nanmax(np.r_[hd3, im3]) for _, hd3, im3 in curves.values())
    axis.set_ylim(None, max(top, HD3_LIMIT_DBC) + 25)
    plot.footer(fig, f"HD3 at 200 kHz, IM3 at 200 and 250 kHz, model fed by block benches on the extracted layout, "
                     f"runs {RUNS / RECORD}. {SCRIPT}")
    plot.save(fig, path, SCRIPT)


# MAIN

def main():
    started = time.monotonic()
    runs = [Run(RECORD, bench, corner) for corner in CORNERS for bench in ("model", "hd3")]
    runs += [Run(RECORD, "hd3", corner, amplitude, parameter="amplitude")
             for corner in CORNERS for amplitude in EXTRA_AMPLITUDES]
    records.simulate_all(runs, FIGURES)
    problems, curves, transistors, compared, models = [], {}, {}, [], {}
    for run in runs:
        if run.failure:
            continue
        if run.bench == "hd3":
            amplitude = CHECK_AMPLITUDE if run.code is None else run.code
            transistors.setdefault(run.corner, {})[amplitude] = run.figures["hd3_dbc"]
            continue
        try:
            point = records.read_model(run.files(), run.figures)
            biquad = point.biquad
            check = {"hd3_dbc": biquad.hd3(CHECK_AMPLITUDE), "im3_dbc": biquad.im3(CHECK_AMPLITUDE)}
            records.check(run.files(), run.figures, check, absolute=0.01)
        except READ_ERRORS as error:
            run.failure = str(error)
            continue
        models[run.corner] = biquad
        hd3 = sweep(biquad.hd3, HD3_AMPLITUDES, f"model HD3 at {run.corner}", problems)
        im3 = sweep(biquad.im3, IM3_AMPLITUDES, f"model IM3 at {run.corner}", problems)
        curves[run.corner] = (point.code, hd3, im3, check["hd3_dbc"])

    # figures
    print(f"{'corner':<9}{'amplitude (mV)':>15}{'model code':>11}{'hd3 code':>10}{'model HD3 (dBc)':>17}"
          f"{'transistors (dBc)':>19}{'difference (dB)':>17}")
    for corner in CORNERS:
        if corner not in models or corner not in transistors:
            print(f"{corner:<9} no comparison")
            continue
        code = curves[corner][0]
        for run in (run for run in runs if run.bench == "hd3" and run.corner == corner and not run.failure):
            amplitude = CHECK_AMPLITUDE if run.code is None else run.code
            predicted = models[corner].hd3(amplitude)
            measured = transistors[corner][amplitude]
            transistor_code = int(run.figures["code"])
            compared.append([corner, amplitude * 1e3, code, transistor_code, predicted, measured, predicted - measured])
            print(f"{corner:<9}{amplitude * 1e3:>15.0f}{code:>11}{transistor_code:>10}{predicted:>17.2f}"
                  f"{measured:>19.2f}{predicted - measured:>17.2f}")
            if code != transistor_code:
                problems.append(f"{corner} at {amplitude * 1e3:g} mV: the model run trimmed to code {code}, "
                                f"the hd3 run to {transistor_code}")
    compared.sort(key=lambda row: (CORNERS.index(row[0]), row[1]))

    # records
    rows = [[corner, "hd3", amplitude * 1e3, value] for corner, (_, hd3, _, _) in curves.items()
            for amplitude, value in zip(HD3_AMPLITUDES, hd3)]
    rows += [[corner, "im3", amplitude * 1e3, value] for corner, (_, _, im3, _) in curves.items()
             for amplitude, value in zip(IM3_AMPLITUDES, im3)]
    rows = [row for row in rows if np.isfinite(row[3])]
    notes = [f"each corner at the code its model run's trim picked: "
             f"{', '.join(f'{corner} code {curves[corner][0]}' for corner in curves)}",
             "IM3 is the larger of the two products at 2 f1 - f2 and 2 f2 - f1 over its tone",
             *problems]
    records.write_csv(RECORDS / "distortion.csv", SCRIPT, TARGET, runs,
                      ["corner", "measure", "amplitude_mv", "model_dbc"], rows, SOURCES, notes)
    notes = ["HD3 at 200 kHz and each amplitude (peak differential) that the hd3 bench ran, "
             "difference is model less transistors", *problems]
    records.write_csv(RECORDS / "distortion_summary.csv", SCRIPT, TARGET, runs,
                      ["corner", "amplitude_mv", "model_code", "transistors_code", "model_hd3_dbc",
                       "transistors_hd3_dbc", "difference_db"], compared, SOURCES, notes)
    if curves:
        draw(RECORDS / "distortion.png", {corner: curve[:3] for corner, curve in curves.items()}, transistors)
    else:
        problems.append("no model run gave a sweep, so no plot was drawn")
    print(f"{SCRIPT} took {records.elapsed(started)}")
    return records.report_failures(runs, problems)


if __name__ == "__main__":
    sys.exit(main())
