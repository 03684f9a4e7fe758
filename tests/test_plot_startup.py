# ---------------------------------------------------------------------------
# test_plot_startup.py : tests of the start-up plot's input
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_startup as plot  # noqa: E402


def run(tmp_path, stop=12e-6, log="noise_a_per_rthz = 1.2e-12\nt_osc_us = 3.920\nt_tail_us = 9.1\n", q="100.0"):
    """A start-up run folder with a two-row startup.dat."""
    (tmp_path / "header.spice").write_text(f"* tt q={q}\n.temp 27\n")
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "startup.dat").write_text(f" 0.0 0.0 0.0 0.5\n {stop:.6e} 0.6 {stop:.6e} 0.7\n")
    return tmp_path


def test_time_is_taken_from_en_in_us(tmp_path):
    time, difference, t_osc = plot.read_run(run(tmp_path), 100)
    assert list(time) == pytest.approx([-1.0, 11.0])
    assert list(difference) == pytest.approx([0.0, 0.6])
    assert t_osc == pytest.approx(3.92)


def test_unfinished_bench_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_run(run(tmp_path, log="noise_a_per_rthz = 1.2e-12\n"), 100)


def test_short_record_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_run(run(tmp_path, stop=6e-6), 100)


def test_run_at_another_q_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_run(run(tmp_path, q="5.0"), 100)


def test_q_written_as_a_whole_number_is_read(tmp_path):
    time, _, _ = plot.read_run(run(tmp_path, q="100"), 100)
    assert list(time) == pytest.approx([-1.0, 11.0])


@pytest.mark.parametrize("q", ["10", "1e", ""])
def test_other_or_garbled_q_fails(tmp_path, q):
    with pytest.raises(plot.PlotError):
        plot.read_run(run(tmp_path, q=q), 100)


def test_missing_record_fails(tmp_path):
    folder = run(tmp_path)
    (folder / "startup.dat").unlink()
    with pytest.raises(plot.PlotError):
        plot.read_run(folder, 100)
