#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py : command bench of the amplitude loop model
# ---------------------------------------------------------------------------
"""Block simulations at the corner, the loop model, and one agreement run.

Run by signoff once for each corner and temperature, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import blocks
from .dac import Dac
from .detector import Detector, Window
from .driver import Driver
from .loop import Loop, gain_table, operating_points, steps_at_target
from .measure import MeasureError, changes_per_100, final_vpp, lock_update, settled_error, worst_signed
from .tank import Tank

TARGET_VPP = 1.2
Q_LIST = (5, 7, 10, 14, 20, 30, 50, 70, 100)
STARTS = (127, 16)
UNTRIMMED = 16
LOCK_UPDATES = 140
SETTLED_UPDATES = 10
HUNT_UPDATES = 1000
SEED = 1
PARAMETERS = "model_parameters.json"
AGREEMENT_Q = 20
AGREEMENT_STOP_S = 5e-6
AGREEMENT_WINDOW_S = 0.5e-6


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Parameters from block simulations
# ---------------------------------------------------------------------------
def characterise(workdir, vdd):
    progress("trim of the window at 27 C and 1.8 V")
    target_level, target_reference = blocks.bench.detector_signal(workdir)
    trim, _ = blocks.bench.choose_trim(workdir, target_level, target_reference)

    progress("detector at this corner")
    gain, offset, load, reference, levels = blocks.detector_line(workdir)
    taus, noise = blocks.detector_filter_noise(workdir)
    detector = Detector(gain, offset, taus, noise)
    window = blocks.window_at(workdir, levels[0], reference, sorted({trim, UNTRIMMED}), "corner_window")

    progress("DAC at every code")
    dac = blocks.dac_sweep(workdir)
    configurations = blocks.slice_configurations(dac)
    progress("drivers against a forced tank voltage")
    static = blocks.driver_static(workdir, vdd, configurations)
    progress("drivers at 4 MHz")
    dynamic = blocks.driver_dynamic(workdir, configurations)
    driver, factors = blocks.driver_model(dac, static, dynamic, configurations)
    residual = max(fit[3] / fit[0] for _, fits in static for fit in fits)
    return trim, detector, window, load, dac, driver, residual, factors


def save_parameters(path, trim, detector, window, load, dac, driver):
    """The model's parameters, for make model-lock and the datasheet plots."""
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "trim": trim,
        "window": {str(code): list(window.edges(code)) for code in window.thresholds},
        "detector": {"gain": detector.gain, "offset_v": detector.offset_v,
                     "tau_s": list(detector.tau_s), "noise_v": detector.noise_v},
        "load_s": load,
        "tail_a": dac.tail_a.tolist(),
        "tail_b": dac.tail_b.tolist(),
        "limit_a": driver.limit_a.tolist(),
        "v0": driver.v0.tolist(),
        "conductance_s": driver.conductance_s.tolist(),
    }
    path.write_text(json.dumps(parameters, indent=1) + "\n")


def load_parameters(path):
    """Blocks of the model from a parameter file written by save_parameters."""
    parameters = json.loads(Path(path).read_text())
    detector = Detector(parameters["detector"]["gain"], parameters["detector"]["offset_v"],
                        tuple(parameters["detector"]["tau_s"]), parameters["detector"]["noise_v"])
    window = Window({int(code): tuple(edges) for code, edges in parameters["window"].items()})
    dac = Dac(np.array(parameters["tail_a"]), np.array(parameters["tail_b"]))
    driver = Driver(np.array(parameters["limit_a"]), np.array(parameters["v0"]), np.array(parameters["conductance_s"]))
    return parameters, detector, window, dac, driver


# ---------------------------------------------------------------------------
# Loop runs
# ---------------------------------------------------------------------------
def lock_runs(driver, detector, window, trim, load):
    """Every Q from every start, trimmed and at TRIM 16, then the steady state.

    Returns the trimmed and untrimmed errors over the last updates of the
    lock run, the changes per 100 updates of the trimmed loops in the steady
    state, and the lock record.
    """
    lanes = [(setting, start, q) for setting in (trim, UNTRIMMED) for start in STARTS for q in Q_LIST]
    tanks = [Tank(q, load_s=load) for _, _, q in lanes]
    edges = np.array([window.edges(setting) for setting, _, _ in lanes]).T
    loop = Loop(driver, detector, tanks, [start for _, start, _ in lanes], edges, seed=SEED)
    record = loop.run(LOCK_UPDATES)
    errors = settled_error(record.vpp, TARGET_VPP, SETTLED_UPDATES)
    hunting = changes_per_100(loop.run(HUNT_UPDATES).codes)
    half = len(lanes) // 2
    return errors[:half], errors[half:], hunting[:half], record


def agreement(workdir, vdd, driver, load, table, grid):
    """Model against the transistors at the code nearest the target at Q 20."""
    tank = Tank(AGREEMENT_Q, load_s=load)
    points = 2 * operating_points(grid, table, np.array([tank.parallel_ohm]))[0]
    code = 16 + int(np.argmin(np.abs(points - TARGET_VPP)))
    model_vpp = float(points[code - 16])
    time, differential = blocks.fixed_code_run(workdir, vdd, AGREEMENT_Q, code, model_vpp, AGREEMENT_STOP_S)
    transistor_vpp = final_vpp(time, differential, AGREEMENT_WINDOW_S)
    return code, model_vpp, transistor_vpp


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    trim, detector, window, load, dac, driver, residual, factors = characterise(workdir, vdd)
    steps_a, steps_b = dac.steps_pct()
    print(f"trim_code = {trim}")
    print(f"window_pct = {window.width_pct(trim):.3f}")
    print(f"detector_gain = {detector.gain:.5f}")
    print(f"detector_offset_mv = {1e3 * detector.offset_v:.3f}")
    print(f"detector_tau_us = {1e6 * detector.tau_s[0]:.3f} {1e6 * detector.tau_s[1]:.3f}")
    print(f"detector_noise_uv = {1e6 * detector.noise_v:.2f}")
    print(f"rect_load_us = {1e6 * load:.4f}")
    print(f"dac_step_min_pct = {min(steps_a.min(), steps_b.min()):.3f}")
    print(f"dac_step_max_pct = {max(steps_a.max(), steps_b.max()):.3f}")
    print(f"driver_fit_residual_pct = {100 * residual:.3f}")
    for word, current, factor in factors:
        print(f"driver at 4 MHz, slices {word:04b}, tail {1e6 * current:.2f} uA: {factor:.4f} of the static fundamental")
    for code in (16, 51, 87, 119, 127):
        limit, v0, conductance = driver.parameters(code)
        print(f"driver at code {code}: limit {1e6 * limit:.2f} uA, {limit / dac.tail(code):.4f} of the tail, "
              f"V0 {1e3 * v0:.1f} mV, output {1e6 * conductance:.3f} uS")

    save_parameters(workdir / PARAMETERS, trim, detector, window, load, dac, driver)

    progress("loop model from EN to lock")
    grid, table = gain_table(driver)
    errors, untrimmed, hunting, record = lock_runs(driver, detector, window, trim, load)
    locks = lock_update(record.codes, SETTLED_UPDATES)
    for lane, (start, q) in enumerate((start, q) for start in STARTS for q in Q_LIST):
        print(f"model Q {q} from code {start}: holds code {record.codes[-1, lane]} at "
              f"{record.vpp[-1, lane]:.4f} Vpp ({errors[lane]:+.2f} %), from update {locks[lane]}, "
              f"untrimmed {untrimmed[lane]:+.2f} %, {hunting[lane]:.1f} changes per 100")
    print(f"amp_err_signed_pct = {worst_signed(errors):.3f}")
    print(f"amp_err_pct = {abs(worst_signed(errors)):.3f}")
    print(f"amp_err_untrimmed_pct = {abs(worst_signed(untrimmed)):.3f}")
    print(f"changes_per_100 = {hunting.max():.2f}")

    codes, qs, steps = steps_at_target(grid, table, TARGET_VPP / 2, load, (Q_LIST[0], Q_LIST[-1]))
    worst = int(np.argmax(np.abs(steps)))
    print(f"largest model step: code {codes[worst]} to {codes[worst] + 1} at Q {qs[worst]:.1f}")
    print(f"step_max_pct = {abs(steps[worst]):.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    print(f"window_margin_pct = {window.width_pct(trim) - abs(steps[worst]):.3f}")

    progress("agreement run at Q 20")
    code, model_vpp, transistor_vpp = agreement(workdir, vdd, driver, load, table, grid)
    print(f"agreement at code {code}: model {model_vpp:.4f} Vpp, transistors {transistor_vpp:.4f} Vpp")
    print(f"agree_pct = {100 * abs(model_vpp / transistor_vpp - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.bench.BenchError, MeasureError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
