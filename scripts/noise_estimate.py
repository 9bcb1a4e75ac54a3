#!/usr/bin/env python3
"""Chopped estimate of the channel's input-referred noise from one held .noise sweep."""
import argparse
import math
import sys

import noise_groups
from noise_groups import DOMAINS, PLATE, SPUN

BOLTZMANN = 1.380649e-23
PARAMETERS = ("signal_frequency", "spin_frequency", "last_harmonic", "blanked_fraction", "phase_time",
              "sample_capacitance", "temperature")


def weight(k):
    """Power weight of the k-th harmonic of a unit square wave, on each side of it."""
    return 4 / (math.pi * k) ** 2


def at(spectrum, frequency):
    for swept, value in spectrum.items():
        if math.isclose(swept, frequency, rel_tol=1e-6):
            return value
    raise ValueError(f"{frequency:g} Hz was not swept")


def fold(spectrum, signal, spin, last):
    """Density squared at SIGNAL after demodulation by a square wave, from a held spectrum.

    The odd harmonics up to LAST come from the sweep. The weight left beyond them (2.5% at the 15th)
    is taken as white at the level of the last harmonic's two sidebands.
    """
    if last < 1 or last % 2 == 0:
        raise ValueError(f"last harmonic {last} is not odd and positive")
    total, used = 0.0, 0.0
    for k in range(1, last + 1, 2):
        total += weight(k) * (at(spectrum, k * spin - signal) + at(spectrum, k * spin + signal))
        used += 2 * weight(k)
    edge = (at(spectrum, last * spin - signal) + at(spectrum, last * spin + signal)) / 2
    return total + (1 - used) * edge


def blanking(temperature, capacitance, phase, fraction):
    """Low-frequency density squared of the kT/C sample that each read-open edge holds for the blanked time."""
    return 2 * BOLTZMANN * (temperature + 273.15) / capacitance * phase * fraction ** 2


def estimate(spectra, parameters, domains=DOMAINS):
    """Each group's held and chopped density squared at the signal frequency, and the totals."""
    signal = parameters["signal_frequency"]
    spin = parameters["spin_frequency"]
    last = int(parameters["last_harmonic"])
    rows = {}
    for group, spectrum in spectra.items():
        if group not in domains:
            raise ValueError(f"group {group} has no domain")
        held = at(spectrum, signal)
        chopped = fold(spectrum, signal, spin, last) if domains[group] == SPUN else held
        floor = at(spectrum, last * spin + signal)
        rows[group] = (domains[group], held, chopped, floor)

    sample = blanking(parameters["temperature"], parameters["sample_capacitance"], parameters["phase_time"],
                      parameters["blanked_fraction"])
    switches, plate = rows["read switches"][1], rows["plate"][1]
    share = switches / (switches + plate)

    channel = [row for row in rows.values() if row[0] != PLATE]
    result = {
        "rows": rows,
        "sample": sample,
        "share": share,
        "blanking_switches": share * sample,
        "blanking_plate": (1 - share) * sample,
        "chopped": sum(row[2] for row in channel) + share * sample,
        "held": sum(row[1] for row in channel) + share * sample,
    }
    return result


def report(result, parameters, members):
    nv = 1e9
    signal = parameters["signal_frequency"]
    print(f"estimate from one held .noise sweep, input-referred at {signal:g} Hz, densities in nV/rtHz")
    print(f"spun groups folded from k x {parameters['spin_frequency']:g} Hz +- {signal:g} Hz, k odd up to "
          f"{parameters['last_harmonic']:.0f}, weight 4/(pi k)^2 a side, the rest taken as white at the last harmonic")
    top = parameters["last_harmonic"] * parameters["spin_frequency"] + signal
    print(f"{'group':26s} {'domain':6s} {'devices':>7s} {'held':>8s} {'chopped':>8s} {'share':>7s} "
          f"{'held at ' + format(top / 1e3, 'g') + ' kHz':>16s}")
    total = result["chopped"]
    for group, (domain, held, chopped, floor) in sorted(result["rows"].items(), key=lambda item: -item[1][2]):
        share = f"{100 * chopped / total:6.1f}%" if domain != PLATE else "  excl."
        print(f"{group:26s} {domain:6s} {len(members[group]):7d} {math.sqrt(held) * nv:8.2f} "
              f"{math.sqrt(chopped) * nv:8.2f} {share} {math.sqrt(floor) * nv:16.2f}")
    print(f"blanking sample: kT/C on {parameters['sample_capacitance'] * 1e12:g} pF held for "
          f"{parameters['blanked_fraction']:.4f} of {parameters['phase_time'] * 1e6:g} us, "
          f"{math.sqrt(result['sample']) * nv:.2f} in all")
    print(f"  read switches' share {100 * result['share']:.1f}%: {math.sqrt(result['blanking_switches']) * nv:.2f} "
          f"(in the estimate, {100 * result['blanking_switches'] / total:.1f}% of it)")
    print(f"  plate's share: {math.sqrt(result['blanking_plate']) * nv:.2f} (excluded)")
    print(f"plate, held: {math.sqrt(result['rows']['plate'][1]) * nv:.2f} (excluded)")
    print(f"held at {signal:g} Hz without the plate, with the switches' blanking share (upper bound): "
          f"{math.sqrt(result['held']) * nv:.2f}")
    print(f"vn_nv = {math.sqrt(total) * nv:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the noise bench's spinning, blanking and temperature, 'name = value'")
    parser.add_argument("sweep", help="ASCII rawfile of the held sweep with every device's noise")
    parser.add_argument("deck", help="the deck as run, with its includes")
    parser.add_argument("--dut", nargs="+", required=True, help="the deck's instances of the channel")
    parser.add_argument("--plate", required=True, help="the deck's plate instance")
    args = parser.parse_args()
    try:
        with open(args.parameters) as handle:
            parameters = noise_groups.read_parameters(handle)
        with open(args.sweep) as handle:
            points = noise_groups.read_raw(handle.read())
        missing = [name for name in PARAMETERS if name not in parameters]
        if missing:
            raise ValueError(f"parameters lack {', '.join(missing)}")
        top, subckts = noise_groups.read_netlist(args.deck)
        silent = noise_groups.silent_resistors(points, top, subckts)
        if silent:
            raise ValueError(f"poly resistors without noise: {', '.join(silent[:5])}")
        spectra, members = noise_groups.group_spectra(points, top, subckts, set(args.dut), args.plate)
        result = estimate(spectra, parameters)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_estimate: {error}")
    report(result, parameters, members)


if __name__ == "__main__":
    main()
