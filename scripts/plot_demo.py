#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_demo.py : summary and plot of the demo regulation run
# ---------------------------------------------------------------------------
"""Summarize and plot the record that the top bench left in its run folder.

Usage: plot_demo.py RUN_FOLDER OUTPUT_PNG

Exits 0 only if the top bench finished in RUN_FOLDER and the plot was
written; the verdict of signoff on the rows does not enter.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import escdrv_measure as measure  # noqa: E402
import top_bench  # noqa: E402

SUMMARY = ["trim_code", "start_code", "code sequence", "held_updates", "amp_err_signed_pct",
           "step_max_pct", "window_margin_pct", "idd_ua"]


def envelope(time, differential, period=0.25e-6):
    edges = np.arange(time[0], time[-1] - period, period)
    centres = edges + period / 2
    values = [measure.peak_to_peak(time, differential, start, start + period) for start in edges]
    return centres, np.array(values)


def bench_output(folder):
    """Lines of the top bench's own output, or an error if it did not finish."""
    log = folder / "command.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file, so the top bench did not run")
    lines = log.read_text(errors="replace").splitlines()
    if not any(line.startswith("amp_err_pct =") for line in lines):
        tail = "\n".join(lines[-8:])
        raise measure.MeasureError(f"the top bench did not finish, see {log}:\n{tail}")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        lines = bench_output(folder)
        table = measure.read_wrdata(folder / "regulation.dat", top_bench.RECORD)
    except measure.MeasureError as error:
        print(f"demo failed: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib
    except ImportError:
        print("demo failed: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for line in lines:
        if any(line.startswith(name) for name in SUMMARY):
            print(line)

    time = table["time"]
    code = measure.decode_code([table[f"c{bit}"] for bit in range(7)], 0.9)
    centres, amplitude = envelope(time, table["vd"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(centres * 1e6, amplitude, color="tab:blue")
    top.axhline(top_bench.TARGET_VPP, color="gray", linestyle="--", linewidth=0.8)
    top.set_ylabel("tank (Vpp diff)")
    # The first nanoseconds hold the reset value, not a loop code.
    running = time > 0.5e-6
    bottom.step(time[running] * 1e6, code[running], where="post", color="tab:red")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"escdrv regulation, {folder.name}, schematic with the DAC array extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
