# ------------------------------------------------------------------------------------------------------------------
# edges.py   threshold crossings of a sampled waveform
# ------------------------------------------------------------------------------------------------------------------
"""Edge times of a sampled waveform: threshold crossings, linearly interpolated between samples.

A sample counts as high when v >= threshold. A rising edge is a low sample followed by a high one, a falling edge
the reverse; its time is where the straight line between the two samples meets the threshold:

    t_edge = t[k] + (threshold - v[k]) * (t[k+1] - t[k]) / (v[k+1] - v[k])

With hysteresis h > 0 the waveform must swing from threshold - h/2 to threshold + h/2 (or back) for an edge to
count, so that a slow or noisy edge which wanders across the threshold counts once; its time is the last
crossing of the threshold in that direction before the far level is reached. A waveform that starts between the
two levels has no known state: its first swing to a level is not an edge.
"""

from __future__ import annotations

import numpy as np

__all__ = ["edge_times"]

_EDGES = ("rising", "falling")


def _samples(t_s, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value must be one-dimensional and of one length (got {t.shape}, {v.shape})")
    if len(t) < 2:
        raise ValueError(f"{len(t)} samples: an edge needs at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases: not a transient")
    return t, v


def edge_times(t_s, v, threshold: float, edge: str = "rising", hysteresis: float = 0.0) -> np.ndarray:
    """Times (s) of the rising or falling crossings of threshold (V), hysteresis the full band width (V)."""
    if edge not in _EDGES:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if not np.isfinite(threshold):
        raise ValueError(f"threshold {threshold} is not a number")
    if not (np.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError(f"hysteresis {hysteresis} must be >= 0")
    t, v = _samples(t_s, v)

    high = v >= threshold
    if edge == "rising":
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])
    t_cross = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    if hysteresis == 0:
        return t_cross

    # Schmitt state: 1 at or above the upper level, 0 at or below the lower, held between (-1: unknown)
    upper, lower = threshold + hysteresis / 2, threshold - hysteresis / 2
    level = np.full(len(v), -1)
    level[v >= upper] = 1
    level[v <= lower] = 0
    last_known = np.maximum.accumulate(np.where(level >= 0, np.arange(len(v)), -1))
    state = np.where(last_known >= 0, level[np.maximum(last_known, 0)], -1)
    before, after = (0, 1) if edge == "rising" else (1, 0)
    arrive = np.flatnonzero((state[:-1] == before) & (state[1:] == after)) + 1  # first sample at the far level
    # last threshold crossing of each swing
    last = np.searchsorted(k + 1, arrive, side="right") - 1
    return t_cross[last]
