import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import record_response  # noqa: E402
import records  # noqa: E402
from records import RecordError, Run  # noqa: E402

TRIMMED = ("model tt: f3db_err_pct=0.32277, f3db_mhz=0.99719, f3db_transistors_mhz=0.99399, idd_ua=161.07, code=12\n"
           "row model_f3db, met: 0.322765 % (at most 3) at tt\n")
FIXED = ("model ss_hot code=7.0: f3db_mhz=0.61804, f3db_transistors_mhz=0.62089, idd_ua=73.789, code=7\n"
         "row model_f3db, met: 0.45868 % (at most 3) at ss_hot code=7.0\n"
         "row loss_a, missed: 8.9213 % (at most 8) at ss_hot code=7.0\n")
MISMATCH = ("psrr tt mismatch: psrr_db=54.332..62.03(sigma 5.44), psrr_1meg_db=54.752..62.359(sigma 5.38), "
            "code=10..11(sigma 0.707)\n"
            "row psrr, met: 54.3317 dB (at least 40) at tt sample 1; 2 values from 54.332 to 62.03\n")
FAILED = ("model ff_cold: the command of bench model exited with 1: bench failed: a transconductor record reads "
          "-1e-06 S at 5e+03 Hz; see build/records/noise/model.ff_cold/spec/model/ff_cold/command.log\n"
          "row model_f3db, not measured: 1 of 1 runs gave no value\n")
NAMES = ("f3db_mhz", "f3db_transistors_mhz", "idd_ua", "code")


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project root of its own, so that no test touches build/ or doc/."""
    monkeypatch.setattr(record_response, "ROOT", tmp_path)
    return tmp_path


def place(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


# PRINTED FIGURES

def test_figures_of_a_trimmed_run():
    figures = records.parse_figures(TRIMMED, "model", "tt", NAMES)
    assert figures == {"f3db_err_pct": 0.32277, "f3db_mhz": 0.99719, "f3db_transistors_mhz": 0.99399,
                       "idd_ua": 161.07, "code": 12}


def test_figures_of_a_fixed_code_run():
    figures = records.parse_figures(FIXED, "model", "ss_hot", NAMES, code=7)
    assert figures["f3db_mhz"] == 0.61804 and figures["code"] == 7
    assert records.unmet_rows(FIXED) == ["row loss_a, missed: 8.9213 % (at most 8) at ss_hot code=7.0"]
    with pytest.raises(RecordError, match="no line of figures for model ss_hot code=8"):
        records.parse_figures(FIXED, "model", "ss_hot", NAMES, code=8)
    with pytest.raises(RecordError, match="no line of figures for model ss_hot$"):
        records.parse_figures(FIXED, "model", "ss_hot", NAMES)


def test_spread_of_a_mismatch_run():
    spread = records.parse_spread(MISMATCH, "psrr", "tt", ("psrr_db", "code"))
    assert spread["psrr_db"] == (54.332, 62.03)
    assert spread["code"] == (10, 11)
    with pytest.raises(RecordError, match="no line of figures for psrr tt"):
        records.parse_figures(MISMATCH, "psrr", "tt", ("psrr_db",))


@pytest.mark.parametrize("text, message", [
    (FAILED, "model ff_cold failed: the command of bench model exited with 1: bench failed: a transconductor"),
    ("", "printed no line of figures for model ff_cold"),
    (TRIMMED, "printed no line of figures for model ff_cold"),
    ("model ff_cold: f3db_mhz=0.99, f3db_transistors_mhz=0.98 idd_ua=150, code=4\n",
     r"cannot read f3db_transistors_mhz=0.98 idd_ua=150"),
    ("model ff_cold: f3db_mhz=0.99, f3db_transistors_mhz=nan, idd_ua=150, code=4\n",
     "cannot read f3db_transistors_mhz=nan"),
    ("model ff_cold: f3db_mhz=0.99, f3db_transistors_mhz=0.98, idd_ua=150, cod\n", "cannot read 'cod'"),
    ("model ff_cold: f3db_mhz=0.99, idd_ua=150, code=4\n", "no f3db_transistors_mhz among"),
], ids=["failed", "silent", "other corner", "run together", "nan", "cut short", "missing"])
def test_figures_refused(text, message):
    with pytest.raises(RecordError, match=message):
        records.parse_figures(text, "model", "ff_cold", NAMES)


def test_report_of_a_sample(tree):
    folder = tree / "sample"
    place(folder, "command.log", "psrr_db = 54.3317\npsrr_1meg_db = 54.7515\ncode = 10\n")
    assert records.read_report(folder / "command.log", ("psrr_db", "code")) == {
        "psrr_db": 54.3317, "psrr_1meg_db": 54.7515, "code": 10}
    place(folder, "command.log", "bench failed: operating point: v(outp) = 1.412 V, more than 0.15 V from vcm\n")
    with pytest.raises(RecordError, match="sample/command.log: bench failed: operating point"):
        records.read_report(folder / "command.log", ("psrr_db",))
    place(folder, "command.log", "psrr_db = 54.3.17\ncode = 10\n")
    with pytest.raises(RecordError, match="cannot read psrr_db=54.3.17"):
        records.read_report(folder / "command.log", ("psrr_db",))
    with pytest.raises(RecordError, match="absent.log cannot be read: No such file"):
        records.read_report(folder / "absent.log", ("psrr_db",))


# RUN FOLDERS

def test_run_folders(tree):
    run = Run("code_map", "model", "ss_hot", 7)
    assert run.command[-2:] == ["--at", "code=7"]
    assert run.template.endswith("--out build/records/code_map/model.CORNER.CODE --at code=CODE")
    with pytest.raises(RecordError, match="run folder build/records/code_map/model.ss_hot.7/spec/model/"
                                          "ss_hot_code_7.0 is missing"):
        run.files()
    (tree / run.folder / "spec" / "model" / "ss_hot_code_7.0").mkdir(parents=True)
    assert run.files().name == "ss_hot_code_7.0"

    samples = Run("rejection", "psrr", "tt", samples=20)
    assert samples.command[samples.command.index("-j") + 1] == "3"
    with pytest.raises(RecordError, match="psrr.tt/spec/psrr/tt_sample_4 is missing"):
        samples.files(4)


def test_failed_run_is_written_down(tree, monkeypatch):
    def failing(command, **options):
        return SimpleNamespace(returncode=1, stdout=FAILED, stderr="")

    monkeypatch.setattr(subprocess, "run", failing)
    run = records.simulate(Run("noise", "model", "ff_cold"), NAMES)
    assert run.failure.startswith("model ff_cold failed: the command of bench model exited with 1")
    path = tree / "record.csv"
    records.write_csv(path, "scripts/record_noise.py", "record-noise", [run], ["corner"], [], ["model figures"])
    text = path.read_text()
    assert "# run model ff_cold, build/records/noise/model.ff_cold: failed: model ff_cold failed" in text
    assert "# signoff sim, row model_f3db not measured in 1 runs: model ff_cold" in text
    assert records.report_failures([run]) == 1


def test_missing_run_folder_fails_the_run(tree, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda command, **options: SimpleNamespace(
        returncode=0, stdout=TRIMMED, stderr=""))
    run = records.simulate(Run("code_map", "model", "tt"), NAMES)
    assert run.figures["code"] == 12
    assert run.failure == "run folder build/records/code_map/model.tt/spec/model/tt is missing"


# PICKING

@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_pick_nearest_on_log_scale(order):
    cutoffs = {10: 0.93, 11: 0.97, 12: 1.0305, 13: 1.07}
    assert records.pick_code(dict(list(cutoffs.items())[::order])) == 12
    cutoffs = {3: 0.9, 4: 0.9605, 5: 1.0415}
    assert records.pick_code(dict(list(cutoffs.items())[::order])) == 4


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_pick_tie_goes_to_lower_code(order):
    cutoffs = {6: 0.25, 7: 0.5, 8: 2.0}
    assert records.pick_code(dict(list(cutoffs.items())[::order])) == 7


def test_pick_refuses_empty_and_nan():
    with pytest.raises(RecordError, match="no cutoff"):
        records.pick_code({})
    with pytest.raises(RecordError, match="code 4 has the cutoff nan"):
        records.pick_code({3: 0.9, 4: math.nan})


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_step_sizes(order):
    cutoffs = {0: 1.0, 1: 1.02, 2: 1.0608, 3: 1.0714}
    mean, largest = records.step_sizes(dict(list(cutoffs.items())[::order]))
    assert mean == pytest.approx((2 + 4 + 1.0) / 3, abs=1e-3)
    assert largest == pytest.approx(4, abs=1e-9)


def test_step_sizes_skip_a_missing_code():
    mean, largest = records.step_sizes({4: 1.0, 5: 1.03, 7: 2.0, 8: 2.02})
    assert (mean, largest) == (pytest.approx(2.0), pytest.approx(3.0))
    with pytest.raises(RecordError, match="no two successive codes"):
        records.step_sizes({4: 1.0, 6: 1.1})
