#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each: merge_fingers.py IN OUT.

Magic extracts every finger of a multi-finger transistor as a device of its own, and each costs
ngspice a compact-model evaluation and its internal nodes at every time point. Fingers with the
same model, length and terminals (drain and source in either order) become one device with their
widths, junction areas and perimeters added and ng set to their count. Every other line, the
wiring capacitors among them, is copied unchanged.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(?P<name>[xX]\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                 r"(?P<model>sg13_(?:hv|lv)_(?:nmos|pmos))\s+(?P<params>.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
ADDED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    """The lines with each group of parallel fingers replaced by one device, in first-seen order."""
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        params = dict(PARAM.findall(match["params"]))
        for key in ADDED + ("l",):
            if key not in params:
                raise NetlistError(f"{match['name']} has no {key}")
        if int(number(params.get("ng", "1"))) != 1:
            raise NetlistError(f"{match['name']} already has ng={params['ng']}")
        ends = tuple(sorted((match["d"], match["s"])))
        key = (match["model"], params["l"], match["g"], match["b"], ends)
        if key not in groups:
            groups[key] = {"first": match.groupdict(), "params": params, "count": 0,
                           "sums": dict.fromkeys(ADDED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in ADDED:
            group["sums"][name] += number(params[name])

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        first, params = group["first"], dict(group["params"])
        for name in ADDED:
            params[name] = f"{group['sums'][name]:.6g}"
        params["ng"] = str(group["count"])
        text = " ".join(f"{name}={value}" for name, value in params.items())
        merged.append(f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {text}")
    return merged, sum(group["count"] for group in groups.values()), len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: merge_fingers.py IN OUT")
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source} holds no subcircuit")
        merged, fingers, devices = merge(lines)
        if devices == 0:
            raise NetlistError(f"{source} holds no kit transistor")
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} transistors")


if __name__ == "__main__":
    main()
