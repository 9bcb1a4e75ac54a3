import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))
import measure  # noqa: E402
from signals import PERIOD, carriers, staircase, time_axis  # noqa: E402

T_P1 = 37e-6
FUNDAMENTAL = 4 / math.pi


def hall(t, phase=0.3):
    return 0.7e-3 * np.sin(2 * np.pi * 1e3 * t + phase)


@pytest.fixture(scope="module")
def t():
    return time_axis(4e-3, 0.2e-6, 0.6e-6, T_P1)


# carriers against the phase table

def test_carriers_follow_phase_table():
    middles = T_P1 + (np.arange(4) + 0.5) * PERIOD / 4
    c, q = carriers(middles, T_P1)
    assert list(c) == [1, 1, -1, -1]
    assert list(q) == [1, -1, -1, 1]


# tone gain

@pytest.mark.parametrize("gain", [1000, 500, 1122])
@pytest.mark.parametrize("window", [(1e-3, 2e-3), (1.03e-3, 2.21e-3)])
def test_tone_gain_known(t, gain, window):
    c, q = carriers(t, T_P1)
    vout = gain * hall(t, 0.25) + 0.03 * c - 0.05 * q + 0.1 + 0.02 * t / 1e-3
    expected = 20 * math.log10(gain)
    assert measure.tone_gain_db(t, vout, hall(t), *window) == pytest.approx(expected, abs=0.005)


def test_tone_gain_needs_a_tone(t):
    with pytest.raises(ValueError):
        measure.tone_gain_db(t, np.ones_like(t), np.zeros_like(t), 1e-3, 2e-3)


# ripple components

def test_ripple_known(t):
    c, q = carriers(t, T_P1)
    v = 0.7 * np.sin(2 * np.pi * 1e3 * t) + 0.1 + 30e-3 * c - 12e-3 * q
    in_phase, quadrature = measure.ripple_components(t, v, 1e-3, 2e-3, T_P1)
    assert in_phase == pytest.approx(FUNDAMENTAL * 30e-3, rel=2e-3)
    assert quadrature == pytest.approx(FUNDAMENTAL * -12e-3, rel=2e-3)


def test_ripple_quadratures_not_swapped(t):
    c, q = carriers(t, T_P1)
    in_phase, quadrature = measure.ripple_components(t, 20e-3 * q, 1e-3, 2e-3, T_P1)
    assert abs(in_phase) < 1e-4
    assert quadrature == pytest.approx(FUNDAMENTAL * 20e-3, rel=2e-3)
    in_phase, quadrature = measure.ripple_components(t, 20e-3 * c, 1e-3, 2e-3, T_P1)
    assert in_phase == pytest.approx(FUNDAMENTAL * 20e-3, rel=2e-3)
    assert abs(quadrature) < 1e-4


def test_ripple_half_period_shift_flips_sign(t):
    c, q = carriers(t, T_P1)
    v = 30e-3 * c + 10e-3 * q
    straight = measure.ripple_components(t, v, 1e-3, 2e-3, T_P1)
    shifted = measure.ripple_components(t, v, 1e-3, 2e-3, T_P1 + PERIOD / 2)
    assert straight[0] > 0.03 and straight[1] > 0.01
    assert shifted == pytest.approx((-straight[0], -straight[1]), rel=1e-3)


def test_ripple_tone_slope_does_not_leak(t):
    # two periods across the tone's zero crossing, where it is steepest
    c, _ = carriers(t, T_P1)
    v = 0.7 * np.sin(2 * np.pi * 1e3 * (t - 1.5e-3)) + 2e-3 * c
    t0, t1 = 1.5e-3 - PERIOD, 1.5e-3 + PERIOD
    in_phase, quadrature = measure.ripple_components(t, v, t0, t1, T_P1)
    assert in_phase == pytest.approx(FUNDAMENTAL * 2e-3, rel=0.05)
    assert abs(quadrature) < 0.1e-3

    grid = np.linspace(t0, t1, 4001)
    theta = 2 * np.pi * (grid - T_P1) / PERIOD
    naive = np.linalg.lstsq(np.column_stack([np.ones_like(grid), np.sin(theta), np.cos(theta)]),
                            np.interp(grid, t, v), rcond=None)[0]
    assert math.hypot(naive[1] - FUNDAMENTAL * 2e-3, naive[2]) > 50e-3


def test_ripple_window_of_one_period_refused(t):
    with pytest.raises(ValueError):
        measure.ripple_components(t, np.zeros_like(t), 1e-3, 1e-3 + PERIOD, T_P1)


# suppression

def test_suppression_values():
    result = measure.suppression((71e-3, -10e-3), (0.71e-3, 0.2e-3), 5e-3)
    assert result["in_phase_db"] == pytest.approx(40.0, abs=1e-9)
    assert result["quadrature_db"] == pytest.approx(20 * math.log10(50), abs=1e-9)
    assert result["magnitude_db"] == pytest.approx(20 * math.log10(math.hypot(71, 10) / math.hypot(0.71, 0.2)), abs=1e-9)
    assert result["figure_db"] == pytest.approx(20 * math.log10(50), abs=1e-9)


def test_suppression_picks_lower_in_either_order():
    first = measure.suppression((71e-3, 10e-3), (0.71e-3, 0.2e-3), 5e-3)
    second = measure.suppression((10e-3, 71e-3), (0.2e-3, 0.71e-3), 5e-3)
    assert first["figure_db"] == pytest.approx(20 * math.log10(50))
    assert second["figure_db"] == pytest.approx(20 * math.log10(50))
    assert second["in_phase_db"] == pytest.approx(first["quadrature_db"])
    third = measure.suppression((10e-3, 71e-3), (0.05e-3, 2.0e-3), 5e-3)
    assert third["figure_db"] == pytest.approx(20 * math.log10(71 / 2.0))


def test_suppression_floor_excludes_small_quadrature():
    result = measure.suppression((71e-3, 1e-3), (0.71e-3, 0.9e-3), 5e-3)
    assert result["quadrature_db"] < 1
    assert result["figure_db"] == pytest.approx(40.0)
    assert result["judged"] == ["in_phase"]
    result = measure.suppression((-1e-3, -71e-3), (0.9e-3, 0.071e-3), 5e-3)
    assert result["figure_db"] == pytest.approx(60.0)


@pytest.mark.parametrize("off, on", [
    ((4e-3, 4.9e-3), (1e-4, 1e-4)),
    ((71e-3, float("nan")), (1e-4, 1e-4)),
    ((71e-3,), (1e-4, 1e-4)),
    (None, (1e-4, 1e-4)),
    ((71e-3, 10e-3), (0.0, 1e-4)),
])
def test_suppression_refuses(off, on):
    with pytest.raises(ValueError):
        measure.suppression(off, on, 5e-3)


# settling

def settle_signal(t, amplitudes_mv, first):
    c, q = carriers(t, T_P1)
    amplitude = staircase(t, first, np.array(amplitudes_mv) * 1e-3)
    tone = 0.7 * np.sin(2 * np.pi * 1e3 * t + 1.0)
    drift = 0.3 * np.exp(-t / (10 * PERIOD))
    return amplitude * (0.8 * c + 0.6 * q) + tone + drift


SETTLING = [300, 150, 80, 40, 20, 10, 5, 3, 2.5, 2.2] + [2.0] * 40


def test_settle_known(t):
    first = T_P1 + 2 * PERIOD
    v = settle_signal(t, SETTLING, first)
    # period 8 (2.5 mV) is 1.9 dB out, period 9 (2.2 mV) 0.8 dB in
    assert measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1) == pytest.approx(9.3, abs=1e-6)
    assert measure.settle_periods(t, v, first - 0.9 * PERIOD, T_P1) == pytest.approx(9.9, abs=1e-6)


def test_settle_late_excursion_counts(t):
    first = T_P1 + 2 * PERIOD
    amplitudes = list(SETTLING)
    amplitudes[15] = 2.4
    v = settle_signal(t, amplitudes, first)
    assert measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1) == pytest.approx(16.3, abs=1e-6)


def test_settle_never(t):
    first = T_P1 + 2 * PERIOD
    v = settle_signal(t, [300 * 0.93 ** k for k in range(50)], first)
    with pytest.raises(measure.NotSettledError):
        measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1)


def test_settle_floor_holds_a_scattered_final(t):
    first = T_P1 + 2 * PERIOD
    # cancelled to about 1 mV with 0.2 to 1.7 mV of scatter from period to period
    tail = [1.1, 0.2, 1.2, 1.6, 1.3, 0.5, 0.6, 1.4, 1.7, 1.4] * 4
    v = settle_signal(t, [300, 150, 80, 40, 20, 10, 5, 3.5] + tail, first)
    with pytest.raises(measure.NotSettledError):
        measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1)
    # as fundamentals, 3.5 mV of square is 4.5 mV against a 1.3 mV final: out of a 2 mV floor,
    # while the scatter stays within 1.1 mV of the final
    assert measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1, floor=2e-3) == pytest.approx(8.3, abs=1e-6)
    # a floor half as wide leaves the scatter out
    with pytest.raises(measure.NotSettledError):
        measure.settle_periods(t, v, first - 0.3 * PERIOD, T_P1, floor=1e-3)


def test_settle_negative_floor_fails(t):
    v = settle_signal(t, SETTLING, T_P1 + 2 * PERIOD)
    with pytest.raises(ValueError):
        measure.settle_periods(t, v, T_P1 + 1.7 * PERIOD, T_P1, floor=-1e-3)


def test_settle_record_too_short(t):
    v = settle_signal(t, SETTLING, T_P1)
    with pytest.raises(ValueError):
        measure.settle_periods(t, v, 3.0e-3, T_P1)


# loop-off reference drift

def drifting_ripple(t, t0, change_db, ripple=30e-3):
    """Square ripple whose amplitude changes by change_db from the first period's middle to the last one's."""
    c, q = carriers(t, T_P1)
    middle = t0 + PERIOD / 2
    amplitude = ripple * 10 ** (change_db / 20 * (t - middle) / (9 * PERIOD))
    return amplitude * (0.8 * c + 0.6 * q) + 0.7 * np.sin(2 * np.pi * 1e3 * t + 1.0) + 0.1 + 0.02 * t / 1e-3


@pytest.mark.parametrize("t0", [1e-3, 1.03e-3, 1.517e-3])
@pytest.mark.parametrize("change_db", [-1.0, 1.0])
def test_ripple_drift_known(t, t0, change_db):
    drift = measure.ripple_drift(t, drifting_ripple(t, t0, change_db), t0, t0 + 10 * PERIOD, T_P1)
    assert drift["change_db"] == pytest.approx(change_db, abs=0.05)
    assert drift["first"] == pytest.approx(FUNDAMENTAL * 30e-3, rel=0.005)
    assert drift["last"] == pytest.approx(FUNDAMENTAL * 30e-3 * 10 ** (change_db / 20), rel=0.005)
    assert drift["magnitudes"].size == 10
    assert np.all(np.diff(drift["magnitudes"]) * change_db > 0)


def test_ripple_drift_flat(t):
    drift = measure.ripple_drift(t, drifting_ripple(t, 1.03e-3, 0.0), 1.03e-3, 2.03e-3, T_P1)
    assert abs(drift["change_db"]) < 0.01
    assert np.ptp(drift["magnitudes"]) < 0.002 * drift["first"]


def test_ripple_drift_through_settling(t):
    # the output still settling by 10 mV at the window's start, against 30 mV of square ripple
    t0 = 1.03e-3
    v = drifting_ripple(t, t0, -1.0) + 10e-3 * np.exp(-(t - t0) / (3 * PERIOD))
    assert measure.ripple_drift(t, v, t0, t0 + 10 * PERIOD, T_P1)["change_db"] == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("t1", [1e-3 + 9.5 * PERIOD, 1e-3 + 2 * PERIOD, 1e-3, 1e-3 - 10 * PERIOD, float("nan")])
def test_ripple_drift_window_of_whole_periods(t, t1):
    with pytest.raises(ValueError):
        measure.ripple_drift(t, drifting_ripple(t, 1e-3, 0.0), 1e-3, t1, T_P1)


# power

def test_power_known(t):
    c, q = carriers(t, T_P1)
    i_vdda = 520e-6 + 20e-6 * c
    i_vddd = 15e-6 + 3e-6 * q
    i_plate = 200e-6 + 0 * t
    expected = (320e-6 * 3.3 + 15e-6 * 1.2) * 1e3
    assert measure.power_mw(t, i_vdda, i_vddd, 3.3, 1.2, i_plate, 1e-3, 2e-3) == pytest.approx(expected, rel=1e-6)
    assert measure.power_mw(t, i_vdda, i_vddd, 3.0, 1.08, i_plate, 1e-3, 2e-3) == pytest.approx(
        (320e-6 * 3.0 + 15e-6 * 1.08) * 1e3, rel=1e-6)


def test_power_is_a_time_average():
    # dense samples during a short pulse must not weigh more than its time
    t = np.unique(np.concatenate((np.linspace(0, 1e-3, 101), np.linspace(0.4e-3, 0.5e-3, 1001))))
    i_vdda = 500e-6 + np.where((t > 0.4e-3) & (t < 0.5e-3), 100e-6, 0.0)
    power = measure.power_mw(t, i_vdda, 0 * t, 3.3, 1.2, 200e-6 + 0 * t, 0, 1e-3)
    assert power == pytest.approx((510e-6 - 200e-6) * 3.3 * 1e3, rel=1e-3)


@pytest.mark.parametrize("sign_vdda, sign_plate, plate", [(-1, 1, 200e-6), (1, -1, 200e-6), (1, 1, 600e-6)])
def test_power_refuses_wrong_signs(t, sign_vdda, sign_plate, plate):
    with pytest.raises(ValueError):
        measure.power_mw(t, sign_vdda * 520e-6 + 0 * t, 15e-6 + 0 * t, 3.3, 1.2, sign_plate * plate + 0 * t, 1e-3, 2e-3)


# clipping

def test_clipped(t):
    v = 1.79 * np.sin(2 * np.pi * 1e3 * t)
    assert not measure.clipped(t, v, 1e-3, 2e-3)
    assert measure.clipped(t, v, 1e-3, 2e-3, limit=1.5)
    spike = v.copy()
    spike[np.searchsorted(t, 1.5e-3)] = -1.85
    assert measure.clipped(t, spike, 1e-3, 2e-3)
    assert not measure.clipped(t, spike, 2e-3, 3e-3)


# missing, garbled and short input

def bad_inputs(t):
    v = np.sin(t * 1e4)
    reversed_t = t.copy()
    reversed_t[100], reversed_t[101] = reversed_t[101], reversed_t[100]
    nan = v.copy()
    nan[50] = np.nan
    return [
        (None, v, 1e-3, 2e-3),
        (np.array([]), np.array([]), 1e-3, 2e-3),
        (t, nan, 1e-3, 2e-3),
        (reversed_t, v, 1e-3, 2e-3),
        (t, v[:-1], 1e-3, 2e-3),
        (t, v, 3.5e-3, 4.5e-3),
        (t, v, 2e-3, 1e-3),
        (t, v, 1e-3, float("inf")),
        (t, ["a"] * t.size, 1e-3, 2e-3),
    ]


@pytest.mark.parametrize("case", range(9))
def test_bad_input_fails(t, case):
    series, v, t0, t1 = bad_inputs(t)[case]
    with pytest.raises(ValueError):
        measure.tone_gain_db(series, v, v, t0, t1)
    with pytest.raises(ValueError):
        measure.ripple_components(series, v, t0, t1, T_P1)
    with pytest.raises(ValueError):
        measure.clipped(series, v, t0, t1)
    with pytest.raises(ValueError):
        measure.power_mw(series, v, v, 3.3, 1.2, v, t0, t1)
    with pytest.raises(ValueError):
        measure.settle_periods(series, v, t0, T_P1)
    with pytest.raises(ValueError):
        measure.ripple_drift(series, v, t0, t1, T_P1)


def test_short_windows_fail(t):
    v = np.sin(t * 1e4)
    with pytest.raises(ValueError):
        measure.tone_gain_db(t, v, v, 1e-3, 1.5e-3)
    with pytest.raises(ValueError):
        measure.ripple_components(t, v, 1e-3, 1e-3 + 1.5 * PERIOD, T_P1)
    sparse = np.array([0, 1e-3, 2e-3, 3e-3])
    with pytest.raises(ValueError):
        measure.ripple_components(sparse, sparse, 0, 3e-3, T_P1)


# ngspice data files

def channel_table(t):
    c, _ = carriers(t, T_P1)
    rst_n = np.clip((t - 0.2e-3) / 20e-9, 0, 1) * 1.2
    return [0.7 * np.sin(2 * np.pi * 1e3 * t), hall(t), 1.65 + 1.65 * c, rst_n,
            -520e-6 + 0 * t, -15e-6 + 0 * t, 200e-6 + 0 * t]


def test_read_pairs_and_single_scale(tmp_path, t):
    columns = channel_table(t)
    pairs = tmp_path / "pairs.dat"
    np.savetxt(pairs, np.column_stack([part for column in columns for part in (t, column)]), fmt="%.8e")
    single = tmp_path / "single.dat"
    names = " ".join(["time"] + [f"v{k}" for k in range(7)])
    np.savetxt(single, np.column_stack([t] + columns), fmt="%.8e", header=names, comments=" ")
    for path in (pairs, single):
        time, values = measure.read_wrdata(path, 7)
        assert time.size == t.size and values.shape == (7, t.size)
        assert np.allclose(values[2], columns[2], atol=1e-6)
    run = measure.load_channel_run(pairs, tstop=4e-3)
    assert run.t_p1 == pytest.approx(T_P1 + 39 * PERIOD + 10e-9, abs=1e-12)
    assert run.t_start == pytest.approx(0.2e-3, abs=0.6e-6)
    assert np.mean(run.i_vdda) == pytest.approx(520e-6)
    assert np.mean(run.i_plate) == pytest.approx(200e-6)
    with pytest.raises(ValueError):
        measure.load_channel_run(pairs, tstop=5.5e-3)


@pytest.mark.parametrize("text", [
    "",
    "time v1\n",
    "0 1 0 2\n1e-6 hello 1e-6 3\n",
    "0 1 0 2 0 3\n1e-6 1 1e-6 2\n",
    "0 1 0 2\n1e-6 1 2e-6 2\n2e-6 1 2e-6 2\n",
    "0 1 0 2 0\n1e-6 1 1e-6 2 1e-6\n",
    "0 1 0 nan\n1e-6 1 1e-6 2\n",
    "1e-6 1 1e-6 2\n0 1 0 2\n",
])
def test_garbled_data_fails(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


def test_missing_data_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.dat", 7)


def test_reset_that_falls_again_fails(t):
    rst_n = np.where((t > 0.2e-3) & (t < 0.5e-3), 1.2, 0.0)
    rst_n[t > 1e-3] = 1.2
    assert measure.reset_release(t, rst_n) == pytest.approx(1e-3, abs=0.6e-6)
    rst_n[t > 2e-3] = 0.0
    with pytest.raises(ValueError):
        measure.reset_release(t, rst_n)


def test_carrier_off_period_fails(t):
    c, _ = carriers(t, T_P1, period=80e-6)
    with pytest.raises(ValueError):
        measure.carrier_p1(t, 1.65 + 1.65 * c)
