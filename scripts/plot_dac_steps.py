#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_dac_steps.py : DAC step plot with its mismatch envelope
# ---------------------------------------------------------------------------
"""Usage: plot_dac_steps.py DAC_RUNS OUTPUT_PNG

DAC_RUNS is the dac bench's spec folder of a signoff sim run at tt, slow,
hot and fast with 30 samples; every run folder must hold its dac_codes.dat.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import escdrv_measure as measure  # noqa: E402

CORNERS = ["tt", "slow", "hot", "fast"]
SAMPLES = 30
CODES = np.arange(16, 128)
STEP_MIN_PCT = 1.5
STEP_MAX_PCT = 8.0


class PlotError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_codes(path):
    """Output currents ITA and ITB against code, codes 16 to 127 exactly."""
    try:
        table = measure.read_wrdata(path, ["ia", "ib"])
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if len(table["time"]) != len(CODES) or np.any(np.abs(table["time"] - CODES) > 1e-6):
        raise PlotError(f"{path}: codes are not 16 to 127 in steps of 1")
    for name in ("ia", "ib"):
        values = table[name]
        if not np.all(np.isfinite(values)) or not (np.all(values > 0) or np.all(values < 0)):
            raise PlotError(f"{path}: {name} is not of one sign at every code")
    return table["ia"], table["ib"]


def steps_pct(currents):
    """Step from each code to the next, in %, for codes 17 to 127."""
    currents = np.asarray(currents, dtype=float)
    return 100 * (currents[1:] / currents[:-1] - 1)


def corner_runs(folder, corner, samples=SAMPLES):
    """Nominal run and sample runs of one corner, each as (steps A, steps B)."""
    folder = Path(folder)
    found = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    wanted = sorted(f"{corner}_sample_{number}" for number in range(1, samples + 1))
    if found != wanted:
        raise PlotError(f"{folder}: {len(found)} sample runs at {corner}, expected {samples} numbered 1 to {samples}")
    nominal = [steps_pct(values) for values in read_codes(folder / corner / "dac_codes.dat")]
    drawn = [[steps_pct(values) for values in read_codes(folder / name / "dac_codes.dat")] for name in wanted]
    return nominal, drawn


def envelope(runs):
    """Smallest and largest step at each code over every run and both outputs."""
    if not runs:
        raise PlotError("no runs for the envelope")
    stacked = np.array([steps for run in runs for steps in run])
    return stacked.min(axis=0), stacked.max(axis=0)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        results = {corner: corner_runs(argv[1], corner) for corner in CORNERS}
    except PlotError as error:
        print(f"DAC step plot failed: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = CODES[1:]
    figure, panels = plt.subplots(len(CORNERS), 1, sharex=True, sharey=True, figsize=(6, 5), dpi=100)
    for panel, corner in zip(panels, CORNERS):
        nominal, drawn = results[corner]
        low, high = envelope(drawn)
        panel.fill_between(codes, low, high, step="mid", color="tab:blue", alpha=0.3, linewidth=0,
                           label=f"{SAMPLES} samples")
        panel.step(codes, nominal[0], where="mid", color="tab:blue", linewidth=0.8, label="nominal ITA")
        panel.step(codes, nominal[1], where="mid", color="tab:orange", linewidth=0.8, label="nominal ITB")
        for limit in (STEP_MIN_PCT, STEP_MAX_PCT):
            panel.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        panel.text(0.01, 0.95, f"{corner}: samples {low.min():.2f} to {high.max():.2f} %",
                   transform=panel.transAxes, fontsize=7, va="top")
        panel.set_ylim(0, 10.5)
        panel.set_yticks([0, STEP_MIN_PCT, 4, STEP_MAX_PCT])
        panel.tick_params(labelsize=7)
        print(f"{corner}: nominal {min(nominal[0].min(), nominal[1].min()):.3f} to "
              f"{max(nominal[0].max(), nominal[1].max()):.3f} %, "
              f"samples {low.min():.3f} to {high.max():.3f} %")
    panels[1].set_ylabel("step to code (%)", fontsize=8)
    panels[-1].set_xlabel("code", fontsize=8)
    panels[0].legend(loc="upper right", fontsize=6, ncol=3, frameon=False, borderaxespad=0.1)
    figure.suptitle("DAC steps, codes 17 to 127, limits 1.5 % and 8 %\n"
                    f"schematic with the extracted array, tt, slow, hot and fast, nominal and {SAMPLES} mismatch samples",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
