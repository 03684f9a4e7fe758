# ---------------------------------------------------------------------------
# measure.py : figures of the loop model
# ---------------------------------------------------------------------------
"""Figures taken from the model's records and from the agreement run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import escdrv_measure  # noqa: E402

MeasureError = escdrv_measure.MeasureError


def read_columns(path, names):
    """wrdata table whose scale may restart, as a nested dc sweep's does."""
    return escdrv_measure.read_wrdata(path, names, scale="sweep", increasing=False)


def final_vpp(time, differential, window):
    """Peak-to-peak differential voltage over the last window of a record."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or window <= 0 or window >= time[-1] - time[0]:
        raise MeasureError("the record is shorter than the amplitude window")
    return escdrv_measure.peak_to_peak(time, np.asarray(differential, dtype=float), time[-1] - window, time[-1])


def settled_error(vpp, target, last):
    """Worst signed error in percent over the last updates, for each loop.

    vpp holds one row an update and one column a loop.
    """
    vpp = np.asarray(vpp, dtype=float)
    if vpp.ndim != 2 or vpp.shape[0] < last or last < 1:
        raise MeasureError(f"the record holds fewer than {last} updates")
    if not np.all(np.isfinite(vpp)) or np.any(vpp <= 0):
        raise MeasureError("the record holds an amplitude that is not positive")
    errors = 100 * (vpp[-last:] / target - 1)
    worst = np.take_along_axis(errors, np.argmax(np.abs(errors), axis=0)[None, :], axis=0)[0]
    return worst


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def changes_per_100(codes):
    """Code changes per 100 updates for each loop; codes is updates x loops."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[0] < 2:
        raise MeasureError("a code record needs two or more updates")
    changes = np.count_nonzero(np.diff(codes, axis=0), axis=0)
    return 100 * changes / (codes.shape[0] - 1)


def lock_update(codes, hold):
    """First update after which each loop's code stays for hold updates.

    Returns -1 for a loop that never holds that long.
    """
    codes = np.asarray(codes)
    if codes.ndim != 2:
        raise MeasureError("a code record is updates x loops")
    result = np.full(codes.shape[1], -1)
    for lane in range(codes.shape[1]):
        run = 0
        for update in range(1, codes.shape[0]):
            run = run + 1 if codes[update, lane] == codes[update - 1, lane] else 0
            if run >= hold:
                result[lane] = update - hold
                break
    return result
