#!/usr/bin/env python3
"""Split the plate bench's per-phase offsets into carrier parts and judge the plate model.

Reads 'name = number' lines (offset_pK_uv, hall_pK_uv for K = 1..4) from the log given as the
argument, or from $SIGNOFF_DIR/run.log, prints the parts and exits non-zero when the remainder
does not follow c2 or the Hall sign does not follow c.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, read_figures  # noqa: E402

# carriers by phase P1..P4
CARRIERS = {
    "mean": (1, 1, 1, 1),
    "c": (1, 1, -1, -1),
    "q": (1, -1, -1, 1),
    "c2": (1, -1, 1, -1),
}

# about +-56 uV of remainder, the other parts a tenth of it at most
C2_RANGE_UV = (40.0, 75.0)
OTHER_FRACTION = 0.1
HALL_SPREAD = 0.5




def phase_values(figures, prefix):
    values = []
    for phase in range(1, 5):
        name = f"{prefix}_p{phase}_uv"
        if name not in figures:
            raise BenchError(f"{name} missing from the bench output")
        try:
            value = float(figures[name])
        except ValueError:
            raise BenchError(f"{name} = {figures[name]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {figures[name]} is not finite")
        values.append(value)
    return values


def decompose(offsets):
    """Parts of the four phase offsets along mean, c, q and c2; they add back to the offsets."""
    return {name: sum(sign * value for sign, value in zip(pattern, offsets)) / 4
            for name, pattern in CARRIERS.items()}


def judge(offsets, halls):
    """Failures as sentences; empty when the plate behaves."""
    parts = decompose(offsets)
    failures = []
    c2 = abs(parts["c2"])
    if not C2_RANGE_UV[0] <= c2 <= C2_RANGE_UV[1]:
        failures.append(f"c2 part {parts['c2']:.2f} uV is outside +-{C2_RANGE_UV[0]:g}..{C2_RANGE_UV[1]:g} uV")
    for name in ("c", "q"):
        if abs(parts[name]) > OTHER_FRACTION * c2:
            failures.append(f"{name} part {parts[name]:.2f} uV is not small against the c2 part")
    signs = [1 if value > 0 else -1 if value < 0 else 0 for value in halls]
    if signs != list(CARRIERS["c"]):
        failures.append(f"Hall signs {signs} do not follow c {list(CARRIERS['c'])}")
    largest = max(abs(value) for value in halls)
    if largest == 0 or min(abs(value) for value in halls) < HALL_SPREAD * largest:
        failures.append("Hall magnitudes differ between phases")
    return parts, failures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as log:
            figures = read_figures(log.read())
        offsets = phase_values(figures, "offset")
        halls = phase_values(figures, "hall")
    except (OSError, BenchError) as error:
        print(f"plate_phases: {error}", file=sys.stderr)
        return 2

    parts, failures = judge(offsets, halls)
    for name, value in parts.items():
        print(f"offset_{name}_uv = {value:.3f}")
    print(f"plate_pattern_ok = {0 if failures else 1}")
    for failure in failures:
        print(f"plate_phases: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
