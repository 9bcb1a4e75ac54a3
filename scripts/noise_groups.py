#!/usr/bin/env python3
"""Group the per-device output noise of an ngspice .noise run and print each group's share."""
import argparse
import math
import re
import sys

# one device's total: onoise_<path>.<element> = value, where the element is a kit MOS or a plain name;
# its separate sources (_flicker, _idid, 'nr1_body thermal noise', ...) are skipped
DEVICE = re.compile(r"^onoise_(?:[a-z]\.)?(?P<path>\S+)\.(?P<element>n?sg13_[a-z]+_[a-z]+|[a-z]+\d*)\s*=\s*(?P<value>\S+)$")
TOTAL = re.compile(r"^onoise_spectrum\s*=\s*(\S+)$")
INPUT = re.compile(r"^inoise_spectrum\s*=\s*(\S+)$")


def read(lines):
    """Output noise power of each device path and the run's output and input totals."""
    devices, total, referred = {}, None, None
    for line in lines:
        line = line.strip()
        if not line or line.startswith("frequency"):
            continue
        if match := TOTAL.match(line):
            total = float(match[1]) ** 2
        elif match := INPUT.match(line):
            referred = float(match[1])
        elif match := DEVICE.match(line):
            value = float(match["value"])
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"device noise is not a finite positive number: {line}")
            devices[match["path"]] = devices.get(match["path"], 0.0) + value ** 2
    if total is None or referred is None or not devices:
        raise ValueError("no onoise_spectrum, inoise_spectrum or device lines in the noise listing")
    return devices, total, referred


def group_of(path, depth):
    """The instance path cut to DEPTH levels below the bench, with the device's letters before its number."""
    parts = path.split(".")[: depth + 1]
    parts[-1] = re.sub(r"\d+[a-z]?$", "", parts[-1])
    return ".".join(parts)


def shares(devices, total, referred, depth=3):
    groups = {}
    for path, power in devices.items():
        key = group_of(path, depth)
        groups[key] = groups.get(key, 0.0) + power
    rows = sorted(groups.items(), key=lambda item: -item[1])
    # each group's input-referred density if it alone made noise
    return [(key, power / total, referred * math.sqrt(power / total)) for key, power in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="'print all' of the noise1 plot at one frequency")
    parser.add_argument("--depth", type=int, default=3)
    parser.add_argument("--top", type=int, default=15)
    args = parser.parse_args()
    try:
        with open(args.listing) as handle:
            devices, total, referred = read(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_groups: {error}")
    print(f"input-referred total {referred * 1e9:.2f} nV/rtHz")
    for key, share, density in shares(devices, total, referred, args.depth)[: args.top]:
        print(f"{key:50s} {100 * share:6.1f} %  {density * 1e9:7.2f} nV/rtHz")


if __name__ == "__main__":
    main()
