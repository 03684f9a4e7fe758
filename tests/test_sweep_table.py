# ---------------------------------------------------------------------------
# test_sweep_table.py : tests of the sweep table reader
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import sweep_table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "sweep"
NAME = "q5_t-40"


def sweep(tmp_path, log=None, header=None):
    """A sweep folder holding one run, q5_t-40, from the case files."""
    folder = tmp_path / NAME / "spec" / "top" / "tt_q_5.0_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log if log is not None else (CASE / "command.log").read_text())
    (folder / "header.spice").write_text(header if header is not None else (CASE / "header.spice").read_text())
    shutil.copy(CASE / "run.time", tmp_path / f"{NAME}.time")
    return tmp_path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_run_name_gives_q_and_temperature():
    assert sweep_table.conditions("q100_t-40") == (100.0, -40.0)
    assert sweep_table.conditions("q5_t125") == (5.0, 125.0)


def test_finished_run_figures(tmp_path):
    row = sweep_table.collect(sweep(tmp_path), NAME)
    assert row["status"] == "finished"
    assert (row["trim_code"], row["start_code"]) == (15, 124)
    assert row["code_sequence"] == "124 123 122"
    assert (row["held_updates"], row["updates"]) == (1, 3)
    assert row["amp_err_signed_pct"] == pytest.approx(2.414)
    assert row["window_margin_pct"] == pytest.approx(5.761)
    assert row["idd_ua"] == pytest.approx(1563.3)


def test_cpu_time_is_user_plus_system(tmp_path):
    assert sweep_table.cpu_seconds(CASE / "run.time") == pytest.approx(305.75)


def test_negative_error_keeps_its_sign(tmp_path):
    text = (CASE / "command.log").read_text().replace("amp_err_signed_pct = 2.414", "amp_err_signed_pct = -5.781")
    assert sweep_table.collect(sweep(tmp_path, log=text), NAME)["amp_err_signed_pct"] == pytest.approx(-5.781)


def test_table_exit_status(tmp_path, capsys):
    assert sweep_table.main(["sweep_table.py", str(sweep(tmp_path)), NAME]) == 0
    assert sweep_table.main(["sweep_table.py", str(tmp_path), NAME, "q100_t-40"]) == 1


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    row = sweep_table.collect(tmp_path, NAME)
    assert row["status"] != "finished"


def test_unfinished_run_fails(tmp_path):
    text = (CASE / "command.log").read_text().split("updates = 3")[0] + "top bench failed: ngspice failed\n"
    row = sweep_table.collect(sweep(tmp_path, log=text), NAME)
    assert row["status"].startswith("did not finish: top bench failed")


def test_unmeasured_window_margin_fails(tmp_path):
    text = (CASE / "command.log").read_text().replace("window_margin_pct = 5.761\n", "")
    row = sweep_table.collect(sweep(tmp_path, log=text), NAME)
    assert row["status"].startswith("finished without window_margin_pct")


def test_garbled_figure_fails(tmp_path):
    text = (CASE / "command.log").read_text().replace("idd_ua = 1563.30", "idd_ua = 1563.3.0")
    assert "garbled" in sweep_table.collect(sweep(tmp_path, log=text), NAME)["status"]


def test_run_at_another_temperature_fails(tmp_path):
    header = (CASE / "header.spice").read_text().replace("temp=-40.0", "temp=27.0")
    assert "expected Q 5 and -40 C" in sweep_table.collect(sweep(tmp_path, header=header), NAME)["status"]


def test_garbled_time_file_fails(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("cpu_s = 301.50\n")
    with pytest.raises(sweep_table.SweepError):
        sweep_table.cpu_seconds(path)


def test_bad_run_name_fails():
    with pytest.raises(sweep_table.SweepError):
        sweep_table.conditions("q5-40")
