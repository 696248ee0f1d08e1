import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import COLORS, CORNERS, MODEL_SOURCE, READ_ERRORS, RECORDS, RUNS, RecordError, Run  # noqa: E402

RECORD = "code_map"
SCRIPT = "scripts/record_code_map.py"
TARGET = "record-code-map"
CODES = range(32)
FIGURES = {"model": ("f3db_mhz", "f3db_transistors_mhz", "idd_ua", "code")}
BAND_MHZ = (0.95, 1.05)
SUPPLY_LIMIT_UA = 200
SOURCES = [MODEL_SOURCE,
           "transistor figures from response.txt of the same run, measured with nunatak.measure.response",
           "supply current from conditions.csv of the same run (VDD pin, settled operating point)"]


# READING

def read_runs(runs):
    """Model points of the fixed codes and of the trimmed runs, by corner."""
    mapped = {corner: {} for corner in CORNERS}
    trimmed = {}
    for run in runs:
        if run.failure:
            continue
        try:
            point = records.read_model(run.files(), run.figures)
            if run.code is not None and point.code != run.code:
                raise RecordError(f"the run was asked for code {run.code} and ran code {point.code}")
        except READ_ERRORS as error:
            run.failure = str(error)
            continue
        if run.code is None:
            trimmed[run.corner] = point
        else:
            mapped[run.corner][run.code] = point
    return mapped, trimmed


def summarize(mapped, trimmed):
    """Trimmed code, step sizes and the model's largest distance at each corner, with problems and remarks."""
    summary, problems, remarks = {}, [], []
    for corner in CORNERS:
        points = mapped[corner]
        if corner not in trimmed or not points:
            problems.append(f"{corner}: no summary, the trimmed run or every fixed code failed")
            continue
        model_cutoffs = {code: point.model["f3db_mhz"] for code, point in points.items()}
        transistor_cutoffs = {code: point.transistors["f3db_mhz"] for code, point in points.items()}
        distances = {code: 100 * abs(model_cutoffs[code] / transistor_cutoffs[code] - 1) for code in points}
        farthest = max(sorted(distances), key=distances.get)
        code = trimmed[corner].code
        row = {"trimmed_code": code, "model_map_code": records.pick_code(model_cutoffs),
               "transistors_map_code": records.pick_code(transistor_cutoffs),
               "supply_current_ua": trimmed[corner].supply_ua,
               "model_f3db_mhz": trimmed[corner].model["f3db_mhz"],
               "transistors_f3db_mhz": trimmed[corner].transistors["f3db_mhz"],
               "largest_distance_pct": distances[farthest], "largest_distance_code": farthest}
        try:
            row["model_step_mean_pct"], row["model_step_max_pct"] = records.step_sizes(model_cutoffs)
            row["transistors_step_mean_pct"], row["transistors_step_max_pct"] = records.step_sizes(transistor_cutoffs)
        except RecordError as error:
            problems.append(f"{corner}: {error}")
        if code in points and not records.agree(points[code].transistors["f3db_mhz"],
                                                trimmed[corner].transistors["f3db_mhz"]):
            problems.append(f"{corner}: code {code} gives {points[code].transistors['f3db_mhz']:.5g} MHz at a fixed "
                            f"code and {trimmed[corner].transistors['f3db_mhz']:.5g} MHz after the trim")
        if row["transistors_map_code"] != code:
            remarks.append(f"{corner}: the trim picked code {code}, the transistors' map lies nearest 1 MHz at code "
                           f"{row['transistors_map_code']}")
        summary[corner] = row
    return summary, problems, remarks


# PLOTS

def draw_map(path, mapped, trimmed):
    from matplotlib.lines import Line2D

    from nunatak import plot

    fig, axis = plot.figure(height=4.0)
    axis.axhspan(*BAND_MHZ, color="tab:green", alpha=0.15, linewidth=0)
    for corner in CORNERS:
        codes = sorted(mapped[corner])
        if not codes:
            continue
        color = COLORS[corner]
        label = f"{corner}, trim code {trimmed[corner].code}" if corner in trimmed else f"{corner}, trim failed"
        axis.plot(codes, [mapped[corner][code].model["f3db_mhz"] for code in codes], color=color, label=label)
        axis.plot(codes, [mapped[corner][code].transistors["f3db_mhz"] for code in codes], "o", color=color,
                  markerfacecolor="none", markersize=3.5, markeredgewidth=0.7)
        if corner in trimmed:
            axis.plot([trimmed[corner].code], [trimmed[corner].model["f3db_mhz"]], "*", color=color,
                      markersize=10, markeredgecolor="black", markeredgewidth=0.5)
    keys = [Line2D([], [], color="0.3", label="model"),
            Line2D([], [], marker="o", color="0.3", linestyle="none", markerfacecolor="none", label="transistors"),
            Line2D([], [], marker="*", color="0.3", linestyle="none", markersize=9, label="trimmed code"),
            plot.plt.Rectangle((0, 0), 1, 1, color="tab:green", alpha=0.15, label="0.95 to 1.05 MHz")]
    corner_legend = axis.legend(loc="upper left", title="corner", title_fontsize=7)
    axis.add_artist(corner_legend)
    axis.legend(handles=keys, loc="lower right")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlabel("Code")
    axis.set_ylabel("Cutoff f-3dB (MHz)")
    plot.footer(fig, f"Model (lines) and transistors (circles) at each code, extracted layout, runs {RUNS / RECORD}. "
                     f"{SCRIPT}")
    plot.save(fig, path, SCRIPT)


def draw_supply(path, mapped, trimmed):
    from nunatak import plot

    fig, axis = plot.figure()
    for corner in CORNERS:
        codes = sorted(mapped[corner])
        if not codes:
            continue
        label = f"{corner}, trim code {trimmed[corner].code}" if corner in trimmed else f"{corner}, trim failed"
        axis.plot(codes, [mapped[corner][code].supply_ua for code in codes], color=COLORS[corner], label=label)
        if corner in trimmed:
            axis.plot([trimmed[corner].code], [trimmed[corner].supply_ua], "*", color=COLORS[corner], markersize=10,
                      markeredgecolor="black", markeredgewidth=0.5)
    axis.axhline(SUPPLY_LIMIT_UA, color="tab:red", linestyle="--", linewidth=0.9,
                 label="specification limit at tt, 200 µA")
    for corner, point in trimmed.items():
        if point.supply_ua > SUPPLY_LIMIT_UA:
            axis.annotate(f"{corner} at code {point.code}: {point.supply_ua:.0f} µA", (point.code, point.supply_ua),
                          xytext=(point.code - 10, point.supply_ua + 25), fontsize=7,
                          arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlabel("Code")
    axis.set_ylabel("Supply current (µA)")
    axis.legend(loc="upper left")
    plot.footer(fig, f"VDD current at each code (star: trimmed code), transistors, extracted layout, "
                     f"runs {RUNS / RECORD}. {SCRIPT}")
    plot.save(fig, path, SCRIPT)


# MAIN

def main():
    started = time.monotonic()
    runs = [Run(RECORD, "model", corner) for corner in CORNERS]
    runs += [Run(RECORD, "model", corner, code) for corner in CORNERS for code in CODES]
    records.simulate_all(runs, FIGURES)
    mapped, trimmed = read_runs(runs)
    summary, problems, remarks = summarize(mapped, trimmed)

    # figures
    print(f"{'corner':<9}{'trim':>5}{'model step (%)':>17}{'transistor step (%)':>21}{'largest distance (%)':>22}"
          f"{'supply (uA)':>13}")
    for corner in CORNERS:
        row = summary.get(corner)
        if row is None:
            print(f"{corner:<9} no summary")
            continue
        steps = (f"{row.get('model_step_mean_pct', np.nan):.2f} / {row.get('model_step_max_pct', np.nan):.2f}",
                 f"{row.get('transistors_step_mean_pct', np.nan):.2f} / "
                 f"{row.get('transistors_step_max_pct', np.nan):.2f}")
        print(f"{corner:<9}{row['trimmed_code']:>5}{steps[0]:>17}{steps[1]:>21}"
              f"{row['largest_distance_pct']:>15.2f} (code {row['largest_distance_code']:>2})"
              f"{row['supply_current_ua']:>13.1f}")
    print("steps are mean / largest rise of the cutoff from one code to the next")
    for remark in remarks:
        print(remark)

    # records
    rows = [[corner, code, point.model["f3db_mhz"], point.transistors["f3db_mhz"],
             100 * (point.model["f3db_mhz"] / point.transistors["f3db_mhz"] - 1), point.supply_ua]
            for corner in CORNERS for code, point in sorted(mapped[corner].items())]
    header = ["corner", "code", "model_f3db_mhz", "transistors_f3db_mhz", "distance_pct", "supply_current_ua"]
    notes = ["distance is the model's cutoff over the transistors' at the same run, less one, in %"]
    records.write_csv(RECORDS / "code_map.csv", SCRIPT, TARGET, runs, header, rows, SOURCES, notes)

    columns = ["trimmed_code", "model_map_code", "transistors_map_code", "model_step_mean_pct", "model_step_max_pct",
               "transistors_step_mean_pct", "transistors_step_max_pct", "largest_distance_pct",
               "largest_distance_code", "model_f3db_mhz", "transistors_f3db_mhz", "supply_current_ua"]
    rows = [[corner, *(summary[corner].get(column) for column in columns)] for corner in CORNERS if corner in summary]
    notes = ["trimmed_code is the code that the bench's own trim picked in the trimmed run (model.CORNER)",
             "model_map_code and transistors_map_code are the codes of each map whose cutoff lies nearest 1 MHz",
             "a step is the rise of the cutoff from one code to the next, in %, mean and largest over codes 0 to 31",
             "largest_distance_pct is the largest distance of the model's cutoff from the transistors' over all codes",
             "the f3db and supply current columns are those of the trimmed run",
             *remarks, *problems]
    records.write_csv(RECORDS / "code_map_summary.csv", SCRIPT, TARGET, runs, ["corner", *columns], rows, SOURCES,
                      notes)

    rows = [[corner, code, point.supply_ua, int(corner in trimmed and code == trimmed[corner].code)]
            for corner in CORNERS for code, point in sorted(mapped[corner].items())]
    notes = ["trimmed is 1 at the code that the trim picks at the corner",
             "the specification holds the supply current to 200 uA at tt only"]
    over = [f"{corner} draws {trimmed[corner].supply_ua:.1f} uA at its trimmed code {trimmed[corner].code}"
            for corner in CORNERS if corner in trimmed and trimmed[corner].supply_ua > SUPPLY_LIMIT_UA]
    notes += [f"{line}, over 200 uA, which the specification does not hold there" for line in over]
    records.write_csv(RECORDS / "supply_current.csv", SCRIPT, TARGET, runs,
                      ["corner", "code", "supply_current_ua", "trimmed"], rows, SOURCES[2:], notes)
    for line in over:
        print(f"{line} (the 200 uA limit holds at tt only)")

    if any(mapped.values()):
        draw_map(RECORDS / "code_map.png", mapped, trimmed)
        draw_supply(RECORDS / "supply_current.png", mapped, trimmed)
    else:
        problems.append("no run gave a point, so no plot was drawn")
    print(f"{SCRIPT} took {records.elapsed(started)}")
    return records.report_failures(runs, problems)


if __name__ == "__main__":
    sys.exit(main())
