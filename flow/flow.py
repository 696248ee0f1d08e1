import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
PROJECT = FLOW.parent
DESIGN = "nbq_cal"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
INPUT_ACTIVITY = 0.1
THREADS = 2

# The stock flow reads the SystemVerilog itself, through yosys's built-in read_slang (SYNTH_HDL_FRONTEND in config.mk).
# The stock flow's make lvs fails as installed, so this flow runs no LVS.

LOAD = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
"""

TIMING = LOAD + """\
set_timing_derate -early {early}
set_timing_derate -late {late}
report_worst_slack -max -digits 4 > {report}
report_worst_slack -min -digits 4 >> {report}
check_setup -verbose >> {report}
report_checks -path_delay min_max -format full_clock_expanded -digits 3 >> {report}
"""

POWER = LOAD + """\
set_power_activity -input -activity {activity}
report_power -digits 4 > {report}
tee -file {report} -append -quiet {{report_cell_usage}}
"""


class FlowError(Exception):
    pass


# PARSING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}")
    return value


def route_drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when routing is clean."""
    count = bboxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif re.match(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+$", line):
            bboxes += 1
        elif not re.match(r"\s+(srcs|comment):", line):
            raise FlowError(f"DRC report: unexpected line '{line.strip()}'")
    if bboxes != count:
        raise FlowError(f"DRC report: {count} violation lines and {bboxes} bounding boxes")
    return count


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report: {len(found)} lines of worst slack {kind}")
        slacks[kind] = number(found[0], f"worst slack {kind}")
    return slacks["max"], slacks["min"]


def total_power_uw(text):
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"power report: {len(found)} total lines")
    return number(found[0][3], "total power") * 1e6


def cell_usage(text):
    """Count and area of each group in report_cell_usage."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("cell report: no cell type report") from None
    groups = {}
    for line in lines[start + 1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)$", line)
        if not match:
            break
        groups[match[1]] = (int(match[2]), number(match[3], f"area of {match[1]}"))
    for group in ("Fill cell", "Tap cell", "Total"):
        if group not in groups:
            raise FlowError(f"cell report: no line for {group}")
    if sum(count for name, (count, _) in groups.items() if name != "Total") != groups["Total"][0]:
        raise FlowError("cell report: the groups do not add up to the total")
    return groups


def cell_figures(text):
    """Standard-cell area and count without fill and tap cells, and the count of every instance."""
    groups = cell_usage(text)
    total_count, total_area = groups["Total"]
    fill_tap = [groups["Fill cell"], groups["Tap cell"]]
    return {
        "cell_area_um2": total_area - sum(area for _, area in fill_tap),
        "cell_count": total_count - sum(count for count, _ in fill_tap),
        "instance_count": total_count,
    }


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# RUNNING

def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}\n" + "\n".join(tail))


def openroad(script, name, work, env):
    path = work / f"{name}.tcl"
    path.write_text(script)
    run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(path)], work / f"{name}.log", work, env)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=PROJECT / "rtl")
    args = parser.parse_args()

    rtl = args.rtl.resolve()
    if not list(rtl.glob("*.sv")):
        raise FlowError(f"no SystemVerilog in {rtl}")
    for path in [FLOW_HOME / "Makefile", TYPICAL, *CORNERS.values()]:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir).resolve() if signoff_dir else PROJECT / "build") / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Drop the make flags of a calling make, so that the flow runs its steps one at a time on NUM_CORES.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))

    # STOCK FLOW
    # make runs in the work folder, so that files the tools write to their current folder stay there.
    run(["make", f"--file={FLOW_HOME / 'Makefile'}", f"WORK_HOME={work}", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"RTL_DIR={rtl}", "finish"], work / "make.log", work, env)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    figures = {"route_drc_violations": route_drc_violations(read_report(reports / "5_route_drc.rpt"))}

    # TIMING AT EACH CORNER
    for corner, liberty in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        openroad(TIMING.format(liberty=liberty, results=results, early=DERATE_EARLY, late=DERATE_LATE,
                               report=report), f"timing_{corner}", work, env)
        setup, hold = worst_slacks(read_report(report))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # POWER AND CELLS
    # Power is at the typical corner, 25 C and 1.8 V, with every input switching on a tenth of the clock cycles.
    report = work / "power_typical.rpt"
    openroad(POWER.format(liberty=TYPICAL, results=results, activity=INPUT_ACTIVITY, report=report),
             "power_typical", work, env)
    text = read_report(report)
    figures.update(cell_figures(text))
    figures["power_uw"] = total_power_uw(text)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
