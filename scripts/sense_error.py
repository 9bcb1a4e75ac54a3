#!/usr/bin/env python3
"""Error current after the sense chopper over mismatch samples of the sense_error or sense_chop bench.

Reads each sample's run.log under the folder that `signoff sim ... --out FOLDER` wrote, prints
every sample's error current of both paths and each path's 3-sigma spread, and exits non-zero
when a sample is missing, unreadable or failed, or when the worse spread exceeds the budget.
"""
import argparse
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, read_figures  # noqa: E402

PATHS = ("error_i_pa", "error_q_pa")
SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_errors(text, prefix=""):
    figures = read_figures(text)
    values = []
    for name in (prefix + path for path in PATHS):
        if name not in figures:
            raise BenchError(f"no {name} in the log")
        try:
            value = float(figures[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {figures[name]!r}")
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {figures[name]!r}")
        values.append(value)
    return tuple(values)


def collect(folder, corner, samples, prefix=""):
    runs = {}
    for log in pathlib.Path(folder).rglob(f"{corner}_sample_*/run.log"):
        match = SAMPLE.search(log.parent.name)
        if match and log.parent.name == f"{corner}_sample_{match[1]}":
            runs[int(match[1])] = log
    missing = [n for n in range(1, samples + 1) if n not in runs]
    if missing:
        raise BenchError(f"no run.log for samples {missing} at {corner} under {folder}")
    table = []
    for n in range(1, samples + 1):
        try:
            table.append((n,) + sample_errors(runs[n].read_text(), prefix))
        except BenchError as error:
            raise BenchError(f"sample {n} at {corner}: {error}")
    return table


def three_sigma(values):
    if len(values) < 2:
        raise BenchError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    variance = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, 3 * math.sqrt(variance)


def summarize(table):
    spreads = {}
    for column, name in enumerate(PATHS, start=1):
        spreads[name] = three_sigma([row[column] for row in table])
    worst = max(PATHS, key=lambda name: spreads[name][1])
    return spreads, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--budget-pa", type=float, default=17.0)
    parser.add_argument("--prefix", default="", help="figure names' prefix, chop_ for sense_chop")
    args = parser.parse_args(argv)

    try:
        table = collect(args.folder, args.corner, args.samples, args.prefix)
        spreads, worst = summarize(table)
    except BenchError as error:
        print(f"sense_error: {error}", file=sys.stderr)
        return 1

    print(f"{args.corner}: {args.prefix}error current after the sense chopper, pA")
    print("sample  in-phase  quadrature")
    for n, in_phase, quadrature in table:
        print(f"{n:6d}  {in_phase:8.3f}  {quadrature:10.3f}")
    for name in PATHS:
        mean, spread = spreads[name]
        print(f"{args.prefix}{name}: mean {mean:.3f}, 3 sigma {spread:.3f}")
    spread = spreads[worst][1]
    print(f"{args.prefix}error_3sigma_pa = {spread:.3f}")
    if spread > args.budget_pa:
        print(f"sense_error: {worst} spreads {spread:.3f} pA (3 sigma) against {args.budget_pa} pA",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
