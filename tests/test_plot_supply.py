# ---------------------------------------------------------------------------
# test_plot_supply.py : tests of the supply plot's grouping of runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_supply as plot  # noqa: E402
import sweep_table  # noqa: E402


def row(q, temp, idd, status="finished"):
    return {"run": f"q{q:g}_t{temp:g}", "q": q, "temp_c": temp, "idd_ua": idd, "status": status}


def test_runs_grouped_by_temperature_and_sorted_by_q():
    rows = [row(100.0, 27.0, 144.1), row(5.0, 125.0, 1622.7), row(5.0, 27.0, 1550.7)]
    assert plot.series(rows) == {27.0: ([5.0, 100.0], [1550.7, 144.1]), 125.0: ([5.0], [1622.7])}


def test_unfinished_run_fails():
    with pytest.raises(sweep_table.SweepError):
        plot.series([row(5.0, 27.0, 1550.7), row(100.0, 27.0, None, "did not finish: top bench failed")])


def test_missing_sweep_fails(tmp_path):
    assert plot.main(["plot_supply.py", str(tmp_path), str(tmp_path / "supply.png"), "q5_t27"]) == 1
    assert not (tmp_path / "supply.png").exists()
