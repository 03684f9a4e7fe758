#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep_table.py : figures of the whole-circuit sweep runs
# ---------------------------------------------------------------------------
"""Usage: sweep_table.py SWEEP_FOLDER RUN ... [--csv FILE]

RUN names a run as q<Q>_t<TEMP>, for example q100_t-40. Exits non-zero
when a run is missing, did not finish or left a figure unmeasured.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
NUMBERS = ["trim_code", "start_code", "updates", "held_updates", "amp_err_signed_pct",
           "window_margin_pct", "idd_ua"]
COLUMNS = ["run", "q", "temp_c", "trim_code", "start_code", "code_sequence", "held_updates", "updates",
           "amp_err_signed_pct", "window_margin_pct", "idd_ua", "cpu_s", "status"]
NAME = re.compile(r"q(\d+(?:\.\d+)?)_t(-?\d+(?:\.\d+)?)")


class SweepError(ValueError):
    """Raised for a run that is missing, unfinished or garbled."""


def conditions(name):
    """Q and temperature of a run name."""
    match = NAME.fullmatch(name)
    if not match:
        raise SweepError(f"{name}: not a run name of the form q<Q>_t<TEMP>")
    return float(match[1]), float(match[2])


def run_folder(sweep, name):
    """The one top run folder of a sweep run."""
    folders = sorted(path for path in (Path(sweep) / name / "spec" / "top").glob("*") if path.is_dir())
    if len(folders) != 1:
        raise SweepError(f"{name}: {len(folders)} top run folders, expected 1, so the run is missing")
    return folders[0]


def check_conditions(folder, q, temp):
    """The run's own header must name the Q and temperature of its name."""
    header = folder / "header.spice"
    if not header.is_file():
        raise SweepError(f"{header}: no such file")
    first = header.read_text(errors="replace").splitlines()[:1]
    told = dict(word.split("=", 1) for word in (first[0].split()[2:] if first else []) if "=" in word)
    try:
        found = float(told["q"]), float(told["temp"])
    except (KeyError, ValueError):
        raise SweepError(f"{header}: the first line names no q and temp") from None
    if found != (q, temp):
        raise SweepError(f"{header}: run at Q {found[0]:g} and {found[1]:g} C, expected Q {q:g} and {temp:g} C")


def bench_figures(text, source="command.log"):
    """Figures and code sequence that the top bench printed."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("code sequence:"):
            if "code_sequence" in figures:
                raise SweepError(f"{source}:{number}: a second code sequence")
            codes = line.split(":", 1)[1].split()
            if not codes or not all(code.isdigit() for code in codes):
                raise SweepError(f"{source}:{number}: garbled code sequence")
            figures["code_sequence"] = " ".join(codes)
            continue
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() not in NUMBERS:
            continue
        name = fields[0].strip()
        if name in figures:
            raise SweepError(f"{source}:{number}: {name} printed twice")
        try:
            figures[name] = float(fields[1])
        except ValueError:
            raise SweepError(f"{source}:{number}: garbled figure {line.strip()!r}") from None
    return figures


def failure_reason(text):
    """The bench's own failure line, or its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in reversed(lines):
        if "failed" in line or line.startswith("no amplitude step"):
            return line
    return lines[-1] if lines else "empty output"


def cpu_seconds(path):
    """User plus system CPU time from the run's time file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("cpu_s =")]
    if len(lines) != 1:
        raise SweepError(f"{path}: {len(lines)} cpu_s lines, expected 1")
    fields = lines[0].split("=", 1)[1].split()
    try:
        user, system = (float(field) for field in fields)
    except ValueError:
        raise SweepError(f"{path}: garbled line {lines[0]!r}") from None
    return user + system


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
def collect(sweep, name):
    """A table row for one run; status is "finished" or the reason it failed."""
    q, temp = conditions(name)
    row = {"run": name, "q": q, "temp_c": temp}
    try:
        row["cpu_s"] = cpu_seconds(Path(sweep) / f"{name}.time")
    except SweepError as error:
        row["status"] = str(error)
        return row
    try:
        folder = run_folder(sweep, name)
        check_conditions(folder, q, temp)
        log = folder / "command.log"
        if not log.is_file():
            raise SweepError(f"{log}: no such file, so the bench did not start")
        text = log.read_text(errors="replace")
        figures = bench_figures(text, log)
    except SweepError as error:
        row["status"] = str(error)
        return row
    row.update(figures)
    missing = [figure for figure in NUMBERS + ["code_sequence"] if figure not in figures]
    if not missing:
        row["status"] = "finished"
    elif "idd_ua" not in figures:
        row["status"] = f"did not finish: {failure_reason(text)}"
    else:
        row["status"] = f"finished without {', '.join(missing)}: {failure_reason(text)}"
    return row


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def cell(row, name):
    value = row.get(name, "")
    if isinstance(value, float):
        if name in ("q", "temp_c", "trim_code", "start_code", "updates", "held_updates", "cpu_s"):
            return f"{value:.0f}"
        return f"{value:.3f}" if name != "idd_ua" else f"{value:.1f}"
    return str(value)


def text_table(rows):
    names = COLUMNS[:-1]
    cells = [names] + [[cell(row, name) for name in names] for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(names))]
    lines = ["  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in cells]
    lines += [f"{row['run']}: {row['status']}" for row in rows if row["status"] != "finished"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the whole-circuit sweep runs.")
    parser.add_argument("sweep")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--csv")
    args = parser.parse_args(argv[1:])
    try:
        rows = [collect(args.sweep, name) for name in args.runs]
    except SweepError as error:
        print(f"sweep table failed: {error}", file=sys.stderr)
        return 2
    print(text_table(rows))
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(COLUMNS)
            table.writerows([cell(row, name) for name in COLUMNS] for row in rows)
        print(f"wrote {args.csv}")
    failed = [row["run"] for row in rows if row["status"] != "finished"]
    if failed:
        print(f"sweep table: {len(failed)} of {len(rows)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
