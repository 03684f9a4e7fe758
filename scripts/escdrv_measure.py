# ---------------------------------------------------------------------------
# escdrv_measure.py : tank envelope, code sequence and amplitude error
# ---------------------------------------------------------------------------
"""Measurements on ngspice wrdata tables of the whole-circuit benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Raised for a missing, garbled or unusable input."""


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_wrdata(path, names, scale="time", increasing=True):
    """Read an ngspice wrdata table into {name: array}, with the scale first.

    wrdata writes a scale column before every vector, so a row of n vectors
    holds 2 n numbers. A nested dc sweep restarts its scale, so increasing
    is then turned off.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    result = {scale: table[:, 0]}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    # ngspice repeats a time point at some breakpoints; time must not go back.
    if increasing and np.any(np.diff(result[scale]) < 0):
        raise MeasureError(f"{path}: {scale} goes back")
    return result


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------
def mean_over(time, values, start, stop):
    """Time average of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak of values over [start, stop], on a fine resampled grid."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(samples.max() - samples.min())


def settling_time(time, values, band, after):
    """Time after which values stay within band (relative) of their last value.

    A glitch that passes through the band early does not count, so this is
    the end of the last excursion, measured from the record's start.
    """
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"start {after:g} outside the record")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band is undefined")
    outside = np.nonzero((time >= after) & (np.abs(values / final - 1) > band))[0]
    if len(outside) == 0:
        return float(after)
    last = outside[-1]
    if last + 2 >= len(time):
        raise MeasureError("the signal never settled within the record")
    return float(time[last + 1])


def decode_code(bits, threshold):
    """Integer code from logic levels, bits[0] the LSB."""
    code = np.zeros(len(bits[0]), dtype=int)
    for weight, level in enumerate(bits):
        code += (np.asarray(level) > threshold).astype(int) << weight
    return code


def code_changes(time, code):
    """Times and new values of every code change."""
    steps = np.nonzero(np.diff(code))[0]
    return [(float(time[index + 1]), int(code[index + 1])) for index in steps]


# ---------------------------------------------------------------------------
# Regulation
# ---------------------------------------------------------------------------
def update_instants(time, code, period, settle=0.0, first=None):
    """Update instants of the loop over the record.

    Every code change after the settle time falls on an update. The phase of
    the update grid is first, the instant of the first update, when the bench
    knows it from its clock, and the grid then starts there. Otherwise the
    phase is the first such change, and the grid reaches back to the start
    of the record. Changes before the settle time (START reaching the outputs
    out of reset) are not updates.
    """
    changes = [change for change in code_changes(time, code) if change[0] >= time[0] + settle]
    known = first is not None
    if not known:
        if not changes:
            raise MeasureError("the code never changed, so the update phase is unknown")
        first = changes[0][0]
    for moment, _ in changes:
        offset = (moment - first) / period
        if abs(offset - round(offset)) > 0.05:
            raise MeasureError(f"code change at {moment:g} s is off the update grid")
    start = first if known else first - math.floor((first - time[0]) / period) * period
    instants = []
    moment = start
    while moment <= time[-1]:
        instants.append(moment)
        moment += period
    return instants


def update_amplitudes(time, differential, code, period, window=0.2, settle=0.0, first=None):
    """Tank amplitude at every update that follows a whole period of one code.

    The amplitude is the peak-to-peak differential voltage over the last
    window fraction of the period before the update. An update counts if the
    record covers the whole period before it and a little after it, and the
    code did not change within that period. Returns (instant, code before,
    amplitude, held) for each, where held says the code stayed.
    """
    entries = []
    for moment in update_instants(time, code, period, settle, first):
        if moment - period < time[0] - 1e-12 or moment + 0.02 * period > time[-1]:
            continue
        inside = (time >= moment - 0.98 * period) & (time <= moment - 0.02 * period)
        if not np.any(inside) or np.any(code[inside] != code[inside][0]):
            continue
        before = int(code[inside][0])
        after = int(code[np.searchsorted(time, moment + 0.02 * period)])
        stop = moment - 0.01 * period
        amplitude = peak_to_peak(time, differential, stop - window * period, stop)
        entries.append((moment, before, amplitude, after == before))
    return entries


def held_updates(time, code, period, settle=0.0, first=None):
    """Update instants at which the code was held, with the code held."""
    entries = update_amplitudes(time, np.zeros_like(time), code, period, settle=settle, first=first)
    return [(moment, value) for moment, value, _, held in entries if held]


def amplitude_error(time, differential, code, period, target, window=0.2, settle=0.0, first=None):
    """Worst relative error of the tank amplitude at the held updates.

    Returns the worst error in percent (signed, largest magnitude) and the
    held updates, each as (instant, code, amplitude).
    """
    entries = update_amplitudes(time, differential, code, period, window, settle, first)
    return held_error(entries, target)


def held_error(entries, target):
    """amplitude_error of entries from update_amplitudes, already measured."""
    results = [(moment, value, amplitude) for moment, value, amplitude, held in entries if held]
    if not results:
        raise MeasureError("no held update in the record")
    errors = [100.0 * (amplitude / target - 1.0) for _, _, amplitude in results]
    worst = max(errors, key=abs)
    return worst, results


def held_code(entries):
    """Highest code that the record holds, from update_amplitudes entries."""
    codes = [value for _, value, _, held in entries if held]
    if not codes:
        raise MeasureError("no held update in the record")
    return max(codes)


def largest_step(entries):
    """Largest relative amplitude step between adjacent codes, in percent.

    Each code takes its last amplitude in the record. A step that does not
    rise with the code is an error, because the loop relies on it.
    """
    last = {}
    for _, value, amplitude, _ in entries:
        last[value] = amplitude
    steps = []
    for value in sorted(last):
        if value + 1 in last:
            step = 100.0 * (last[value + 1] / last[value] - 1.0)
            if step <= 0:
                raise MeasureError(f"the amplitude falls from code {value} to {value + 1} ({step:.2f} %)")
            steps.append(step)
    if not steps:
        raise MeasureError("no two adjacent codes were measured")
    return max(steps)
