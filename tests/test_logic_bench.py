# ---------------------------------------------------------------------------
# test_logic_bench.py : tests of the logic bench's figure reading
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_count_among_other_lines():
    text = "seed = 4711\nstart_failures = 9\nFAIL 100 ns: code 12\nfailures = 3\n"
    assert bench.figure(text, "failures") == 3


def test_each_figure_read_by_its_own_name():
    text = "unknown_outputs = 7\nfailures = 12\n"
    assert bench.figure(text, "failures") == 12
    assert bench.figure(text, "unknown_outputs") == 7


def test_simulated_count(tmp_path):
    assert bench.simulate("failures", ["logic_known_tb.sv"], tmp_path, "known", CASES) == 3


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(CASES)
    monkeypatch.setattr(bench, "RTL", [])
    monkeypatch.setattr(bench, "BENCHES", [("failures", "first", ["logic_known_tb.sv"]),
                                           ("start_failures", "second", ["logic_known_tb.sv"])])
    assert bench.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "start_failures = 9"]


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "start_failures = 0\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 of 4\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(bench.BenchError):
        bench.figure(text, "failures")


def test_fatal_after_the_count_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate("failures", ["logic_fatal_tb.sv"], tmp_path, "fatal", CASES)


def test_compile_error_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate("failures", ["logic_broken_tb.sv"], tmp_path, "broken", CASES)


def test_missing_source_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate("failures", ["no_such_tb.sv"], tmp_path, "missing", CASES)


def test_main_fails_on_a_missing_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(CASES)
    monkeypatch.setattr(bench, "RTL", [])
    monkeypatch.setattr(bench, "BENCHES", [("failures", "first", ["logic_known_tb.sv"]),
                                           ("unknown_outputs", "second", ["logic_known_tb.sv"])])
    assert bench.main(["--out", str(tmp_path)]) != 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3"]


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) != 0
