import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import COLORS, CORNERS, MODEL_SOURCE, READ_ERRORS, RECORDS, RUNS, Run  # noqa: E402

from nunatak import measure, model  # noqa: E402

RECORD = "noise"
SCRIPT = "scripts/record_noise.py"
TARGET = "record-noise"
FIGURES = {"model": ("f3db_mhz", "f3db_transistors_mhz", "idd_ua", "code", "vn_uv"), "noise": ("vn_uv", "code")}
FREQUENCIES = np.geomspace(1e3, 10e6, 81)
STRETCH_UV = 250
SOURCES = [MODEL_SOURCE,
           "model noise from the noise currents that the cells push into the held node pairs, source resistors "
           "included, referred to the input by the model's own gain",
           "transistor noise from the noise bench of the same corner (.noise from 10 kHz to 1 MHz over the gain)"]


# TRANSISTORS

def read_density(run):
    """Input-referred density of the noise bench, checked against the vn_uv that it printed."""
    files = run.files()
    freq, (output,) = measure.read_table(files / "noise.txt", 1)
    gain_freq, (gain,) = measure.read_table(files / "gain.txt", 1, complex_values=True)
    if freq.shape != gain_freq.shape or not np.allclose(freq, gain_freq, rtol=1e-6):
        raise records.RecordError(f"{records.relative(files)}: noise.txt and gain.txt lie on different grids")
    density = np.abs(output) / np.abs(gain)
    records.check(files, run.figures, {"vn_uv": float(np.sqrt(np.trapezoid(density ** 2, freq))) * 1e6})
    return freq, density


def draw(path, curves, transistors, figures):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import EngFormatter, NullFormatter, ScalarFormatter

    from nunatak import plot

    fig, axis = plot.figure(height=4.0)
    axis.axvspan(*model.NOISE_BAND, color="0.85", alpha=0.5, linewidth=0)
    for corner, density in curves.items():
        axis.loglog(FREQUENCIES, density * 1e9, color=COLORS[corner], label=figures[corner])
        if corner in transistors:
            freq, measured = transistors[corner]
            axis.loglog(freq[::4], measured[::4] * 1e9, "o", color=COLORS[corner], markersize=3,
                        markerfacecolor="none", markeredgewidth=0.7)
    handles, labels = axis.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.3"),
                Line2D([], [], marker="o", color="0.3", linestyle="none", markerfacecolor="none"),
                plot.plt.Rectangle((0, 0), 1, 1, color="0.85", alpha=0.5)]
    labels += ["model", "transistors (noise bench)", "10 kHz to 1 MHz, stretch 250 µVrms"]
    axis.legend(handles, labels, loc="upper center", title="corner, code: model / transistors over 10 kHz to 1 MHz",
                title_fontsize=7)
    axis.set_xlim(FREQUENCIES[0], FREQUENCIES[-1])
    low = min(np.min(density) for density in curves.values()) * 1e9
    high = max(np.max(density) for density in curves.values()) * 1e9
    axis.set_ylim(low / 1.5, high * 6)
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_yticks([tick for tick in (100, 200, 500, 1000, 2000, 5000, 10000) if low / 1.5 <= tick <= high * 6])
    axis.set_xlabel("Frequency")
    axis.set_ylabel("Input-referred noise (nV/√Hz)")
    plot.footer(fig, f"Noise at each corner's trimmed code, model from block benches on the extracted layout, "
                     f"runs {RUNS / RECORD}. {SCRIPT}")
    plot.save(fig, path, SCRIPT)


# MAIN

def main():
    started = time.monotonic()
    runs = [Run(RECORD, bench, corner) for corner in CORNERS for bench in ("model", "noise")]
    records.simulate_all(runs, FIGURES)
    problems, curves, integrals, codes, transistors = [], {}, {}, {}, {}
    for run in runs:
        if run.failure:
            continue
        try:
            if run.bench == "noise":
                transistors[run.corner] = read_density(run)
                continue
            point = records.read_model(run.files(), run.figures)
            integral = point.biquad.integrated_noise()
            records.check(run.files(), run.figures, {"vn_uv": integral * 1e6})
            curves[run.corner] = point.biquad.noise_density(FREQUENCIES)
            integrals[run.corner], codes[run.corner] = integral * 1e6, point.code
        except READ_ERRORS as error:
            run.failure = str(error)

    # figures
    print(f"{'corner':<9}{'model code':>11}{'noise code':>11}{'model (uVrms)':>15}{'transistors (uVrms)':>21}"
          f"{'difference (%)':>16}")
    compared, labels = [], {}
    printed = {run.corner: run.figures for run in runs if run.bench == "noise" and not run.failure}
    for corner in CORNERS:
        if corner not in curves:
            print(f"{corner:<9} model failed")
            continue
        measured = printed[corner]["vn_uv"] if corner in transistors else None
        code = int(printed[corner]["code"]) if corner in transistors else None
        difference = 100 * (integrals[corner] / measured - 1) if measured else None
        compared.append([corner, codes[corner], code, integrals[corner], measured, difference])
        labels[corner] = (f"{corner}, code {codes[corner]}: {integrals[corner]:.0f} / "
                          + (f"{measured:.0f} µVrms" if measured else "failed"))
        print(f"{corner:<9}{codes[corner]:>11}{code if code is not None else 'failed':>11}{integrals[corner]:>15.1f}"
              + (f"{measured:>21.1f}{difference:>16.2f}" if measured else ""))
        if code is not None and code != codes[corner]:
            problems.append(f"{corner}: the model run trimmed to code {codes[corner]}, the noise run to {code}")
    over = [row[0] for row in compared if max(value or 0 for value in row[3:5]) > STRETCH_UV]
    stretch = (f"the specification's stretch figure is 250 uVrms from 10 kHz to 1 MHz, printed only; over it: "
               f"{', '.join(over) if over else 'no corner'}")
    print(stretch)

    # records
    header = ["frequency_hz", *(f"{corner}_nv_per_root_hz" for corner in curves)]
    rows = np.column_stack([FREQUENCIES, *(density * 1e9 for density in curves.values())]) if curves else []
    notes = [f"each corner at the code its model run's trim picked: "
             f"{', '.join(f'{corner} code {codes[corner]}' for corner in curves)}", stretch, *problems]
    records.write_csv(RECORDS / "noise.csv", SCRIPT, TARGET, runs, header, rows, SOURCES, notes)
    records.write_csv(RECORDS / "noise_summary.csv", SCRIPT, TARGET, runs,
                      ["corner", "model_code", "transistors_code", "model_uvrms", "transistors_uvrms",
                       "difference_pct"], compared, SOURCES,
                      ["integrals from 10 kHz to 1 MHz, difference is the model's over the transistors' less one",
                       *notes[1:]])
    if curves:
        draw(RECORDS / "noise.png", curves, transistors, labels)
    else:
        problems.append("no model run gave a noise density, so no plot was drawn")
    print(f"{SCRIPT} took {records.elapsed(started)}")
    return records.report_failures(runs, problems)


if __name__ == "__main__":
    sys.exit(main())
