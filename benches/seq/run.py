#!/usr/bin/env python3
"""Compile and run one of the sequencer's Icarus benches and print its figure."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BENCHES = {
    "seq_bench": {
        "sources": ["benches/seq/seq_bench.sv", "benches/seq/lacspin_seq_ref.sv", "rtl/lacspin_seq.sv"],
        "figure": "failures",
        "min_checks": 3000,
    },
    "seq_reset": {
        "sources": ["benches/seq/seq_reset.sv", "rtl/lacspin_seq.sv"],
        "figure": "unknown_outputs",
        "min_checks": 30000,
    },
}

TIMEOUT_S = 300

CHECKED = re.compile(r"^checked (\d+) ")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def parse(text, figure, min_checks):
    """The bench's figure, once it has printed exactly one integer value and enough checks."""
    values = []
    checked = None
    for line in text.splitlines():
        if "FATAL" in line.upper() or line.startswith("ERROR"):
            raise BenchError(f"the bench stopped: {line.strip()}")
        match = CHECKED.match(line)
        if match:
            checked = int(match[1])
        match = FIGURE.match(line)
        if match and match[1] == figure:
            values.append(match[2])
    if checked is None:
        raise BenchError("the bench printed no count of its checks")
    if checked < min_checks:
        raise BenchError(f"the bench made {checked} checks, fewer than {min_checks}")
    if len(values) != 1:
        raise BenchError(f"the bench printed {figure} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{figure} is not a count: {values[0]}")
    return int(values[0])


def log_lines(text):
    """The bench's output with its figure lines left out, for the log."""
    return [line for line in text.splitlines() if not FIGURE.match(line)]


def simulate(bench, folder):
    """Compile and run the bench in folder; its standard output, or BenchError."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("iverilog or vvp is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{bench}.vvp"
    sources = [str(ROOT / source) for source in BENCHES[bench]["sources"]]
    steps = [
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(compiled), *sources],
        [vvp, "-n", str(compiled)],
    ]
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s") from None
        if result.stderr.strip():
            print(result.stderr.rstrip(), file=sys.stderr)
        if result.returncode != 0:
            print(result.stdout.rstrip())
            raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/seq/BENCH)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq" / args.bench)
    setting = BENCHES[args.bench]
    try:
        text = simulate(args.bench, folder)
        value = parse(text, setting["figure"], setting["min_checks"])
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for line in log_lines(text):
        print(line)
    print(f"{setting['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
