#!/usr/bin/env python3
"""Place a device list on an xschem sheet, each pin tied by a net label.

Used to lay down a leaf's first cut; the .sch it writes is the source from then on
and is edited in xschem like any other sheet.

Input lines (one device a line, '; reason' goes beside the device as text):
  .title TEXT
  .port NAME in|out|io
  M<name> d g s b sg13_hv_nmos|sg13_hv_pmos w=.. l=.. [ng=..] ; reason
  C<name> a b cap_cmim w=.. l=.. ; reason
  C<name> a b cparasitic C=.. ; reason          (kit wire-load estimate)
  R<name> p m rppd|rhigh w=.. l=.. [b=..] ; reason
"""
import sys

PINS = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [(0, -30), (0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [(0, -30), (0, 30)]),
}
PORT_SYM = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def parse(path):
    title, ports, devices = "", [], []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        body, _, reason = line.partition(";")
        words = body.split()
        if words[0] == ".title":
            title = body[len(".title"):].strip()
        elif words[0] == ".port":
            ports.append((words[1], words[2]))
        else:
            name = words[0]
            model = next(w for w in words[1:] if w in PINS)
            at = words.index(model)
            nets = words[1:at]
            params = dict(w.split("=", 1) for w in words[at + 1:])
            if len(nets) != len(PINS[model][1]):
                sys.exit(f"{path}: {name} has {len(nets)} nets, {model} takes {len(PINS[model][1])}")
            devices.append((name, model, nets, params, reason.strip()))
    return title, ports, devices


def attributes(name, model, params):
    if model.startswith("sg13_hv"):
        fields = {"name": name, "l": params["l"], "w": params["w"], "ng": params.get("ng", "1"),
                  "m": "1", "model": model, "spiceprefix": "X"}
    elif model == "cap_cmim":
        fields = {"name": name, "model": model, "w": params["w"], "l": params["l"], "m": "1", "spiceprefix": "X"}
    elif model == "cparasitic":
        fields = {"name": name, "model": model, "C": params["C"], "spiceprefix": "X"}
    else:
        fields = {"name": name, "w": params["w"], "l": params["l"], "model": model, "body": params.get("body", "vss"),
                  "spiceprefix": "X", "b": params.get("b", "0"), "m": "1"}
    return " ".join(f"{k}={v}" for k, v in fields.items())


def draw(title, ports, devices):
    out = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} 0 -200 0 0 0.6 0.6 {{}}")
    label = 0
    for index, (port, direction) in enumerate(ports):
        x, y = -400, index * 40
        out.append(f"C {{{PORT_SYM[direction]}}} {x} {y} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (name, model, nets, params, reason) in enumerate(devices):
        x, y = (index % 6) * 700, (index // 6) * 300
        symbol, pins = PINS[model]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, model, params)}}}")
        for (dx, dy), net in zip(pins, nets):
            label += 1
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if reason:
            out.append(f"T {{{reason}}} {x + 60} {y - 60} 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sch_draw.py DEVICES.txt OUT.sch")
    title, ports, devices = parse(sys.argv[1])
    open(sys.argv[2], "w").write(draw(title, ports, devices))
