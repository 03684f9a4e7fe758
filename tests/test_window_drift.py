# ---------------------------------------------------------------------------
# test_window_drift.py : tests of the window drift measurement
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import window_drift as drift  # noqa: E402


# ---------------------------------------------------------------------------
# Window centre as an amplitude
# ---------------------------------------------------------------------------
def test_centre_on_the_level_is_the_target():
    assert drift.centre_vpp(0.2, 0.18, 0.19) == pytest.approx(1.2, abs=1e-12)


def test_centre_scales_with_the_thresholds_over_the_level():
    assert drift.centre_vpp(0.21, 0.19, 0.19) == pytest.approx(1.2 * 0.2 / 0.19, rel=1e-12)
    assert drift.centre_vpp(0.2, 0.18, 0.38) == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("high, low, level", [
    (0.18, 0.2, 0.19),
    (0.2, 0.0, 0.19),
    (0.2, 0.18, 0.0),
    (0.2, 0.18, float("nan")),
    (0.2, None, 0.19),
    ("0.2", 0.18, 0.19),
])
def test_centre_refuses_a_garbled_window(high, low, level):
    with pytest.raises(drift.MeasureError):
        drift.centre_vpp(high, low, level)


# ---------------------------------------------------------------------------
# Drift from the trim point
# ---------------------------------------------------------------------------
def test_drift_is_signed_in_percent_of_the_target():
    assert drift.drift_pct(1.2, 1.212) == pytest.approx(1.0, rel=1e-9)
    assert drift.drift_pct(1.212, 1.2) == pytest.approx(-1.0, rel=1e-9)


def test_lower_detector_gain_moves_the_centre_up():
    trim = drift.centre_vpp(0.2, 0.18, 0.19)
    corner = drift.centre_vpp(0.2, 0.18, 0.188)
    assert drift.drift_pct(trim, corner) == pytest.approx(100 * (0.19 / 0.188 - 1), rel=1e-9)


@pytest.mark.parametrize("trim, corner", [(0.0, 1.2), (1.2, -1.0), (1.2, float("inf")), (None, 1.2)])
def test_drift_refuses_a_missing_centre(trim, corner):
    with pytest.raises(drift.MeasureError):
        drift.drift_pct(trim, corner)


# ---------------------------------------------------------------------------
# Bench entry
# ---------------------------------------------------------------------------
def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(drift.MeasureError, match="SIGNOFF_DIR"):
        drift.main()
