# ------------------------------------------------------------------------------------------------------------------
# tdc.py   TDC decode and the 16-cycle mean error
# ------------------------------------------------------------------------------------------------------------------
"""The TDC code: decode of the latched gated-ring phase, counter and turn bit, and the error of the 16-cycle mean.

The rule is docs/blocks.md, "The gated ring's states and the TDC code" (the logic implements the same rule):

    q(k) = ph(k) xor (k odd)                      normalised ring nodes, k = 0..6
    s    = ones(q)        if q(0) = 1             ring state in 1..14 (all zeros: s = 14)
           14 - ones(q)   if q(0) = 0
    P    = 14 c + s                               total phase in ring states, c the 6-bit turn count
    where s lies within 3 states of the count edge (s in 12..14 or 1..3) the count is taken from h:
    the true count has h = c mod 2 for s in 1..7 and h = 1 - (c mod 2) for s in 8..14; if c disagrees,
    c -= 1 for s in 12..14 (counted early), c += 1 for s in 1..3 (not yet counted)
    D[k] = (P[k] - P[k-1]) mod 14 * 64 = 896     the pulse length in ring states, first-order shaped

A valid q is a thermometer along the ring: 1^a 0^(7-a) (s = a) or 0^b 1^(7-b) (s = 7 + b). Anything else is a
garbled reading and raises TdcError, as does a reading of the wrong length or with a bit that is not 0 or 1.

The 16-cycle mean error (the specification's TDC row): constant input intervals T_i swept across one step, 16
readings D at each; a straight line mean(D) = a + b T over the sweep trims offset and gain; the error of point i is
(mean(D_i) - a - b T_i) / b in time; the figure is its rms over the sweep, and the fitted step (LSB) is 1 / b.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

__all__ = ["TdcError", "STATES", "MODULUS", "state", "phase", "parity_ok", "pulse_lengths", "Mean16",
           "mean16_error", "bits_from_levels"]

STATES = 14  # ring states in one turn (7 stages, two edges each)
COUNT_BITS = 6
MODULUS = STATES * (1 << COUNT_BITS)  # 896: the range of P and of D
EDGE_ZONE = 3  # states on each side of the count edge where the turn comes from h


class TdcError(ValueError):
    """A reading that cannot be decoded, or data that cannot give the figure."""


def _bits(values: Sequence[int], n: int, what: str) -> list[int]:
    bits = list(values)
    if len(bits) != n:
        raise TdcError(f"{what}: {len(bits)} bits, not {n}")
    for bit in bits:
        if isinstance(bit, float) or bit not in (0, 1):
            raise TdcError(f"{what}: bit {bit!r} is not 0 or 1")
    return [int(bit) for bit in bits]


def state(ph: Sequence[int]) -> int:
    """Ring state s in 1..14 from the latched nodes ph0..ph6 (docs/blocks.md)."""
    q = [bit ^ (k & 1) for k, bit in enumerate(_bits(ph, 7, "ph"))]
    ones = sum(q)
    if q[0] == 1:
        s = ones
        expected = [1] * s + [0] * (7 - s)
    else:
        s = STATES - ones
        expected = [0] * (7 - ones) + [1] * ones
    if q != expected:
        raise TdcError(f"ph = {list(ph)} is not a state of the ring (normalised {q})")
    return s


def _count(c: Sequence[int]) -> int:
    return sum(bit << k for k, bit in enumerate(_bits(c, COUNT_BITS, "c")))


def parity_ok(s: int, c: int, h: int) -> bool:
    """Whether count c and turn bit h agree for state s: h = c mod 2 for s in 1..7, 1 - c mod 2 for s in 8..14."""
    return h == (c & 1 if s <= 7 else 1 - (c & 1))


def phase(ph: Sequence[int], c: Sequence[int], h: int) -> int:
    """Total phase P = 14 c + s in 0..895, the count taken from h near the count edge (docs/blocks.md)."""
    s = state(ph)
    count = _count(c)
    h = _bits([h], 1, "h")[0]
    if (s >= STATES - EDGE_ZONE + 1 or s <= EDGE_ZONE) and not parity_ok(s, count, h):
        count += -1 if s >= STATES - EDGE_ZONE + 1 else 1
    return (STATES * count + s) % MODULUS


def pulse_lengths(phases: Sequence[int]) -> np.ndarray:
    """D[k] = P[k] - P[k-1] modulo 896, for k = 1..n-1 (one fewer than the readings)."""
    p = np.asarray(phases, dtype=int)
    if p.ndim != 1 or len(p) < 2:
        raise TdcError("pulse lengths need at least two readings")
    if np.any((p < 0) | (p >= MODULUS)):
        raise TdcError("a phase lies outside 0..895")
    return np.mod(np.diff(p), MODULUS)


@dataclass(frozen=True)
class Mean16:
    err_ps: float  # rms over the sweep of the trimmed error of the 16-reading mean, ps
    lsb_ps: float  # fitted step: 1 / slope, ps per state
    offset_states: float  # fitted mean D at zero interval
    point_err_ps: tuple  # each sweep point's trimmed error, ps


def mean16_error(intervals_ps: Sequence[float], readings: Sequence[Sequence[float]], per_point: int = 16) -> Mean16:
    """Error of the mean of per_point readings D against constant intervals, after offset and gain trim.

    intervals_ps[i] is sweep point i's interval; readings[i] its readings D (in states), of which the first
    per_point are used; a point with fewer fails. At least 3 points with distinct intervals are needed."""
    t = np.asarray(intervals_ps, dtype=float)
    if t.ndim != 1 or len(t) != len(readings):
        raise TdcError(f"{len(t)} intervals for {len(readings)} sets of readings")
    if len(t) < 3 or len(np.unique(np.round(t, 6))) < 3:
        raise TdcError("the sweep needs at least 3 distinct intervals")
    if not np.all(np.isfinite(t)):
        raise TdcError("an interval is not finite")
    means = []
    for i, point in enumerate(readings):
        d = np.asarray(point, dtype=float)
        if d.ndim != 1 or len(d) < per_point:
            raise TdcError(f"sweep point {i} has {d.size} readings, not {per_point}")
        if not np.all(np.isfinite(d[:per_point])):
            raise TdcError(f"sweep point {i} has a reading that is not finite")
        means.append(d[:per_point].mean())
    means = np.asarray(means)
    slope, offset = np.polyfit(t, means, 1)
    if not slope > 0:
        raise TdcError(f"mean D does not rise with the interval (slope {slope:g} states/ps)")
    err = (means - (offset + slope * t)) / slope
    return Mean16(float(np.sqrt(np.mean(err ** 2))), float(1 / slope), float(offset), tuple(float(e) for e in err))


def bits_from_levels(volts: Sequence[float], vdd: float) -> list[int]:
    """Logic levels read from node voltages: 1 above 0.7 vdd, 0 below 0.3 vdd; anything between raises."""
    if not vdd > 0:
        raise TdcError(f"supply {vdd!r} V is not positive")
    bits = []
    for v in volts:
        if not np.isfinite(v):
            raise TdcError("a level is not finite")
        if v > 0.7 * vdd:
            bits.append(1)
        elif v < 0.3 * vdd:
            bits.append(0)
        else:
            raise TdcError(f"level {v:.3f} V is neither 0 nor 1 at a {vdd:.3f} V supply")
    return bits
