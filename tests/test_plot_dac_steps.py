# ---------------------------------------------------------------------------
# test_plot_dac_steps.py : tests of the DAC step plot's figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_dac_steps as plot  # noqa: E402


def write_codes(path, ratio_a=1.03, ratio_b=1.05, codes=None):
    """A dac_codes.dat in wrdata's layout, each output growing by a fixed ratio a code."""
    codes = plot.CODES if codes is None else codes
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f" {code:.10e}  {2e-6 * ratio_a ** (code - 16):.10e}  {code:.10e}  {2e-6 * ratio_b ** (code - 16):.10e}"
             for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


def corner(tmp_path, samples):
    write_codes(tmp_path / "tt" / "dac_codes.dat")
    for number in range(1, samples + 1):
        write_codes(tmp_path / f"tt_sample_{number}" / "dac_codes.dat", 1.02, 1.06)
    return tmp_path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_steps_of_a_geometric_series():
    assert plot.steps_pct([1.0, 1.05, 1.1025]) == pytest.approx([5.0, 5.0])


def test_falling_current_gives_negative_step():
    assert plot.steps_pct([1.05, 1.0]) == pytest.approx([-4.7619], rel=1e-4)


def test_envelope_in_both_orders():
    first = (np.array([3.0, 6.0]), np.array([4.0, 5.0]))
    second = (np.array([2.0, 7.0]), np.array([3.5, 6.5]))
    for runs in ([first, second], [second, first]):
        low, high = plot.envelope(runs)
        assert list(low) == [2.0, 5.0]
        assert list(high) == [4.0, 7.0]


def test_corner_runs_read_both_outputs(tmp_path):
    nominal, drawn = plot.corner_runs(corner(tmp_path, 3), "tt", samples=3)
    assert nominal[0] == pytest.approx(np.full(111, 3.0))
    assert nominal[1] == pytest.approx(np.full(111, 5.0))
    low, high = plot.envelope(drawn)
    assert low == pytest.approx(np.full(111, 2.0))
    assert high == pytest.approx(np.full(111, 6.0))


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_codes(tmp_path / "dac_codes.dat")


def test_garbled_line_fails(tmp_path):
    path = write_codes(tmp_path / "dac_codes.dat")
    path.write_text(path.read_text().replace("2.0000000000e-06", "2.0000000000e-O6", 1))
    with pytest.raises(plot.PlotError):
        plot.read_codes(path)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_codes(write_codes(tmp_path / "dac_codes.dat", codes=plot.CODES[:-1]))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.corner_runs(corner(tmp_path, 2), "tt", samples=3)
