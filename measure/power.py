# ------------------------------------------------------------------------------------------------------------------
# power.py   average supply power over a window
# ------------------------------------------------------------------------------------------------------------------
"""Average power drawn from the supplies over a window, from ngspice's source voltages and currents.

ngspice's current of a voltage source, i(vdd), flows into its + terminal from the circuit and through the
source: a source delivering power shows a negative current. The power a supply delivers is therefore

    p(t) = -v(t) i(t),   P = (1 / (t2 - t1)) integral_t1^t2 p dt,

the integral by trapezoids on the simulator's non-uniform time grid, with p interpolated linearly at the window's
ends; the total is the sum over the supplies, in mW. A supply that absorbs power on average means a current
taken with the other sign (or a wrong vector) and is refused.
"""

from __future__ import annotations

from typing import Iterable, Sequence

import numpy as np

from .raw import RawPlot

__all__ = ["supply_powers_mw", "average_power_mw", "power_from_raw"]

_ABSORB_TOLERANCE_MW = 1e-6  # 1 nW: numerical noise on an idle supply, not a sign error


def _window_mean(t: np.ndarray, p: np.ndarray, t_start: float, t_stop: float) -> float:
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    pp = np.concatenate(([np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2 / (t_stop - t_start))


def supply_powers_mw(t_s, supplies: Iterable[tuple[Sequence[float], Sequence[float]]], t_start_s: float,
                     t_stop_s: float) -> list[float]:
    """Average power (mW) each supply delivers over [t_start, t_stop], from its (v, i): v the source's voltage
    (+ node against - node, V), i its ngspice current (A)."""
    t = np.asarray(t_s, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be one-dimensional with at least 2 samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("time holds NaN or decreases")
    if not (np.isfinite(t_start_s) and np.isfinite(t_stop_s) and t_start_s < t_stop_s):
        raise ValueError(f"window [{t_start_s}, {t_stop_s}] s is empty")
    if t_start_s < t[0] or t_stop_s > t[-1]:
        raise ValueError(f"window [{t_start_s:.6g}, {t_stop_s:.6g}] s leaves the run [{t[0]:.6g}, {t[-1]:.6g}] s")
    powers = []
    for number, pair in enumerate(supplies):
        v, i = (np.asarray(x, dtype=float) for x in pair)
        if v.shape != t.shape or i.shape != t.shape:
            raise ValueError(f"supply {number}: voltage {v.shape} and current {i.shape} must match time {t.shape}")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
            raise ValueError(f"supply {number}: voltage or current holds NaN or inf")
        p_mw = _window_mean(t, -v * i, t_start_s, t_stop_s) * 1e3
        if p_mw < -_ABSORB_TOLERANCE_MW:
            raise ValueError(f"supply {number} absorbs {-p_mw:.4g} mW: a supply delivering power shows a negative "
                             f"ngspice current; check the current's sign and vector")
        powers.append(p_mw)
    if not powers:
        raise ValueError("no supply given")
    return powers


def average_power_mw(t_s, supplies: Iterable[tuple[Sequence[float], Sequence[float]]], t_start_s: float,
                     t_stop_s: float) -> float:
    """Average power (mW) all the supplies deliver together over [t_start, t_stop] s."""
    return float(sum(supply_powers_mw(t_s, supplies, t_start_s, t_stop_s)))


def power_from_raw(plot: RawPlot, supplies: Iterable[tuple[str, str]], t_start_s: float, t_stop_s: float) -> float:
    """Average power (mW) over the window from a raw plot's (voltage name, current name) pairs,
    e.g. [("v(vdda)", "i(vvdda)"), ("v(vddd)", "i(vvddd)")]."""
    pairs = [(plot.vector(v), plot.vector(i)) for v, i in supplies]
    return average_power_mw(plot.time, pairs, t_start_s, t_stop_s)
