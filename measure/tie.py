# ------------------------------------------------------------------------------------------------------------------
# tie.py   time-interval error against an ideal clock
# ------------------------------------------------------------------------------------------------------------------
"""Time-interval error (TIE) of a clock's edges against an ideal clock.

The ideal clock puts edge n at phase + n * period. With both free, they come from the least-squares straight line
of edge time against edge index, and TIE_n = t_n - (phase + n * period) are its residuals (tie_fit). For the lock
check the period is given, N * T_ref, and only the phase is fitted: phase = mean(t_n - n * period) (tie_ideal);
a clock that runs off frequency then shows a ramp. tie_pp = max(TIE) - min(TIE).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

__all__ = ["Tie", "edge_sequence", "tie_fit", "tie_ideal", "tie_pp_s"]


@dataclass(frozen=True)
class Tie:
    period_s: float    # the ideal clock's period (fitted, or given)
    phase_s: float     # the ideal clock's edge 0
    tie_s: np.ndarray  # TIE_n = t_n - (phase + n * period), s

    @property
    def n_edges(self) -> int:
        return len(self.tie_s)

    @property
    def tie_pp_s(self) -> float:
        return float(np.max(self.tie_s) - np.min(self.tie_s))


def edge_sequence(edges_s, min_edges: int, least: int = 2) -> np.ndarray:
    """Edge times as a checked array: one-dimensional, finite, strictly rising, and at least min_edges of them."""
    t = np.asarray(edges_s, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"edge times must be one-dimensional (got shape {t.shape})")
    if int(min_edges) != min_edges or min_edges < least:
        raise ValueError(f"min_edges = {min_edges}: ask for an integer of at least {least}")
    if len(t) < min_edges:
        raise ValueError(f"{len(t)} edges, fewer than the {min_edges} asked for")
    if not np.all(np.isfinite(t)):
        raise ValueError("edge times hold NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edge times do not strictly rise")
    return t


def tie_fit(edges_s, min_edges: int) -> Tie:
    """TIE against the straight-line fit of edge time on edge index (period and phase fitted).

    Refuses a sequence with a skipped or doubled edge (an interval outside 0.5 to 1.5 fitted periods): the
    index would no longer count cycles and the fit would mean nothing.
    """
    t = edge_sequence(edges_s, min_edges, least=3)
    n = np.arange(len(t), dtype=float)
    y = t - t[0]  # ps residuals on a us time base: subtract first to keep the digits
    n_mean, y_mean = n.mean(), y.mean()
    period = float(np.sum((n - n_mean) * (y - y_mean)) / np.sum((n - n_mean) ** 2))
    phase_rel = y_mean - period * n_mean
    interval = np.diff(t)
    if np.any(interval < 0.5 * period) or np.any(interval > 1.5 * period):
        bad = int(np.flatnonzero((interval < 0.5 * period) | (interval > 1.5 * period))[0])
        raise ValueError(f"edge {bad + 1} is {interval[bad]:.4g} s after edge {bad}, against a fitted period of "
                         f"{period:.4g} s: an edge is missing or extra")
    return Tie(period_s=period, phase_s=float(t[0] + phase_rel), tie_s=y - (phase_rel + period * n))


def tie_ideal(edges_s, period_s: float, min_edges: int) -> Tie:
    """TIE against an ideal clock of the given period (s), its phase fitted: for the lock check, N * T_ref."""
    if not (np.isfinite(period_s) and period_s > 0):
        raise ValueError(f"period {period_s} s must be positive")
    t = edge_sequence(edges_s, min_edges, least=2)
    n = np.arange(len(t), dtype=float)
    y = t - t[0]
    phase_rel = float(np.mean(y - period_s * n))
    return Tie(period_s=float(period_s), phase_s=float(t[0] + phase_rel), tie_s=y - (phase_rel + period_s * n))


def tie_pp_s(edges_s, min_edges: int, period_s: float | None = None) -> float:
    """Peak-to-peak TIE (s): against the fitted line, or against the given period when one is given."""
    if period_s is None:
        return tie_fit(edges_s, min_edges).tie_pp_s
    return tie_ideal(edges_s, period_s, min_edges).tie_pp_s
