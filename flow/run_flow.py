#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py : escdrv_ctrl through ORFS, violations and corner slack
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "escdrv_ctrl.sdc"
DESIGN = "escdrv_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
DEFAULT_PDK_ROOT = "/opt/pdk"
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line gives the {what}")
    return int(found[-1])


def route_violations(report, log):
    """DRC entries of the detailed router's report, checked against its log."""
    text = read(report)
    entries = len(re.findall(r"(?m)^violation type:", text))
    leftover = [line for line in text.splitlines()
                if line.strip() and not re.match(r"violation type:|\s+(srcs|bbox|congestion information)\b", line)]
    if leftover:
        raise FlowError(f"unparsed line in {report}: {leftover[0]!r}")
    logged = last_count(read(log), r"Number of violations = (\d+)\.", f"routing violations in {log}")
    if entries != logged:
        raise FlowError(f"{report} holds {entries} violations, {log} says {logged}")
    return entries


def antenna_violations(report, log):
    """Nets in the report of the last check_antennas, checked against its log."""
    text = read(report)
    nets = len(re.findall(r"(?m)^Net: ", text))
    logged = last_count(read(log), r"\[INFO ANT-0002\] Found (\d+) net violations\.", f"antenna violations in {log}")
    if nets != logged:
        raise FlowError(f"{report} holds {nets} nets, {log} says {logged}")
    return nets


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        raise FlowError(f"no line gives {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise FlowError(f"{name} = {found[-1]} is not a number")
    return float(found[-1])


def corner_slack(text):
    """(worst, setup, hold) slack in ns from the log of one timing session."""
    if figure(text, "partly_annotated_drivers") != 0:
        raise FlowError("some nets are only partly annotated from the SPEF")
    unannotated, dangling = figure(text, "unannotated_drivers"), figure(text, "dangling_outputs")
    if unannotated != dangling:
        raise FlowError(f"{unannotated:.0f} drivers lack parasitics, but only {dangling:.0f} outputs are unloaded")
    slack = figure(text, "setup_slack_ns"), figure(text, "hold_slack_ns")
    for kind, value in zip(("setup", "hold"), slack):
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no {kind} path found")
    return min(slack), *slack


# ---------------------------------------------------------------------------
# Timing of the routed design
# ---------------------------------------------------------------------------
# One session for each corner with only that corner's Liberty, the flow's
# SPEF (OpenRCX with the platform's rules) and the committed SDC. A driver
# without parasitics must be an output that drives nothing.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_cmd_units -time ns

sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
regexp {{Found (\\d+) unannotated}} $annotation -> unannotated
regexp {{Found (\\d+) partially}} $annotation -> partly

set dangling 0
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{![$iterm isOutputSignal]}} continue
    set net [$iterm getNet]
    if {{$net eq "NULL" || [$net getITermCount] + [$net getBTermCount] < 2}} {{
      incr dangling
    }}
  }}
}}

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

puts "unannotated_drivers = $unannotated"
puts "partly_annotated_drivers = $partly"
puts "dangling_outputs = $dangling"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
"""


def time_corner(corner, liberty, results, work, env):
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef", sdc=SDC))
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=work,
                              env=env, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed; see {log}")
    return corner_slack(read(log))


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
def setting(name, default):
    path = Path(os.environ.get(name) or default)
    if not path.is_dir():
        raise FlowError(f"{name} is {path}, which does not exist; set {name} to the folder of the install")
    return path


def corner_libraries(make, env, work):
    """The Liberty files that config.mk gives the flow at each corner."""
    rule = "corner-libraries: ; @" + " ; ".join(f"echo {corner} $({corner.upper()}_LIB_FILES)" for corner in CORNERS)
    done = subprocess.run(make + [f"--eval={rule}", "corner-libraries"], cwd=work, env=env,
                          capture_output=True, text=True)
    found = dict(line.split(maxsplit=1) for line in done.stdout.splitlines() if len(line.split()) == 2)
    libraries = {corner: Path(found.get(corner, "")) for corner in CORNERS}
    for corner, path in libraries.items():
        if done.returncode != 0 or not path.is_file():
            raise FlowError(f"no Liberty file for the {corner} corner from {CONFIG}: {done.stderr.strip()[-300:]}")
    return libraries


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args()
    work = (options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()

    flow_home = setting("FLOW_HOME", DEFAULT_FLOW_HOME)
    pdk_root = setting("PDK_ROOT", DEFAULT_PDK_ROOT)
    for install in (flow_home, pdk_root):
        if work.is_relative_to(install.resolve()):
            raise FlowError(f"the run folder {work} lies inside the install {install}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")
    if not (pdk_root / LIBERTY_DIR).is_dir():
        raise FlowError(f"{pdk_root} holds no {LIBERTY_DIR}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    env = os.environ | {"FLOW_HOME": str(flow_home), "PDK_ROOT": str(pdk_root)}

    # Stale stages would be reused by make, so every run starts empty.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # One core: two save a minute of wall time but cost 10 % more CPU time.
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    libraries = corner_libraries(make, env, work)

    # Make runs in the work folder because OpenRCX leaves its totals in the
    # current folder.
    with open(work / "flow.log", "w") as stream:
        done = subprocess.run(make + ["finish"], cwd=work, env=env, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"the flow failed; see {work / 'flow.log'}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    gds = results / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"the flow wrote no GDS at {gds}")

    # routing DRC entries and antenna nets after detailed routing
    violations = (route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
                  + antenna_violations(reports / "drt_antennas.log", logs / "5_2_route.log"))

    slack = {}
    for corner in CORNERS:
        slack[corner], setup, hold = time_corner(corner, libraries[corner], results, work, env)
        print(f"{corner} corner: setup {setup:.4f} ns, hold {hold:.4f} ns, {libraries[corner].name}")

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
