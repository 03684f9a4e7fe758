#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_supply.py : regulated supply current against Q
# ---------------------------------------------------------------------------
"""Usage: plot_supply.py SWEEP_FOLDER OUTPUT_PNG RUN ...

RUN names a sweep run as in sweep_table.py; every run must have finished.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep_table  # noqa: E402

LIMIT_UA = 300.0
LIMIT_Q = 100.0
STYLES = {27.0: ("tab:blue", "o", "-"), -40.0: ("tab:cyan", "v", "none"), 125.0: ("tab:red", "^", "none")}


def series(rows):
    """{temperature: (Q list, supply current list)}, each sorted by Q."""
    groups = {}
    for row in rows:
        if row["status"] != "finished":
            raise sweep_table.SweepError(f"{row['run']}: {row['status']}")
        groups.setdefault(row["temp_c"], []).append((row["q"], row["idd_ua"]))
    return {temp: tuple(map(list, zip(*sorted(points)))) for temp, points in sorted(groups.items())}


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        groups = series([sweep_table.collect(argv[1], name) for name in argv[3:]])
    except sweep_table.SweepError as error:
        print(f"supply plot failed: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for temp, (q, idd) in groups.items():
        color, marker, line = STYLES.get(temp, ("gray", "s", "none"))
        # the other temperatures lie within a few % of 27 C, so they are drawn on top
        axes.plot(q, idd, color=color, marker=marker, linestyle=line, label=f"tt, {temp:g} C",
                  markersize=8 if temp == 27.0 else 5, markerfacecolor="white" if temp == 27.0 else color,
                  zorder=2 if temp == 27.0 else 3)
        for x, y in zip(q, idd):
            if temp == 27.0:
                axes.annotate(f"{y:.0f}", (x, y), textcoords="offset points", xytext=(4, 4), fontsize=7)
        print(f"{temp:g} C: " + ", ".join(f"Q {x:g} {y:.1f} uA" for x, y in zip(q, idd)))
    axes.plot([LIMIT_Q], [LIMIT_UA], color="tab:red", marker="_", markersize=20, linestyle="none",
              label="limit at Q 100, 300 uA")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([5, 10, 20, 50, 100], labels=["5", "10", "20", "50", "100"])
    axes.set_yticks([100, 200, 300, 500, 1000, 2000], labels=["100", "200", "300", "500", "1000", "2000"])
    axes.minorticks_off()
    axes.set_xlabel("coil Q", fontsize=8)
    axes.set_ylabel("supply current, regulated (uA)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Supply current against coil Q, whole circuit regulated, nominal without mismatch\n"
                   "schematic with the extracted DAC array, window trimmed at 27 C and 1.8 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
