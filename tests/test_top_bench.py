# ---------------------------------------------------------------------------
# test_top_bench.py : tests of the start search and coding table helpers
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import top_bench as bench  # noqa: E402


def amplitudes(scale=1.0):
    """Amplitude proportional to the unit count, 1.2 V at code 51."""
    return {code: scale * 1.2 * bench.table_units(code) / bench.table_units(51) for code in range(16, 128)}


def search(truth, threshold, climbing, first):
    """Run the start search against known settled amplitudes; returns (start, codes measured)."""
    measured = {}
    code = first
    for _ in range(bench.CALIBRATION_PHASES):
        measured[code] = truth[code]
        step, code = bench.search_step(measured, threshold, climbing)
        if step == "start":
            return code, list(measured)
    raise AssertionError(f"no bracket after {list(measured)}")


def compressed(code):
    """Amplitude that moves half as fast as the unit count, 1.0413 Vpp at code 51."""
    return 1.0413 * (bench.table_units(code) / bench.table_units(51)) ** 0.5


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_coding_table_units():
    assert [bench.table_units(code) for code in (16, 31, 32, 48, 51, 64, 127)] == \
        [16, 31, 32, 64, 76, 128, 1984]


def test_climb_starts_below_the_bracket():
    start, codes = search(amplitudes(), 1.19, True, 44)
    assert start == 50
    assert 50 in codes and 51 in codes


def test_fall_starts_one_code_above_the_first_code_above_the_window():
    start, codes = search(amplitudes(), 1.21, False, 60)
    assert start == 53
    assert 51 in codes and 52 in codes


def test_fall_at_the_top_of_the_range_starts_at_127():
    assert search(amplitudes(0.001), 1.21, False, 120)[0] == 127
    at_top = {code: 1.2 * bench.table_units(code) / bench.table_units(126) for code in range(16, 128)}
    assert search(at_top, 1.21, False, 110)[0] == 127


def test_amplitude_factor_of_two_moves_the_start():
    assert search(amplitudes(2.0), 1.19, True, 44)[0] < 40


def test_hot_corner_bracket():
    """Settled amplitudes of the hot corner at Q 100, where the amplitude moves less than the current."""
    truth = {code: compressed(code) for code in range(16, 128)}
    truth.update({50: 1.0020, 51: 1.0413, 52: 1.1071})
    start, codes = search(truth, 1.1068, True, 50)
    assert start == 51
    assert len(codes) <= 4


def test_step_narrows_the_bracket_from_either_side():
    truth = amplitudes()
    assert bench.search_step({40: truth[40]}, 1.19, True) == ("measure", 51)
    assert bench.search_step({60: truth[60]}, 1.19, True) == ("measure", 50)
    # a prediction outside the bracket is pulled inside it
    assert bench.search_step({49: 1.0, 51: 1.3}, 1.19, True) == ("measure", 50)


def test_settled_amplitude_extrapolates_the_envelope():
    tau = 100 / (3.14159265 * 4e6)
    assert bench.settled_amplitude(1.0, 1.1, 2e-6, 100) == pytest.approx(1.1 + tau * 0.1 / 2e-6, rel=1e-6)
    assert bench.settled_amplitude(1.1, 1.0, 2e-6, 100) < 1.0
    assert bench.settled_amplitude(1.0, 1.0, 2e-6, 5) == pytest.approx(1.0)


def test_start_threshold_sides():
    threshold, climbing = bench.start_threshold(100, (0.2, 0.18), 0.15)
    assert climbing and threshold == pytest.approx(0.18 * (1 - bench.START_MARGIN) / 0.15)
    threshold, climbing = bench.start_threshold(5, (0.2, 0.18), 0.15)
    assert not climbing and threshold == pytest.approx(0.2 / 0.15)


def test_phase_figures_known_line():
    text = "ngspice 9 -> echo\ncalibration = 1e-6 2e-6 4e-6 0.3 0.32 0.81\n"
    first, second, span, reference = bench.phase_figures(text)
    assert first == pytest.approx(3.14159265 * 0.3, rel=1e-6)
    assert second == pytest.approx(3.14159265 * 0.32, rel=1e-6)
    assert span == pytest.approx(1.5e-6)
    assert reference == pytest.approx(0.81)


def test_record_complete_needs_a_held_code_and_a_step():
    climb = (1e-5, 50, 1.06, False)
    held = (2e-5, 51, 1.13, True)
    assert bench.record_complete([climb, held])
    assert not bench.record_complete([climb])
    assert not bench.record_complete([held])
    assert not bench.record_complete([(1e-5, 50, 1.06, True), (2e-5, 50, 1.06, True)])
    assert not bench.record_complete([(1e-5, 52, 1.06, False), (2e-5, 51, 1.13, True)])


def test_update_grid_of_the_logic_clock():
    release, settle, first = bench.update_grid(50e-6)
    assert release == pytest.approx(0.25e-6)
    assert settle == pytest.approx(4.25e-6)
    assert first == pytest.approx(0.25e-6 + 53e-6)


def test_falling_start_releases_one_period_later():
    release, settle, first = bench.update_grid(50e-6, falling=True)
    assert release == pytest.approx(50.25e-6)
    assert first - release == pytest.approx(53e-6)


def test_update_period_follows_q():
    assert bench.update_period(100) == pytest.approx(3 * (100 / (3.14159265 * 4e6) + 4e-6), rel=1e-6)
    assert bench.update_period(5) < bench.update_period(100)


def test_tank_parallel_resistance_at_q_100():
    assert bench.tank_parallel_resistance(100) == pytest.approx(24.8e3, rel=0.01)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_no_code_reaches_the_threshold_fails():
    with pytest.raises(bench.BenchError, match="code 127"):
        search(amplitudes(0.01), 1.19, True, 120)


def test_every_code_above_the_window_fails():
    with pytest.raises(bench.BenchError, match="code 16"):
        search(amplitudes(100.0), 1.19, False, 20)


def test_amplitude_falling_with_code_fails():
    with pytest.raises(bench.BenchError, match="falls"):
        bench.search_step({50: 1.25, 52: 1.1}, 1.19, True)


def test_no_measured_code_fails():
    with pytest.raises(bench.BenchError):
        bench.search_step({}, 1.19, True)


def test_garbled_phase_line_fails():
    with pytest.raises(bench.BenchError):
        bench.phase_figures("calibration = 1e-6 2e-6 4e-6 0.3 nan(x) 0.81\n")
    with pytest.raises(bench.BenchError):
        bench.phase_figures("calibration = 4e-6 2e-6 1e-6 0.3 0.32 0.81\n")
    with pytest.raises(bench.BenchError):
        bench.phase_figures("no figures here\n")


def test_unusable_means_fail():
    with pytest.raises(bench.BenchError):
        bench.settled_amplitude(0.0, 1.0, 2e-6, 100)


def test_logic_missing_stops_before_simulating(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(bench, "LOGIC_IMAGE", tmp_path / "escdrv_ctrl.vvp")
    with pytest.raises(bench.BenchError, match="make rtl"):
        bench.deck_head("whole circuit", tmp_path, with_logic=True)
    assert not (tmp_path / "escdrv_logic.sp").exists()
    assert bench.deck_head("core alone", tmp_path)[0] == "* core alone"


def no_simulation(*args, **kwargs):
    raise AssertionError("ngspice was started without the compiled logic")


@pytest.mark.parametrize("bench_name", ["top_bench", "startup_bench"])
def test_bench_without_logic_stops_before_any_simulation(tmp_path, monkeypatch, bench_name):
    module = __import__(bench_name)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_Q", "100"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(bench, "LOGIC_IMAGE", tmp_path / "escdrv_ctrl.vvp")
    monkeypatch.setattr(bench, "run_ngspice", no_simulation)
    monkeypatch.setattr(bench, "Session", no_simulation)
    with pytest.raises(bench.BenchError, match="make rtl"):
        module.main()


class FakeSession:
    """Answers each calibration phase with a known settled amplitude."""

    def __init__(self, truth):
        self.truth = truth
        self.codes = []
        self.by_bits = {tuple(bench.code_bits(code)): code for code in range(16, 128)}

    def __call__(self, deck, workdir, name):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def command(self, lines, label):
        levels = {line.split()[1][2:]: float(line.split()[-1]) for line in lines if line.startswith("alter VC")}
        code = self.by_bits[tuple(int(levels[pin] > 0) for pin in bench.CODE_PINS)]
        self.codes.append(code)
        mean = self.truth(code) / 3.141592653589793
        return f"calibration = 1e-6 2e-6 3e-6 {mean} {mean} 0.8\n"


def calibrate(tmp_path, monkeypatch, truth, q=100):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    fake = FakeSession(truth)
    monkeypatch.setattr(bench, "Session", fake)
    # window 1.14 to 1.26 Vpp at a detector gain of 0.15
    start, phases = bench.calibration(tmp_path, 1.8, q, 15, (0.189, 0.171), 0.15, 0.8)
    return start, fake.codes


def test_calibration_brackets_the_start(tmp_path, monkeypatch):
    # threshold 1.14 x 0.93 = 1.060 Vpp: code 48 settles at 1.011, code 49 at 1.074
    start, codes = calibrate(tmp_path, monkeypatch, lambda code: 1.2 * bench.table_units(code) / 76)
    assert start == 48
    assert codes[-2:] in ([48, 49], [49, 48])


def test_calibration_without_a_bracket_names_the_codes(tmp_path, monkeypatch):
    # an amplitude that hardly moves with the code walks one code a phase
    with pytest.raises(bench.BenchError, match=r"8 calibration phases: code \d+ settles at"):
        calibrate(tmp_path, monkeypatch, lambda code: 0.9 * (1 + 0.002 * (code - 16)))


# ---------------------------------------------------------------------------
# Settled detector level
# ---------------------------------------------------------------------------
def test_settled_level_is_the_later_mean():
    assert bench.settled_level(0.1900, 0.1901) == 0.1901
    assert bench.settled_level(0.1901, 0.1900) == 0.1900


@pytest.mark.parametrize("early, late", [(0.185, 0.19), (0.19, 0.185), (0.19, float("nan")), (0.19, -0.19), ("x", 0.19)])
def test_unsettled_or_garbled_level_fails(early, late):
    with pytest.raises(bench.BenchError):
        bench.settled_level(early, late)
