#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py : Icarus testbenches of escdrv_ctrl
# ---------------------------------------------------------------------------
"""Command bench of the logic rows. Prints failures and unknown_outputs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/escdrv_ctrl.sv"]

# figure, testbench name, sources after the RTL
BENCHES = [
    ("failures",        "ctrl_tb",  ["tb/escdrv_ctrl_model.sv", "tb/escdrv_ctrl_tb.sv"]),
    ("unknown_outputs", "reset_tb", ["tb/escdrv_ctrl_reset_tb.sv"]),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a simulation log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines '{name} = N' in the log")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0].strip()!r}")
    return int(match.group(1))


def run(command, log, root):
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log})")
    return result.stdout


def simulate(name, sources, out_dir, testbench, root):
    """Compiles and runs one testbench from the sources under root, and returns its figure."""
    out_dir.mkdir(parents=True, exist_ok=True)
    image = out_dir / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
        out_dir / f"{testbench}.compile.log", root)
    text = run(["vvp", "-n", str(image)], out_dir / f"{testbench}.log", root)
    for line in text.splitlines():
        if line.startswith(("FAIL", "seed")):
            sys.stderr.write(f"{testbench}: {line}\n")
    return figure(text, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        sys.stderr.write("logic_bench: no run folder (--out or SIGNOFF_DIR)\n")
        return 2
    out_dir = Path(out).resolve()

    # The RTL is taken from the folder the bench starts in, which is a copy
    # of the project when a planted fault is run.
    root = Path.cwd()

    status = 0
    for name, testbench, sources in BENCHES:
        try:
            value = simulate(name, RTL + sources, out_dir, testbench, root)
        except (BenchError, OSError) as error:
            sys.stderr.write(f"logic_bench: {testbench}: {error}\n")
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
