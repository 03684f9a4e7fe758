# ---------------------------------------------------------------------------
# dac.py : exponential current DAC, coding table and tail currents
# ---------------------------------------------------------------------------
"""Code to current of the piecewise-linear exponential DAC.

With segment s = code[6:4] and b = code[3:0] the coding table sets
D, E and F, and the ideal current is

    I = I_U (1 + D) (F + 16 (E0 + E1 + 2 E2 + 4 E3)).

The block simulation gives the real tail current of each output at every
code from 16 to 127; its steps carry the DAC's step errors.
"""

from dataclasses import dataclass

import numpy as np

FIRST_CODE = 16
LAST_CODE = 127
D_TABLE = (0, 0, 1, 1, 3, 3, 7, 7)
E_TABLE = (0, 1, 1, 3, 3, 7, 7, 15)
F_SHIFT = (0, 0, 0, 1, 1, 2, 2, 3)


def code_bits(code):
    """D<2:0>, E<3:0> and F<6:0> of a code by the coding table, LSB first."""
    segment, offset = code >> 4, code & 15
    d, e, f = D_TABLE[segment], E_TABLE[segment], offset << F_SHIFT[segment]
    return [(d >> k) & 1 for k in range(3)] + [(e >> k) & 1 for k in range(4)] + \
        [(f >> k) & 1 for k in range(7)]


def table_units(code):
    """Unit currents of a code: (1 + D) (F + 16 (E0 + E1 + 2 E2 + 4 E3))."""
    bits = code_bits(code)
    d = bits[0] + 2 * bits[1] + 4 * bits[2]
    e = bits[3] + bits[4] + 2 * bits[5] + 4 * bits[6]
    f = sum(bit << k for k, bit in enumerate(bits[7:]))
    return (1 + d) * (f + 16 * e)


@dataclass(frozen=True)
class Dac:
    """Tail currents of outputs A and B, indexed by code - FIRST_CODE."""
    tail_a: np.ndarray
    tail_b: np.ndarray

    def __post_init__(self):
        count = LAST_CODE - FIRST_CODE + 1
        for name in ("tail_a", "tail_b"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (count,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"{name} needs {count} positive currents, codes {FIRST_CODE} to {LAST_CODE}")
            object.__setattr__(self, name, values)

    @property
    def codes(self):
        return np.arange(FIRST_CODE, LAST_CODE + 1)

    def tail(self, code):
        """Mean tail current of the two outputs at a code."""
        index = np.asarray(code) - FIRST_CODE
        return 0.5 * (self.tail_a[index] + self.tail_b[index])

    def steps_pct(self):
        """Relative steps of both outputs from code 16 to each code 17 to 127."""
        return (100 * (self.tail_a[1:] / self.tail_a[:-1] - 1),
                100 * (self.tail_b[1:] / self.tail_b[:-1] - 1))

    def table_error_pct(self):
        """Each output's current against the coding table, scaled at code 16."""
        units = np.array([table_units(code) for code in self.codes], dtype=float)
        return (100 * (self.tail_a / self.tail_a[0] * units[0] / units - 1),
                100 * (self.tail_b / self.tail_b[0] * units[0] / units - 1))
