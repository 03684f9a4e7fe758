# ---------------------------------------------------------------------------
# test_measure.py : tests of the whole-circuit measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import escdrv_measure as measure  # noqa: E402

FREQUENCY = 4e6
PERIOD = 10e-6
STEP = 2e-9


def record(amplitudes, codes, start=1.3e-6):
    """Tank record with one amplitude (Vpp) and one code for each period."""
    time = np.arange(0.0, start + PERIOD * len(amplitudes), STEP)
    slot = np.clip(np.floor((time - start) / PERIOD).astype(int) + 1, 0, len(amplitudes) - 1)
    amplitude = np.array(amplitudes)[slot]
    differential = 0.5 * amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    code = np.array(codes)[slot]
    return time, differential, code


def write_table(path, columns):
    rows = []
    for index in range(len(columns[0])):
        fields = []
        for column in columns[1:]:
            fields += [f"{columns[0][index]:.9e}", f"{column[index]:.9e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_peak_to_peak_of_a_sine():
    time = np.arange(0, 5e-6, STEP)
    values = 0.6 * np.sin(2 * math.pi * FREQUENCY * time)
    assert measure.peak_to_peak(time, values, 1e-6, 4e-6) == pytest.approx(1.2, rel=2e-3)


def test_held_amplitude_error():
    amplitudes = [1.0, 1.1, 1.2, 1.26, 1.26]
    codes = [49, 50, 51, 52, 52]
    time, differential, code = record(amplitudes, codes)
    worst, results = measure.amplitude_error(time, differential, code, PERIOD, 1.2)
    assert [value for _, value, _ in results] == [52, 52]
    assert worst == pytest.approx(5.0, abs=0.2)


def test_factor_of_two_is_seen():
    time, differential, code = record([1.2, 1.2, 1.2], [40, 41, 41])
    worst, _ = measure.amplitude_error(time, 2 * differential, code, PERIOD, 1.2)
    assert worst == pytest.approx(100.0, abs=1.0)


def test_low_amplitude_has_negative_sign():
    time, differential, code = record([1.2, 1.1, 1.1], [40, 41, 41])
    worst, _ = measure.amplitude_error(time, differential, code, PERIOD, 1.2)
    assert worst == pytest.approx(-8.33, abs=0.2)


@pytest.mark.parametrize("first, second", [(1.236, 1.14), (1.14, 1.236)])
def test_worst_in_either_order(first, second):
    time, differential, code = record([1.2, 1.2, first, second], [60, 61, 61, 61])
    worst, results = measure.amplitude_error(time, differential, code, PERIOD, 1.2)
    assert len(results) == 3
    assert worst == pytest.approx(-5.0, abs=0.2)


def test_reset_change_is_not_an_update():
    time, differential, code = record([1.2, 1.2, 1.2, 1.2], [40, 41, 41, 41])
    code[time < 5e-9] = 0
    with pytest.raises(measure.MeasureError):
        measure.amplitude_error(time, differential, code, PERIOD, 1.2)
    worst, results = measure.amplitude_error(time, differential, code, PERIOD, 1.2, settle=1e-6)
    assert len(results) == 3
    assert worst == pytest.approx(0.0, abs=0.3)


def test_update_grid_from_changes():
    time, _, code = record([1, 1, 1, 1], [10, 11, 11, 12])
    instants = measure.update_instants(time, code, PERIOD)
    assert instants[1] - instants[0] == pytest.approx(PERIOD)
    changes = measure.code_changes(time, code)
    assert [value for _, value in changes] == [11, 12]


def test_decode_code_lsb_first():
    high, low = np.full(3, 1.8), np.zeros(3)
    bits = [high, low, high, low, low, low, high]
    assert list(measure.decode_code(bits, 0.9)) == [69, 69, 69]


def test_update_amplitudes_of_a_climb():
    time, differential, code = record([1.0, 1.1, 1.16, 1.16], [50, 51, 52, 52], start=10e-6)
    entries = measure.update_amplitudes(time, differential, code, PERIOD)
    assert [(value, held) for _, value, _, held in entries] == \
        [(50, False), (51, False), (52, True), (52, True)]
    assert [amplitude for _, _, amplitude, _ in entries] == pytest.approx([1.0, 1.1, 1.16, 1.16], rel=2e-3)


def test_update_inside_a_code_change_is_left_out():
    time, differential, code = record([1.2, 1.2, 1.2, 1.2], [40, 41, 41, 41], start=12e-6)
    code[time < 3e-6] = 0
    entries = measure.update_amplitudes(time, differential, code, PERIOD, settle=4e-6)
    assert [moment for moment, _, _, _ in entries] == pytest.approx([22e-6, 32e-6, 42e-6], abs=STEP)


def test_held_code_known_answer():
    entries = [(0, 123, 1.30, False), (1, 122, 1.25, False), (2, 121, 1.21, True)]
    assert measure.held_code(entries) == 121


@pytest.mark.parametrize("order", [(121, 122), (122, 121)])
def test_held_code_is_the_highest_in_either_order(order):
    entries = [(k, value, 1.2, True) for k, value in enumerate(order)] + [(2, 125, 1.4, False)]
    assert measure.held_code(entries) == 122


def test_held_code_without_a_held_update_fails():
    with pytest.raises(measure.MeasureError):
        measure.held_code([(0, 123, 1.30, False), (1, 122, 1.25, False)])


def test_largest_step_known_answer():
    entries = [(0, 50, 1.00, False), (1, 51, 1.05, False), (2, 52, 1.071, True)]
    assert measure.largest_step(entries) == pytest.approx(5.0, abs=1e-6)


def test_largest_step_takes_the_last_amplitude_of_a_code():
    entries = [(0, 51, 1.00, False), (1, 52, 1.10, True), (2, 52, 1.06, True)]
    assert measure.largest_step(entries) == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("amplitudes", [(1.0, 1.03, 1.1124), (1.0, 1.08, 1.1124)])
def test_largest_step_in_either_order(amplitudes):
    entries = [(k, 120 - k, amplitude, False) for k, amplitude in enumerate(reversed(amplitudes))]
    assert measure.largest_step(entries) == pytest.approx(8.0, abs=1e-6)


def test_largest_step_is_relative():
    entries = [(0, 50, 2.0, False), (1, 51, 2.1, False)]
    assert measure.largest_step(entries) == pytest.approx(5.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_no_change_fails():
    time, differential, code = record([1.2, 1.2], [40, 40])
    with pytest.raises(measure.MeasureError):
        measure.amplitude_error(time, differential, code, PERIOD, 1.2)


def test_no_held_update_fails():
    time, differential, code = record([1.0, 1.1, 1.2], [40, 41, 42])
    keep = time < 1.3e-6 + 2.01 * PERIOD
    time, differential, code = time[keep], differential[keep], code[keep]
    with pytest.raises(measure.MeasureError):
        measure.amplitude_error(time, differential, code, PERIOD, 1.2)


def test_off_grid_change_fails():
    time, differential, code = record([1.2, 1.2, 1.2, 1.2], [40, 41, 41, 42])
    code[np.searchsorted(time, 1.3e-6 + 2.5 * PERIOD):] = 43
    with pytest.raises(measure.MeasureError):
        measure.update_instants(time, code, PERIOD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["vd"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vd"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0.0 1.0 0.0 2.0\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vd", "code"])


def test_read_round_trip(tmp_path):
    path = tmp_path / "table.dat"
    time = np.array([0.0, 1e-9, 2e-9])
    write_table(path, [time, np.array([0.1, 0.2, 0.3]), np.array([1.8, 0.0, 1.8])])
    table = measure.read_wrdata(path, ["vd", "bit"])
    assert list(table["vd"]) == pytest.approx([0.1, 0.2, 0.3])
    assert list(table["bit"]) == pytest.approx([1.8, 0.0, 1.8])


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text("0.0 1.0\n2e-9 1.0\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vd"])


def test_falling_step_fails():
    entries = [(0, 50, 1.05, False), (1, 51, 1.00, True)]
    with pytest.raises(measure.MeasureError):
        measure.largest_step(entries)


def test_no_adjacent_codes_fails():
    entries = [(0, 50, 1.0, False), (1, 52, 1.1, True)]
    with pytest.raises(measure.MeasureError):
        measure.largest_step(entries)


# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------
def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.0 - np.exp(-time / 1e-6)
    settled = measure.settling_time(time, values, 0.05, 0.0)
    assert settled == pytest.approx(1e-6 * np.log(1 / 0.05), rel=0.01)


def test_settling_time_scales_with_tau():
    time = np.linspace(0, 20e-6, 20001)
    slow = measure.settling_time(time, 1.0 - np.exp(-time / 2e-6), 0.05, 0.0)
    fast = measure.settling_time(time, 1.0 - np.exp(-time / 1e-6), 0.05, 0.0)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settling_time_ignores_an_early_glitch():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.0 - np.exp(-time / 1e-6)
    values[100:110] = 1.0
    settled = measure.settling_time(time, values, 0.05, 0.0)
    assert settled > 2.9e-6


def test_settling_time_of_a_falling_signal():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.0 + np.exp(-time / 1e-6)
    settled = measure.settling_time(time, values, 0.05, 0.0)
    assert settled == pytest.approx(1e-6 * np.log(1 / 0.05), rel=0.01)


def test_settling_time_never_settled_fails():
    time = np.linspace(0, 10e-6, 101)
    values = np.where(np.arange(101) % 2 == 0, 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, values, 0.05, 0.0)


def test_settling_time_start_outside_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.ones(101), 0.05, 20e-6)


# ---------------------------------------------------------------------------
# Update grid from the bench's clock
# ---------------------------------------------------------------------------
def test_update_grid_from_the_clock_without_changes():
    time = np.linspace(0, 100e-6, 10001)
    code = np.full(time.shape, 52)
    instants = measure.update_instants(time, code, 20e-6, first=13e-6)
    assert instants[:3] == pytest.approx([13e-6, 33e-6, 53e-6])
    held = measure.held_updates(time, code, 20e-6, first=13e-6)
    assert [value for _, value in held] == [52, 52, 52, 52]


def test_clock_grid_starts_at_the_first_update():
    # the logic leaves reset late, so the grid must not reach back before it
    time = np.linspace(0, 100e-6, 10001)
    code = np.full(time.shape, 52)
    instants = measure.update_instants(time, code, 20e-6, first=33e-6)
    assert instants == pytest.approx([33e-6, 53e-6, 73e-6, 93e-6])


def test_change_off_the_clock_grid_fails():
    time = np.linspace(0, 100e-6, 10001)
    code = np.where(time < 23e-6, 51, 52)
    with pytest.raises(measure.MeasureError):
        measure.update_instants(time, code, 20e-6, first=13e-6)


def test_change_on_the_clock_grid_is_kept():
    time = np.linspace(0, 100e-6, 10001)
    code = np.where(time < 33e-6, 51, 52)
    held = measure.held_updates(time, code, 20e-6, first=13e-6)
    assert [value for _, value in held] == [52, 52, 52]
