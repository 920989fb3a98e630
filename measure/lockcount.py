# ------------------------------------------------------------------------------------------------------------------
# lockcount.py   lock count over K reference cycles
# ------------------------------------------------------------------------------------------------------------------
"""Lock count: in a window of K reference cycles, K divider edges, N K output edges, and div near ref.

The window is K reference periods long, from the first reference rising edge at or after start_s (ref_i) to
ref_{i+K}. In lock the divider's rising edge follows each reference edge by a small offset of either sign, so
divider edges are counted over the window moved half a reference period earlier, [ref_i - T/2, ref_{i+K} - T/2),
and each one's offset is taken from its nearest reference edge. Output edges are counted over K T from half an
output period (T / 2N) before the output edge nearest ref_i, so that neither end lies near an output edge: a
locked output gives exactly N K whatever its phase to ref, one that slips more than half its period over the
window gives another count.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

__all__ = ["LockCount", "lock_count"]


@dataclass(frozen=True)
class LockCount:
    k_cycles: int           # K, reference cycles in the window
    n_div: int              # N, output edges a divider edge
    t_start_s: float        # ref_i
    t_stop_s: float         # ref_{i+K}
    div_count: int          # divider rising edges in the window: K in lock
    out_count: int          # output rising edges in the window: N K in lock
    max_offset_s: float     # largest |div - ref| over the window's divider edges (nan when there are none)
    worst_offset_s: float   # that offset with its sign (div late: positive)
    passed: bool            # both counts right (and the offset within its limit when one is given)


def _edges(name: str, edges_s) -> np.ndarray:
    t = np.asarray(edges_s, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"{name} edges must be one-dimensional (got shape {t.shape})")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{name} edges hold NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name} edges do not strictly rise")
    return t


def lock_count(ref_edges_s, div_edges_s, out_edges_s, n_div: int, k_cycles: int, start_s: float | None = None,
               offset_limit_s: float | None = None) -> LockCount:
    """Count divider and output rising edges (s) over K reference cycles from the first ref edge >= start_s."""
    if int(n_div) != n_div or n_div < 1 or int(k_cycles) != k_cycles or k_cycles < 1:
        raise ValueError(f"N = {n_div} and K = {k_cycles} must be positive integers")
    n_div, k_cycles = int(n_div), int(k_cycles)
    if offset_limit_s is not None and not (np.isfinite(offset_limit_s) and offset_limit_s > 0):
        raise ValueError(f"offset limit {offset_limit_s} s must be positive")
    ref = _edges("reference", ref_edges_s)
    div = _edges("divider", div_edges_s)
    out = _edges("output", out_edges_s)
    if start_s is not None and not np.isfinite(start_s):
        raise ValueError(f"start {start_s} s is not a time")
    window = ref if start_s is None else ref[ref >= start_s]
    if len(window) < k_cycles + 1:
        raise ValueError(f"{len(window)} reference edges from {start_s} s: a window of {k_cycles} cycles needs "
                         f"{k_cycles + 1}")
    t_start, t_stop = float(window[0]), float(window[k_cycles])
    half = (t_stop - t_start) / k_cycles / 2

    in_div = div[(div >= t_start - half) & (div < t_stop - half)]
    if len(in_div):
        nearest = np.clip(np.searchsorted(ref, in_div), 1, len(ref) - 1)
        below, above = ref[nearest - 1], ref[nearest]
        offset = np.where(in_div - below <= above - in_div, in_div - below, in_div - above)
        worst = int(np.argmax(np.abs(offset)))  # the first of equal ones
        worst_offset = float(offset[worst])
    else:
        worst_offset = float("nan")
    max_offset = abs(worst_offset)

    if len(out):
        first = out[np.argmin(np.abs(out - t_start))]  # the output edge nearest ref_i
        out_from = first - half / n_div                 # half an output period before it
        out_count = int(np.count_nonzero((out >= out_from) & (out < out_from + (t_stop - t_start))))
    else:
        out_count = 0

    passed = len(in_div) == k_cycles and out_count == n_div * k_cycles
    if offset_limit_s is not None:
        passed = passed and bool(max_offset <= offset_limit_s)
    return LockCount(k_cycles=k_cycles, n_div=n_div, t_start_s=t_start, t_stop_s=t_stop, div_count=len(in_div),
                     out_count=out_count, max_offset_s=max_offset, worst_offset_s=worst_offset, passed=bool(passed))
