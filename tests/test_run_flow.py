# ---------------------------------------------------------------------------
# test_run_flow.py : tests of the flow script's report reading
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def copy(tmp_path, name, text=None):
    path = tmp_path / name
    path.write_text((CASES / name).read_text() if text is None else text)
    return path


# ---------------------------------------------------------------------------
# Routing DRC
# ---------------------------------------------------------------------------
def test_route_entries_not_lines():
    assert run_flow.route_violations(CASES / "route_drc.rpt", CASES / "route.log") == 3


def test_route_clean_report_is_empty(tmp_path):
    report = copy(tmp_path, "route_drc.rpt", "")
    log = copy(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 4.\n"
                                      "[INFO DRT-0199]   Number of violations = 0.\n")
    assert run_flow.route_violations(report, log) == 0


def test_route_takes_last_iteration(tmp_path):
    log = copy(tmp_path, "route.log", (CASES / "route.log").read_text()
               + "[INFO DRT-0199]   Number of violations = 51.\n")
    with pytest.raises(FlowError, match="says 51"):
        run_flow.route_violations(CASES / "route_drc.rpt", log)


def test_route_report_missing(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        run_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route.log")


def test_route_report_garbled(tmp_path):
    report = copy(tmp_path, "route_drc.rpt", (CASES / "route_drc.rpt").read_text() + "Segmentation fault\n")
    with pytest.raises(FlowError, match="unparsed line"):
        run_flow.route_violations(report, CASES / "route.log")


def test_route_log_without_count(tmp_path):
    log = copy(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no line"):
        run_flow.route_violations(CASES / "route_drc.rpt", log)


# ---------------------------------------------------------------------------
# Antennas
# ---------------------------------------------------------------------------
def test_antenna_nets_not_pins():
    assert run_flow.antenna_violations(CASES / "antennas.log", CASES / "route.log") == 2


def test_antenna_report_disagrees(tmp_path):
    report = copy(tmp_path, "antennas.log", "")
    with pytest.raises(FlowError, match="says 2"):
        run_flow.antenna_violations(report, CASES / "route.log")


def test_antenna_log_without_count(tmp_path):
    log = copy(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="no line"):
        run_flow.antenna_violations(CASES / "antennas.log", log)


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def timing(setup, hold, unannotated="5", partly="0", dangling="5"):
    paths = (CASES / "timing_slow.log").read_text().split("unannotated_drivers")[0]
    return (paths + f"unannotated_drivers = {unannotated}\npartly_annotated_drivers = {partly}\n"
            f"dangling_outputs = {dangling}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


def test_slack_known_log():
    worst, setup, hold = run_flow.corner_slack((CASES / "timing_slow.log").read_text())
    assert (worst, setup, hold) == (0.6708, 19.2685, 0.6708)


@pytest.mark.parametrize("setup, hold, worst", [("19.2685", "0.6708", 0.6708),
                                                ("0.3000", "2.5000", 0.3),
                                                ("-0.0500", "0.2000", -0.05),
                                                ("0.2000", "-0.0500", -0.05)])
def test_slack_worst_of_both_with_sign(setup, hold, worst):
    assert run_flow.corner_slack(timing(setup, hold))[0] == worst


@pytest.mark.parametrize("setup, hold", [("1000000000000000019884624838656.0000", "0.6708"),
                                         ("19.2685", "-1000000000000000019884624838656.0000"),
                                         ("19.2685", "nan"),
                                         ("19.2685", "")])
def test_slack_without_path_fails(setup, hold):
    with pytest.raises(FlowError):
        run_flow.corner_slack(timing(setup, hold))


def test_slack_line_missing():
    text = (CASES / "timing_slow.log").read_text().replace("hold_slack_ns", "hold_slack")
    with pytest.raises(FlowError, match="no line gives hold_slack_ns"):
        run_flow.corner_slack(text)


@pytest.mark.parametrize("unannotated, partly", [("9", "0"), ("5", "2")])
def test_slack_needs_parasitics(unannotated, partly):
    with pytest.raises(FlowError, match="annotated|parasitics"):
        run_flow.corner_slack(timing("19.2685", "0.6708", unannotated, partly))


# ---------------------------------------------------------------------------
# Installs
# ---------------------------------------------------------------------------
def test_install_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        run_flow.setting("FLOW_HOME", "/opt/orfs/flow")


def test_install_fallback(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_flow.setting("PDK_ROOT", str(tmp_path)) == tmp_path
