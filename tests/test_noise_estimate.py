"""scripts/noise_estimate.py: folding of the spun groups, the blanking sample and the printed estimate."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "noise_estimate.py"
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))
import noise_case  # noqa: E402
import noise_estimate  # noqa: E402
import noise_groups  # noqa: E402

QUIET = {group: noise_case.white(1e-20) for group in noise_groups.DOMAINS}


def spectrum(shape, last=3):
    return {frequency: shape(frequency) for frequency in noise_case.frequencies({**noise_case.PARAMETERS, "last_harmonic": last})}


def run(tmp_path, spectra, parameters=noise_case.PARAMETERS, skip=(), lines=None):
    (tmp_path / "parameters.txt").write_text("\n".join(lines or noise_case.parameter_lines(parameters)) + "\n")
    (tmp_path / "sweep.raw").write_text(noise_case.rawfile(spectra, parameters, skip))
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "parameters.txt"), str(tmp_path / "sweep.raw"),
                           str(noise_case.DECK), "--dut", "xctrl", "xdut", "--plate", "xplate"], capture_output=True, text=True)


def figure(done):
    values = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("vn_nv =")]
    assert len(values) == 1
    return float(values[0])


@pytest.mark.parametrize("last", [1, 3, 15])
def test_white_unchanged(last):
    assert noise_estimate.fold(spectrum(noise_case.white(3e-17), last), 1e3, 10e3, last) == pytest.approx(3e-17, rel=0.01)


def test_flicker_by_hand():
    # 1/f with 1 at 1 kHz: (4/pi^2)(1/9 + 1/11) + (4/9pi^2)(1/29 + 1/31)
    # + (1 - 2(4/pi^2)(1 + 1/9)) (1/29 + 1/31)/2 = 0.08188 + 0.00301 + 0.00332
    assert noise_estimate.fold(spectrum(noise_case.flicker(1.0)), 1e3, 10e3, 3) == pytest.approx(0.08820, rel=0.002)
    # one harmonic alone: its weight and the rest together are 1, shared by 9 and 11 kHz
    assert noise_estimate.fold(spectrum(noise_case.flicker(1.0), 1), 1e3, 10e3, 1) == pytest.approx((1 / 9 + 1 / 11) / 2)


def test_missing_sideband_fails():
    held = spectrum(noise_case.white(1e-17))
    del held[31e3]
    with pytest.raises(ValueError):
        noise_estimate.fold(held, 1e3, 10e3, 3)


def test_blanking_by_hand():
    # 2 kT/C T D^2 at 25 C on 20 pF, 25 us: 19.0 nV/rtHz at 3 ticks of 16 and 31.7 at 5
    assert math.sqrt(noise_estimate.blanking(25, 20e-12, 25e-6, 3 / 16)) == pytest.approx(19.02e-9, rel=0.002)
    assert math.sqrt(noise_estimate.blanking(25, 20e-12, 25e-6, 5 / 16)) == pytest.approx(31.70e-9, rel=0.002)


def test_cold_blanking_sample(tmp_path):
    spectra = {**QUIET, "read switches": noise_case.white(2e-18), "plate": noise_case.white(2e-18)}
    done = run(tmp_path, spectra, {**noise_case.PARAMETERS, "temperature": -40})
    assert done.returncode == 0, done.stderr
    # half of 2 kT/C T D^2 at 233 K, 16.82 nV/rtHz in all
    expected = math.sqrt(23 * 1e-20 + 2e-18 + 0.5 * (16.82e-9) ** 2) * 1e9
    assert figure(done) == pytest.approx(expected, abs=0.01)


def test_white_estimate_known_answer(tmp_path):
    spectra = {**QUIET, "input pair": noise_case.white(4e-17), "folding sinks": noise_case.white(1e-17),
               "read switches": noise_case.white(2e-18), "plate": noise_case.white(5.4e-17)}
    done = run(tmp_path, spectra)
    assert done.returncode == 0, done.stderr
    share = 2e-18 / (2e-18 + 5.4e-17)
    channel = 4e-17 + 1e-17 + 2e-18 + 1e-20 * (len(QUIET) - 4)
    expected = math.sqrt(channel + share * noise_estimate.blanking(25, 20e-12, 25e-6, 3 / 16)) * 1e9
    # 7.23 for the groups, 3.59 for the switches' blanking share, the plate left out
    assert figure(done) == pytest.approx(expected, abs=0.01)
    assert figure(done) == pytest.approx(8.07, abs=0.005)


def test_domain_moves_the_figure():
    spectra = {group: spectrum(shape) for group, shape in QUIET.items()}
    spectra["input pair"] = spectrum(noise_case.flicker(1e-16))
    parameters = noise_case.PARAMETERS
    spun = noise_estimate.estimate(spectra, parameters)
    moved = noise_estimate.estimate(spectra, parameters, {**noise_groups.DOMAINS, "input pair": noise_groups.AFTER})
    assert spun["rows"]["input pair"][2] == pytest.approx(0.0882e-16, rel=0.002)
    assert moved["chopped"] - spun["chopped"] == pytest.approx((1 - 0.0882) * 1e-16, rel=0.002)
    spectra["cascodes"] = spectrum(noise_case.flicker(1e-16))
    after = noise_estimate.estimate(spectra, parameters)
    back = noise_estimate.estimate(spectra, parameters, {**noise_groups.DOMAINS, "cascodes": noise_groups.SPUN})
    assert after["chopped"] - back["chopped"] == pytest.approx((1 - 0.0882) * 1e-16, rel=0.002)


@pytest.mark.parametrize("skip", [{29e3}, {1e3}, {"n.xdut.xstage1.xmp1a.nsg13_hv_pmos"}, set(noise_case.members("integrators"))])
def test_missing_frequency_device_or_group_fails(tmp_path, skip):
    done = run(tmp_path, {**QUIET, "input pair": noise_case.white(1e-17)}, skip=skip)
    assert done.returncode != 0
    assert "vn_nv" not in done.stdout


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in noise_case.parameter_lines() if not line.startswith("blanked_fraction")]
    done = run(tmp_path, QUIET, lines=lines)
    assert done.returncode != 0
    assert "vn_nv" not in done.stdout


def test_missing_file_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("\n".join(noise_case.parameter_lines()) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "parameters.txt"), str(tmp_path / "none.raw"),
                           str(noise_case.DECK), "--dut", "xdut", "--plate", "xplate"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "vn_nv" not in done.stdout


def test_log_lines_print_no_other_figure(tmp_path):
    done = run(tmp_path, {**QUIET, "input pair": noise_case.flicker(1e-16)})
    assert done.returncode == 0, done.stderr
    assert [line for line in done.stdout.splitlines() if " = " in line] == [f"vn_nv = {figure(done):.2f}"]
