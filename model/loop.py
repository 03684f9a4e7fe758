# ---------------------------------------------------------------------------
# loop.py : amplitude loop from EN to lock
# ---------------------------------------------------------------------------
"""Tank envelope, detector and logic together, for many loops at once.

Between CLK edges the code is fixed and the tank's differential peak A
follows the envelope equation of a parallel resonator driven by the
fundamental of the drivers' current,

    dA/dt = (Rp I1(A) - A) / tau,        tau = 2 Rp C,

which is integrated in ln A so that the growth from the tank's noise and the
settling near the limit take the same step. The detector level passes two
RC sections; at every edge the comparators see it with a fresh sample of
the detector's noise. A loop that has come within 0.01 % of its operating
point is held there exactly instead of integrated, and while every loop is
held, the edges between updates only count.
"""

from dataclasses import dataclass

import numpy as np

from .ctrl import Controller
from .dac import FIRST_CODE, LAST_CODE
from .tank import Tank, q_for_coil_parallel

CLOCK_S = 1e-6
STEPS_PER_CLOCK = 4
NOISE_FLOOR_V = 5e-6        # tank noise, the start of the growth
GRID_POINTS = 2000          # ln A from the noise floor to 10 V, 0.7 % apart
SETTLED_LOG = 1e-4          # ln A within 0.01 % of the operating point
SETTLED_LEVEL_V = 1e-6


@dataclass
class Record:
    """Code and tank amplitude (Vpp) just before every update, per loop."""
    codes: np.ndarray           # updates x loops, code before the update
    vpp: np.ndarray             # updates x loops
    times: np.ndarray           # update instants after EN


def gain_table(driver):
    """I1(A) / A of every code on a grid of ln A, from the noise floor to 10 V."""
    grid = np.linspace(np.log(NOISE_FLOOR_V), np.log(10.0), GRID_POINTS)
    codes = np.arange(FIRST_CODE, LAST_CODE + 1)[:, None]
    amplitude = np.exp(grid)[None, :]
    shape = (codes.size, grid.size)
    table = driver.fundamental(np.broadcast_to(codes, shape), np.broadcast_to(amplitude, shape)) / amplitude
    return grid, table


def operating_points(grid, table, rp_ohm):
    """Settled peak A of every code (columns) for each parallel resistance (rows).

    Rp I1(A) / A falls with A, so the root lies where it crosses 1 on the
    grid, found on the same linear interpolation that the integration uses.
    A code that can't start the tank stays at the noise floor.
    """
    rp = np.asarray(rp_ohm, dtype=float)
    rows = np.broadcast_to(table[None], rp.shape + table.shape).reshape(-1, table.shape[-1])
    return _points_of_rows(grid, rows, np.repeat(rp, table.shape[0])).reshape(rp.shape + (table.shape[0],))


class Loop:
    """Loops that share the blocks and differ in tank, start and TRIM window."""

    def __init__(self, driver, detector, tanks, start, window_edges, seed):
        self.driver = driver
        self.detector = detector
        self.rp = np.array([tank.parallel_ohm for tank in tanks])
        self.tau = np.array([tank.envelope_tau for tank in tanks])
        self.high, self.low = (np.broadcast_to(np.asarray(edge, dtype=float), self.rp.shape)
                               for edge in window_edges)
        self.ctrl = Controller(start)
        self.rng = np.random.default_rng(seed)
        self.log_a = np.full(self.rp.shape, np.log(NOISE_FLOOR_V))
        level = detector.level(2 * NOISE_FLOOR_V)
        self.filters = np.full(self.rp.shape + (2,), level)
        self.time = 0.0
        self.grid, self.gain_table = gain_table(driver)
        self.grid_step = self.grid[1] - self.grid[0]
        self.points = operating_points(self.grid, self.gain_table, self.rp)

    def settled_state(self, lanes, code):
        amplitude = self.points[lanes, code - FIRST_CODE]
        level = self.detector.level(2 * amplitude)
        return np.log(amplitude), np.stack((level, level), axis=-1)

    def derivative(self, lanes, code, log_a, filters):
        position = np.clip((log_a - self.grid[0]) / self.grid_step, 0, self.grid.size - 1.001)
        index = position.astype(int)
        fraction = position - index
        rows = self.gain_table[code - FIRST_CODE]
        gain = rows[np.arange(index.size), index] * (1 - fraction) + \
            rows[np.arange(index.size), index + 1] * fraction
        growth = (self.rp[lanes] * gain - 1) / self.tau[lanes]
        growth = np.where((log_a <= self.grid[0]) & (growth < 0), 0.0, growth)
        tau1, tau2 = self.detector.tau_s
        target = self.detector.level(2 * np.exp(log_a))
        slopes = np.stack(((target - filters[..., 0]) / tau1, (filters[..., 0] - filters[..., 1]) / tau2), axis=-1)
        return growth, slopes

    def integrate(self, lanes, code, span):
        step = span / STEPS_PER_CLOCK
        log_a, filters = self.log_a[lanes], self.filters[lanes]
        for _ in range(STEPS_PER_CLOCK):
            k1 = self.derivative(lanes, code, log_a, filters)
            k2 = self.derivative(lanes, code, log_a + step / 2 * k1[0], filters + step / 2 * k1[1])
            k3 = self.derivative(lanes, code, log_a + step / 2 * k2[0], filters + step / 2 * k2[1])
            k4 = self.derivative(lanes, code, log_a + step * k3[0], filters + step * k3[1])
            log_a = log_a + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            filters = filters + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        self.log_a[lanes] = np.maximum(log_a, np.log(NOISE_FLOOR_V))
        self.filters[lanes] = filters

    def run(self, updates, noise=True):
        """Run until every loop has passed this many updates; return the record."""
        lanes_all = np.arange(self.rp.size)
        codes, vpp, times = [], [], []
        while len(codes) < updates:
            code = self.ctrl.dac_code
            if np.any(code < FIRST_CODE):
                raise ValueError("the model covers codes 16 to 127 only")
            settled_log, settled_filters = self.settled_state(lanes_all, code)
            near = (np.abs(self.log_a - settled_log) < SETTLED_LOG) & \
                np.all(np.abs(self.filters - settled_filters) < SETTLED_LEVEL_V, axis=-1)
            self.log_a[near], self.filters[near] = settled_log[near], settled_filters[near]
            active = lanes_all[~near]
            if active.size:
                self.integrate(active, code[active], CLOCK_S)
            elif np.all(self.ctrl.running & (code == self.ctrl.code)):
                # Every loop rests at its operating point, so the edges up to
                # two before the next update only count.
                skipped = int(np.min(self.ctrl.edges_to_update())) - 3
                if skipped > 0:
                    level = self.filters[..., 1]
                    self.ctrl.skip(skipped, level > self.high, level < self.low)
                    self.time += skipped * CLOCK_S
                    continue
            self.time += CLOCK_S

            level = self.filters[..., 1]
            if noise:
                level = level + self.detector.noise_v * self.rng.standard_normal(level.shape)
            before = self.ctrl.code
            updated = self.ctrl.edge(level > self.high, level < self.low)
            if np.any(updated):
                if not np.all(updated):
                    raise RuntimeError("the loops lost their common update grid")
                codes.append(before)
                vpp.append(2 * np.exp(self.log_a))
                times.append(self.time)
        return Record(np.array(codes), np.array(vpp), np.array(times))


def steps_at_target(grid, table, target_peak, load_s, q_range):
    """Amplitude step from each code to the next where the first holds the target.

    For each code the coil's Q is found at which its operating point is
    target_peak, by halving Rp; the step is then the next code's operating
    point against it. A step counts where the pair of codes can straddle the
    target at some Q in q_range. Returns the lower codes, their Q and the
    steps in percent.
    """
    codes = np.arange(FIRST_CODE, LAST_CODE + 1)
    low = np.full(codes.shape, 1 / (1 / Tank(q_range[0] / 4).coil_parallel_ohm + load_s))
    high = np.full(codes.shape, 1 / (1 / Tank(q_range[1] * 4).coil_parallel_ohm + load_s))
    for _ in range(60):
        middle = np.sqrt(low * high)
        above = _points_of_rows(grid, table, middle) > target_peak
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    rp = np.sqrt(low * high)
    q = q_for_coil_parallel(1 / (1 / rp - load_s))
    steps = 100 * (_points_of_rows(grid, table[1:], rp[:-1]) / target_peak - 1)
    inside = (q[:-1] >= q_range[0]) & (q[1:] <= q_range[1])
    return codes[:-1][inside], q[:-1][inside], steps[inside]


def _points_of_rows(grid, rows, rp):
    """Operating point of each table row at its own Rp."""
    excess = rp[:, None] * rows - 1
    below = excess < 0
    index = np.where(below.any(axis=-1), np.argmax(below, axis=-1), grid.size - 1)
    upper = np.take_along_axis(excess, index[:, None], axis=-1)[:, 0]
    lower = np.take_along_axis(excess, np.maximum(index - 1, 0)[:, None], axis=-1)[:, 0]
    fraction = np.where(index > 0, lower / np.where(lower - upper == 0, 1, lower - upper), 0)
    log_a = grid[np.maximum(index - 1, 0)] + fraction * (grid[1] - grid[0])
    return np.exp(np.where(index > 0, log_a, grid[0]))
