#!/usr/bin/env python3
"""Draw the datasheet plots from a channel run folder (its on/ and off/ runs).

Writes doc/plots/output.png, blanking.png and settle.png. The PNGs in doc/plots
are made by this script and say which run folder they came from.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TICK = 1 / 640e3
COLUMNS = ("vout", "r1", "r4", "tie", "fa", "fb", "int_i", "int_q")


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1:
        sys.exit(f"plots: {path} has {data.shape} values, not time and {len(COLUMNS)} columns")
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


def edges(t, v, level=1.65, rising=True):
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[index + 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="channel run folder holding on/plot.dat and off/plot.dat")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--label", default="schematic, tt")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    t_on, on = load(run / "on" / "plot.dat")
    t_off, off = load(run / "off" / "plot.dat")
    note = f"{args.label}, {run.name} run"

    # output, loop on and off, last 1 ms of each
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharey=True)
    for axis, t, v, name in ((axes[0], t_off, off, "loop off"), (axes[1], t_on, on, "loop on")):
        keep = t > t[-1] - 1e-3
        axis.plot((t[keep] - t[-1]) * 1e3 + 1, v["vout"][keep], lw=0.6)
        axis.set_ylabel(f"vout, {name} (V)")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time in the measured window (ms)")
    figure.suptitle(f"Differential output, 0.7 mV 1 kHz tone at the plate ({note})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "output.png", dpi=110)

    # one P4 to P1 boundary in the loop-on run, late in the record
    closes = edges(t_on, on["r1"])
    close = closes[closes > t_on[-1] - 0.5e-3][0]
    window(t_on, on, close, -4 * TICK, 3 * TICK, ("r4", "r1", "fa", "fb"), "time from the P1 read-close edge (us)",
           f"One blanking interval, loop on ({note})", out / "blanking.png")

    # the three-tick settle release
    release = edges(t_on, on["tie"], rising=False)[0]
    window(t_on, on, release, -3 * TICK, 40e-6, ("tie", "fb", "fa"), "time from the ties opening (us)",
           f"Settle release: ties, feedback chopper in P4, then P1 ({note})", out / "settle.png")


def window(t, run, zero, before, after, controls, xlabel, title, path):
    """Output above, controls (offset by 4 V each) below, around the time zero."""
    keep = (t > zero + before) & (t < zero + after)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot((t[keep] - zero) * 1e6, run["vout"][keep], lw=0.8)
    axes[0].set_ylabel("vout (V)")
    for shift, name in enumerate(controls):
        axes[1].plot((t[keep] - zero) * 1e6, run[name][keep] + 4 * shift, lw=0.8, label=name)
    axes[1].set_ylabel("controls at 3.3 V, offset")
    axes[1].set_xlabel(xlabel)
    axes[1].legend(fontsize=7, ncol=len(controls))
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)

if __name__ == "__main__":
    main()
