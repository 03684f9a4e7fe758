#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_startup.py : start-up plot at Q 5 and Q 100
# ---------------------------------------------------------------------------
"""Usage: plot_startup.py STARTUP_RUNS OUTPUT_PNG

STARTUP_RUNS is the startup bench's spec folder of a signoff sim run at tt
and Q 5 and 100; each run folder must hold the bench's startup.dat and its
finished output.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import escdrv_measure as measure  # noqa: E402
import startup_bench  # noqa: E402

RUNS = {5: "tt_q_5.0", 100: "tt_q_100.0"}
LEVEL_VPP = 0.2
LIMIT_US = 10.0


class PlotError(ValueError):
    pass


def printed(text, name, source):
    """One figure that the bench printed as "name = number"."""
    values = []
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise PlotError(f"{source}: garbled line {line.strip()!r}") from None
    if len(values) != 1:
        raise PlotError(f"{source}: {len(values)} lines of {name}, expected 1, so the bench did not finish")
    return values[0]


def read_run(folder, q):
    """Time after EN, tank difference and the bench's own t_osc of one run."""
    folder = Path(folder)
    header = folder / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header}: no such file")
    first = header.read_text(errors="replace").splitlines()[:1]
    fields = first[0].split() if first else []
    values = [field[2:] for field in fields if field.startswith("q=")]
    try:
        at_q = len(values) == 1 and float(values[0]) == float(q)
    except ValueError:
        at_q = False
    if fields[:2] != ["*", "tt"] or not at_q:
        raise PlotError(f"{header}: not a run at tt and Q {q}")
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    t_osc = printed(log.read_text(errors="replace"), "t_osc_us", log)
    try:
        table = measure.read_wrdata(folder / "startup.dat", ["vd", "ita"])
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if table["time"][-1] < startup_bench.STOP_TIME * 0.999:
        raise PlotError(f"{folder / 'startup.dat'}: ends at {table['time'][-1]:g} s, before the run's stop time")
    return (table["time"] - startup_bench.EN_TIME) * 1e6, table["vd"], t_osc


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        runs = {q: read_run(Path(argv[1]) / name, q) for q, name in RUNS.items()}
    except PlotError as error:
        print(f"start-up plot failed: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(len(runs), 1, sharex=True, sharey=True, figsize=(6, 4), dpi=100)
    for panel, (q, (time, difference, t_osc)) in zip(panels, runs.items()):
        panel.plot(time, difference, color="tab:blue", linewidth=0.5)
        for level in (LEVEL_VPP / 2, -LEVEL_VPP / 2):
            panel.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
        panel.axvline(LIMIT_US, color="tab:red", linewidth=1.0)
        panel.axvline(t_osc, color="black", linestyle=":", linewidth=1.0)
        panel.text(0.01, 0.93, f"Q {q}: 200 mVpp at {t_osc:.2f} us", transform=panel.transAxes,
                   fontsize=7, va="top", backgroundcolor="white")
        panel.set_ylabel("LC1 - LC2 (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        print(f"Q {q}: t_osc {t_osc:.3f} us, {len(time)} points")
    panels[-1].set_xlabel("time after EN (us); limit 10 us, dashed 200 mVpp", fontsize=8)
    panels[-1].set_xlim(time[0], time[-1])
    figure.suptitle("Start-up from tank noise, code 127, tt, nominal without mismatch\n"
                    "schematic with the extracted DAC array", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
