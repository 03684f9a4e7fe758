# ---------------------------------------------------------------------------
# driver.py : current-limited Gm driver pair
# ---------------------------------------------------------------------------
"""The two Gm drivers as one soft-limited transconductor on the tank.

Each driver senses one pin against VMID and pushes current into the other,
so with v = v(LC1) - v(LC2) the pair drives the differential port with

    i(v) = I_M tanh(v / (2 V0)) - G v,

where I_M is the limit, V0 = I_M / Gm sets how soft the limit is, and G is
the drivers' own output conductance seen across the port. I_M and V0 follow
the tail current and the number of slices, so each code has its own. For a
tank voltage v = A sin(wt) the fundamental of the current is

    I1(A) = (2 / pi) int_0^pi I_M tanh(A sin(t) / (2 V0)) sin(t) dt - G A,

which is 4 I_M / pi for a hard limit.
"""

from dataclasses import dataclass

import numpy as np

from .dac import FIRST_CODE

QUADRATURE_POINTS = 48
_THETA = (np.arange(QUADRATURE_POINTS) + 0.5) * np.pi / QUADRATURE_POINTS
_SINE = np.sin(_THETA)


class FitError(ValueError):
    pass


def fit_curve(volts, amps):
    """Least-squares I_M, V0 and G of i = I_M tanh(v / (2 V0)) - G v.

    For each V0 on a fine logarithmic grid I_M and G are linear; the best V0
    is then refined three times on finer grids around it.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.size < 5 or not np.all(np.isfinite(amps)):
        raise FitError("a driver curve needs five or more finite points")
    if np.ptp(volts) <= 0:
        raise FitError("the driver curve spans no voltage")

    def solve(v0):
        basis = np.column_stack((np.tanh(volts / (2 * v0)), -volts))
        coefficients, *_ = np.linalg.lstsq(basis, amps, rcond=None)
        residual = float(np.sum((basis @ coefficients - amps) ** 2))
        return residual, coefficients

    best = None
    grid = np.geomspace(0.005, 2.0, 120)
    for _ in range(4):
        for v0 in grid:
            residual, coefficients = solve(v0)
            if best is None or residual < best[0]:
                best = (residual, v0, coefficients)
        ratio = grid[1] / grid[0]
        grid = np.geomspace(best[1] / ratio, best[1] * ratio, 21)
    residual, v0, (limit, conductance) = best
    if limit <= 0:
        raise FitError(f"the fitted limit is not positive ({limit:.3g} A)")
    rms = float(np.sqrt(residual / volts.size))
    return float(limit), float(v0), float(conductance), rms


@dataclass(frozen=True)
class Driver:
    """Limit, softness and output conductance per code from FIRST_CODE on."""
    limit_a: np.ndarray
    v0: np.ndarray
    conductance_s: np.ndarray

    def parameters(self, code):
        index = np.asarray(code) - FIRST_CODE
        return self.limit_a[index], self.v0[index], self.conductance_s[index]

    def current(self, code, volts):
        limit, v0, conductance = self.parameters(code)
        return limit * np.tanh(volts / (2 * v0)) - conductance * volts

    def fundamental(self, code, amplitude):
        """I1(A) for codes and amplitudes of one shape."""
        limit, v0, conductance = self.parameters(code)
        amplitude = np.asarray(amplitude, dtype=float)
        argument = amplitude[..., None] * _SINE / (2 * np.asarray(v0)[..., None])
        mean = np.mean(np.tanh(argument) * _SINE, axis=-1)
        return 2 * limit * mean - conductance * amplitude

    def small_signal_s(self, code):
        """Small-signal conductance of the pair, Gm / 2 - G."""
        limit, v0, conductance = self.parameters(code)
        return limit / (2 * v0) - conductance
