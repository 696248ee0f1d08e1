import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record_response import (ROOT, RECORDS, RecordError, agree, report_failures,  # noqa: E402
                             simulate_corners, write_csv)

from benches import wakeup as bench  # noqa: E402
from nunatak import measure  # noqa: E402

FIGURES = ("settle_us", "cm_err_mv", "excursion_mv", "code")
COMMON_MODE = 0.9
COMMON_BAND = 10e-3
SETTLE_BAND = 0.01
# measure.settling_time takes the final value as the mean over the last fifth after release
FINAL_WINDOW = 0.2
CSV_ROWS = 2000


# PICKING

def pick_worst(figures):
    """Corner with the longest settling, the larger common-mode error breaking a tie."""
    if not figures:
        raise RecordError("no corner gave wake-up figures")
    for corner, values in figures.items():
        for name in ("settle_us", "cm_err_mv"):
            if name not in values or not math.isfinite(values[name]):
                raise RecordError(f"{corner} has no finite {name}")
    return max(figures, key=lambda corner: (figures[corner]["settle_us"], figures[corner]["cm_err_mv"]))


# RECORD

def final_value(time, v, start):
    after = time >= start
    time, v = time[after], v[after]
    tail = time >= time[-1] - FINAL_WINDOW * (time[-1] - start)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasurementError("fewer than two samples in the final window")
    return float(np.trapezoid(v[tail], time[tail]) / (time[tail][-1] - time[tail][0]))


def read_wakeup(run):
    """Time, differential and common mode of a run's wakeup.txt, checked against the figures the run printed."""
    path = run.files / "wakeup.txt"
    time, (differential, common, _, _, _) = measure.read_table(path, 5)
    settle_us = measure.settling_time(time, differential, bench.RELEASE, SETTLE_BAND) * 1e6
    error_mv = measure.common_mode_error(time, common, bench.RELEASE + bench.WINDOW, COMMON_MODE) * 1e3
    for name, value in (("settle_us", settle_us), ("cm_err_mv", error_mv)):
        if not agree(value, run.figures[name], absolute=1e-3):
            raise RecordError(f"{path.relative_to(ROOT)} gives {name} {value:.5g}, "
                              f"the run printed {run.figures[name]:.5g}")
    return time, differential, common


def decimate(count, limit=CSV_ROWS):
    """Indices of every n-th row, first and last included, at most limit of them."""
    if count < 1 or limit < 2:
        raise ValueError("need at least one row and a limit of two")
    step = max(1, math.ceil(count / (limit - 1)))
    return np.unique(np.r_[np.arange(0, count, step), count - 1])


def draw(path, run, time, differential, common):
    from nunatak import plot

    final = final_value(time, differential, bench.RELEASE)
    release_us = bench.RELEASE * 1e6
    deadline_us = (bench.RELEASE + bench.WINDOW) * 1e6
    settled_us = release_us + run.figures["settle_us"]
    time_us = time * 1e6

    fig, (differential_axis, common_axis) = plot.figure(2, height_ratios=[1, 1], height=4.6)
    for axis in (differential_axis, common_axis):
        axis.axvline(release_us, color="0.3", linewidth=0.9, label="power-down release")
        axis.axvline(deadline_us, color="tab:red", linestyle="--", linewidth=0.9, label="5 µs after release")

    # differential output
    differential_axis.axhspan((final - SETTLE_BAND * abs(final)) * 1e3, (final + SETTLE_BAND * abs(final)) * 1e3,
                              color="tab:green", alpha=0.3, linewidth=0, label="1% of final value")
    differential_axis.plot(time_us, differential * 1e3, color="tab:blue", label="differential output")
    differential_axis.plot([settled_us], [final * 1e3], "o", color="tab:green", markersize=4,
                           label=f"settled, {run.figures['settle_us']:.2f} µs")
    differential_axis.set_ylabel("Differential output (mV)")
    differential_axis.legend(loc="lower right")

    # common mode
    common_axis.axhspan(COMMON_MODE - COMMON_BAND, COMMON_MODE + COMMON_BAND, color="tab:orange", alpha=0.25,
                        linewidth=0, label="0.9 V ± 10 mV")
    common_axis.plot(time_us, common, color="tab:purple", label="output common mode")
    common_axis.set_ylabel("Output common mode (V)")
    common_axis.set_xlabel("Time (µs)")
    common_axis.set_xlim(time_us[0], time_us[-1])
    lines, labels = common_axis.get_legend_handles_labels()
    common_axis.legend(lines[2:], labels[2:], loc="lower right")

    plot.footer(fig, f"Wake-up at {run.corner}, code {int(run.figures['code'])}, {bench.INPUT * 1e3:g} mV differential input, "
                     f"extracted layout, run {run.folder}. scripts/record_wakeup.py")
    plot.save(fig, path, "scripts/record_wakeup.py")


def main():
    runs = simulate_corners("wakeup", FIGURES)

    # figures
    print(f"{'corner':<9}{'code':>5}{'settle (us)':>13}{'cm error (mV)':>15}{'excursion (mV)':>16}")
    for run in runs:
        if run.failure:
            print(f"{run.corner:<9} failed: {run.failure}")
        else:
            print(f"{run.corner:<9}{int(run.figures['code']):>5}{run.figures['settle_us']:>13.3f}"
                  f"{run.figures['cm_err_mv']:>15.2f}{run.figures['excursion_mv']:>16.1f}")

    # worst corner
    problems, rows, notes = [], [], []
    try:
        worst = pick_worst({run.corner: run.figures for run in runs if not run.failure})
        run = next(run for run in runs if run.corner == worst)
        print(f"worst: {worst} (longest settling, ties broken by the larger common-mode error)")
        time, differential, common = read_wakeup(run)
    except (measure.MeasurementError, RecordError) as error:
        problems.append(f"no record drawn: {error}")
        notes.append(f"no record drawn: {error}")
    else:
        keep = decimate(time.size)
        rows = np.column_stack([time[keep] * 1e6, differential[keep] * 1e3, common[keep]])
        notes += [f"worst corner: {worst}, the longest settle_us, ties broken by the larger cm_err_mv",
                  f"one row in {keep[1] - keep[0]} of {run.folder}/spec/wakeup/{worst}/wakeup.txt "
                  f"({time.size} rows), the last row kept, while the plot draws every row",
                  f"release at {bench.RELEASE * 1e6:g} us, {bench.INPUT * 1e3:g} mV differential at the input"]
        if any(run.failure for run in runs):
            notes.append("the worst corner is picked from the runs that did not fail")

    # record
    header = ["time_us", "differential_mv", "common_v"]
    write_csv(RECORDS / "wakeup.csv", "scripts/record_wakeup.py", "record-wakeup", runs, header, rows, notes)
    if len(rows):
        draw(RECORDS / "wakeup.png", run, time, differential, common)
    return report_failures(runs, problems)


if __name__ == "__main__":
    sys.exit(main())
