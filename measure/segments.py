"""Piecewise-constant stimulus helpers shared by the step, INL and modes reductions.

A code (or enable) waveform from the deck is split into segments of constant value; each segment's
response is averaged over its settled part only, as a time-weighted mean on the simulator's own
(non-uniform) time points.
"""
import numpy as np


def edges(t, code, threshold=0.5):
    """Times where `code` moves to a new level by at least `threshold`, and the levels on each side.

    Returns a list of (t_edge, level_before, level_after). A ramp of a few points counts as one edge,
    placed at its middle.
    """
    t = np.asarray(t, dtype=float)
    code = np.asarray(code, dtype=float)
    if t.shape != code.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and code must be 1-D arrays of the same length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    level = np.round(code)
    found = []
    k = 0
    n = len(t)
    while k < n - 1:
        if abs(code[k + 1] - level[k]) >= threshold:
            start = k
            j = k + 1
            while j < n - 1 and abs(code[j + 1] - code[j]) > 1e-6 * max(1.0, abs(code[j])):
                j += 1
            found.append((0.5 * (t[start] + t[j]), float(level[start]), float(np.round(code[j]))))
            k = j
        else:
            k += 1
    return found


def mean_over(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], by linear interpolation of the simulator's points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s lies outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def settled_windows(edge_times, t_end, settle=0.5, guard=0.05):
    """For each segment between edges, its settled window: from `settle` of the way in to `guard` short
    of its end. The segment before the first edge is taken as long as the one after it."""
    edge_times = list(edge_times)
    if not edge_times:
        raise ValueError("no edges")
    bounds = []
    first_len = (edge_times[1] if len(edge_times) > 1 else t_end) - edge_times[0]
    starts = [edge_times[0] - first_len] + edge_times
    ends = edge_times + [t_end]
    for a, b in zip(starts, ends):
        span = b - a
        bounds.append((a + settle * span, b - guard * span))
    return bounds
