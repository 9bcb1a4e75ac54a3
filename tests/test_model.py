"""Real-number model: parameter extraction arithmetic, deck rewriting and known answers of Icarus runs."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import model_params  # noqa: E402
import residual  # noqa: E402

def blocks(**changes):
    """Block figures with round values: 60 dB, 10 nS, 2 uS, 20 pF, 1 kHz unity gain."""
    values = {
        "gain": {"gain_db": 60.0, "bw_hz": 50e3},
        "loop": {"unity_in_phase_hz": 1e3, "unity_quadrature_hz": 2e3, "dc_i_db": 100.0, "dc_q_db": 80.0},
        "sense": {"gm_i_ns": 10.0, "error_i_pa": 3.0, "error_q_pa": -5.0},
        "integrator": {"c_int_pf": 20.0},
        "feedback": {"gm_us": 2.0, "full_scale_ua": 2.5},
        "offset": {"null_input_mv": 1.0, "chopped_current_na": 5.0},
        "blank": {"blank_unity_hz": 300e3},
        "plate": {"offset_p1_uv": -2600.0, "offset_p2_uv": -2500.0, "offset_p3_uv": -2600.0, "offset_p4_uv": -2500.0,
                  "hall_p1_uv": 700.0, "hall_p2_uv": 700.0, "hall_p3_uv": -700.0, "hall_p4_uv": -700.0,
                  "hall_ref_uv": 700.0, "plate_drop_v": 0.66},
    }
    for key, value in changes.items():
        block, figure = key.split("__")
        values[block][figure] = value
    return values


def test_derive_known_values():
    params = model_params.derive(blocks())
    assert params["GAIN"] == pytest.approx(1000.0)
    # one pole 3 dB below 60 dB sits where 57 dB is reached, to 0.25%
    assert params["F_CLOSED"] == pytest.approx(50e3 / math.sqrt((1000 / 10 ** (57 / 20)) ** 2 - 1))
    assert params["C_INT"] == pytest.approx(20e-12)
    assert params["GM1_I"] == pytest.approx(10e-9 * 1000 * 2e-6 / (2 * math.pi * 1e3 * 20e-12))
    assert params["GM1_Q"] == pytest.approx(params["GM1_I"] / 2)
    assert params["A_INT_I"] == pytest.approx(1e5) and params["A_INT_Q"] == pytest.approx(1e4)
    assert params["I_ERR_I"] == pytest.approx(3e-12) and params["I_ERR_Q"] == pytest.approx(-5e-12)
    assert params["I_OS1"] == pytest.approx(2e-9)
    assert params["OFFSET_P2"] == pytest.approx(-2.5e-3) and params["HALL_P3"] == pytest.approx(-700e-6)
    assert params["F_BLANKED"] == pytest.approx(300e3)


def test_fit_core_recovers_offset_and_steps():
    import numpy as np
    params = model_params.derive(blocks())
    modelled = np.linspace(-0.1, 0.1, 64)
    offset, step_180, step_90 = 17e-6, 1.8e-6, -1.2e-6
    carrier = np.repeat([1, 1, -1, -1], 16)
    transistor = modelled + carrier * 1000 * offset
    for phase, (first, step) in enumerate(((12, step_180), (14, step_90), (12, step_180), (14, step_90))):
        transistor[16 * phase + first:16 * phase + 16] += carrier[16 * phase] * 1000 * step
    fitted = model_params.fit_core(params, transistor, modelled, lambda line: None)
    assert fitted["I_OS1"] - params["I_OS1"] == pytest.approx(offset * params["GM1_I"], rel=1e-6)
    assert fitted["V_BLANK_180"] == pytest.approx(step_180, rel=1e-6)
    assert fitted["V_BLANK_90"] == pytest.approx(step_90, rel=1e-6)
    # the steps swapped between the boundaries come back swapped
    swapped = modelled + carrier * 1000 * offset
    for phase, (first, step) in enumerate(((12, step_90), (14, step_180), (12, step_90), (14, step_180))):
        swapped[16 * phase + first:16 * phase + 16] += carrier[16 * phase] * 1000 * step
    refitted = model_params.fit_core(params, swapped, modelled, lambda line: None)
    assert refitted["V_BLANK_180"] == pytest.approx(step_90, rel=1e-6)


def test_shape_means_each_tick():
    import numpy as np
    t = np.linspace(0, 300e-6, 30001)
    v = np.floor((t % 100e-6) / (100e-6 / 64))
    # ticks counted from a P1 edge at 50 us: the record's tick 32 is the shape's tick 0
    means = model_params.shape(t, v, 50e-6, 60e-6, 260e-6)
    assert means[0] == pytest.approx(32, abs=0.05) and means[31] == pytest.approx(63, abs=0.05)
    assert means[32] == pytest.approx(0, abs=0.05)
    with pytest.raises(model_params.ParameterError):
        model_params.shape(t, v, 50e-6, 60e-6, 210e-6)
    with pytest.raises(model_params.ParameterError):
        model_params.shape(t, v, 50e-6, 250e-6, 350e-6)


def test_derive_follows_each_input():
    base = model_params.derive(blocks())
    assert model_params.derive(blocks(offset__null_input_mv=-1.0))["I_OS1"] == pytest.approx(-base["I_OS1"])
    assert model_params.derive(blocks(integrator__c_int_pf=10.0))["C_INT"] == pytest.approx(base["C_INT"] / 2)
    assert model_params.derive(blocks(sense__gm_i_ns=20.0))["GM1_I"] == pytest.approx(base["GM1_I"] * 2)
    assert model_params.derive(blocks(loop__unity_in_phase_hz=2e3))["GM1_I"] == pytest.approx(base["GM1_I"] / 2)
    assert model_params.derive(blocks(gain__gain_db=66.0))["GAIN"] == pytest.approx(10 ** (66 / 20))


@pytest.mark.parametrize("change", [{"gain__gain_db": 56.0}, {"loop__unity_in_phase_hz": 0.0},
                                    {"integrator__c_int_pf": 0.0}])
def test_derive_refuses_bad_figures(change):
    with pytest.raises(model_params.ParameterError):
        model_params.derive(blocks(**change))


def test_derive_missing_block_fails():
    values = blocks()
    del values["offset"]
    with pytest.raises(KeyError):
        model_params.derive(values)


def test_figures_and_deck_text(tmp_path):
    text = "gain_db             =  5.95e+01\nnoise line\nvn_nv = 12\nbad = 1.2.3\ngain_db = 1\n"
    assert model_params.figures(text) == {"gain_db": 59.5, "vn_nv": 12.0}
    deck = tmp_path / "benches/leaf/x.sp"
    deck.parent.mkdir(parents=True)
    (tmp_path / "benches/lib").mkdir()
    deck.write_text("title line\n.param vdd=3.3 vddd=1.2\n.param cst=1\n.include ../lib/corner_tt.spice\n"
                    ".include build/netlist/stage1.spice\n.include ../../spice/lacspin_core.spice\n"
                    ".include ../lib/plate.spice\nR1 a 0 1k\n.end\n")
    text = model_params.deck_text(deck, "HEADER")
    lines = text.splitlines()
    assert lines[:2] == ["title line", "HEADER"]
    assert ".param cst=1" in lines and "R1 a 0 1k" in lines
    assert f'.include "{(tmp_path / "benches/lib/plate.spice").resolve()}"' in lines
    assert "vdd=3.3" not in text and "corner_tt" not in text and "netlist" not in text and "lacspin_core" not in text


def test_failed_deck_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'gain_db = 59'\necho 'Error: unknown subckt: x1'\n")
    fake.chmod(0o755)
    with pytest.raises(model_params.ParameterError, match="exit 0, Error"):
        model_params.run_deck("gain", "benches/gain.sp", ("gain_db",), tmp_path, "* header", str(fake))
    fake.write_text("#!/bin/sh\necho 'gain_db = 59'\n")
    with pytest.raises(model_params.ParameterError, match="no bw_hz"):
        model_params.run_deck("gain", "benches/gain.sp", ("gain_db", "bw_hz"), tmp_path, "* header", str(fake))
    fake.write_text("#!/bin/sh\nexit 3\n")
    with pytest.raises(model_params.ParameterError, match="exit 3"):
        model_params.run_deck("gain", "benches/gain.sp", (), tmp_path, "* header", str(fake))


def quiet_params(**changes):
    params = {name: value for name, value in model_params.derive(blocks()).items()}
    params.update(I_ERR_I=0.0, I_ERR_Q=0.0, I_OS1=0.0)
    params.update(changes)
    return params


def ripple(tmp_path, params, name="on", **bench):
    run = model.run(tmp_path / name, params, {**model.RUNS[name], **bench})
    t0, t1 = model.measure.measured_window(run, 10)
    return run, model.measure.ripple_components(run.t, run.vout, t0, t1, run.t_p1)


@pytest.mark.parametrize("gain", [1000.0, 500.0])
def test_tone_gain(tmp_path, gain):
    run = model.run(tmp_path, quiet_params(GAIN=gain), model.RUNS["off"])
    t0, t1 = model.measure.measured_window(run, 10)
    assert model.measure.tone_gain_db(run.t, run.vout, run.vhall, t0, t1) == pytest.approx(
        20 * math.log10(gain), abs=0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_plate_remainder_is_quadrature(tmp_path, sign):
    # P2 and P4 read 50 uV high, and the ties store P4's value, so the input is -50 uV in P1 and P3
    # and zero in P2 and P4: after the demodulator, -50 mV in P1 and +50 mV in P3, whose fundamental
    # is 2 sqrt(2)/pi of that at -45 degrees, turned by the 50 kHz closed-loop pole
    remainder = 50e-6
    params = quiet_params(OFFSET_P1=0.0, OFFSET_P3=0.0, OFFSET_P2=sign * remainder, OFFSET_P4=sign * remainder)
    _, (in_phase, quadrature) = ripple(tmp_path, params, "off")
    pole = complex(1, 10e3 / params["F_CLOSED"])
    expected = complex(-1, -1) * sign * 2 / math.pi * 1000 * remainder / pole
    assert in_phase == pytest.approx(expected.real, rel=0.1)
    assert quadrature == pytest.approx(expected.imag, rel=0.1)


@pytest.mark.parametrize("error", [100e-12, 200e-12])
def test_error_current_sets_loop_on_ripple(tmp_path, error):
    # the loop settles where the sensed ripple cancels the error: a c-shaped square of I_err/gm_s
    _, (in_phase, quadrature) = ripple(tmp_path, quiet_params(I_ERR_I=error))
    assert abs(in_phase) == pytest.approx(4 / math.pi * error / 10e-9, rel=0.15)
    assert abs(quadrature) < 0.2 * abs(in_phase)


def test_loop_suppresses_first_stage_offset(tmp_path):
    params = quiet_params(I_OS1=2e-9)
    _, off = ripple(tmp_path, params, "off")
    _, on = ripple(tmp_path, params, "on")
    assert math.hypot(*off) > 1000 * math.hypot(*on)


def test_garbled_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path, quiet_params(GAIN="large"), model.RUNS["off"])


def test_residual_refers_to_the_plate(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "extract", lambda folder, header, log, **options: quiet_params(I_ERR_I=100e-12))
    value = residual.residual(tmp_path, lambda line: None)
    assert value == pytest.approx(4 / math.pi * 100e-12 / 10e-9 / 1000 * 1e6, rel=0.15)


def test_nominal_header_swaps_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
                      ".option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = f'.include "{header.resolve()}"\n.include "/x/cells.spice"'
    swapped = model_params.nominal_header(lines, tmp_path / "run")
    copy = (tmp_path / "run/header_nominal.spice").read_text()
    assert copy == ".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.option seed=3\n"
    assert str(header.resolve()) not in swapped and "cells.spice" in swapped
    with pytest.raises(model_params.ParameterError):
        model_params.nominal_header('.include "/elsewhere.spice"', tmp_path / "run")
