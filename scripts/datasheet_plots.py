#!/usr/bin/env python3
"""Datasheet curves from a sign-off run's folders: gain against frequency, settling and noise by group.

Writes doc/plots/gain.png, settling.png and noise_groups.png; each names the run it came from.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import channel  # noqa: E402
import model_params  # noqa: E402

SETTLING = re.compile(r"^settling: final ([-+.\deE]+) mV; per period from the first P1 after rst_n, mV: (.*)$", re.M)
BLANKING = re.compile(r"^\s*read switches' share [\d.]+%: ([\d.]+)", re.M)
NOISE_ROW = re.compile(r"^(\S(?:.*\S)?)\s+(spun|after|plate)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+", re.M)


class PlotError(Exception):
    pass


def gain_curve(header_file, cells, folder):
    """Re-run the gain deck with the sign-off run's corner header and cells, writing its AC sweep."""
    header = "\n".join(f'.include "{path.resolve()}"' for path in (header_file, cells))
    header += "\n" + "\n".join(f'.include "{path.resolve()}"' for path in sorted((ROOT / "spice").glob("*.spice")))
    text = model_params.deck_text(ROOT / "benches/gain.sp", header)
    if ".endc" not in text:
        raise PlotError("benches/gain.sp has no .endc")
    text = text.replace(".endc", "set wr_singlescale\nwrdata gain_curve.dat gain\n.endc", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(channel.spiceinit(ROOT))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or channel.ERRORS.search(done.stdout + done.stderr):
        raise PlotError(f"the gain deck failed in {folder}")
    data = np.loadtxt(folder / "gain_curve.dat")
    if data.ndim != 2 or data.shape[1] != 2:
        raise PlotError("gain_curve.dat does not hold frequency and gain")
    return data[:, 0], data[:, 1]


def settling(log_text):
    """Final ripple and the per-period 10 kHz magnitudes, in mV, from a channel log."""
    match = SETTLING.search(log_text)
    if not match:
        raise PlotError("the channel log has no settling line")
    values = [float(value) for value in match[2].split()]
    if not values:
        raise PlotError("the settling line holds no periods")
    return float(match[1]), np.array(values)


def noise_groups(log_text):
    """Each group's chopped input-referred density (nV/rtHz), plate excluded, from a noise log."""
    rows = {name: float(chopped) for name, domain, _, _, chopped in NOISE_ROW.findall(log_text) if domain != "plate"}
    if not rows:
        raise PlotError("the noise log has no group table")
    blanking = BLANKING.search(log_text)
    if not blanking:
        raise PlotError("the noise log has no blanking share")
    rows["read switches' blanking sample"] = float(blanking[1])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="a sign-off run's spec folder, e.g. build/signoff/lacspin/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", required=True, help="the run, named in each plot")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    spec, out = Path(args.signoff), Path(args.out)
    try:
        frequency, gain = gain_curve(spec / "channel" / args.corner / "header.spice",
                                     spec / "gain" / args.corner / "cells.spice", ROOT / "build/datasheet/gain")
        final, periods = settling((spec / "channel" / args.corner / "channel.log").read_text())
        groups = noise_groups((spec / "noise" / args.corner / "post.log").read_text())
    except (OSError, ValueError, PlotError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency, gain)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(min(gain.min(), 0), gain.max() + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"plate to output, P1 held, loop disabled ({args.label}, {args.corner})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "gain.png", dpi=110)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogy(np.arange(1, len(periods) + 1), periods, marker=".")
    axis.axhline(final, color="gray", linestyle=":")
    axis.set_xlabel("spin period after the first P1 after rst_n")
    axis.set_ylabel("10 kHz ripple (mV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"settling of the ripple loop ({args.label}, {args.corner})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=110)

    names = sorted((name for name in groups if groups[name] >= 0.1), key=groups.get)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.barh(names, [groups[name] for name in names])
    axis.set_xlabel("chopped estimate at 1 kHz (nV/rtHz, input-referred; groups under 0.1 left out)")
    axis.tick_params(axis="y", labelsize=7)
    axis.set_title(f"noise estimate by device group ({args.label}, {args.corner})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_groups.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
