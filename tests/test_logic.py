import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402
from nunatak.measure import MeasurementError  # noqa: E402

BENCH_LOG = """FAILED tt every code fast: code 1, expected 0
failures = 1
misses = 0
cases = 117
error_pct = 1.266
error_low_pct = 2.239
code_distance = 1
wrong_picks = 49
wrong_picks_wide = 13
search_us = 92.750
search_clocks = 2968
nbq_cal_bench finished
benches/logic/nbq_cal_bench.sv:919: $finish called at 97128718750 (1ps)
"""
RESET_LOG = """unknown_outputs = 0
samples = 22571
nbq_cal_reset finished
"""


def test_bench_log_parses():
    figures = logic.parse(BENCH_LOG, logic.FIGURES, logic.MARKER)
    assert figures["failures"] == 1
    assert figures["search_us"] == pytest.approx(92.750)
    assert figures["wrong_picks_wide"] == 13
    assert list(figures) == list(logic.FIGURES)


def test_reset_log_parses():
    assert reset.parse(RESET_LOG, reset.FIGURES, reset.MARKER) == {"unknown_outputs": 0, "samples": 22571}


def test_truncated_log_fails():
    # cut before the finish marker, as a simulation that stopped would leave it
    truncated = BENCH_LOG[:BENCH_LOG.index("search_clocks")]
    with pytest.raises(MeasurementError, match="did not finish"):
        logic.parse(truncated, logic.FIGURES, logic.MARKER)


def test_missing_figure_fails():
    log = BENCH_LOG.replace("error_low_pct = 2.239\n", "")
    with pytest.raises(MeasurementError, match="no figure error_low_pct"):
        logic.parse(log, logic.FIGURES, logic.MARKER)


@pytest.mark.parametrize("line", ["failures = 0x", "failures = ", "failures = nan", "failures = 1 2"])
def test_garbled_figure_fails(line):
    log = BENCH_LOG.replace("failures = 1", line)
    with pytest.raises(MeasurementError, match="log line 2"):
        logic.parse(log, logic.FIGURES, logic.MARKER)


def test_figure_after_marker_fails():
    log = RESET_LOG + "unknown_outputs = 3\n"
    with pytest.raises(MeasurementError, match="follows the finish marker"):
        reset.parse(log, reset.FIGURES, reset.MARKER)


def test_other_marker_fails():
    with pytest.raises(MeasurementError, match="did not finish"):
        logic.parse(RESET_LOG, reset.FIGURES, logic.MARKER)
