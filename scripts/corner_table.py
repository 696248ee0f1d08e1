import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "biquad"
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_low_supply", "ss_cold_passives_low"]
BEGIN = "<!-- corner tables: scripts/corner_table.py -->"
END = "<!-- end of corner tables -->"
LINE = re.compile(r"^(\w+) = (\S+)$")

# bench, figure, heading, format
TRANSISTORS = [
    ("response", "code", "Code", "{:.0f}"),
    ("response", "f3db_mhz", "f3db (MHz)", "{:.3f}"),
    ("response", "ripple_db", "Ripple (dB)", "{:.3f}"),
    ("response", "dev_db", "Deviation (dB)", "{:.3f}"),
    ("hd3", "hd3_dbc", "HD3 (dBc)", "{:.1f}"),
    ("wakeup", "idd_ua", "Supply (µA)", "{:.0f}"),
    ("noise", "vn_uv", "Noise (µVrms)", "{:.0f}"),
]
WAKEUP_AND_LOOPS = [
    ("wakeup", "release_us", "Clamp release (µs)", "{:.2f}"),
    ("wakeup", "settle_us", "Settling (µs)", "{:.2f}"),
    ("wakeup", "cm_err_mv", "CM error (mV)", "{:.2f}"),
    ("wakeup", "excursion_mv", "CM excursion (mV)", "{:.1f}"),
    ("loops", "pm_a_code0_deg", "Loop A margin, code 0 (°)", "{:.1f}"),
    ("loops", "pm_a_code31_deg", "Loop A margin, code 31 (°)", "{:.1f}"),
    ("loops", "pm_b_code0_deg", "Loop B margin, code 0 (°)", "{:.1f}"),
    ("loops", "pm_b_code31_deg", "Loop B margin, code 31 (°)", "{:.1f}"),
    ("loops", "ugf_a_code31_mhz", "Loop A crossover, code 31 (MHz)", "{:.1f}"),
    ("loops", "loop_gm_b_ua_mv", "Loop B transconductance (µA/mV)", "{:.3f}"),
    ("loops", "zero_b_khz", "Loop B zero (kHz)", "{:.0f}"),
    ("codestep", "settle_up_us", "Code step 0 to 31 (µs)", "{:.2f}"),
    ("codestep", "settle_down_us", "Code step 31 to 0 (µs)", "{:.2f}"),
]
MODEL = [
    ("model", "code", "Code", "{:.0f}"),
    ("model", "f3db_transistors_mhz", "f3db, transistors (MHz)", "{:.4f}"),
    ("model", "f3db_mhz", "f3db, model (MHz)", "{:.4f}"),
    ("model", "f3db_err_pct", "Distance (%)", "{:.2f}"),
    ("model", "ripple_db", "Ripple, model (dB)", "{:.3f}"),
    ("model", "hd3_dbc", "HD3, model (dBc)", "{:.1f}"),
    ("hd3", "hd3_dbc", "HD3, transistors (dBc)", "{:.1f}"),
    ("model", "vn_uv", "Noise, model (µVrms)", "{:.0f}"),
    ("noise", "vn_uv", "Noise, transistors (µVrms)", "{:.0f}"),
]


def printed(path):
    """Figures that a bench printed as 'name = value' in its command log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror or error}") from None
    figures = {}
    for line in lines:
        found = LINE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise SystemExit(f"{path}: cannot read {line.strip()!r}") from None
    if not figures:
        raise SystemExit(f"{path}: no figure printed")
    return figures


def table(run, columns):
    logs = {}
    rows = ["| Corner | " + " | ".join(heading for _, _, heading, _ in columns) + " |",
            "|---|" + "---|" * len(columns)]
    for corner in CORNERS:
        cells = []
        for bench, figure, _, style in columns:
            if (bench, corner) not in logs:
                logs[bench, corner] = printed(run / "spec" / bench / corner / "command.log")
            if figure not in logs[bench, corner]:
                raise SystemExit(f"{bench} at {corner} printed no {figure}")
            cells.append(style.format(logs[bench, corner][figure]))
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(run=RUN):
    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{DATASHEET} has no place marked for the corner tables")
    tables = (f"{BEGIN}\n\nTransistors, extracted layout, at the code that each bench's trim picks:\n\n"
              f"{table(run, TRANSISTORS)}\n\nWake-up and common-mode loops, transistors, extracted layout:\n\n"
              f"{table(run, WAKEUP_AND_LOOPS)}\n\nModel against transistors at the code of the model bench:\n\n"
              f"{table(run, MODEL)}\n\n{END}")
    head, rest = text.split(BEGIN, 1)
    DATASHEET.write_text(head + tables + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else RUN)
