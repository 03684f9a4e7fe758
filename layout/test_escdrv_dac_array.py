# ---------------------------------------------------------------------------
# test_escdrv_dac_array.py : tests of the array placement and centroids
# ---------------------------------------------------------------------------
import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("escdrv_dac_array", ROOT / "layout" / "escdrv_dac_array.py")
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)

UNIT = "sky130_fd_pr__pfet_01v8_lvt w=2.0 l=8.0 ad=0.580 as=0.580 pd=4.58 ps=4.58"


def table_errors(table):
    centres = {}
    for y, row in enumerate(table):
        for x, net in enumerate(row):
            if net:
                centres.setdefault(net, []).append((x, y))
    return array.centroid_errors(centres)


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------
def test_centroid_known_answer():
    errors = array.centroid_errors({"A": [(0.0, 0.0), (2.0, 0.0)], "B": [(4.0, 3.0)]})
    assert errors["A"] == pytest.approx((-1.0, -1.0))
    assert errors["B"] == pytest.approx((2.0, 2.0))


def test_centroid_order_free():
    forward = array.centroid_errors({"A": [(1.0, 0.0)], "B": [(5.0, 0.0)]})
    backward = array.centroid_errors({"B": [(5.0, 0.0)], "A": [(1.0, 0.0)]})
    assert forward == backward
    assert forward["A"] == pytest.approx((-2.0, 0.0))


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
def test_tables_hold_the_schematic():
    counts, sizes = array.read_schematic(ROOT / "circuits" / "escdrv_dac_array.sp")
    assert sizes[array.PFET] == (2.0, 16.0) and sizes[array.NFET] == (4.0, 20.0)
    drawn = Counter(net for row in array.pmos_table(counts[array.PFET]) for net in row if net)
    assert drawn == counts[array.PFET] and sum(drawn.values()) == 514
    drawn = Counter(net for row in array.nmos_table() for net in row if net)
    assert drawn == counts[array.NFET] and sum(drawn.values()) == 10


def test_common_centroid():
    counts, _ = array.read_schematic(ROOT / "circuits" / "escdrv_dac_array.sp")
    for net, (dx, dy) in table_errors(array.pmos_table(counts[array.PFET])).items():
        limit = 1.0 if net in ("AF0", "BF0") else 1e-9
        assert abs(dx) <= limit and abs(dy) <= 1e-9, net
    for net, (dx, dy) in table_errors(array.nmos_table()).items():
        limit = 0.5 if net in ("PFIX", "P0") else 1e-9
        assert abs(dx) <= limit and abs(dy) <= 1e-9, net


# ---------------------------------------------------------------------------
# Schematic reading
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "XAF0_0 AF0 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.580 as=0.580",
    "XAF0_0 AF0 VGP VDD",
    "XAF0_0 AF0 VDD VDD VDD " + UNIT,
    "XAF0_0 AF0 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8.0",
])
def test_unreadable_schematic_fails(tmp_path, line):
    path = tmp_path / "array.sp"
    path.write_text(f"XAF1_0 AF1 VGP VDD VDD {UNIT}\n{line}\n")
    with pytest.raises(SystemExit):
        array.read_schematic(path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        array.read_schematic(tmp_path / "absent.sp")


# ---------------------------------------------------------------------------
# Stacked prescaler units
# ---------------------------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8 w=4.0 l=20.0"


def test_stack_counts_once_on_its_drain(tmp_path):
    path = tmp_path / "array.sp"
    path.write_text(f"XPa P1 VGN m1 VSS {NFET}\nXPb m1 VGN VSS VSS {NFET}\n"
                    f"XQa P1 VGN m2 VSS {NFET}\nXQb m2 VGN VSS VSS {NFET}\n"
                    f"XU AF0 VGP VDD VDD {UNIT}\n")
    counts, sizes = array.read_schematic(path)
    assert counts[array.NFET] == {"P1": 2}
    assert counts[array.PFET] == {"AF0": 1}
    assert sizes[array.NFET] == (4.0, 20.0)


@pytest.mark.parametrize("text", [
    f"XPb P1 VGN VSS VSS {NFET}\n",                                              # one device, not two
    f"XPa P1 VGN m1 VSS {NFET}\nXPb m1 VGN VSS VSS {NFET}\nXQa P2 VGN m1 VSS {NFET}\n",  # shared inner node
    f"XPa P1 VGN m1 VSS {NFET}\nXPb m1 VGN m2 VSS {NFET}\nXPc m2 VGN VSS VSS {NFET}\n",  # three in series
])
def test_broken_stack_fails(tmp_path, text):
    path = tmp_path / "array.sp"
    path.write_text(text)
    with pytest.raises(SystemExit):
        array.read_schematic(path)
