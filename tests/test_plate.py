"""Tests of the plate bench's phase decomposition, and one run of the bench itself."""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plate_phases", ROOT / "scripts" / "plate_phases.py")
plate_phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plate_phases)

C = (1, 1, -1, -1)
Q = (1, -1, -1, 1)
C2 = (1, -1, 1, -1)
HALL = [700.0 * sign for sign in C]


def offsets(mean=-2500.0, c=0.0, q=0.0, c2=0.0):
    return [mean + c * a + q * b + c2 * d for a, b, d in zip(C, Q, C2)]


def write_log(path, offset_values, hall_values, extra=""):
    lines = [f"offset_p{k + 1}_uv = {value}" for k, value in enumerate(offset_values)]
    lines += [f"hall_p{k + 1}_uv = {value}" for k, value in enumerate(hall_values)]
    path.write_text("ngspice header\n" + "\n".join(lines) + "\n" + extra)
    return path


def test_known_parts():
    parts = plate_phases.decompose(offsets(mean=-2500.0, c=3.0, q=-7.0, c2=-56.0))
    assert parts["mean"] == pytest.approx(-2500.0, abs=1e-9)
    assert parts["c"] == pytest.approx(3.0, abs=1e-9)
    assert parts["q"] == pytest.approx(-7.0, abs=1e-9)
    assert parts["c2"] == pytest.approx(-56.0, abs=1e-9)


def test_plate_pattern_passes():
    parts, failures = plate_phases.judge(offsets(c2=-56.0, c=1.0, q=-1.0), HALL)
    assert failures == []
    assert parts["c2"] == pytest.approx(-56.0, abs=1e-9)


@pytest.mark.parametrize("c2", [112.0, -112.0, 28.0, -28.0])
def test_c2_factor_of_two_fails(c2):
    _, failures = plate_phases.judge(offsets(c2=c2), HALL)
    assert failures


@pytest.mark.parametrize("carrier", ["c", "q"])
def test_remainder_in_wrong_carrier_fails(carrier):
    _, failures = plate_phases.judge(offsets(**{carrier: 56.0}), HALL)
    assert failures


def test_remainder_leaking_into_q_fails():
    _, failures = plate_phases.judge(offsets(c2=56.0, q=10.0), HALL)
    assert failures


@pytest.mark.parametrize("halls", [
    [-value for value in HALL],
    [700.0 * sign for sign in Q],
    [700.0 * sign for sign in C2],
    [700.0, 700.0, -700.0, 0.0],
    [700.0, 300.0, -700.0, -700.0],
])
def test_hall_not_following_c_fails(halls):
    _, failures = plate_phases.judge(offsets(c2=56.0), halls)
    assert failures


def test_main_passes_on_good_log(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", offsets(c2=-56.0), HALL)
    assert plate_phases.main(["plate_phases.py", str(log)]) == 0
    assert "offset_c2_uv = -56.000" in capsys.readouterr().out


def test_main_fails_on_wrong_pattern(tmp_path):
    log = write_log(tmp_path / "run.log", offsets(q=-56.0), HALL)
    assert plate_phases.main(["plate_phases.py", str(log)]) == 1


def test_missing_phase_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, offsets(c2=-56.0), HALL)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "offset_p3" not in line))
    assert plate_phases.main(["plate_phases.py", str(log)]) != 0


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "inf", "-"])
def test_garbled_value_fails(tmp_path, garbled):
    values = offsets(c2=-56.0)
    log = write_log(tmp_path / "run.log", values[:1] + [garbled] + values[2:], HALL)
    assert plate_phases.main(["plate_phases.py", str(log)]) != 0


def test_missing_log_fails(tmp_path):
    assert plate_phases.main(["plate_phases.py", str(tmp_path / "absent.log")]) != 0


def test_bench_with_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to run the plate bench"
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "plate.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    log = tmp_path / "run.log"
    log.write_text(result.stdout)
    assert plate_phases.main(["plate_phases.py", str(log)]) == 0
    figures = plate_phases.read_figures(result.stdout)
    parts = plate_phases.decompose(plate_phases.phase_values(figures, "offset"))
    assert parts["c2"] == pytest.approx(-54.6, abs=2.0)
    assert float(figures["hall_ref_uv"]) == pytest.approx(700.0, rel=1e-3)
