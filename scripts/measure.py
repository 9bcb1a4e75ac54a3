#!/usr/bin/env python3
"""Waveform measurements of the whole-channel transient."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPIN_PERIOD = 100e-6
TONE = 1e3
# the square ripple's odd harmonics to 15 keep it from biasing the tone and the drift
SPIN_HARMONICS = (1, 2, 3, 5, 7, 9, 11, 13, 15)
POINTS_PER_PERIOD = 2000
SAMPLES_PER_PERIOD = 20
TONE_HARMONICS = 5
CHANNEL_VECTORS = ("vout", "vhall", "carrier", "rst_n", "i_vdda", "i_vddd", "i_plate")


class NotSettledError(ValueError):
    """The 10 kHz component is still moving in the record's final periods."""

    def __init__(self, message, magnitudes=None, final=None):
        super().__init__(message)
        self.magnitudes = magnitudes
        self.final = final


# Input checks

def _record(t, *signals):
    if t is None or any(signal is None for signal in signals):
        raise ValueError("missing waveform")
    try:
        t = np.asarray(t, dtype=float)
        signals = [np.asarray(signal, dtype=float) for signal in signals]
    except (TypeError, ValueError) as error:
        raise ValueError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time vector is empty or too short")
    for signal in signals:
        if signal.shape != t.shape:
            raise ValueError(f"waveform has {signal.size} samples against {t.size} time points")
    for vector in (t, *signals):
        if not np.all(np.isfinite(vector)):
            raise ValueError("waveform holds non-finite samples")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"time is not monotonic (it falls at t = {t[1:][steps < 0][0]:.9g} s)")
    if t[-1] <= t[0]:
        raise ValueError("time vector spans no time")
    return (t, *signals)


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is missing or not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _scalar(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive")
    return value


def _window(t, t0, t1, min_span=0.0, min_samples=4, min_rate=0.0):
    t0, t1 = _scalar(t0, "window start"), _scalar(t1, "window end")
    slack = 1e-9 * max(abs(t[0]), abs(t[-1]), t1 - t0)
    if not t1 > t0:
        raise ValueError(f"window [{t0:.9g}, {t1:.9g}] is empty")
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.9g}, {t1:.9g}] leaves the record [{t[0]:.9g}, {t[-1]:.9g}]")
    if t1 - t0 < min_span * (1 - 1e-6):
        raise ValueError(f"window of {t1 - t0:.6g} s is shorter than {min_span:.6g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    min_samples = max(min_samples, math.ceil(min_rate * (t1 - t0) * (1 - 1e-6)))
    if inside < min_samples:
        raise ValueError(f"window holds {inside} samples, fewer than {min_samples}")
    return max(t0, t[0]), min(t1, t[-1])


# Uniform grid and fit basis

def _grid(t0, t1, step):
    count = max(int(math.ceil((t1 - t0) / step - 1e-9)), 16)
    return t0 + (np.arange(count) + 0.5) * (t1 - t0) / count


def _drift_columns(grid):
    return [np.ones_like(grid), (grid - grid.mean()) / (grid[-1] - grid[0])]


def _tone_columns(grid, f):
    phase = 2 * np.pi * f * grid
    return [np.sin(phase), np.cos(phase)]


def _spin_columns(grid, t_p1, period):
    """sin and cos of n theta, theta = 2 pi (t - t_p1) / period; n = 1 gives c's and q's fundamentals."""
    theta = 2 * np.pi * np.mod(grid - t_p1, period) / period
    columns = []
    for n in SPIN_HARMONICS:
        columns += [np.sin(n * theta), np.cos(n * theta)]
    return columns


def _fit(columns, values):
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("fit basis is degenerate over this window")
    return coefficients


def _period_magnitudes(grid, values, count, t_p1, period):
    """10 kHz magnitude of each of count whole periods on a uniform grid, the tone already removed."""
    per_period = grid.size // count
    values = values.reshape(count, per_period)

    # drift from neighbouring means
    local = grid[:per_period]
    ramp = (local - local.mean()) / period
    values = values - np.outer(np.gradient(values.mean(axis=1)), ramp)

    # one fit per period, all on the same basis
    basis = np.column_stack([np.ones(per_period)] + _spin_columns(local, t_p1, period))
    solved = np.linalg.pinv(basis) @ values.T
    return np.hypot(solved[1], solved[2])


def time_mean(t, v, t0, t1):
    """Time average of the piecewise-linear waveform over [t0, t1]."""
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t1 - t0))


# Figures

def tone_gain_db(t, vout, vin, t0, t1, f=TONE, period=SPIN_PERIOD):
    """Gain of the tone at f from vin to vout in dB, each fitted to DC, a linear drift, the tone and the spin harmonics."""
    t, vout, vin = _record(t, vout, vin)
    f, period = _positive(f, "tone frequency"), _positive(period, "spin period")
    t0, t1 = _window(t, t0, t1, min_span=1 / f, min_rate=SAMPLES_PER_PERIOD / period)
    grid = _grid(t0, t1, min(period, 1 / f) / POINTS_PER_PERIOD)
    columns = _drift_columns(grid) + _tone_columns(grid, f) + _spin_columns(grid, t0, period)
    amplitudes = []
    for v in (vout, vin):
        coefficients = _fit(columns, np.interp(grid, t, v))
        amplitudes.append(math.hypot(coefficients[2], coefficients[3]))
    if amplitudes[1] == 0:
        raise ValueError("reference carries no tone")
    if amplitudes[0] == 0:
        raise ValueError("output carries no tone")
    return 20 * math.log10(amplitudes[0] / amplitudes[1])


def ripple_components(t, v, t0, t1, t_p1, period=SPIN_PERIOD, f=TONE):
    """Signed amplitudes (in_phase, quadrature) of sin(theta) and cos(theta), theta = 2 pi (t - t_p1) / period.

    c (+1 in P1 and P2) has the fundamental (4/pi) sin(theta) and q (+1 in P1 and P4) has (4/pi) cos(theta),
    so a square ripple A c(t) reads in_phase = 4 A / pi. DC, a linear drift, the tone at f and the spin
    harmonics in SPIN_HARMONICS are fitted jointly. The window must hold two spin periods at least: over a single
    period the tone's slope cannot be told from the square ripple's higher harmonics.
    """
    t, v = _record(t, v)
    t_p1, period, f = _scalar(t_p1, "P1 start"), _positive(period, "spin period"), _positive(f, "tone frequency")
    t0, t1 = _window(t, t0, t1, min_span=2 * period, min_rate=SAMPLES_PER_PERIOD / period)
    grid = _grid(t0, t1, period / POINTS_PER_PERIOD)
    columns = _drift_columns(grid) + _tone_columns(grid, f) + _spin_columns(grid, t_p1, period)
    coefficients = _fit(columns, np.interp(grid, t, v))
    return float(coefficients[4]), float(coefficients[5])


def suppression(off, on, floor):
    """Loop-off over loop-on ripple: vector magnitudes, each quadrature, and the lower of those above the floor."""
    floor = _scalar(floor, "floor")
    if floor < 0:
        raise ValueError("floor must not be negative")
    try:
        off = [_scalar(value, "loop-off component") for value in off]
        on = [_scalar(value, "loop-on component") for value in on]
    except TypeError:
        raise ValueError("components must be (in_phase, quadrature) pairs") from None
    if len(off) != 2 or len(on) != 2:
        raise ValueError("components must be (in_phase, quadrature) pairs")
    if 0 in on:
        raise ValueError("a loop-on component is exactly zero")
    ratios = [20 * math.log10(abs(a) / abs(b)) if a else -math.inf for a, b in zip(off, on)]
    judged = [ratio for ratio, a in zip(ratios, off) if abs(a) >= floor]
    if not judged:
        raise ValueError(f"no quadrature reaches {floor * 1e3:.3g} mV with the loop off")
    return {
        "magnitude_db": 20 * math.log10(math.hypot(*off) / math.hypot(*on)),
        "in_phase_db": ratios[0],
        "quadrature_db": ratios[1],
        "figure_db": min(judged),
        "judged": [name for name, a in zip(("in_phase", "quadrature"), off) if abs(a) >= floor],
    }


def first_period_start(t_start, t_p1, period=SPIN_PERIOD):
    """Start of the first whole spin period at or after t_start, on the P1 grid through t_p1."""
    return t_p1 + math.ceil((t_start - t_p1) / period - 1e-6) * period


def settle_record(t, v, t_start, t_p1, period=SPIN_PERIOD, final_periods=10, f=TONE, tolerance_db=1.0,
                  floor=0.0):
    """Per-period 10 kHz magnitudes from the first P1 at or after t_start, and the settling count.

    A period is settled when its magnitude lies within tolerance_db of the final one, or within floor
    of it: a loop that cancels the ripple down to the per-period measurement's own scatter has a final
    value that no band in dB can hold.

    The tone is fitted once over the final periods (jointly with DC, drift and the spin harmonics) and
    subtracted from the whole record. Each period then gets its own DC and spin harmonics, which are
    orthogonal over one period. A slope fitted inside one period would trade off against the square
    ripple's higher harmonics, so drift is taken instead from the neighbouring periods' means.
    """
    t, v = _record(t, v)
    t_start, t_p1 = _scalar(t_start, "start"), _scalar(t_p1, "P1 start")
    period, f = _positive(period, "spin period"), _positive(f, "tone frequency")
    final_periods = _scalar(final_periods, "final_periods")
    if final_periods != int(final_periods) or final_periods < 1:
        raise ValueError("final_periods must be a whole number of periods, 1 or more")
    final_periods = int(final_periods)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:.9g} s lies outside the record")

    first = first_period_start(t_start, t_p1, period)
    count = int(math.floor((t[-1] - first) / period + 1e-9))
    if count <= final_periods:
        raise ValueError(f"record holds {max(count, 0)} whole periods after the start, {final_periods} are kept as final")
    _window(t, first, first + count * period, min_samples=SAMPLES_PER_PERIOD * count)
    per_period = POINTS_PER_PERIOD
    grid = first + (np.arange(count * per_period) + 0.5) * period / per_period
    values = np.interp(grid, t, v)

    # tone and its first harmonics from the final periods
    tail = slice((count - final_periods) * per_period, None)
    tone = [column for n in range(1, TONE_HARMONICS + 1) for column in _tone_columns(grid, n * f)]
    spin = _spin_columns(grid, t_p1, period)
    coefficients = _fit(_drift_columns(grid[tail]) + [c[tail] for c in tone + spin], values[tail])
    values = values - sum(k * column for k, column in zip(coefficients[2:2 + len(tone)], tone))
    magnitudes = _period_magnitudes(grid, values, count, t_p1, period)

    final = float(np.mean(magnitudes[-final_periods:]))
    if final <= 0:
        raise ValueError("final 10 kHz component is zero")
    floor = _scalar(floor, "floor")
    if floor < 0:
        raise ValueError("floor must not be negative")
    with np.errstate(divide="ignore"):
        inside = (np.abs(20 * np.log10(magnitudes / final)) <= tolerance_db) | (np.abs(magnitudes - final) <= floor)
    settled = count
    while settled > 0 and inside[settled - 1]:
        settled -= 1
    if settled > count - final_periods:
        raise NotSettledError(
            f"10 kHz component is not within {tolerance_db:g} dB of its final {final * 1e3:.4g} mV "
            f"over the last {final_periods} periods", magnitudes, final)
    return {
        "periods": (first + settled * period - t_start) / period,
        "first_period": first,
        "magnitudes": magnitudes,
        "final": final,
    }


def settle_periods(t, v, t_start, t_p1, period=SPIN_PERIOD, final_periods=10, f=TONE, tolerance_db=1.0, floor=0.0):
    """Periods from t_start to the start of the first period from which every period stays within 1 dB of final."""
    return settle_record(t, v, t_start, t_p1, period, final_periods, f, tolerance_db, floor)["periods"]


def ripple_drift(t, v, t0, t1, t_p1, period=SPIN_PERIOD, f=TONE):
    """10 kHz magnitude of each whole period in [t0, t1], and the change from the first period to the last.

    Each period is measured as in settle_record, with the tone fitted over the whole window. A single
    period holds a tenth of the tone, so any error in the fitted tone lands in the first and last
    periods, and the fit differs in two ways. The ripple may grow or shrink across the window, so the
    spin harmonics are also fitted times a ramp: without them the tone takes up part of a changing
    ripple, and a 1 dB decay reads 0.85 to 0.91 dB. The drift is fitted to second order, so that the
    output's own settling after the release does not bend the tone.
    """
    t, v = _record(t, v)
    t_p1, period, f = _scalar(t_p1, "P1 start"), _positive(period, "spin period"), _positive(f, "tone frequency")
    t0, t1 = _scalar(t0, "window start"), _scalar(t1, "window end")
    count = round((t1 - t0) / period)
    if count < 3 or abs(t1 - t0 - count * period) > 1e-6 * period:
        raise ValueError(f"window of {(t1 - t0) / period:.6g} periods is not 3 or more whole periods")
    _window(t, t0, t1, min_samples=SAMPLES_PER_PERIOD * count)
    grid = t0 + (np.arange(count * POINTS_PER_PERIOD) + 0.5) * period / POINTS_PER_PERIOD
    values = np.interp(grid, t, v)

    # tone and its first harmonics over the window
    tone = [column for n in range(1, TONE_HARMONICS + 1) for column in _tone_columns(grid, n * f)]
    spin = _spin_columns(grid, t_p1, period)
    drift = _drift_columns(grid)
    drift.append(drift[1] ** 2)
    change = [column * drift[1] for column in spin]
    coefficients = _fit(drift + tone + spin + change, values)
    values = values - sum(k * column for k, column in zip(coefficients[3:3 + len(tone)], tone))

    magnitudes = _period_magnitudes(grid, values, count, t_p1, period)
    first, last = float(magnitudes[0]), float(magnitudes[-1])
    if first <= 0 or last <= 0:
        raise ValueError("the first or last period carries no 10 kHz component")
    return {"magnitudes": magnitudes, "first": first, "last": last, "change_db": 20 * math.log10(last / first)}


def power_mw(t, i_vdda, i_vddd, vdda, vddd, i_plate, t0, t1):
    """Mean power of both supplies over [t0, t1] less vdda times the mean plate current, in mW."""
    t, i_vdda, i_vddd, i_plate = _record(t, i_vdda, i_vddd, i_plate)
    vdda, vddd = _scalar(vdda, "vdda"), _scalar(vddd, "vddd")
    if vdda <= 0 or vddd <= 0:
        raise ValueError("supply voltages must be positive")
    t0, t1 = _window(t, t0, t1, min_samples=2)
    analog, digital, plate = (time_mean(t, i, t0, t1) for i in (i_vdda, i_vddd, i_plate))
    if analog <= 0 or digital < 0 or plate < 0:
        raise ValueError("supply and plate currents must flow out of the supplies (positive)")
    if plate > analog:
        raise ValueError(f"plate current {plate * 1e6:.4g} uA exceeds the vdda current {analog * 1e6:.4g} uA")
    return ((analog - plate) * vdda + digital * vddd) * 1e3


def clipped(t, v, t0, t1, limit=1.8):
    """True when |v| exceeds limit at any sample in [t0, t1] or at the window's edges."""
    t, v = _record(t, v)
    limit = _scalar(limit, "limit")
    t0, t1 = _window(t, t0, t1, min_samples=1)
    inside = (t >= t0) & (t <= t1)
    edges = np.interp([t0, t1], t, v)
    return bool(np.any(np.abs(v[inside]) > limit) or np.any(np.abs(edges) > limit))


# ngspice data

def read_wrdata(path, vectors):
    """Time and vectors from an ngspice wrdata file, as x,y pairs per vector or with one shared scale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"data file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"data file {path} is empty")
    if lines[0].split()[0].lower() == "time":
        lines = lines[1:]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines], dtype=float)
    except ValueError as error:
        raise ValueError(f"data file {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2:
        raise ValueError(f"data file {path} is garbled or too short")
    columns = table.shape[1]
    if columns == 2 * vectors:
        scale = table[:, 0::2]
        if not np.allclose(scale, scale[:, :1], rtol=1e-7, atol=1e-15):
            raise ValueError(f"data file {path} has scales that disagree between vectors")
        values = table[:, 1::2]
    elif columns == vectors + 1:
        values = table[:, 1:]
    else:
        raise ValueError(f"data file {path} has {columns} columns, expected {2 * vectors} or {vectors + 1}")
    t = table[:, 0]
    _record(t, *values.T)
    return t, values.T


def rising_edges(t, v, threshold):
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def carrier_p1(t, carrier, period=SPIN_PERIOD, check_periods=10):
    """Rising edge of carrier c (the start of P1) last in the record, after checking that it spins at period."""
    t, carrier = _record(t, carrier)
    tail = t >= t[-1] - check_periods * period
    low, high = float(np.min(carrier[tail])), float(np.max(carrier[tail]))
    if high - low < 1.0:
        raise ValueError(f"carrier swings {high - low:.3g} V over the last {check_periods} periods")
    edges = rising_edges(t, carrier, (low + high) / 2)
    edges = edges[edges >= t[-1] - check_periods * period]
    if edges.size < check_periods - 1:
        raise ValueError(f"carrier has {edges.size} rising edges in the last {check_periods} periods")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise ValueError("carrier does not repeat at the spin period")
    return float(edges[-1])


def reset_release(t, rst_n):
    """Last rising crossing of rst_n through half its high level; rst_n must stay high after it."""
    t, rst_n = _record(t, rst_n)
    high = float(np.max(rst_n))
    if high - float(np.min(rst_n)) < 0.5:
        raise ValueError("rst_n never toggles")
    threshold = high / 2
    edges = rising_edges(t, rst_n, threshold)
    if edges.size == 0:
        raise ValueError("rst_n never rises")
    if np.any(rst_n[t > edges[-1]] < threshold):
        raise ValueError("rst_n falls again after its release")
    return float(edges[-1])


@dataclass
class ChannelRun:
    """One whole-channel run; supply currents positive out of the supplies."""
    t: np.ndarray
    vout: np.ndarray
    vhall: np.ndarray
    carrier: np.ndarray
    rst_n: np.ndarray
    i_vdda: np.ndarray
    i_vddd: np.ndarray
    i_plate: np.ndarray
    t_p1: float
    t_start: float


def load_channel_run(path, tstop=None, period=SPIN_PERIOD):
    """Read a channel data file written by wrdata with the vectors in CHANNEL_VECTORS order.

    ngspice gives a source's current into its positive node, so a supply that delivers reads
    negative and is negated here. The plate current's sign follows its sense source's orientation
    and is taken so that its mean is positive.
    """
    t, values = read_wrdata(path, len(CHANNEL_VECTORS))
    if tstop is not None and t[-1] < float(tstop) * (1 - 1e-4):
        raise ValueError(f"data file {path} ends at {t[-1]:.6g} s, before the stop time {float(tstop):.6g} s")
    vectors = dict(zip(CHANNEL_VECTORS, values))
    plate = vectors["i_plate"]
    return ChannelRun(
        t=t, vout=vectors["vout"], vhall=vectors["vhall"], carrier=vectors["carrier"], rst_n=vectors["rst_n"],
        i_vdda=-vectors["i_vdda"], i_vddd=-vectors["i_vddd"], i_plate=plate if np.mean(plate) >= 0 else -plate,
        t_p1=carrier_p1(t, vectors["carrier"], period), t_start=reset_release(t, vectors["rst_n"]))


def measured_window(run, periods=10, period=SPIN_PERIOD):
    """The last whole periods of a run; it must begin after the reset release."""
    t1 = float(run.t[-1])
    t0 = t1 - periods * period
    if t0 < run.t_start:
        raise ValueError(f"measured window starts at {t0:.6g} s, before rst_n rises at {run.t_start:.6g} s")
    return t0, t1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure one whole-channel run from its wrdata file.")
    parser.add_argument("data")
    parser.add_argument("--vdda", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--periods", type=int, default=10, help="spin periods in the measured window")
    args = parser.parse_args(argv)
    try:
        run = load_channel_run(args.data)
        t0, t1 = measured_window(run, args.periods)
        in_phase, quadrature = ripple_components(run.t, run.vout, t0, t1, run.t_p1)
        print(f"tone_gain_db = {tone_gain_db(run.t, run.vout, run.vhall, t0, t1):.4f}")
        print(f"ripple_in_phase_mv = {in_phase * 1e3:.4f}")
        print(f"ripple_quadrature_mv = {quadrature * 1e3:.4f}")
        print(f"clipped = {int(clipped(run.t, run.vout, t0, t1))}")
        print(f"power_mw = {power_mw(run.t, run.i_vdda, run.i_vddd, args.vdda, args.vddd, run.i_plate, t0, t1):.4f}")
        try:
            print(f"settle_periods = {settle_periods(run.t, run.vout, run.t_start, run.t_p1):.2f}")
        except NotSettledError as error:
            print(f"not settled: {error}", file=sys.stderr)
    except ValueError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
