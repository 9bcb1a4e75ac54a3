#!/usr/bin/env python3
"""Stands in for 'ngspice -b DECK' in the channel runner test; FAKE_NGSPICE picks the behaviour."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from signals import PERIOD, carriers, staircase, time_axis  # noqa: E402

# known answers
T_P1 = 3e-6
T_RST = T_P1 + 1.75 * PERIOD
GAIN_DB = 59.5
RIPPLE_OFF = (20e-3, 56e-3)
FINAL_RATIO = (100.0, 50.0)
# 1.45 mV final, 25 times that decaying by half a period: within the runner's 2 mV floor from k = 5
SETTLE = 5 + 0.25
I_VDDA, I_VDDD, I_PLATE = 520e-6, 15e-6, 200e-6
# loop-off ripple falling or growing by this much from the first measured period's middle to the last one's
DRIFT_DB = 1.0
WINDOW_OFF = (0.3e-3, 1.3e-3)
# preset-charge run: 10 mV across the input nodes at the start, gone 1 us after the ties close
GATE_START = 10e-3
T_RELEASE = T_RST + 2 * PERIOD
T_ENABLE = T_RELEASE + 2 * PERIOD / 64


def record(stop, loop_on, mode):
    t = time_axis(stop, 0.3e-6, 0.7e-6, T_P1)
    c, q = carriers(t, T_P1)
    hall = 0.7e-3 * np.sin(2 * np.pi * 1e3 * t + 0.4)
    first = T_P1 + 2 * PERIOD
    if loop_on:
        count = int(stop / PERIOD) + 2
        if mode == "never_settles":
            shape = [5 * (1 + 0.9 * (-1) ** k) for k in range(count)]
        else:
            shape = [1 + 25 * 0.5 ** k for k in range(count)]
        scale = staircase(t, first, shape)
        ripple = sum(a / r * scale * carrier for a, r, carrier in zip(RIPPLE_OFF, FINAL_RATIO, (c, q)))
    else:
        ripple = RIPPLE_OFF[0] * c + RIPPLE_OFF[1] * q
        if mode in ("reference_falls", "reference_grows"):
            middle = WINDOW_OFF[0] + PERIOD / 2
            span = WINDOW_OFF[1] - WINDOW_OFF[0] - PERIOD
            change = DRIFT_DB if mode == "reference_grows" else -DRIFT_DB
            ripple = ripple * 10 ** (change / 20 * (t - middle) / span)
    amplitude = 10 ** (GAIN_DB / 20)
    if mode == "clip_off" and not loop_on:
        amplitude *= 1.8 / 0.65
    vout = amplitude * hall + ripple + 0.05 * np.exp(-t / (3 * PERIOD))
    rst_n = np.clip((t - T_RST) / 20e-9, 0, 1) * 1.2
    columns = [vout, hall, 1.65 + 1.65 * c, rst_n,
               -(I_VDDA + 20e-6 * c), -(I_VDDD + 3e-6 * q), np.full_like(t, I_PLATE)]
    return t, columns


def main():
    mode = os.environ.get("FAKE_NGSPICE", "good")
    deck = Path(sys.argv[-1]).read_text()
    if sys.argv[1:-1] != ["-b"] or re.search(r"@[A-Z_]+@", deck):
        print("Error: bad command line or unreplaced token")
        return 1
    if not re.search(r"^set num_threads=1$", Path(".spiceinit").read_text(), re.M) or ".include" not in deck:
        print("Error: no .spiceinit copy or no include")
        return 1
    loop_on = re.search(r"rrl_en=(\d)", deck)[1] == "1"
    stop = float(re.search(r"^tran \S+ (\S+)m", deck, re.M)[1]) * 1e-3
    out = re.search(r"^wrdata (\S+)", deck, re.M)[1]
    print(f"fake ngspice, loop {'on' if loop_on else 'off'}, stop {stop}")

    if mode == "exit1_off" and not loop_on:
        print("doAnalyses: TRAN:  Timestep too small")
        return 1
    if mode == "error_log":
        print("Error: unknown subckt: x1 a b stage1")
        return 0
    if mode == "no_data":
        return 0
    if (mode == "garbage" and loop_on) or (mode == "garbage_off" and not loop_on):
        Path(out).write_text("0.0 1.0 0.0 2.0\nthis is not a number\n")
        return 0
    if mode == "short":
        stop /= 2

    t, columns = record(stop, loop_on, mode)
    table = np.column_stack([part for column in columns for part in (t, column)])
    np.savetxt(out, table, fmt="%.8e")
    if re.search(r"^wrdata preset\.dat ", deck, re.M) and mode != "no_preset_data":
        np.savetxt("preset.dat", np.column_stack([part for column in preset_record(t, mode) for part in (t, column)]),
                   fmt="%.8e")
    return 0


def preset_record(t, mode):
    """Input nodes, ties, enable and integrators of the preset-charge run."""
    gate = GATE_START * np.exp(-t / 0.2e-6)
    # 2 us ramps, long against the time step, so that each crossing interpolates exactly
    tie = 3.3 * np.clip(0.5 - (t - T_RELEASE) / 2e-6, 0, 1)
    enable = 3.3 * np.clip(0.5 + (t - T_ENABLE) / 2e-6, 0, 1)
    if mode == "preset_kept":
        gate = np.full_like(t, GATE_START)
    if mode == "never_released":
        tie = np.full_like(t, 3.3)
    return [gate, 1.25 + 0.05 * gate, tie, enable, np.full_like(t, -2.9e-3), np.zeros_like(t)]


if __name__ == "__main__":
    sys.exit(main())
