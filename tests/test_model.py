# ---------------------------------------------------------------------------
# test_model.py : tests of the loop model and its measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model.ctrl import Controller  # noqa: E402
from model.dac import Dac, table_units  # noqa: E402
from model.detector import Detector, DetectorError, Window, fit_line, fit_two_poles  # noqa: E402
from model.driver import Driver, FitError, fit_curve  # noqa: E402
from model.loop import Loop, gain_table, operating_points, steps_at_target  # noqa: E402
from model.tank import COIL_H, Tank, q_for_coil_parallel  # noqa: E402

CODES = np.arange(16, 128)
UNITS = np.array([table_units(code) for code in CODES], dtype=float)
UNIT_A = 0.252e-6


def hard_driver(scale=1.0):
    """A nearly hard limit at the table's current, 1 mV soft."""
    return Driver(scale * UNIT_A * UNITS, np.full(CODES.size, 1e-3), np.zeros(CODES.size))


# ---------------------------------------------------------------------------
# Tank and driver
# ---------------------------------------------------------------------------
def test_tank_parallel_resistance_and_tau():
    tank = Tank(20)
    capacitance = (316e-12 + 5e-12) / 2
    assert tank.parallel_ohm == pytest.approx(COIL_H / (12.58 * capacitance), rel=1e-9)
    assert tank.envelope_tau == pytest.approx(2 * tank.parallel_ohm * capacitance, rel=1e-9)
    assert q_for_coil_parallel(tank.parallel_ohm) == pytest.approx(20, rel=1e-9)


def test_tank_load_lowers_rp():
    assert Tank(100, load_s=1 / Tank(100).parallel_ohm).parallel_ohm == \
        pytest.approx(Tank(100).parallel_ohm / 2, rel=1e-9)


def test_hard_limit_fundamental_is_four_over_pi():
    driver = hard_driver()
    assert driver.fundamental(np.array([51]), np.array([0.6]))[0] == \
        pytest.approx(4 / math.pi * UNIT_A * table_units(51), rel=2e-3)


def test_fit_recovers_a_known_curve():
    volts = np.linspace(-0.7, 0.7, 15)
    limit, v0, conductance, residual = fit_curve(volts, 20e-6 * np.tanh(volts / 0.16) - 2e-6 * volts)
    assert limit == pytest.approx(20e-6, rel=2e-3)
    assert v0 == pytest.approx(0.08, rel=5e-3)
    assert conductance == pytest.approx(2e-6, rel=2e-2)
    assert residual < 1e-3 * limit


def test_fit_sees_the_sign():
    volts = np.linspace(-0.7, 0.7, 15)
    with pytest.raises(FitError):
        fit_curve(volts, -20e-6 * np.tanh(volts / 0.16))


def test_fit_rejects_a_short_or_broken_curve():
    with pytest.raises(FitError):
        fit_curve([0.0, 0.1], [0.0, 1e-6])
    with pytest.raises(FitError):
        fit_curve(np.linspace(-0.7, 0.7, 15), np.full(15, np.nan))


def test_dac_rejects_a_short_table():
    with pytest.raises(ValueError):
        Dac(np.ones(111), np.ones(112))
    with pytest.raises(ValueError):
        Dac(np.ones(112), -np.ones(112))


def test_dac_steps_of_the_table():
    dac = Dac(UNIT_A * UNITS, 2 * UNIT_A * UNITS)
    steps_a, steps_b = dac.steps_pct()
    assert steps_a.max() == pytest.approx(6.25, abs=1e-9)
    assert steps_b.min() == pytest.approx(100 * (32 / 31 - 1), abs=1e-9)
    assert dac.tail(16) == pytest.approx(1.5 * 16 * UNIT_A)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
def test_detector_line_known_answer():
    gain, offset = fit_line([1.2, 1.0, 1.4], [0.19, 0.16, 0.22])
    assert gain == pytest.approx(0.15)
    assert offset == pytest.approx(0.01)


def test_detector_line_rejects_a_falling_level():
    with pytest.raises(DetectorError):
        fit_line([1.0, 1.4], [0.2, 0.1])


def test_two_poles_recovered():
    frequency = np.geomspace(1e3, 1e7, 81)
    omega = 2 * np.pi * frequency
    magnitude = 1 / np.sqrt((1 + (omega * 2e-6) ** 2) * (1 + (omega * 1e-6) ** 2))
    assert sorted(fit_two_poles(frequency, magnitude)) == pytest.approx([1e-6, 2e-6], rel=1e-3)


def test_two_poles_need_a_roll_off():
    frequency = np.geomspace(1e3, 1e4, 11)
    with pytest.raises(DetectorError):
        fit_two_poles(frequency, np.ones(11))


def test_window_width_and_centre():
    window = Window({15: (0.20, 0.18), 16: (0.21, 0.19)})
    assert window.width_pct(15) == pytest.approx(100 * 0.02 / 0.19)
    assert window.centre(16) == pytest.approx(0.20)
    with pytest.raises(DetectorError):
        Window({3: (0.18, 0.20)})
    with pytest.raises(DetectorError):
        window.edges(4)


# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
def test_controller_loads_start_and_first_update_on_edge_53():
    ctrl = Controller([60])
    codes = []
    for _ in range(60):
        ctrl.edge(False, True)
        codes.append(int(ctrl.code[0]))
    assert codes[51] == 60 and codes[52] == 61
    assert int(ctrl.dac_code[0]) == 61


def test_controller_saturates_and_holds():
    ctrl = Controller([127, 0, 70])
    for _ in range(300):
        ctrl.edge([False, True, True], [True, False, True])
    assert list(ctrl.code) == [127, 0, 70]


def test_controller_skip_keeps_the_update_grid():
    plain, skipping = Controller([50]), Controller([50])
    for _ in range(60):
        plain.edge(True, False)
        skipping.edge(True, False)
    skipping.skip(int(skipping.edges_to_update()[0]) - 3, True, False)
    for _ in range(3):
        skipping.edge(True, False)
    for _ in range(int(plain.edges_to_update()[0])):
        plain.edge(True, False)
    assert plain.code[0] == skipping.code[0] == 48


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------
def test_operating_points_of_a_hard_limit():
    driver = hard_driver()
    grid, table = gain_table(driver)
    tank = Tank(100)
    points = operating_points(grid, table, np.array([tank.parallel_ohm]))[0]
    expected = 4 / math.pi * UNIT_A * table_units(51) * tank.parallel_ohm
    assert points[51 - 16] == pytest.approx(expected, rel=1e-3)


def test_loop_locks_into_the_window_from_both_sides():
    driver = hard_driver()
    detector = Detector(0.25, 0.0, (2e-6, 2e-6), 0.0)
    tanks = [Tank(20), Tank(20)]
    loop = Loop(driver, detector, tanks, [127, 16], (0.3 * 1.045, 0.3 * 0.955), seed=1)
    record = loop.run(120)
    vpp = record.vpp[-1]
    assert np.all(np.abs(vpp / 1.2 - 1) < 0.045)
    assert vpp[0] > vpp[1]
    assert np.all(measure.changes_per_100(record.codes[-20:]) == 0)


def test_loop_follows_a_factor_of_two_in_the_detector():
    driver = hard_driver()
    tanks = [Tank(20)]
    low = Loop(driver, Detector(0.25, 0.0, (2e-6, 2e-6), 0.0), tanks, [127], (0.3 * 1.045, 0.3 * 0.955), 1)
    high = Loop(driver, Detector(0.5, 0.0, (2e-6, 2e-6), 0.0), tanks, [127], (0.3 * 1.045, 0.3 * 0.955), 1)
    ratio = high.run(100).vpp[-1, 0] / low.run(100).vpp[-1, 0]
    assert ratio == pytest.approx(0.5, rel=0.05)


def test_steps_of_a_hard_limit_follow_the_table():
    grid, table = gain_table(hard_driver())
    codes, qs, steps = steps_at_target(grid, table, 0.6, 0.0, (5, 100))
    expected = [100 * (table_units(code + 1) / table_units(code) - 1) for code in codes]
    assert steps == pytest.approx(expected, abs=0.05)
    assert qs[0] >= 100 > qs[1] and qs[-1] >= 5


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def test_settled_error_takes_the_worst_of_each_loop():
    vpp = np.array([[1.2, 1.0], [1.26, 1.14], [1.14, 1.2]])
    assert measure.settled_error(vpp, 1.2, 2) == pytest.approx([5.0, -5.0])
    assert measure.settled_error(vpp[:, ::-1], 1.2, 2) == pytest.approx([-5.0, 5.0])


def test_worst_signed_in_both_orders():
    assert measure.worst_signed([2.0, -3.0]) == -3.0
    assert measure.worst_signed([-3.0, 2.0]) == -3.0
    assert measure.worst_signed([3.0, -2.0]) == 3.0


def test_settled_error_rejects_short_or_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.settled_error(np.ones((2, 3)), 1.2, 3)
    with pytest.raises(measure.MeasureError):
        measure.settled_error(np.array([[1.2], [np.nan]]), 1.2, 1)


def test_changes_per_100():
    codes = np.array([[50, 60], [51, 60], [50, 60], [50, 60], [50, 61]])
    assert measure.changes_per_100(codes) == pytest.approx([50.0, 25.0])


def test_lock_update():
    codes = np.array([[60, 50], [59, 51], [58, 51], [58, 52], [58, 52], [58, 53]])
    assert list(measure.lock_update(codes, 2)) == [2, -1]


def test_final_vpp_of_a_sine(tmp_path):
    time = np.arange(0, 3e-6, 2e-9)
    vd = 0.55 * np.sin(2 * np.pi * 4e6 * time)
    assert measure.final_vpp(time, vd, 0.5e-6) == pytest.approx(1.1, rel=2e-3)
    assert measure.final_vpp(time, 2 * vd, 0.5e-6) == pytest.approx(2.2, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.final_vpp(time, vd, 5e-6)


def test_read_columns_of_a_restarting_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0.0 1.0\n0.1 2.0\n0.0 3.0\n0.1 4.0\n")
    table = measure.read_columns(path, ["value"])
    assert list(table["sweep"]) == [0.0, 0.1, 0.0, 0.1]
    assert list(table["value"]) == [1.0, 2.0, 3.0, 4.0]


def test_read_columns_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "none.dat", ["value"])
    path = tmp_path / "garbled.dat"
    path.write_text("0.0 1.0\n0.1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["value"])
