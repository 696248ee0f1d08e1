import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import record_response  # noqa: E402
import record_wakeup  # noqa: E402
from nunatak import measure  # noqa: E402
from nunatak.measure import MeasurementError  # noqa: E402
from record_response import RecordError, Run  # noqa: E402

FAILED = ("wakeup {corner}: the command of bench wakeup exited with 1: bench failed: the output settles against "
          "the sign of the input; see build/records/wakeup.{corner}/spec/wakeup/{corner}/command.log\n"
          "row wake_settle, not measured: 1 of 1 runs gave no value\n")


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project root of its own, so that no test touches build/ or doc/."""
    monkeypatch.setattr(record_response, "ROOT", tmp_path)
    monkeypatch.setattr(record_wakeup, "ROOT", tmp_path)
    monkeypatch.setattr(record_wakeup, "RECORDS", tmp_path / "doc" / "records")
    return tmp_path


def place(run, name, text):
    run.files.mkdir(parents=True, exist_ok=True)
    (run.files / name).write_text(text)


def write_columns(run, name, columns):
    run.files.mkdir(parents=True, exist_ok=True)
    np.savetxt(run.files / name, np.column_stack(columns), fmt="% .10e")


# SUMMARY LINE

def test_summary_of_a_run():
    text = ("response ss_hot: f3db_mhz=0.99263, ripple_db=0.4798, dev_db=0.11755, code=25\n"
            "row f3db, met: 0.99263 MHz (at least 0.95, at most 1.05) at ss_hot\n"
            "row idd, missed: 252.384 uA (at most 200) at ss_hot\n")
    figures = record_response.parse_summary(text, "response", "ss_hot", record_response.FIGURES)
    assert figures == {"f3db_mhz": 0.99263, "ripple_db": 0.4798, "dev_db": 0.11755, "code": 25}
    assert record_response.unmet_rows(text) == ["row idd, missed: 252.384 uA (at most 200) at ss_hot"]


@pytest.mark.parametrize("text, message", [
    (FAILED.format(corner="tt"), "settles against the sign"),
    ("", "printed no line of figures"),
    ("wakeup ss_cold: settle_us=2.3\n", "printed no line of figures"),
    ("wakeup tt: settle_us=2.3, cm_err_mv=nan, excursion_mv=35, code=12\n", "cm_err_mv=nan"),
    ("wakeup tt: settle_us=2.3, excursion_mv=35, code=12\n", "no cm_err_mv among"),
], ids=["failed", "silent", "other corner", "nan", "missing"])
def test_summary_refused(text, message):
    with pytest.raises(RecordError, match=message):
        record_response.parse_summary(text, "wakeup", "tt", record_wakeup.FIGURES)


def test_failed_run_is_written_down(tree, monkeypatch):
    def failing(command, **options):
        corner = command[command.index("--corner") + 1]
        return SimpleNamespace(returncode=1, stdout=FAILED.format(corner=corner), stderr="")

    monkeypatch.setattr(subprocess, "run", failing)
    assert record_wakeup.main() == 1
    text = (tree / "doc" / "records" / "wakeup.csv").read_text()
    assert text.count("# failed run: wakeup") == 5
    assert ("# failed run: wakeup ss_hot build/records/wakeup.ss_hot: the command of bench wakeup exited with 1: "
            "bench failed: the output settles") in text
    assert "no record drawn: no corner gave wake-up figures" in text
    assert not (tree / "doc" / "records" / "wakeup.png").exists()


def test_schematic_run_refused(tree):
    run = Run("response", "tt")
    place(run, "cells.spice", "* nbq_core, extracted by Magic\n* nbq_bias, extracted by Magic\n"
                              "* nbq_tune, the schematic\n")
    with pytest.raises(RecordError, match="nbq_tune not simulated from the extraction"):
        record_response.check_extracted(run.files / "cells.spice")
    with pytest.raises(RecordError, match="No such file"):
        record_response.check_extracted(run.files / "absent.spice")


# WORST CORNER

@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_worst_is_longest_settling(order):
    figures = {"tt": {"settle_us": 2.28, "cm_err_mv": 9.0}, "ff_cold": {"settle_us": 2.61, "cm_err_mv": 5.1},
               "ss_hot": {"settle_us": 2.03, "cm_err_mv": 0.2}}
    assert record_wakeup.pick_worst(dict(list(figures.items())[::order])) == "ff_cold"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_worst_tie_goes_to_larger_common_mode_error(order):
    figures = {"tt": {"settle_us": 2.5, "cm_err_mv": 2.2}, "ff_hot": {"settle_us": 2.5, "cm_err_mv": 6.4},
               "ss_hot": {"settle_us": 2.0, "cm_err_mv": 9.9}}
    assert record_wakeup.pick_worst(dict(list(figures.items())[::order])) == "ff_hot"


def test_worst_refuses_empty_and_nan():
    with pytest.raises(RecordError, match="no corner"):
        record_wakeup.pick_worst({})
    with pytest.raises(RecordError, match="ss_cold has no finite settle_us"):
        record_wakeup.pick_worst({"tt": {"settle_us": 2.0, "cm_err_mv": 1.0},
                                  "ss_cold": {"settle_us": math.nan, "cm_err_mv": 1.0}})


# TABLES

def wakeup_record(settle_tau=0.3e-6):
    time = np.linspace(0, 16e-6, 3201)
    after = np.clip(time - record_wakeup.bench.RELEASE, 0, None)
    differential = 0.097 * (1 - np.exp(-after / settle_tau))
    common = 0.9 + 0.02 * np.exp(-after / 1e-6) * (after > 0)
    return time, differential, common


def test_wakeup_table_read_and_checked(tree):
    time, differential, common = wakeup_record()
    settle = measure.settling_time(time, differential, record_wakeup.bench.RELEASE) * 1e6
    error = measure.common_mode_error(time, common, 6e-6, 0.9) * 1e3
    run = Run("wakeup", "ss_hot", figures={"settle_us": round(settle, 4), "cm_err_mv": round(error, 4)})
    zeros = np.zeros_like(time)
    write_columns(run, "wakeup.txt", [time, differential, time, common, time, zeros, time, zeros, time, zeros])
    read_time, read_differential, read_common = record_wakeup.read_wakeup(run)
    assert read_differential == pytest.approx(differential, abs=1e-12)
    assert record_wakeup.final_value(time, differential, 1e-6) == pytest.approx(0.097, rel=1e-4)

    run.figures["settle_us"] = settle * 1.1
    with pytest.raises(RecordError, match="the run printed"):
        record_wakeup.read_wakeup(run)


def test_wakeup_table_missing_and_garbled(tree):
    run = Run("wakeup", "ff_cold", figures={"settle_us": 2.6, "cm_err_mv": 5.1})
    with pytest.raises(MeasurementError, match="wakeup.txt"):
        record_wakeup.read_wakeup(run)
    row = " 0.0e+00  1.0e-03" * 5
    place(run, "wakeup.txt", f"{row}\nWarning: timestep too small\n{row}\n")
    with pytest.raises(MeasurementError, match="wakeup.txt:2: cannot parse"):
        record_wakeup.read_wakeup(run)


def test_response_table_normalised(tree):
    freq = np.logspace(np.log10(5e3), np.log10(4e6), 291)
    h = 0.96 * measure.prototype(freq)
    figures = measure.response(freq, h)
    run = Run("response", "tt", figures={name: round(figures[name], 5) for name in ("f3db_mhz", "ripple_db", "dev_db")})
    write_columns(run, "response.txt", [freq, h.real, h.imag])
    _, gain, _ = record_response.read_response(run)
    assert gain == pytest.approx(record_response.ideal_db(freq), abs=1e-6)
    assert np.interp(np.log(1e4), np.log(freq), gain) == pytest.approx(0, abs=1e-9)

    place(run, "response.txt", "")
    with pytest.raises(MeasurementError, match="response.txt: no data"):
        record_response.read_response(run)


# DECIMATION

@pytest.mark.parametrize("count", [1, 2, 1999, 2000, 2001, 3231, 40001])
def test_decimation_keeps_ends_and_limit(count):
    keep = record_wakeup.decimate(count)
    assert keep[0] == 0 and keep[-1] == count - 1
    assert keep.size <= record_wakeup.CSV_ROWS
    assert np.all(np.diff(keep) > 0)
