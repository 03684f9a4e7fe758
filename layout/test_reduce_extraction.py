# ---------------------------------------------------------------------------
# test_reduce_extraction.py : tests of the merged array netlist
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce_extraction", ROOT / "layout" / "reduce_extraction.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

PFET = "sky130_fd_pr__pfet_01v8_lvt"
HEAD = ["* cell, extracted by Magic", ".subckt cell VDD VGP A B"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_units_merge_with_their_junctions():
    lines, counts = reduce.reduce(HEAD + [
        f"X1 A VGP VDD VDD {PFET} ad=0.58 pd=4.58 as=3.0 ps=10 w=2 l=16",
        f"X2 A VGP VDD VDD {PFET} ad=0.58 pd=4.58 as=1.0 ps=2 w=2 l=16",
        f"X3 B VGP VDD VDD {PFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16",
        "Cw0 A B 1.5e-15",
        ".ends cell"])
    assert counts == (3, 2, 0)
    merged = {words[1]: dict(word.split("=") for word in words[6:]) for words in devices(lines)}
    assert merged["A"]["m"] == "2" and merged["A"]["mult"] == "2"
    assert float(merged["A"]["as"]) == pytest.approx(2.0)       # 4 um2 over two devices
    assert float(merged["A"]["ps"]) == pytest.approx(6.0)
    assert "m" not in merged["B"]
    assert "Cw0 A B 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_drain_and_source_in_either_order_merge():
    lines, counts = reduce.reduce(HEAD + [
        f"X1 A VGP VDD VDD {PFET} ad=1 pd=1 as=3 ps=3 w=2 l=16",
        f"X2 VDD VGP A VDD {PFET} ad=3 pd=3 as=1 ps=1 w=2 l=16",
        ".ends cell"])
    assert counts == (2, 1, 0)
    words = devices(lines)[0]
    values = dict(word.split("=") for word in words[6:])
    # the junction on A stays 1 and the one on VDD stays 3, whichever end is the drain
    on_a = "ad" if words[1] == "A" else "as"
    on_vdd = "as" if on_a == "ad" else "ad"
    assert float(values[on_a]) == pytest.approx(1) and float(values[on_vdd]) == pytest.approx(3)


def test_dummies_drop_and_other_sizes_stay_apart():
    lines, counts = reduce.reduce(HEAD + [
        f"X1 VDD VDD VDD VDD {PFET} ad=0.58 pd=4.58 as=440 ps=3.4k w=2 l=16",
        f"X2 A VGP VDD VDD {PFET} w=2 l=16",
        f"X3 A VGP VDD VDD {PFET} w=1 l=16",
        ".ends cell"])
    assert counts == (3, 2, 1)
    assert sorted(words[0] for words in devices(lines)) == ["X2", "X3"]


@pytest.mark.parametrize("body", [
    [f"X1 A VGP VDD VDD {PFET} w=2"],                       # no length
    [f"X1 A VGP VDD {PFET} w=2 l=16"],                      # three nets
    [f"X1 A VGP VDD VDD {PFET} w=2 l=16 m=4"],              # multiplied already
    [f"X1 A VGP VDD VDD {PFET} w=2 l=sixteen"],             # garbled number
    [f"X1 A VGP VDD VDD {PFET} w=2 l=16", "+ ad=1"],        # continuation line
    ["L1 A B 1n"],                                          # an element it does not know
])
def test_garbled_netlist_fails(body):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(HEAD + body + [".ends cell"])


def test_netlist_without_subcircuit_end_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(HEAD + [f"X1 A VGP VDD VDD {PFET} w=2 l=16"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        reduce.main(["reduce_extraction.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
