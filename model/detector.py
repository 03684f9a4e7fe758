# ---------------------------------------------------------------------------
# detector.py : rectifier, filter and window comparator
# ---------------------------------------------------------------------------
"""Amplitude detector and window comparator.

The rectifier turns the tank amplitude into a level on VDET - VREF,

    level = gain Vpp + offset,

which two RC sections (tau1, tau2) smooth. Its noise is the rms of
VDET - VREF from a .noise run of the rectifier held at one polarity, an
estimate, because ngspice has no periodic noise analysis. The comparators
set CMP_HI above the upper threshold and CMP_LO below the lower one; each
TRIM code has its own pair of thresholds, which carry the comparators'
offsets.
"""

from dataclasses import dataclass

import numpy as np


class DetectorError(ValueError):
    pass


@dataclass(frozen=True)
class Detector:
    gain: float             # VDET - VREF per volt peak-to-peak
    offset_v: float
    tau_s: tuple            # the two filter sections
    noise_v: float          # rms on VDET - VREF, estimate from .noise

    def level(self, vpp):
        return self.gain * np.asarray(vpp) + self.offset_v

    def amplitude(self, level):
        """Vpp that gives a level on VDET - VREF."""
        return (np.asarray(level) - self.offset_v) / self.gain


def fit_line(vpp, levels):
    """Gain and offset through the measured points, least squares."""
    vpp = np.asarray(vpp, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if vpp.shape != levels.shape or vpp.size < 2 or np.ptp(vpp) <= 0:
        raise DetectorError("the detector line needs two or more distinct amplitudes")
    gain, offset = np.polyfit(vpp, levels, 1)
    if gain <= 0:
        raise DetectorError(f"the detector level falls with the amplitude (gain {gain:.4g})")
    return float(gain), float(offset)


def fit_two_poles(frequency, magnitude, floor=0.05):
    """Time constants of two real poles from a low-pass magnitude response.

    1 / |H|^2 = (1 + (w t1)^2) (1 + (w t2)^2) is linear in w^2 and w^4, so the
    points above floor (relative to the first) give t1^2 + t2^2 and t1^2 t2^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 4 or magnitude[0] <= 0:
        raise DetectorError("the filter response needs four or more points")
    relative = magnitude / magnitude[0]
    keep = relative > floor
    if np.count_nonzero(keep) < 4 or relative[keep].min() > 0.7:
        raise DetectorError("the filter response does not roll off in the data")
    w2 = (2 * np.pi * frequency[keep]) ** 2
    basis = np.column_stack((w2, w2 ** 2))
    (total, product), *_ = np.linalg.lstsq(basis, relative[keep] ** -2 - 1, rcond=None)
    discriminant = total ** 2 - 4 * product
    if total <= 0 or product <= 0 or discriminant < 0:
        raise DetectorError("the filter response is not two real poles")
    roots = np.sqrt([(total + np.sqrt(discriminant)) / 2, (total - np.sqrt(discriminant)) / 2])
    return tuple(float(root) for root in roots)


@dataclass(frozen=True)
class Window:
    """Thresholds (high, low) on VDET - VREF for each measured TRIM code."""
    thresholds: dict

    def __post_init__(self):
        for trim, (high, low) in self.thresholds.items():
            if not 0 <= trim <= 31 or not high > low > 0:
                raise DetectorError(f"TRIM {trim}: thresholds {high}, {low} are not a window")

    def edges(self, trim):
        if trim not in self.thresholds:
            raise DetectorError(f"TRIM {trim} was not measured")
        return self.thresholds[trim]

    def centre(self, trim):
        high, low = self.edges(trim)
        return 0.5 * (high + low)

    def width_pct(self, trim):
        high, low = self.edges(trim)
        return 100 * (high - low) / self.centre(trim)

