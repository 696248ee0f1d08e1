import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


# ROUTING DRC

def test_route_drc_counts_violations():
    assert flow.route_drc_violations(case("flow_route_drc.rpt")) == 3


def test_route_drc_clean_report_is_empty():
    assert flow.route_drc_violations(case("flow_route_drc_clean.rpt")) == 0


def test_route_drc_truncated_fails():
    with pytest.raises(flow.FlowError, match="2 violation lines and 1 bounding boxes"):
        flow.route_drc_violations(case("flow_route_drc_truncated.rpt"))


def test_route_drc_garbled_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_drc_violations(case("flow_timing.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# TIMING

def test_worst_slacks():
    assert flow.worst_slacks(case("flow_timing.rpt")) == (12.5371, 0.4884)


def test_unconstrained_timing_fails():
    with pytest.raises(flow.FlowError, match="INF"):
        flow.worst_slacks(case("flow_timing_unconstrained.rpt"))


def test_truncated_timing_fails():
    with pytest.raises(flow.FlowError, match="0 lines of worst slack min"):
        flow.worst_slacks(case("flow_timing_truncated.rpt"))


# POWER AND CELLS

def test_total_power():
    assert flow.total_power_uw(case("flow_power.rpt")) == pytest.approx(209.20)


def test_cell_figures_leave_out_fill_and_tap():
    figures = flow.cell_figures(case("flow_power.rpt"))
    assert figures["cell_count"] == 547
    assert figures["instance_count"] == 1572
    assert figures["cell_area_um2"] == pytest.approx(9819.42 - 4631.94 - 166.41)


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError, match="total power"):
        flow.total_power_uw(case("flow_power_garbled.rpt"))


def test_cell_report_without_fill_fails():
    with pytest.raises(flow.FlowError, match="no line for Fill cell"):
        flow.cell_figures(case("flow_power_garbled.rpt"))


def test_cell_report_missing_fails():
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.cell_figures(case("flow_timing.rpt"))
