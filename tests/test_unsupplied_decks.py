# ---------------------------------------------------------------------------
# test_unsupplied_decks.py : unsupplied, dual and lost-ground decks on stand-in cores
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE_PORTS = ("VDD VSS EN IREF VWREF T0 T1 T2 T3 T4 D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 "
              "CMP_HI CMP_LO LC1 LC2")

# VDD settles at 0.909 V when open (1 Mohm beside the bench's 10 Mohm) and at
# 1 mV when held by 1 kohm, so a load that follows VDD tells the cases apart.
VDD_PUMP = ["IP VSS VDD 1u", "RV VDD VSS 1Meg"]


def stub_deck(bench, core, edits=()):
    """The bench deck with the kit and the cells left out and a stand-in core placed."""
    lines = []
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        if line.startswith((".lib", ".include")):
            continue
        lines.append(line)
        if line.startswith(".param vdd"):
            lines += [f".subckt escdrv_core {CORE_PORTS}", *core, ".ends escdrv_core"]
    text = "\n".join(lines) + "\n"
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return text


def run(folder, text):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2:
            try:
                figures[fields[0].strip()] = float(fields[1])
            except ValueError:
                pass
    return done.returncode, figures, done.stdout + done.stderr


# ---------------------------------------------------------------------------
# unsupplied.sp
# ---------------------------------------------------------------------------
def resistive_core(first, second):
    return [f"R1 LC1 VSS {first}", f"R2 LC2 VSS {second}", "RX LC1 LC2 4Meg",
            "C1 LC1 VSS 1p", "C2 LC2 VSS 1p", "RV VDD VSS 1Meg", "RI IREF VSS 100k"]


@pytest.mark.parametrize("first, second", [("1Meg", "2Meg"), ("2Meg", "1Meg")])
def test_unsupplied_known_resistors_either_pin(tmp_path, first, second):
    code, figures, log = run(tmp_path, stub_deck("unsupplied.sp", resistive_core(first, second)))
    assert code == 0, log
    # opposite pins: v / 1 Mohm + 2 v / 4 Mohm on the 1 Mohm pin
    assert figures["pin_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["pin_low_ua"] == pytest.approx(0.45, rel=1e-3)
    assert figures["pin_case"] == 1
    assert abs(figures["pin_lc1_v"]) == pytest.approx(1.0, abs=1e-3)
    assert abs(figures["pin_low_lc1_v"]) == pytest.approx(0.3, abs=1e-3)
    assert figures["open_same_ua"] == pytest.approx(1.0, rel=1e-3)
    # differential: 1 / (0.5 / 1 + 0.5 / 2 + 1 / 4) uS; 1 pF a pin
    assert figures["off_load_mohm"] == pytest.approx(1.6, rel=1e-3)
    assert figures["cpin_pf"] == pytest.approx(1.0, rel=1e-3)
    assert figures["cpin_on_pf"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("load, worst, case", [
    ("v(LC1) * 1e-6 * (1 + v(VDD))", 1.909, 1),
    ("v(LC1) * 1e-6 * (2 - v(VDD))", 2.0, 3),
    ("v(LC1) * 1e-6 * (v(LC1) * v(LC2) > 0 ? 2 : 1)", 2.0, 2),
])
def test_unsupplied_worst_case_in_either_order(tmp_path, load, worst, case):
    core = VDD_PUMP + [f"BL LC1 VSS I = {load}", "R2 LC2 VSS 1Meg", "RI IREF VSS 100k"]
    code, figures, log = run(tmp_path, stub_deck("unsupplied.sp", core))
    assert code == 0, log
    assert figures["pin_ua"] == pytest.approx(worst, rel=2e-3)
    assert figures["pin_case"] == case


def test_unsupplied_short_sweep_fails(tmp_path):
    deck = stub_deck("unsupplied.sp", resistive_core("1Meg", "1Meg"),
                     [("let points = 81", "let points = 82")])
    code, figures, log = run(tmp_path, deck)
    assert code != 0
    assert "stopped after 81 of 82" in log
    assert "pin_ua" not in figures


def test_unsupplied_active_load_fails(tmp_path):
    core = resistive_core("1Meg", "1Meg") + ["BN LC1 LC2 I = -(v(LC1) - v(LC2)) / 1Meg"]
    code, figures, log = run(tmp_path, stub_deck("unsupplied.sp", core))
    assert code != 0
    assert "EN low shows" in log
    assert "off_load_mohm" not in figures


# ---------------------------------------------------------------------------
# dual.sp
# ---------------------------------------------------------------------------
def dual_core(*load, vdd_path=("RV VDD VSS 1Meg",)):
    return ["C1 LC1 VSS 1p", "C2 LC2 VSS 1p", "RG1 LC1 VSS 1G", "RG2 LC2 VSS 1G", *vdd_path, *load]


def test_dual_known_load(tmp_path):
    code, figures, log = run(tmp_path, stub_deck("dual.sp", dual_core("RX LC1 LC2 2Meg")))
    assert code == 0, log
    # 2 Mohm beside 2 Gohm; the reading may lie low by the resolution
    for name in ("open", "zero"):
        assert figures[f"load_mohm_{name}"] == pytest.approx(1.97, rel=0.02)
        assert figures[f"load_resolved_{name}"] == 1
        assert abs(figures[f"settle_pct_{name}"]) < 1
    assert figures["vpp_open"] == pytest.approx(1.2, rel=0.01)
    # pins swing about VSS, a quarter of the differential peak-to-peak each way
    assert figures["vmin_v_open"] == pytest.approx(-0.3, rel=0.02)
    assert figures["load_mohm"] == pytest.approx(1.97, rel=0.02)


def test_dual_known_load_at_4vpp(tmp_path):
    deck = stub_deck("dual.sp", dual_core("RX LC1 LC2 2Meg"), [(".param vpp=1.2", ".param vpp=4")])
    code, figures, log = run(tmp_path, deck)
    assert code == 0, log
    assert figures["vpp_zero"] == pytest.approx(4.0, rel=0.01)
    assert figures["vmin_v"] == pytest.approx(-1.0, rel=0.02)
    assert figures["load_mohm"] == pytest.approx(1.97, rel=0.02)


def test_dual_lossless_core_gives_a_bound(tmp_path):
    code, figures, log = run(tmp_path, stub_deck("dual.sp", dual_core()))
    assert code == 0, log
    assert figures["load_resolved_open"] == 0
    assert figures["load_mohm"] > 50


@pytest.mark.parametrize("factor, worst, name", [
    ("(1 + v(VDD))", 1.048, "open"),
    ("(2 - v(VDD))", 1.0, "zero"),
])
def test_dual_worst_supply_case_in_either_order(tmp_path, factor, worst, name):
    core = dual_core(f"BX LC1 LC2 I = (v(LC1) - v(LC2)) / 2Meg * {factor}", vdd_path=VDD_PUMP)
    code, figures, log = run(tmp_path, stub_deck("dual.sp", core))
    assert code == 0, log
    assert figures["load_mohm"] == pytest.approx(worst, rel=0.03)
    assert figures["load_mohm"] == figures[f"load_mohm_{name}"]


def test_dual_unsettled_load_fails(tmp_path):
    core = dual_core("VR X VSS pwl(0 0 4u 1)", "BX LC1 LC2 I = (v(LC1) - v(LC2)) * (1 / 50k + v(X) / 25k)")
    code, figures, log = run(tmp_path, stub_deck("dual.sp", core))
    assert code != 0
    assert "is not settled" in log
    assert "load_mohm" not in figures


def test_dual_active_load_fails(tmp_path):
    core = dual_core("BX LC1 LC2 I = -(v(LC1) - v(LC2)) / 200k")
    code, figures, log = run(tmp_path, stub_deck("dual.sp", core))
    assert code != 0
    assert "more than the resolution" in log
    assert "load_mohm" not in figures


# ---------------------------------------------------------------------------
# lost_ground.sp
# ---------------------------------------------------------------------------
# The bench feeds IREF from a PMOS mirror of the kit; without the kit a level-1
# device stands in for it.
PFET_STAND_IN = """.param vdd=1.8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
M1 d g s b pstand w={w*1e-6} l={l*1e-6}
.model pstand pmos level=1 vto=-0.5 kp=50u
.ends"""


def test_lost_ground_known_resistors(tmp_path):
    core = ["R1 LC1 VDD 1Meg", "R2 LC2 VDD 2Meg", "RS VDD VSS 10Meg", "RI IREF VDD 100k"]
    deck = stub_deck("lost_ground.sp", core, [(".param vdd=1.8", PFET_STAND_IN)])
    code, figures, log = run(tmp_path, deck)
    assert code == 0, log
    # LC1 at -1.0 V from 1.8 V through 1 Mohm; VSS halfway between VDD and ground
    assert figures["pin_ua"] == pytest.approx(2.8, rel=1e-3)
    assert figures["pin_low_ua"] == pytest.approx(2.1, rel=1e-3)
    assert figures["same_ua"] == pytest.approx(2.8, rel=1e-3)
    assert figures["vss_max_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["en_ua"] == pytest.approx(0, abs=1e-6)
    # first row: LC1 at -1.0 V and LC2 at +1.0 V, currents into the core
    row = [float(field) for field in (tmp_path / "lost_ground_opposite.dat").read_text().split("\n")[0].split()]
    assert row[1] == pytest.approx(-1.0, abs=1e-3) and row[3] == pytest.approx(1.0, abs=1e-3)
    assert row[5] == pytest.approx(-2.8e-6, rel=1e-3)
    assert row[7] == pytest.approx(-0.4e-6, rel=1e-3)
