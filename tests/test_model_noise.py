"""scripts/model_noise.py: the model's noise parameters from a held sweep, and densities of model records."""
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))
import model_noise  # noqa: E402
import noise_case  # noqa: E402
import noise_estimate  # noqa: E402
import test_model  # noqa: E402

TOP = 151e3
# every group a little noise, so that no poly resistor reads silent
QUIET = {group: noise_case.white(1e-24) for group in noise_case.DEVICES.values()}


def shaped(white, corner, frequencies=(1e3, 3e3, 31e3, TOP)):
    return {frequency: white ** 2 * (1 + corner / frequency) for frequency in frequencies}


@pytest.mark.parametrize("white, corner", [(8e-9, 7e3), (2e-9, 150.0)])
def test_white_and_corner_known(white, corner):
    found = model_noise.white_and_corner(shaped(white, corner), 1e3, TOP)
    assert found[0] == pytest.approx(white, rel=0.01)
    assert found[1] == pytest.approx(corner, rel=0.01)


def test_added_white_keeps_the_flicker():
    # 3 nV white with a 1 kHz corner, and 4 nV of white added: 5 nV, corner 1 kHz x 9/25
    white, corner = model_noise.white_and_corner(shaped(3e-9, 1e3), 1e3, TOP, added=16e-18)
    assert white == pytest.approx(5e-9, rel=1e-6)
    assert corner == pytest.approx(360.0, rel=1e-6)


@pytest.mark.parametrize("spectrum", [{1e3: 1e-18, TOP: 2e-18}, {1e3: 1e-18}, {1e3: 2e-18, TOP: 0.0}])
def test_white_and_corner_refuses(spectrum):
    with pytest.raises(ValueError):
        model_noise.white_and_corner(spectrum, 1e3, TOP)


def test_domains_sum_and_leave_the_plate_out():
    spectra = {"input pair": {1e3: 1.0}, "read switches": {1e3: 2.0}, "stage2": {1e3: 4.0}, "cascodes": {1e3: 8.0},
               "plate": {1e3: 100.0}}
    assert model_noise.domain_spectra(spectra) == {"spun": {1e3: 3.0}, "post": {1e3: 12.0}}
    with pytest.raises(ValueError):
        model_noise.domain_spectra({**spectra, "unknown": {1e3: 1.0}})
    with pytest.raises(ValueError):
        model_noise.domain_spectra({"input pair": {1e3: 1.0}, "plate": {1e3: 1.0}})


def sweep_folder(tmp_path, spectra, parameters):
    (tmp_path / model_noise.SWEEP_PARAMETERS).write_text("\n".join(noise_case.parameter_lines(parameters)) + "\n")
    (tmp_path / model_noise.SWEEP).write_text(noise_case.rawfile(spectra, parameters))
    (tmp_path / "run.sp").write_text(f'* deck\n.include "{noise_case.DECK}"\n')
    return tmp_path


def test_two_domains_from_a_sweep(tmp_path):
    # spun: the pair 6 nV with a 2 kHz corner and the read switches 2 nV white; post: stage2 1 nV with a
    # 500 Hz corner and the read switches' share of the blanking sample; the plate's 7 nV only sets that share
    parameters = {**noise_case.PARAMETERS, "last_harmonic": 15}
    spectra = {**QUIET, "input pair": lambda f: 36e-18 * (1 + 2e3 / f), "read switches": noise_case.white(4e-18),
               "stage2": lambda f: 1e-18 * (1 + 500 / f), "plate": noise_case.white(49e-18)}
    params, _ = model_noise.from_sweep(sweep_folder(tmp_path, spectra, parameters), lambda line: None)
    blanking = 4 / (4 + 49) * noise_estimate.blanking(25, 20e-12, 25e-6, 0.1875)
    assert params["VN_SPUN"] == pytest.approx(math.sqrt(40e-18), rel=0.01)
    assert params["FC_SPUN"] == pytest.approx(2e3 * 36 / 40, rel=0.01)
    assert params["VN_POST"] == pytest.approx(math.sqrt(1e-18 + blanking), rel=0.01)
    assert params["FC_POST"] == pytest.approx(500 * 1e-18 / (1e-18 + blanking), rel=0.01)


def test_sweep_missing_or_garbled_fails(tmp_path):
    folder = sweep_folder(tmp_path, QUIET, noise_case.PARAMETERS)
    (folder / model_noise.SWEEP_PARAMETERS).write_text("temperature = warm\n")
    with pytest.raises(ValueError):
        model_noise.from_sweep(folder, print)
    (folder / model_noise.SWEEP_PARAMETERS).write_text("temperature = 25\n")
    with pytest.raises(ValueError, match="lacks"):
        model_noise.from_sweep(folder, print)
    (folder / model_noise.SWEEP_PARAMETERS).write_text("\n".join(noise_case.parameter_lines()) + "\n")
    (folder / model_noise.SWEEP).unlink()
    with pytest.raises(OSError):
        model_noise.from_sweep(folder, print)


def test_model_density_folds_the_spun_flicker():
    parameters = {**noise_case.PARAMETERS, "last_harmonic": 3}
    params = {"VN_SPUN": 1.0, "FC_SPUN": 1e3, "VN_POST": 2.0, "FC_POST": 500.0}
    # spun 1/f of 1 at 1 kHz folds to 0.08820 (as the estimate's test works it by hand); post 4 x 1.5
    assert model_noise.model_density(params, parameters) == pytest.approx(1 + 0.08820 + 6, rel=0.002)


# Records

STEP = 1e-5


def white_record(density, seconds=2.0, seed=1):
    rng = np.random.default_rng(seed)
    return density * math.sqrt(0.5 / STEP) * rng.standard_normal(int(round(seconds / STEP)))


@pytest.mark.parametrize("density", [1e-4, 2e-4])
def test_white_record_reads_its_density(density):
    found = math.sqrt(model_noise.floor(white_record(density), STEP, 10e-3, model_noise.BAND))
    assert found == pytest.approx(density, rel=0.1)


def test_floor_fits_out_the_tone():
    values = white_record(1e-4)
    values += 0.7 * np.sin(2 * np.pi * 1e3 * STEP * np.arange(values.size) + 0.3)
    assert math.sqrt(model_noise.floor(values, STEP, 0.1, model_noise.BAND, (1e3,))) == pytest.approx(1e-4, rel=0.1)
    assert model_noise.floor(values, STEP, 0.1, model_noise.BAND) > 4 * 1e-8


def test_line_amplitudes_and_whole_periods():
    t = STEP * np.arange(20000)
    values = 0.5 + 0.7 * np.sin(2 * np.pi * 1e3 * t + 1.0) + 0.1 * np.cos(2 * np.pi * 10e3 * t)
    assert abs(model_noise.line(values, STEP, 1e3)) == pytest.approx(0.7, rel=1e-6)
    assert abs(model_noise.line(values, STEP, 10e3)) == pytest.approx(0.1, rel=1e-6)
    assert abs(model_noise.line(values, STEP, 3e3)) < 1e-9
    with pytest.raises(ValueError):
        model_noise.line(values[:-7], STEP, 1e3)


@pytest.mark.parametrize("values", [np.array([1.0, math.nan] * 2000), np.zeros(10), None])
def test_bad_records_fail(values):
    with pytest.raises((ValueError, TypeError)):
        model_noise.welch(values, STEP, 10e-3)


def test_settled_needs_the_model_step():
    t = model_noise.STEP * (np.arange(100) + 0.5)
    run = SimpleNamespace(t=t, vout=np.arange(100.0))
    assert model_noise.settled(run, t[10]).tolist() == list(range(10, 100))
    run.t = np.delete(t, 50)
    run.vout = np.arange(99.0)
    with pytest.raises(ValueError):
        model_noise.settled(run, t[10])


def test_model_noise_run_reads_its_white_noise(tmp_path, monkeypatch):
    # 8 nV spun and 6 nV post, both white, give 10 nV; a fast closed-loop pole keeps the band flat below
    # 10 kHz, and a plate without offsets leaves no ripple there
    monkeypatch.setattr(model_noise, "NOISE_RUN", {**model_noise.NOISE_RUN, "TSTOP_US": 21000.0})
    monkeypatch.setattr(model_noise, "BAND", (500.0, 8e3))
    params = test_model.quiet_params(F_CLOSED=1e6, VN_SPUN=8e-9, FC_SPUN=0.0, VN_POST=6e-9, FC_POST=0.0,
                                     OFFSET_P1=0.0, OFFSET_P2=0.0, OFFSET_P3=0.0, OFFSET_P4=0.0)
    gain_db, vn = model_noise.model_figures(tmp_path, params, lambda line: None)
    assert gain_db == pytest.approx(60.0, abs=0.3)
    assert vn == pytest.approx(10e-9, rel=0.1)
