"""Tests of the sequencer benches' runner."""
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seq_run", ROOT / "benches" / "seq" / "run.py")
seq_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_run)

GOOD = """\
mismatch at 12.50 us (rise, model edge 7): r1 design 000 model 001
checked 3171 comparisons at 3165 clock edges and 6 reset edges
failures = 3
"""


def test_known_answer():
    assert seq_run.parse(GOOD, "failures", 3000) == 3


def test_figure_lines_left_out_of_the_log():
    assert seq_run.log_lines(GOOD) == GOOD.splitlines()[:2]


@pytest.mark.parametrize("text, reason", [
    ("", "no count"),
    ("failures = 0\n", "no count"),
    ("checked 3171 comparisons\n", "0 times"),
    ("checked 2999 comparisons\nfailures = 0\n", "fewer than 3000"),
    ("checked 3171 comparisons\nfailures = 0\nfailures = 0\n", "2 times"),
    ("checked 3171 comparisons\nfailures = none\n", "not a count"),
    ("checked 3171 comparisons\nfailures = -1\n", "not a count"),
    ("checked 3171 comparisons\nfailures = 0\nFATAL: seq_bench.sv:9: stopped\n", "stopped"),
])
def test_bad_output_fails(text, reason):
    with pytest.raises(seq_run.BenchError, match=reason):
        seq_run.parse(text, "failures", 3000)


def test_other_figures_are_not_taken():
    with pytest.raises(seq_run.BenchError, match="0 times"):
        seq_run.parse("checked 40000 samples\nfailures = 0\n", "unknown_outputs", 30000)


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    setting = dict(seq_run.BENCHES["seq_bench"], sources=["benches/seq/seq_bench.sv", "rtl/missing.sv"])
    monkeypatch.setitem(seq_run.BENCHES, "seq_bench", setting)
    assert seq_run.main(["seq_bench", "--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def bench_on(rtl, tmp_path, monkeypatch, capsys):
    sources = ["benches/seq/seq_bench.sv", "benches/seq/lacspin_seq_ref.sv", str(rtl)]
    monkeypatch.setitem(seq_run.BENCHES, "seq_bench", dict(seq_run.BENCHES["seq_bench"], sources=sources))
    assert seq_run.main(["seq_bench", "--out", str(tmp_path / "run")]) == 0
    return seq_run.parse(capsys.readouterr().out, "failures", 0)


def test_bench_passes_the_design(tmp_path, monkeypatch, capsys):
    assert bench_on(ROOT / "rtl" / "lacspin_seq.sv", tmp_path, monkeypatch, capsys) == 0


def test_bench_fails_the_planted_fault(tmp_path, monkeypatch, capsys):
    copy = tmp_path / "rtl" / "lacspin_seq.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl" / "lacspin_seq.sv").read_text())
    patch = ROOT / "tests" / "faults" / "seq_read_open_late.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    assert bench_on(copy, tmp_path, monkeypatch, capsys) > 0
