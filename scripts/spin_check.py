#!/usr/bin/env python3
"""Judge the spin bench: bias switch overlaps, gaps, plate current and plate settling after reset."""
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(vdda)", "v(hb1)", "v(hb2)", "v(hb3)", "v(hb4)",
           "v(xspin.src)", "i(vsa)", "i(vsb)", "i(vsc)", "i(vsd)", "v(pa)", "v(pb)", "v(pc)", "v(pd)")
GATES = ("v(hb1)", "v(hb2)", "v(hb3)", "v(hb4)")
CONTACTS = ("i(vsa)", "i(vsb)", "i(vsc)", "i(vsd)")
PLATE = ("v(pa)", "v(pb)", "v(pc)", "v(pd)")

# bias switches at each contact, source side then sink side (b1 drives A to C, b2 C to A, ...)
CONTACT_SWITCHES = {"A": (0, 1), "B": (2, 3), "C": (1, 0), "D": (3, 2)}

PLATE_CURRENT = 200e-6
TOLERANCE = 0.10

# A gate above 0.4 V may already conduct, so an overlap counts from there; a gap counts only
# while no gate is above half of vdda, where a switch surely conducts.
MAY_CONDUCT_V = 0.4
CONDUCTS_FRACTION = 0.5

# The plate must have settled to 0.1% of its 0.66 V drop when the read switches close at slot 1;
# its drift over the last 200 ns before that edge stands for what is left.
READ_CLOSE_SLOT = 1
DRIFT_WINDOW = 200e-9
DRIFT_LIMIT = 0.66e-3

# The reset synchroniser lets the third rising clock edge after rst_n rises start tick 1.
FIRST_TICK_EDGE = 2
TICKS_PER_PERIOD = 64
# a whole spin period and the P4 to P1 boundary after it
MIN_TICKS = TICKS_PER_PERIOD + 2


DIGITS = {"plate_current_min_ua": 2, "plate_current_max_ua": 2, "source_min_v": 4, "plate_drift_uv": 1}


class BenchError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as data:
            names = data.readline().split()
            rows = [line.split() for line in data if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} has short or missing rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"time in {path} does not rise")
    return {name: table[:, names.index(name)] for name in COLUMNS}


def crossings(t, x, threshold):
    """Rising and falling crossing times of a sampled waveform, interpolated."""
    above = x > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (threshold - x[index]) / (x[index + 1] - x[index]) * (t[index + 1] - t[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def segment_interval(t, x, threshold, above):
    """For each sample interval, the part where the linear waveform is above (or below) the threshold."""
    t0, t1, x0, x1 = t[:-1], t[1:], x[:-1], x[1:]
    side0 = x0 > threshold if above else x0 < threshold
    side1 = x1 > threshold if above else x1 < threshold
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = t0 + (threshold - x0) / (x1 - x0) * (t1 - t0)
    low = np.where(side0, t0, np.where(side1, cross, t1))
    high = np.where(side1, t1, np.where(side0, cross, t0))
    return low, high


def time_in_ticks(intervals, ticks):
    """Time of the intersected intervals that falls in each tick."""
    low = np.max([interval[0] for interval in intervals], axis=0)
    high = np.min([interval[1] for interval in intervals], axis=0)
    keep = high > low
    low, high = low[keep], high[keep]
    starts, ends = ticks[:-1, None], ticks[1:, None]
    return np.clip(np.minimum(high, ends) - np.maximum(low, starts), 0, None).sum(axis=1)


def interval_means(t, x, edges):
    """Mean of a sampled waveform between consecutive edges."""
    charge = np.concatenate(([0.0], np.cumsum((x[1:] + x[:-1]) / 2 * np.diff(t))))
    at_edges = np.interp(edges, t, charge)
    return np.diff(at_edges) / np.diff(edges)


def judge(waves):
    """Figures of the run and the failures as sentences."""
    t = waves["time"]
    clock_threshold = (waves["v(clk)"].max() + waves["v(clk)"].min()) / 2
    reset_threshold = (waves["v(rst_n)"].max() + waves["v(rst_n)"].min()) / 2
    reset_rise, reset_fall = crossings(t, waves["v(rst_n)"], reset_threshold)
    if len(reset_rise) != 1 or len(reset_fall) != 0:
        raise BenchError("rst_n does not rise exactly once")
    rising, falling = crossings(t, waves["v(clk)"], clock_threshold)
    rising = rising[rising > reset_rise[0]][FIRST_TICK_EDGE:]
    if len(rising) < 2:
        raise BenchError("no whole tick after the reset")

    # each tick split at its falling clock edge
    halves = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise BenchError(f"tick from {start * 1e6:.4f} us has {len(inside)} falling clock edges")
        halves += [start, inside[0]]
    halves.append(rising[-1])
    halves = np.array(halves)
    ticks = rising
    count = len(ticks) - 1
    numbers = (1 + np.arange(count)) % TICKS_PER_PERIOD

    window = (t >= ticks[0]) & (t <= ticks[-1])
    vdda = waves["v(vdda)"][window].min()
    gates = [waves[name] for name in GATES]

    # a contact with both of its bias switches able to conduct
    overlap = {contact: time_in_ticks([segment_interval(t, gates[source], MAY_CONDUCT_V, True),
                                       segment_interval(t, gates[sink], MAY_CONDUCT_V, True)], ticks)
               for contact, (source, sink) in CONTACT_SWITCHES.items()}
    overlapping = np.any([times > 0 for times in overlap.values()], axis=0)

    # no bias switch surely on, so the source has no path
    gap = time_in_ticks([segment_interval(t, gate, CONDUCTS_FRACTION * vdda, False) for gate in gates], ticks)

    # Contact capacitances move their charge in nanosecond spikes of a few mA at each bias step,
    # so the plate current is judged as its mean over each half tick.
    plate = sum(np.abs(waves[name]) for name in CONTACTS) / 2
    means = interval_means(t, plate, halves)
    deviation = np.abs(means / PLATE_CURRENT - 1)
    worst = int(np.argmax(deviation))

    # plate drift just before each read-close edge
    closing = ticks[:-1][(numbers % 16 == READ_CLOSE_SLOT) & (ticks[:-1] - DRIFT_WINDOW >= t[0])]
    if len(closing) == 0:
        raise BenchError("no read-close edge in the run")
    drift = np.max([np.abs(np.interp(closing, t, waves[name]) - np.interp(closing - DRIFT_WINDOW, t, waves[name]))
                    for name in PLATE], axis=0)

    figures = {
        "ticks_judged": count,
        "overlap_ticks": int(np.count_nonzero(overlapping)),
        "gap_ticks": int(np.count_nonzero(gap > 0)),
        "plate_current_min_ua": means.min() * 1e6,
        "plate_current_max_ua": means.max() * 1e6,
        "worst_tick": int(numbers[worst // 2]),
        "source_min_v": waves["v(xspin.src)"][window].min(),
        "plate_drift_uv": drift.max() * 1e6,
    }
    notes = [f"worst plate current {means[worst] * 1e6:.2f} uA in the {('first', 'second')[worst % 2]} half "
             f"of tick {figures['worst_tick']}, from {halves[worst] * 1e6:.4f} us"]
    for contact, times in overlap.items():
        for k in np.nonzero(times > 0)[0]:
            notes.append(f"contact {contact} has both bias switches on for {times[k] * 1e9:.2f} ns "
                         f"in tick {numbers[k]}, from {ticks[k] * 1e6:.4f} us")
    for k in np.nonzero(gap > 0)[0]:
        notes.append(f"no bias switch on for {gap[k] * 1e9:.2f} ns in tick {numbers[k]}, from {ticks[k] * 1e6:.4f} us")

    failures = []
    if count < MIN_TICKS:
        failures.append(f"only {count} ticks after the reset, fewer than {MIN_TICKS}")
    if figures["overlap_ticks"]:
        failures.append(f"a contact has both bias switches on in {figures['overlap_ticks']} ticks")
    if figures["gap_ticks"]:
        failures.append(f"no bias switch is on for part of {figures['gap_ticks']} ticks")
    if drift.max() > DRIFT_LIMIT:
        failures.append(f"the plate still moves by {drift.max() * 1e6:.1f} uV in the last "
                        f"{DRIFT_WINDOW * 1e9:.0f} ns before a read-close edge")
    if deviation[worst] > TOLERANCE:
        failures.append(f"plate current {means[worst] * 1e6:.2f} uA in tick {figures['worst_tick']} "
                        f"is outside 200 uA +- {TOLERANCE:.0%}")
    return figures, notes, failures


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "spin.dat"
    try:
        figures, notes, failures = judge(load(path))
    except BenchError as error:
        print(f"spin_check: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{DIGITS[name]}f}")
    for line in notes + failures:
        print(f"spin_check: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
