"""Tests of the sense error collection over mismatch samples."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sense_error", ROOT / "scripts" / "sense_error.py")
sense_error = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_error)


def write_runs(folder, corner, rows, prefix=""):
    for n, (in_phase, quadrature) in enumerate(rows, start=1):
        run = folder / "spec" / "sense_error" / f"{corner}_sample_{n}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(
            "Doing analysis at TEMP = 25.000000\n"
            f"gm_i_ns = 9.4\n{prefix}error_i_pa = {in_phase}\n{prefix}error_q_pa = {quadrature}\n")


def test_three_sigma_known_answer():
    # mean 0, sample sigma 2 for these four values
    mean, spread = sense_error.three_sigma([-2.0, 2.0, -2.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert spread == pytest.approx(3 * 2 * math.sqrt(4 / 3))


def test_spread_scales_with_values():
    _, one = sense_error.three_sigma([1.0, -1.0, 0.5, -0.5])
    _, two = sense_error.three_sigma([2.0, -2.0, 1.0, -1.0])
    assert two == pytest.approx(2 * one)


def test_offset_moves_mean_not_spread():
    mean, spread = sense_error.three_sigma([11.0, 9.0, 11.0, 9.0])
    assert mean == pytest.approx(10.0)
    assert spread == pytest.approx(3 * math.sqrt(4 / 3))


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_path_either_order(tmp_path, wide_first):
    wide = [5.0, -5.0, 5.0, -5.0]
    narrow = [1.0, -1.0, 1.0, -1.0]
    rows = list(zip(wide, narrow)) if wide_first else list(zip(narrow, wide))
    write_runs(tmp_path, "tt", rows)
    table = sense_error.collect(tmp_path, "tt", 4)
    spreads, worst = sense_error.summarize(table)
    assert worst == ("error_i_pa" if wide_first else "error_q_pa")
    assert spreads[worst][1] == pytest.approx(3 * 5 * math.sqrt(4 / 3))


def test_samples_in_order(tmp_path):
    write_runs(tmp_path, "tt", [(float(n), -float(n)) for n in range(1, 13)])
    table = sense_error.collect(tmp_path, "tt", 12)
    assert [row[0] for row in table] == list(range(1, 13))
    assert table[9][1] == 10.0 and table[9][2] == -10.0


def test_main_prints_figure_and_passes(tmp_path, capsys):
    write_runs(tmp_path, "ss_hot", [(1.0, 0.5), (-1.0, -0.5), (1.0, 0.5)])
    assert sense_error.main([str(tmp_path), "--corner", "ss_hot", "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "error_3sigma_pa = 3.464" in out


def test_over_budget_fails(tmp_path):
    write_runs(tmp_path, "tt", [(20.0, 0.0), (-20.0, 0.0), (20.0, 0.0)])
    assert sense_error.main([str(tmp_path), "--corner", "tt", "--samples", "3"]) == 1


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, "tt", [(1.0, 1.0), (2.0, 2.0)])
    with pytest.raises(sense_error.BenchError):
        sense_error.collect(tmp_path, "tt", 3)
    assert sense_error.main([str(tmp_path), "--corner", "tt", "--samples", "3"]) == 1


def test_other_corner_is_not_read(tmp_path):
    write_runs(tmp_path, "tt", [(1.0, 1.0), (2.0, 2.0)])
    with pytest.raises(sense_error.BenchError):
        sense_error.collect(tmp_path, "ss_hot", 2)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, "tt", [(1.0, 1.0), (2.0, 2.0)])
    log = tmp_path / "spec" / "sense_error" / "tt_sample_2" / "run.log"
    log.write_text("gm_i_ns = 9.4\nerror_i_pa = 2.0\n")
    with pytest.raises(sense_error.BenchError):
        sense_error.collect(tmp_path, "tt", 2)


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "inf"])
def test_garbled_figure_fails(tmp_path, garbled):
    write_runs(tmp_path, "tt", [(1.0, 1.0), (garbled, 2.0)])
    with pytest.raises(sense_error.BenchError):
        sense_error.collect(tmp_path, "tt", 2)


def test_single_sample_has_no_spread():
    with pytest.raises(sense_error.BenchError):
        sense_error.three_sigma([1.0])


def test_prefix_reads_chopped_figures(tmp_path, capsys):
    write_runs(tmp_path, "tt", [(4.0, 1.0), (-4.0, -1.0), (4.0, 1.0)], prefix="chop_")
    assert sense_error.main([str(tmp_path), "--corner", "tt", "--samples", "3", "--prefix", "chop_"]) == 0
    assert "chop_error_3sigma_pa = 13.856" in capsys.readouterr().out


def test_prefix_does_not_read_other_figures(tmp_path):
    write_runs(tmp_path, "tt", [(4.0, 1.0), (-4.0, -1.0)])
    with pytest.raises(sense_error.BenchError):
        sense_error.collect(tmp_path, "tt", 2, prefix="chop_")
