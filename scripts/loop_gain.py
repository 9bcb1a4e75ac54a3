#!/usr/bin/env python3
"""Return ratio of a loop broken at one node by double injection, and its phase margin.

The deck breaks the loop between the driving side A and the loaded side B with a series source
(v(B) - v(A) = injected voltage), runs an AC sweep with that source, then a second with a current
into B and the series source as the ammeter (i(source) flows from B into A). Then

    Tv = -v(A) / v(B)        Ti = i_A / i_B,  i_A = i(source), i_B = injected - i_A
    T  = (Tv Ti - 1) / (Tv + Ti + 2)                 (Middlebrook's double injection)

which keeps the load of both sides, where Tv alone drops every pole that B's load makes with A's
output admittance.
"""
import argparse
import cmath
import math
import sys


def read_ac_raw(text):
    """Frequencies and complex vectors (by name) of an ASCII rawfile of an AC analysis."""
    head, separator, body = text.partition("\nValues:\n")
    fields = {}
    for line in head.splitlines():
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        number = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("not an ASCII rawfile with its variable and point counts") from None
    if fields.get("Flags") != "complex":
        raise ValueError("rawfile is not a complex (AC) analysis")
    names = [line.split("\t")[2] for line in head.splitlines() if line.startswith("\t")]
    if not separator or len(names) != count or names[0] != "frequency":
        raise ValueError("rawfile variables do not match their count, or the first is not frequency")
    tokens = body.split()
    if len(tokens) != number * (count + 1):
        raise ValueError(f"rawfile holds {len(tokens)} fields, {number} points of {count} need {number * (count + 1)}")
    frequencies, vectors = [], {name: [] for name in names[1:]}
    for index in range(number):
        row = tokens[index * (count + 1):(index + 1) * (count + 1)]
        if row[0] != str(index):
            raise ValueError(f"rawfile point {index} is numbered {row[0]}")
        try:
            values = [complex(*(float(part) for part in field.split(","))) for field in row[1:]]
        except (TypeError, ValueError):
            raise ValueError(f"rawfile point {index} holds a value that is not a complex number") from None
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
            raise ValueError(f"rawfile point {index} holds a value that is not finite")
        frequencies.append(values[0].real)
        for name, value in zip(names[1:], values[1:]):
            vectors[name].append(value)
    if number < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("rawfile frequencies are fewer than two or do not rise")
    return frequencies, vectors


def double_injection(v_a, v_b, i_a, injected=1.0):
    """T = (Tv Ti - 1)/(Tv + Ti + 2) at each frequency, from the two runs' readings."""
    result = []
    for va, vb, ia in zip(v_a, v_b, i_a):
        tv = -va / vb
        ti = ia / (injected - ia)
        result.append((tv * ti - 1) / (tv + ti + 2))
    return result


def unwrapped_degrees(values):
    """Phase of each value in degrees, continuous from the first."""
    phases, last = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def _at(frequencies, values, frequency):
    """Linear interpolation on log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = 0.0 if f1 == f0 else (math.log(frequency) - f0) / (f1 - f0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError("unreachable")


def margin(frequencies, loop):
    """Phase margin at each unity crossing of |T|, the lowest first, with T's magnitude at marks."""
    magnitude = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in loop]
    phase = unwrapped_degrees(loop)
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop is positive feedback at {frequencies[0]:g} Hz (phase {phase[0]:.1f} deg)")
    crossings = []
    for index in range(1, len(loop)):
        m0, m1 = magnitude[index - 1], magnitude[index]
        if (m0 >= 0) != (m1 >= 0):
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = m0 / (m0 - m1)
            frequency = math.exp(f0 + share * (f1 - f0))
            at = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossings.append((180 + at, frequency))
    if not crossings:
        raise ValueError("|T| never crosses 1 in the sweep")
    if magnitude[-1] >= 0:
        raise ValueError("|T| is still over 1 at the end of the sweep")
    crossings.sort()
    return {
        "crossings": crossings,
        "pm_deg": crossings[0][0],
        "unity_hz": crossings[0][1],
        "phase_low": phase[0],
    }, magnitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("voltage", help="ASCII rawfile of the voltage-injection sweep")
    parser.add_argument("current", help="ASCII rawfile of the current-injection sweep")
    parser.add_argument("--driving", required=True, help="node of the driving side A, such as cm1o")
    parser.add_argument("--loaded", required=True, help="node of the loaded side B, such as cm1i")
    parser.add_argument("--ammeter", required=True, help="the series source, such as vinj")
    args = parser.parse_args(argv)
    driving, loaded, ammeter = f"v({args.driving})", f"v({args.loaded})", f"i({args.ammeter})"
    try:
        with open(args.voltage) as handle:
            f_v, voltage = read_ac_raw(handle.read())
        with open(args.current) as handle:
            f_i, current = read_ac_raw(handle.read())
        for vectors, name, run in ((voltage, driving, "voltage"), (voltage, loaded, "voltage"),
                                   (current, ammeter, "current")):
            if name not in vectors:
                raise ValueError(f"the {run} run has no vector {name}")
        if len(f_v) != len(f_i) or any(abs(a - b) > 1e-9 * a for a, b in zip(f_v, f_i)):
            raise ValueError("the two runs' frequencies differ")
        loop = double_injection(voltage[driving], voltage[loaded], current[ammeter])
        result, magnitude = margin(f_v, loop)
        marks = {name: _at(f_v, magnitude, frequency)
                 for name, frequency in (("t_20hz", 20), ("t_1khz", 1e3), ("t_1mhz", 1e6))}
    except (OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {result['pm_deg']:.4f}")
    print(f"unity_hz = {result['unity_hz']:.5g}")
    print(f"phase_low = {result['phase_low']:.4f}")
    for name, value in marks.items():
        print(f"{name} = {value:.4f}")
    print(f"unity_crossings = {len(result['crossings'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
