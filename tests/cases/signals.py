"""Synthetic waveforms with known answers for the channel measurements."""
import numpy as np

PERIOD = 100e-6
EDGE = 20e-9


def square(t, start, period=PERIOD, edge=EDGE):
    """+1 for the first half period after start, -1 for the second; each edge a linear ramp that crosses zero edge/2 late."""
    phase = np.mod(t - start, period)
    rise = -1 + 2 * phase / edge
    fall = 1 - 2 * (phase - period / 2) / edge
    return np.select([phase < edge, phase < period / 2, phase < period / 2 + edge], [rise, 1.0, fall], -1.0)


def carriers(t, t_p1, period=PERIOD, edge=EDGE):
    """c (+1 in P1 and P2) and q (+1 in P1 and P4); q is c a quarter period earlier."""
    return square(t, t_p1, period, edge), square(t, t_p1 - period / 4, period, edge)


def time_axis(stop, step_low, step_high, t_p1, seed=1, period=PERIOD, edge=EDGE):
    """Random steps like a simulator's, with points on every carrier edge so that the edges are exact."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_low, step_high, int(stop / step_low) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    first = t_p1 - np.ceil(t_p1 / period) * period
    corners = first + np.arange(-1, int(stop / period) + 3)[:, None] * period + np.array([0, 1, 2, 3])[None, :] * period / 4
    corners = np.concatenate([corners.ravel(), corners.ravel() + edge])
    corners = corners[(corners > 0) & (corners < stop)]
    return np.unique(np.concatenate((t, corners, [stop])))


def staircase(t, first, values, period=PERIOD):
    """values[k] during period k after first, values[0] before it, values[-1] after the list ends."""
    index = np.floor((t - first) / period).astype(int)
    return np.asarray(values, dtype=float)[np.clip(index, 0, len(values) - 1)]
