#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# gcnt_post.py   the gcnt bench's schedule and figures
# ------------------------------------------------------------------------------------------------------------------
"""The gcnt bench's schedule (PLAN; `--pwl` prints the deck's sources) and its figures from gcnt.raw in $SIGNOFF_DIR.

The schedule, the readings and the figures are docs/blocks.md, section 10.7. Missing or short data, or a tap edge
off its schedule, exits non-zero with no figure.
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import edge_times  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402

# ---- timing -------------------------------------------------------------------------------------------------------
# The count bursts run at the fastest turn of the gated ring: ff, -40 C, 14 states of 43.5 ps on the extracted ring
# (609 ps; the tdc bench's lsb_lock_ps), less 11 % for mismatch and the supply's top
TURN_PS = 540.0
EDGE_PS = 60.0  # 0-100 % edge of the sources
T_RESET_NS = 5.0  # power-up rst released here
ST_AFTER_PS = 2500.0  # st rises this long after the last tap edge: the least strobe delay of yl_pfd
ST_PS = 1500.0  # st pulse
READ_AFTER_PS = 1000.0  # a reading after st falls, latches closed
GAP_PS = 500.0  # from a reading to the next step
RST_PS = 4000.0  # rst pulse of a reset step
TAP_IN_RESET_PS = 300.0  # in a reset step tap rises this long after rst (the ring's reset forcing n0 = 1)
HOLD_NS = 3000.0  # the hold: bit 5 (and 0, 2, 3) at 1 with the tap still
LADDER_START_PS = 1000.0  # in a ladder step, tap falls, and this long after it the pulse starts
# 300 down to 80 ps (the sources' edges are 60 ps), 10 ps apart around the 200 ps budget of the clock rows
LADDER_PS = [300.0, 260.0] + [240.0 - 10.0 * k for k in range(9)] + [140.0, 120.0, 100.0, 80.0]
LADDER_STEP_PS = 20.0  # a need beyond the ladder reads as its longest pulse's time and this
COUNT_BITS = 6
MODULUS = 1 << COUNT_BITS

# the plan: bursts (rising edges, level tap ends at), the hold, resets, and the two ladders
PLAN: list[tuple] = [("powerup",)]
for n, end in ((1, 0), (1, 1), (1, 0), (4, 1), (1, 0), (7, 1), (1, 0), (15, 1), (1, 0), (13, 1)):
    PLAN.append(("burst", n, end))  # to 1, 2, 3, 7, 8, 15, 16, 31, 32 (a carry through bits 0 to 5), 45
PLAN.append(("hold", HOLD_NS))
for n, end in ((18, 0), (1, 1), (5, 0)):
    PLAN.append(("burst", n, end))  # to 63, 0 (every bit falls), 5
PLAN.append(("reset",))  # from 5, tap low: tap rises under rst
for n, end in ((1, 1), (62, 1)):
    PLAN.append(("burst", n, end))  # to 1, 63
PLAN.append(("reset",))  # from 63 and h = 1 (every bit at 1), tap high
PLAN += [("pulse", w, 1) for w in LADDER_PS]  # tap high for w: k0 low and kh high for about w
PLAN += [("pulse", w, 0) for w in LADDER_PS]  # tap low for w: k0 high and kh low for about w


class BenchError(RuntimeError):
    pass


@dataclass
class Reading:
    t_ps: float
    section: str
    c: int
    h: int
    pulse: tuple | None = None  # (width ps, level) of a ladder pulse, its rising and falling tap edge times (ps)
    edges: tuple = ()


@dataclass
class Schedule:
    tap: list = field(default_factory=list)  # (t ps, level)
    rst: list = field(default_factory=list)
    st: list = field(default_factory=list)
    readings: list = field(default_factory=list)
    rises: list = field(default_factory=list)  # scheduled tap rising edges (ps, at the source's midpoint)
    t_end_ps: float = 0.0


def schedule() -> Schedule:
    """The sources' levels over time and the readings with the c and h each must show."""
    out = Schedule()
    t = 0.0
    tap, c, h = 1, 0, 0
    out.tap.append((0.0, 1))
    out.rst.append((0.0, 1))
    out.st.append((0.0, 0))

    def toggle(at):
        nonlocal tap, c, h
        tap ^= 1
        out.tap.append((at, tap))
        if tap:
            c = (c + 1) % MODULUS
            out.rises.append(at)
        else:
            h ^= 1

    def strobe(after, section, pulse=None):
        out.st += [(after + ST_AFTER_PS, 1), (after + ST_AFTER_PS + ST_PS, 0)]
        read = after + ST_AFTER_PS + ST_PS + READ_AFTER_PS
        out.readings.append(Reading(read, section, c, h, pulse))
        return read + GAP_PS

    def reset(at, section, read_after=True):
        nonlocal tap, c, h
        out.rst.append((at, 1))
        if not tap:
            tap = 1
            out.tap.append((at + TAP_IN_RESET_PS, 1))
            out.rises.append(at + TAP_IN_RESET_PS)
        c, h = 0, 0
        out.readings.append(Reading(at + RST_PS - 500.0, section, 0, 0))  # latches open under rst
        out.rst.append((at + RST_PS, 0))
        return strobe(at + RST_PS, section) if read_after else at + RST_PS + GAP_PS

    for step in PLAN:
        kind = step[0]
        if kind == "powerup":
            out.readings.append(Reading(T_RESET_NS * 1e3 - 1000.0, "reset", 0, 0))
            out.rst.append((T_RESET_NS * 1e3, 0))
            t = strobe(T_RESET_NS * 1e3, "reset")
        elif kind == "burst":
            _, n, end = step
            rises, last = 0, t
            at = t
            while rises < n or tap != end:
                toggle(at)
                rises += tap
                last = at
                at += TURN_PS / 2
            t = strobe(last, "count")
        elif kind == "hold":
            t = strobe(t + step[1] * 1e3, "hold")
        elif kind == "reset":
            t = reset(t, "reset")
        elif kind == "pulse":
            _, width, level = step
            t = reset(t, "reset", read_after=False)
            toggle(t)  # tap falls
            if level:
                toggle(t + LADDER_START_PS)  # rises: k0 falls
                toggle(t + LADDER_START_PS + width)  # falls again
                edges = (t + LADDER_START_PS, t + LADDER_START_PS + width)
                last = t + LADDER_START_PS + width
            else:
                toggle(t + width)  # tap low for width: rises
                edges = (t, t + width)
                last = t + width
            t = strobe(last, "ladder", (width, level))
            out.readings[-1].edges = edges
        else:
            raise BenchError(f"unknown step {step!r}")
    out.t_end_ps = t
    return out


# ---- the deck's sources ---------------------------------------------------------------------------------------------
def _pwl(name: str, node: str, levels: list) -> str:
    half = EDGE_PS / 2
    points = []
    for k, (at, level) in enumerate(levels):
        v = "{vdd}" if level else "0"
        if k == 0:
            points.append(f"0 {v}")
            continue
        before = "0" if level else "{vdd}"
        points += [f"{at - half:.0f}p {before}", f"{at + half:.0f}p {v}"]
    lines, line = [], f"v{name} {node} 0 pwl("
    for point in points:
        if len(line) + len(point) > 110:
            lines.append(line)
            line = "+"
        line += point if line.endswith("(") else f" {point}"
    return "\n".join(lines + [line + ")"])


def pwl_lines() -> str:
    """The tap, rst and st sources' PWL points (each into its kit cell) and the run's length."""
    s = schedule()
    return "\n".join([_pwl("tap", "stap", s.tap), _pwl("rst", "srst", s.rst), _pwl("st", "sst", s.st),
                      f"* the schedule ends at {s.t_end_ps * 1e-3:.3f} ns"])


# ---- figures --------------------------------------------------------------------------------------------------------
OUTPUTS = [f"c{k}" for k in range(COUNT_BITS)] + ["h"]


def _vector(plot, name):
    try:
        return np.asarray(plot.vector(name), dtype=float)
    except (RawError, KeyError, AttributeError) as error:
        raise BenchError(f"gcnt.raw has no {name}: {error}")


def _low_time(t, v, half, start, stop) -> float:
    """Time (ps) that v spends below half from its first fall after start to its next rise, within stop; 0 if
    it does not fall below half there (a high time: pass vdd - v)."""
    falls = edge_times(t, v, half, "falling")
    falls = falls[(falls >= start) & (falls <= stop)]
    if not len(falls):
        return 0.0
    rises = edge_times(t, v, half, "rising")
    rises = rises[rises > falls[0]]
    if not len(rises) or rises[0] > stop:
        raise BenchError(f"low from {falls[0] * 1e9:.3f} ns and not back by {stop * 1e9:.3f} ns")
    return float((rises[0] - falls[0]) * 1e12)


def need(trials: list[tuple[float, bool]]) -> float:
    """Least low time (ps) above which every trial (low time ps, right) was right; see the module's text."""
    if not trials:
        raise BenchError("no ladder trials")
    wrong = [low for low, ok in trials if not ok]
    right = [low for low, ok in trials if ok]
    if not wrong:
        return min(right)
    above = [low for low in right if low > max(wrong)]
    if not above:
        return max(wrong) + LADDER_STEP_PS
    return min(above)


def analyse(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write its data")
    try:
        plot = read_raw(path)
    except RawError as error:
        raise BenchError(str(error))
    t = np.asarray(plot.values[0], dtype=float)
    sched = schedule()
    if len(t) < 2 or t[-1] < sched.t_end_ps * 1e-12 - 1e-10:
        raise BenchError(f"gcnt.raw ends at {t[-1] * 1e9 if len(t) else 0:.1f} ns, before the schedule's "
                         f"{sched.t_end_ps * 1e-3:.1f} ns: a short run")
    tap = _vector(plot, "v(tap)")
    vdd = float(np.max(tap))
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"tap reaches {vdd:.3f} V: not a supply of this kit")
    half = vdd / 2
    # every scheduled tap rise has its edge within 200 ps, and no other edge: the ladder's shortest pulses, which
    # the kit cell may swallow, are the only scheduled rises allowed to be missing
    rises = edge_times(t, tap, half, "rising", 0.2 * vdd)
    planned = np.asarray(sched.rises) * 1e-12
    for at in rises:
        if np.min(np.abs(planned - at)) > 200e-12:
            raise BenchError(f"a tap rising edge at {at * 1e9:.3f} ns that the schedule does not hold")
    short = {round(r.edges[0] if r.pulse[1] else r.edges[1], 3) for r in sched.readings
             if r.section == "ladder" and r.pulse[0] < TURN_PS / 2}
    for at in planned:
        if round(at * 1e12, 3) not in short and np.min(np.abs(rises - at), initial=1.0) > 200e-12:
            raise BenchError(f"no tap rising edge near the scheduled {at * 1e9:.3f} ns")
    outs = {name: _vector(plot, f"v(b{name})") for name in OUTPUTS}
    k0 = _vector(plot, "v(xdut.k0)")
    kh = _vector(plot, "v(xdut.kh)")

    figures = dict(count_errors=0, reset_errors=0, hold_errors=0)
    bit0 = {1: [], 0: []}  # ladder level: (k0's phase, c right)
    hbit = {1: [], 0: []}  # (kh's phase, h right)
    for r in sched.readings:
        at = r.t_ps * 1e-12
        levels = [float(np.interp(at, t, outs[name])) for name in OUTPUTS]
        bits = [1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None for v in levels]  # None: between the levels
        c_ok = None not in bits[:COUNT_BITS] and sum(b << k for k, b in enumerate(bits[:COUNT_BITS])) == r.c
        h_ok = bits[COUNT_BITS] == r.h
        ok = c_ok and h_ok
        if r.section == "ladder":
            width, level = r.pulse
            start = r.edges[0] * 1e-12 - 100e-12
            stop = start + (width + 1500.0) * 1e-12
            # tap high: k0 low and kh high for about the width; tap low: k0 high and kh low
            bit0[level].append((_low_time(t, k0 if level else vdd - k0, half, start, stop), c_ok))
            hbit[level].append((_low_time(t, vdd - kh if level else kh, half, start, stop), h_ok))
        elif r.section == "reset":
            figures["reset_errors"] += not ok
        else:
            figures["count_errors"] += not ok
            figures["hold_errors"] += (not ok) and r.section == "hold"
    figures["k0_low_need_ps"] = need(bit0[1])
    figures["k0_high_need_ps"] = need(bit0[0])
    figures["kh_high_need_ps"] = need(hbit[1])
    figures["kh_low_need_ps"] = need(hbit[0])
    figures["clock_need_ps"] = max(figures[name] for name in ("k0_low_need_ps", "k0_high_need_ps", "kh_high_need_ps",
                                                              "kh_low_need_ps"))
    return figures


def main(argv):
    if argv[1:] == ["--pwl"]:
        print(pwl_lines())
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(folder / "gcnt.raw")
    except BenchError as error:
        print(f"gcnt_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
