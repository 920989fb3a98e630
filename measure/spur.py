# ------------------------------------------------------------------------------------------------------------------
# spur.py   phase-modulation spurs from edge times
# ------------------------------------------------------------------------------------------------------------------
"""Phase-modulation spurs of a clock, from its edge times.

The TIE sequence x_n (s) at the edge times t_n, over a window of a whole number K of reference cycles, holds a
tone at the offset fm of amplitude A; for a window of whole cycles of fm and x with no trend,

    A = (2 / n) |sum_n x_n exp(-j 2 pi fm t_n)|.

Here A comes from the least-squares fit of x_n by a + b n + c cos(2 pi fm t_n) + s sin(2 pi fm t_n), A = hypot(c, s):
that sum when x holds no straight line, and still exact when it does. The straight line taken out of the TIE
alone would take 6 / (pi^2 k^2) of a tone on bin k with it (61 % on bin 1; docs/design-notes.md). A tone on bin j
still shows on other bins through the line it leaves in the fit: on bin 1 at up to 1.5 / j of its size (worst
phase, measured), so the 50 MHz tone of a 40-cycle window (bin 40) shows there 28 dB under itself. One line and
every bin fitted at once can't separate them: a line over the window is a sawtooth, the sum of those bins' sines.
The tone is a peak phase deviation phi = 2 pi f0 A, and for narrow-band PM each sideband sits at

    spur = 20 log10(phi / 2) dBc.

The window of n edges lasts n / f0 = K / f_ref; its bins are the multiples of f0 / n up to fmax.
"""

from __future__ import annotations

import math

import numpy as np

from .tie import edge_sequence, tie_fit

__all__ = ["tone_amplitudes_s", "spur_dbc", "largest_spur", "F_REF_HZ"]

F_REF_HZ = 50e6   # yerlock's crystal reference
_WHOLE = 1e-6     # how close to a whole number a count of cycles or bins must be
_F0_MATCH = 0.01  # the fitted period must be 1 / f0 within 1 %


def _window(edges_s, f0_hz: float, f_ref_hz: float) -> tuple[np.ndarray, np.ndarray, int]:
    """Checked window: the edges' times from the first, their TIE (s), and its length in reference cycles."""
    for name, f in (("f0", f0_hz), ("f_ref", f_ref_hz)):
        if not (np.isfinite(f) and f > 0):
            raise ValueError(f"{name} = {f} Hz must be positive")
    t = edge_sequence(edges_s, 3, least=3)
    n = len(t)
    cycles = n * f_ref_hz / f0_hz
    k_ref = round(cycles)
    if k_ref < 1 or abs(cycles - k_ref) > _WHOLE * max(1.0, cycles):
        raise ValueError(f"{n} edges at f0 = {f0_hz:.6g} Hz span {cycles:.6g} reference cycles: the window must "
                         f"hold a whole number (n = K f0 / f_ref edges, those in [t, t + K T_ref))")
    fit = tie_fit(t, n)
    if abs(fit.period_s * f0_hz - 1) > _F0_MATCH:
        raise ValueError(f"the edges' period {fit.period_s:.6g} s is not 1 / f0 = {1 / f0_hz:.6g} s")
    return t - t[0], fit.tie_s, k_ref


def tone_amplitudes_s(t_s, x_s, fm_hz) -> np.ndarray:
    """Amplitude (s) of the tone at each offset fm (Hz) in x(t), each fitted with a straight line in n."""
    t = np.asarray(t_s, dtype=float)
    x = np.asarray(x_s, dtype=float)
    index = np.arange(len(t), dtype=float)
    line = np.column_stack([np.ones_like(t), (index - index.mean()) / len(t)])
    amplitudes = []
    for fm in np.atleast_1d(np.asarray(fm_hz, dtype=float)):
        wt = 2 * np.pi * fm * (t - t[0])
        coef, *_ = np.linalg.lstsq(np.column_stack([line, np.cos(wt), np.sin(wt)]), x, rcond=None)
        amplitudes.append(math.hypot(coef[2], coef[3]))
    return np.array(amplitudes)


def _dbc(amplitude_s: float, f0_hz: float) -> float:
    phi = 2 * math.pi * f0_hz * amplitude_s  # peak phase deviation, rad
    return -math.inf if phi == 0 else 20 * math.log10(phi / 2)


def _bin(fm_hz: float, n: int, f0_hz: float) -> int:
    if not (np.isfinite(fm_hz) and 0 < fm_hz < f0_hz / 2):
        raise ValueError(f"offset {fm_hz} Hz must lie between 0 and f0 / 2 = {f0_hz / 2:.6g} Hz")
    k = fm_hz * n / f0_hz
    if abs(k - round(k)) > _WHOLE * max(1.0, k):
        raise ValueError(f"offset {fm_hz:.6g} Hz is not a bin of the {n}-edge window (bins of {f0_hz / n:.6g} Hz)")
    return round(k)


def spur_dbc(edges_s, f0_hz: float, fm_hz: float, f_ref_hz: float = F_REF_HZ) -> float:
    """Sideband (dBc) of the output's PM at offset fm (Hz), from the output's rising edges (s) over K ref cycles."""
    t, x, _ = _window(edges_s, f0_hz, f_ref_hz)
    _bin(fm_hz, len(t), f0_hz)
    return _dbc(float(tone_amplitudes_s(t, x, fm_hz)[0]), f0_hz)


def largest_spur(edges_s, f0_hz: float, fmax_hz: float = 25e6, f_ref_hz: float = F_REF_HZ) -> tuple[float, float]:
    """(offset Hz, dBc) of the largest PM sideband over the window's bins f0 / n, 2 f0 / n, ... up to fmax."""
    t, x, _ = _window(edges_s, f0_hz, f_ref_hz)
    n = len(t)
    if not (np.isfinite(fmax_hz) and 0 < fmax_hz < f0_hz / 2):
        raise ValueError(f"fmax = {fmax_hz} Hz must lie between 0 and f0 / 2")
    top = math.floor(fmax_hz * n / f0_hz * (1 + _WHOLE))
    if top < 1:
        raise ValueError(f"fmax = {fmax_hz:.6g} Hz is below the window's first bin ({f0_hz / n:.6g} Hz)")
    freqs = np.arange(1, top + 1) * f0_hz / n
    amplitudes = tone_amplitudes_s(t, x, freqs)
    worst = int(np.argmax(amplitudes))  # the first of equal ones
    return float(freqs[worst]), _dbc(float(amplitudes[worst]), f0_hz)
