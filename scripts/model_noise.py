#!/usr/bin/env python3
"""Noise parameters of the real-number model from the held .noise sweep, and the model's own gain and noise."""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import noise_estimate  # noqa: E402
import noise_groups  # noqa: E402
from noise_groups import DOMAINS, PLATE, SPUN  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/noise.sp"
DUT = ("xctrl", "xdut")
PLATE_INSTANCE = "xplate"
SWEEP = "noise_sweep.raw"
SWEEP_PARAMETERS = "noise_parameters.txt"
POST = "post"

# model step: the clock tick over sixteen
STEP = 1562.5e-9 / 16
# noise run: loop off and no tone, 100 ms measured after the first millisecond
NO_TONE = {"HALL_P1": 0.0, "HALL_P2": 0.0, "HALL_P3": 0.0, "HALL_P4": 0.0, "HALL_REF": 0.0}
NOISE_RUN = {"RRL_EN": 0, "TSTOP_US": 101000.0, "RELEASE_DEG": 0.0, **NO_TONE}
SETTLED = 1e-3
SEGMENT = 10e-3
# The mean of a 1/f density over the octave from 693 Hz equals its value at 1 kHz.
BAND = (1e3 * math.log(2), 2e3 * math.log(2))
GUARD_BINS = 2


# Parameters from the held sweep

def domain_spectra(spectra, domains=DOMAINS):
    """Input-referred density squared of the model's two domains: the spun groups, and the others less the plate."""
    result = {SPUN: {}, POST: {}}
    for group, spectrum in spectra.items():
        if group not in domains:
            raise ValueError(f"group {group} has no domain")
        if domains[group] == PLATE:
            continue
        target = result[SPUN if domains[group] == SPUN else POST]
        for frequency, value in spectrum.items():
            target[frequency] = target.get(frequency, 0.0) + value
    for name, spectrum in result.items():
        if not spectrum:
            raise ValueError(f"no group in the {name} domain")
    return result


def white_and_corner(spectrum, low, high, added=0.0):
    """White density and 1/f corner from S(f) = w^2 (1 + fc/f) at LOW and HIGH, with ADDED white density squared.

    The point at HIGH still holds fc/HIGH of 1/f, which is taken out of the white level.
    """
    if not 0 < low < high:
        raise ValueError(f"corner frequency {low:g} Hz is not below the white one {high:g} Hz")
    flicker = (noise_estimate.at(spectrum, low) - noise_estimate.at(spectrum, high)) / (1 / low - 1 / high)
    if flicker < 0:
        raise ValueError(f"density falls from {high:g} Hz to {low:g} Hz, so it holds no 1/f corner")
    white = noise_estimate.at(spectrum, high) - flicker / high + added
    if not math.isfinite(white) or white <= 0:
        raise ValueError("no white level left once the 1/f is taken out")
    return math.sqrt(white), flicker / white


def derive(spectra, parameters):
    """The model's VN_SPUN, FC_SPUN, VN_POST and FC_POST, and the noise estimate they come with."""
    signal = parameters["signal_frequency"]
    top = parameters["last_harmonic"] * parameters["spin_frequency"] + signal
    estimate = noise_estimate.estimate(spectra, parameters)
    domains = domain_spectra(spectra)
    vn_spun, fc_spun = white_and_corner(domains[SPUN], signal, top)
    # the read switches' part of the blanking sample is held like a signal sample, so it reaches the
    # output unchopped
    vn_post, fc_post = white_and_corner(domains[POST], signal, top, estimate["blanking_switches"])
    params = {"VN_SPUN": vn_spun, "FC_SPUN": fc_spun, "VN_POST": vn_post, "FC_POST": fc_post}
    return params, estimate


def model_density(params, parameters):
    """Density squared that the model should show at the signal frequency: spun 1/f folded, as the estimate folds it."""
    signal, spin = parameters["signal_frequency"], parameters["spin_frequency"]
    last = int(parameters["last_harmonic"])
    flicker = params["VN_SPUN"] ** 2 * params["FC_SPUN"]
    sidebands = {k * spin + side * signal: flicker / (k * spin + side * signal)
                 for k in range(1, last + 1, 2) for side in (-1, 1)}
    folded = noise_estimate.fold(sidebands, signal, spin, last)
    return params["VN_SPUN"] ** 2 + folded + params["VN_POST"] ** 2 * (1 + params["FC_POST"] / signal)


def from_sweep(where, log):
    """Model noise parameters from a noise bench's run folder: its parameters, rawfile and deck."""
    where = Path(where)
    with open(where / SWEEP_PARAMETERS) as handle:
        parameters = noise_groups.read_parameters(handle)
    missing = [name for name in noise_estimate.PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"{where / SWEEP_PARAMETERS} lacks {', '.join(missing)}")
    points = noise_groups.read_raw((where / SWEEP).read_text())
    top, subckts = noise_groups.read_netlist(where / "run.sp")
    silent = noise_groups.silent_resistors(points, top, subckts)
    if silent:
        raise ValueError(f"poly resistors without noise: {', '.join(silent[:5])}")
    spectra, _ = noise_groups.group_spectra(points, top, subckts, set(DUT), PLATE_INSTANCE)
    params, estimate = derive(spectra, parameters)
    nv = 1e9
    log(f"model noise: spun {params['VN_SPUN'] * nv:.3f} nV/rtHz with its 1/f corner at {params['FC_SPUN']:.1f} Hz, "
        f"post {params['VN_POST'] * nv:.3f} nV/rtHz at {params['FC_POST']:.1f} Hz, the read switches' blanking share "
        f"{math.sqrt(estimate['blanking_switches']) * nv:.3f} nV/rtHz in the post level")
    log(f"model noise: the noise estimate reads {math.sqrt(estimate['chopped']) * nv:.3f} nV/rtHz, the model "
        f"should show {math.sqrt(model_density(params, parameters)) * nv:.3f} at {parameters['signal_frequency']:g} Hz")
    return params, parameters


def extract(folder, header, log, ngspice="ngspice"):
    """Run the held .noise bench through the corner's header and derive the model's noise parameters."""
    model_params.run_deck("noise", DECK, (), Path(folder), header, ngspice, minutes=20)
    try:
        return from_sweep(Path(folder) / "noise", log)
    except (OSError, ValueError) as error:
        raise model_params.ParameterError(f"noise: {error}") from None


# Spectra of model runs

def _samples(values, least=16):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"record holds {values.size} samples, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds non-finite samples")
    return values


def welch(values, step, segment):
    """One-sided density squared of a uniformly sampled record, Hann windows of SEGMENT seconds overlapping by half."""
    if not step > 0 or not segment > 0:
        raise ValueError("step and segment must be positive")
    length = int(round(segment / step))
    if length < 16:
        raise ValueError(f"a window of {segment:g} s holds {length} samples, fewer than 16")
    values = _samples(values, length)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    starts = range(0, values.size - length + 1, length // 2)
    power = np.zeros(length // 2 + 1)
    for start in starts:
        piece = values[start:start + length]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * step * power / (len(starts) * np.sum(window ** 2))
    density[0] /= 2
    if length % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(length, step), density


def _whole(values, step, frequency):
    cycles = frequency * values.size * step
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise ValueError(f"record of {values.size * step:.6g} s holds {cycles:.6g} periods of {frequency:g} Hz, "
                         "not a whole number")


def line(values, step, frequency):
    """Complex amplitude of the component at FREQUENCY over a record holding a whole number of its periods."""
    values = _samples(values)
    _whole(values, step, frequency)
    phase = np.exp(-2j * np.pi * frequency * step * np.arange(values.size))
    return 2 * np.dot(values - values.mean(), phase) / values.size


def without_lines(values, step, frequencies):
    """The record less its components at FREQUENCIES, each fitted over its whole periods."""
    values = _samples(values).copy()
    for frequency in frequencies:
        amplitude = line(values, step, frequency)
        values -= np.real(amplitude * np.exp(2j * np.pi * frequency * step * np.arange(values.size)))
    return values


def floor(values, step, segment=SEGMENT, band=BAND, lines=()):
    """Mean density squared over BAND, with the components at LINES fitted out and their bins left out."""
    frequency, density = welch(without_lines(values, step, lines), step, segment)
    resolution = frequency[1]
    keep = (frequency >= band[0]) & (frequency <= band[1])
    for tone in lines:
        keep &= np.abs(frequency - tone) > GUARD_BINS * resolution
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{np.count_nonzero(keep)} bins of {resolution:g} Hz left between {band[0]:g} and "
                         f"{band[1]:g} Hz")
    return float(np.mean(density[keep]))


def settled(run, start):
    """Output samples from START on, checked to lie on the model's step."""
    inside = run.t >= start - STEP / 4
    times, values = run.t[inside], run.vout[inside]
    if values.size < 2 or np.any(np.abs(np.diff(times) - STEP) > 1e-2 * STEP):
        raise ValueError(f"the record after {start:g} s is not on the model's {STEP * 1e9:.4g} ns step")
    return values


# The model bench

def model_figures(folder, params, log):
    """Tone gain of the noise-free model with its loop on, and its input-referred noise at 1 kHz loop off."""
    folder = Path(folder)
    quiet = {name: value for name, value in params.items() if name not in model.NOISE}
    run = model.run(folder / "model_gain", quiet, model.RUNS["on"])
    gain_db = measure.tone_gain_db(run.t, run.vout, run.vhall, *measure.measured_window(run, 10))
    log(f"model gain: {gain_db:.3f} dB, loop on, noise off, over the last ten periods")

    run = model.run(folder / "model_noise", params, NOISE_RUN)
    values = settled(run, SETTLED)
    density = floor(values[:int(round((NOISE_RUN["TSTOP_US"] * 1e-6 - SETTLED) / STEP))], STEP, SEGMENT, BAND)
    vn = math.sqrt(density) / params["GAIN"]
    log(f"model noise: {math.sqrt(density) * 1e6:.3f} uV/rtHz at the output from {BAND[0]:.0f} to {BAND[1]:.0f} Hz, "
        f"{vn * 1e9:.3f} nV/rtHz over GAIN {params['GAIN']:.2f}, loop off, no tone, "
        f"{NOISE_RUN['TSTOP_US'] * 1e-3 - SETTLED * 1e3:g} ms in {SEGMENT * 1e3:g} ms windows")
    return gain_db, vn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true",
                        help="extract every model parameter, then run the model for its gain and noise")
    parser.add_argument("--sweep", help="a noise bench's run folder to read in place of running the deck")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/model_noise"))
    args = parser.parse_args(argv)
    import channel
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.sweep:
            noise, _ = from_sweep(args.sweep, print)
        else:
            noise, _ = extract(folder, channel.header(ROOT), print)
        params = noise
        if args.model:
            params = {**model_params.extract(folder, channel.header(ROOT), print), **noise}
            gain_db, vn = model_figures(folder, params, print)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model_noise: {used.ru_utime + used.ru_stime:.0f} s of CPU in ngspice and Icarus")
    except (model.ModelError, model_params.ParameterError, ValueError, OSError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    if args.model:
        print(f"model_gain_db = {gain_db:.3f}")
        print(f"model_vn_nv = {vn * 1e9:.3f}")
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
