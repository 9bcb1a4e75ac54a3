import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

OUTPUT = """gain ff_hot_low: gain_db=58.456, bw_hz=16761
row gain, missed on the schematic: 58.45605 dB (at least 59, at most 61) at ff_hot_low
Not a sign-off. Schematic of bias; runs in build/x/spec
"""


def test_figures_and_rows():
    figures, rows = crossings.parse_output(OUTPUT, "gain")
    assert figures == {"gain_db": pytest.approx(58.456), "bw_hz": pytest.approx(16761)}
    assert rows == {"gain": {"status": "missed on the schematic",
                             "detail": "58.45605 dB (at least 59, at most 61) at ff_hot_low"}}


def test_other_bench_lines_are_left_out():
    figures, _ = crossings.parse_output(OUTPUT.replace("gain ff_hot_low", "noise ff_hot_low"), "gain")
    assert figures == {}


def test_failed_bench_is_an_error():
    line = "loop_amp ff_hot_low: ngspice: Error: Transient op failed, timestep too small\n"
    with pytest.raises(crossings.CrossingError, match="Transient op failed"):
        crossings.parse_output(line, "loop_amp")


@pytest.mark.parametrize("figures", ["gain_db=58.4, bw_hz=", "gain_db=fast", "gain_db=1 2"])
def test_garbled_figure_is_an_error(figures):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(f"gain tt: {figures}\n", "gain")


def test_cut_figure_line_reads_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.0\nrise_b1             =  1.5e-09\nfall_b1 = 1.3e-09\n"
                   "No. of Data Rows : 121\nrise_max_ns = 1.5\n")
    line = "ctrl_drive tt: rise_b1=1.5e-09, fall_b1=1.3e-09 and 1 more\n"
    figures, _ = crossings.parse_output(line, "ctrl_drive", log)
    assert figures == {"rise_b1": 1.5e-09, "fall_b1": 1.3e-09, "rise_max_ns": 1.5}
    with pytest.raises(crossings.CrossingError, match="printed 4"):
        crossings.parse_output(line.replace("1 more", "2 more"), "ctrl_drive", log)
    with pytest.raises(crossings.CrossingError, match="differs"):
        crossings.parse_output(line.replace("1.3e-09", "2.6e-09"), "ctrl_drive", log)
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.parse_output(line, "ctrl_drive", tmp_path / "none.log")


def test_refresh_marks_a_crash_without_figures(tmp_path):
    result = {"bench": "gain", "corner": "tt", "exit": 2, "stdout": "", "stderr": "SIGNOFF ERROR: no such file\n"}
    crossings.refresh(result, tmp_path)
    assert result["error"] == "exit 2: SIGNOFF ERROR: no such file"


def test_refresh_keeps_a_missed_row_as_a_result(tmp_path):
    result = {"bench": "gain", "corner": "ff_hot_low", "exit": 1, "stdout": OUTPUT, "stderr": ""}
    crossings.refresh(result, tmp_path)
    assert "error" not in result and result["rows"]["gain"]["status"].startswith("missed")


def test_measure_that_found_nothing_is_none():
    figures, _ = crossings.parse_output("gain ff_hot_low: gain_db=58.4, bw_hz=none\n", "gain")
    assert figures == {"gain_db": 58.4, "bw_hz": None}


def test_limits_read_locked_and_own_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/lacspin.limits.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "gain.gain_db"\nmin = 59\nmax = 61\nunit = "dB"\n'
        '[[spec]]\nname = "hold"\nfigure = "seq_flow.hold_ns"\nmin = 0\nunit = "ns"\n')
    (tmp_path / "signoff/lacspin.toml").write_text(
        'include = "signoff/lacspin.limits.toml"\nname = "lacspin"\n'
        '[[spec]]\nname = "spin_overlap"\nfigure = "spin.overlap_ticks"\nmax = 0\nunit = "ticks"\n\n'
        '[[bench]]\nname = "channel"\ncommand = "x"\n')
    rows = crossings.limits(tmp_path)
    assert list(rows) == ["gain", "hold", "spin_overlap"]
    assert rows["gain"] == ("gain.gain_db", "at least 59, at most 61", "dB")
    assert rows["hold"] == ("seq_flow.hold_ns", "at least 0", "ns")
    assert rows["spin_overlap"] == ("spin.overlap_ticks", "at most 0", "ticks")
