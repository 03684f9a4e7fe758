# ---------------------------------------------------------------------------
# ctrl.py : escdrv_ctrl, one clock edge at a time
# ---------------------------------------------------------------------------
"""The regulation logic, cycle for cycle as the RTL, for many loops at once.

Two flops synchronise CMP_HI, CMP_LO and EN. START is loaded on the first
edge that sees a synchronised EN; from then on an update falls every
UPDATE_CYCLES edges and moves the code up by one below the window, down by
one above it, and holds it inside or with both flags set, saturating at 0
and 127. The decoded D, E and F are registered once the loop runs, so the
DAC follows a new code one edge later.
"""

import numpy as np

UPDATE_CYCLES = 50
TOP_CODE = 127


class Controller:
    def __init__(self, start, update_cycles=UPDATE_CYCLES):
        self.start = np.asarray(start, dtype=int).copy()
        if np.any((self.start < 0) | (self.start > TOP_CODE)):
            raise ValueError("START lies outside 0 to 127")
        lanes = self.start.shape
        self.update_cycles = update_cycles
        self.hi_sync = np.zeros(lanes + (2,), dtype=bool)
        self.lo_sync = np.zeros(lanes + (2,), dtype=bool)
        self.en_sync = np.zeros(lanes + (2,), dtype=bool)
        self.running = np.zeros(lanes, dtype=bool)
        self.code_reg = np.zeros(lanes, dtype=int)
        self.count = np.zeros(lanes, dtype=int)
        self.dac_reg = np.zeros(lanes, dtype=int)

    @property
    def code(self):
        return np.where(self.running, self.code_reg, self.start)

    @property
    def dac_code(self):
        """Code that the DAC sees through the registered decoder."""
        return np.where(self.running, self.dac_reg, self.start)

    def edge(self, cmp_hi, cmp_lo, en=True):
        """One rising CLK edge. Returns the lanes that updated on it."""
        en, cmp_hi, cmp_lo = (np.broadcast_to(np.asarray(value, dtype=bool), self.start.shape)
                              for value in (en, cmp_hi, cmp_lo))
        code_out = self.code
        synced_en = self.en_sync[..., 1].copy()
        synced_hi = self.hi_sync[..., 1].copy()
        synced_lo = self.lo_sync[..., 1].copy()

        # synchronisers
        self.hi_sync = np.stack((cmp_hi, self.hi_sync[..., 0]), axis=-1)
        self.lo_sync = np.stack((cmp_lo, self.lo_sync[..., 0]), axis=-1)
        self.en_sync = np.stack((en, self.en_sync[..., 0]), axis=-1)

        # loop state
        idle = ~synced_en | ~self.running
        update = ~idle & (self.count == self.update_cycles - 1)
        up = update & synced_lo & ~synced_hi & (self.code_reg != TOP_CODE)
        down = update & synced_hi & ~synced_lo & (self.code_reg != 0)
        code_reg = np.where(idle, self.start, self.code_reg + up - down)
        count = np.where(idle | update, 0, self.count + 1)
        self.running = np.where(idle, synced_en, self.running)
        self.code_reg = code_reg
        self.count = count

        # registered decoder
        self.dac_reg = code_out
        return update

    def edges_to_update(self):
        """Edges until the next update edge, counting it, for running loops."""
        return self.update_cycles - self.count

    def skip(self, edges, cmp_hi, cmp_lo):
        """Edges on which only the counter moves, the inputs held.

        Every loop must be running with EN high and no update among them.
        """
        if edges <= 0:
            return
        if not np.all(self.running & self.en_sync[..., 1]) or np.any(self.edges_to_update() <= edges):
            raise ValueError("skipped edges must lie between updates of running loops")
        self.dac_reg = self.code_reg.copy()
        self.count = self.count + edges
        for name, value in (("hi_sync", cmp_hi), ("lo_sync", cmp_lo)):
            value = np.broadcast_to(np.asarray(value, dtype=bool), self.start.shape)
            setattr(self, name, np.stack((value, value), axis=-1))
