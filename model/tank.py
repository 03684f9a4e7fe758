# ---------------------------------------------------------------------------
# tank.py : sensor tank seen between LC1 and LC2
# ---------------------------------------------------------------------------
"""The off-chip tank as a parallel resonator on the differential port.

The coil L with its series resistance Rs sits between LC1 and LC2, and
Cosc1 = Cosc2 go from each pin to VSS, so the port sees C = (Cosc + Cpad) / 2;
the on-chip capacitance of a few pF a pin is left out. At the frequency
where the tank is real,

    w^2 = 1 / (L C) - (Rs / L)^2,        Rp = L / (Rs C),

exactly, whatever Q. The on-chip load adds a conductance across the port.
The envelope of a parallel resonator relaxes with tau = 2 Rp C.
"""

import math
from dataclasses import dataclass

COIL_H = 10e-6
OSC_F = 316e-12
PAD_F = 5e-12
SERIES_Q_OHM = 251.6        # Rs = 251.6 / q gives coil Q = q at 4 MHz


@dataclass(frozen=True)
class Tank:
    q: float
    load_s: float = 0.0     # on-chip conductance across the pins

    @property
    def series_ohm(self):
        return SERIES_Q_OHM / self.q

    @property
    def capacitance_f(self):
        return (OSC_F + PAD_F) / 2

    @property
    def omega(self):
        return math.sqrt(1 / (COIL_H * self.capacitance_f) - (self.series_ohm / COIL_H) ** 2)

    @property
    def coil_parallel_ohm(self):
        return COIL_H / (self.series_ohm * self.capacitance_f)

    @property
    def parallel_ohm(self):
        return 1 / (1 / self.coil_parallel_ohm + self.load_s)

    @property
    def envelope_tau(self):
        return 2 * self.parallel_ohm * self.capacitance_f


def q_for_coil_parallel(rp_ohm):
    """Coil Q whose tank alone has the parallel resistance rp_ohm."""
    return SERIES_Q_OHM * rp_ohm * (OSC_F + PAD_F) / 2 / COIL_H
