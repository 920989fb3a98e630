#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# tdc_post.py   the tdc bench's schedule and figures
# ------------------------------------------------------------------------------------------------------------------
"""Figures of the tdc bench (benches/tdc.sp), from the run's tdc.raw, in the run folder ($SIGNOFF_DIR).

The bench's reference cycles follow PLAN below, with the sweep's points spaced by the corner's TDC step
(CORNER_LSB_PS, chosen by the supply); the deck's sweep step and its div and rst sources are written from it
(`python3 benches/tdc_post.py --pwl` prints them), and every measured interval is checked against it.
Each reading is the logic's view: the buf_1 outputs of ph, c, h and sign sampled 9.8 ns after ref rises (the logic
samples at 10 ns). measure/tdc.py decodes them. Prints, as `name = number`:

    mean16_err_ps   rms over the sweep of the error of the 16-reading mean, with offset and gain trimmed from two
                    other intervals, one below and one above the sweep (EXT_PS, 16 readings each), not from the swept
                    points (review R15): the figure the specification's row reads (ps)
    mean16_err_local_ps  as mean16_err_ps with offset and gain fitted to the sweep's own 8 points (a local fit, which
                    hides a gain error over the step: the figure the rows read before R15) (ps)
    lsb_ps          the step fitted to the sweep (ps per ring state)
    offset_states   the fitted mean D at a zero interval: the gating offset (en and the ring's gate stretch the pulse)
    lsb_lock_ps     the step between those two intervals, whose pulses (about 8 and 14 states at ss) bracket the locked
                    pulse of about 10 states: the step the loop's gain trim sees near lock (ps per ring state)
    offset_ext_states  the mean D at a zero interval from those two intervals
    torn            readings (sweep and the two trim intervals) whose D differs from the trim line by a turn (14 states)
                    or more
    d_err_max_states  the largest |D - line| over those readings (states)
    held_states     distinct held states s seen in the sweep (of 14); count_edges: sweep readings whose pulse
                    crossed the count edge (the held phase walks 4 to 5 states a cycle across every turn boundary)
    reset_errors    after each reset: a later D (counted from the reset state s = 4, c = 0, h = 0) off the trim line by
                    half a turn or more, or c and h of the wrong parity away from both edges. rst also holds the PFD
                    cleared, so a cycle under rst has no pulse and no strobe: its reading is not decoded
    sign_errors     readings whose sign is not that of the interval
    parity_errors   readings anywhere (after the first reset) with c and h of the wrong parity away from both edges
    st_delay_min_ns, st_delay_max_ns   st rising after en falling, over all readings
    en_stretch_ps   mean en pulse minus the interval over the sweep
    power_uw        the TDC's supply power over the sweep (4-LSB pulses at 50 MHz)

Any missing or short data, an interval off its schedule or an undecodable reading exits non-zero with no figure.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import edge_times  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402
from measure.tdc import (MODULUS, STATES, TdcError, bits_from_levels, mean16_error, parity_ok, phase,  # noqa: E402
                         state)

PERIOD_NS = 20.0  # 50 MHz reference
T_REF0_NS = 2.0  # first ref rising edge (50 % point)
EDGE_PS = 100.0  # 0-100 % edge of the ref and div sources
SAMPLE_NS = 9.8  # reading taken this long after ref rises

class BenchError(RuntimeError):
    pass


# The sweep spans one step of the TDC at the corner: SWEEP_POINTS intervals from SWEEP_START_PS, one eighth of the
# corner's step apart (review R23: the row's figure must not depend on which points of the step are kept). The step
# is the one this bench measures between its two trim intervals (lsb_lock_ps) on the extracted gated ring, as the
# corner's supply names it (the deck sees its corner only as {vdd}): ss 1.71 V, tt 1.80 V, ff 1.89 V (runs of
# base f908047 with the 4-point sweep: 71.12, 56.14 and 43.84 ps). A supply that is none of these has no step: the
# deck runs the spacing of the nearest, and this script stops with no figure.
CORNER_LSB_PS = ((1.71, 71.1), (1.80, 56.1), (1.89, 43.8))
SWEEP_START_PS = 180.0
SWEEP_POINTS = 8
EXT_PS = (60.0, 460.0)  # trim points outside the sweep (R15): pulses of about 8 and 14 states at ss, 8 and 16 at tt
PER_POINT = 16

# reference cycles: (section, interval div - ref in ps at a zero sweep step, sweep steps, rst high over the pulse)
PLAN: list[tuple[str, float, int, bool]] = [("power-up", 200.0, 0, True)]
for pre, after in (((430, 1170), (620, -310, 480)),
                   ((890, 330), (-540, 760, 1050))):
    PLAN += [("pre", float(t), 0, False) for t in pre] + [("reset", 200.0, 0, True)]
    PLAN += [("after", float(t), 0, False) for t in after]
for i in range(SWEEP_POINTS):  # 16 readings a point: the figure is the mean of 16
    PLAN += [("sweep", SWEEP_START_PS, i, False)] * PER_POINT
for t in EXT_PS:  # after the sweep, so that the sweep's readings follow the reset cases as they always have
    PLAN += [("ext", t, 0, False)] * PER_POINT
T_STOP_NS = T_REF0_NS + PERIOD_NS * len(PLAN)


def corner_lsb(vdd: float) -> float:
    """The corner's TDC step (ps) that spaces the sweep, from the corner's supply (V)."""
    for supply, lsb in CORNER_LSB_PS:
        if abs(vdd - supply) < 0.02:
            return lsb
    raise BenchError(f"no corner of this bench has a {vdd:.3f} V supply: the sweep's step is not known")


def sweep_ps(lsb_ps: float) -> list[float]:
    return [SWEEP_START_PS + lsb_ps * i / SWEEP_POINTS for i in range(SWEEP_POINTS)]


def schedule(lsb_ps: float) -> list[tuple[str, float, bool]]:
    """The reference cycles at a corner whose step is lsb_ps: (section, interval div - ref in ps, rst high)."""
    return [(section, t_ps + lsb_ps * i / SWEEP_POINTS, high) for section, t_ps, i, high in PLAN]


OUTPUTS = [f"ph{k}" for k in range(7)] + [f"c{k}" for k in range(6)] + ["h", "sign"]


def param_lines() -> str:
    """The deck's sweep step: the corner's step (ps, chosen by {vdd} from CORNER_LSB_PS) over SWEEP_POINTS."""
    cut = [(lo[0] + hi[0]) / 2 for lo, hi in zip(CORNER_LSB_PS, CORNER_LSB_PS[1:])]
    choice = f"{CORNER_LSB_PS[-1][1]:g}"
    for (_, lsb), supply in reversed(list(zip(CORNER_LSB_PS, cut))):
        choice = f"vdd < {supply:g} ? {lsb:g} : ({choice})"
    return f".param sweep_lsb_ps = {{{choice}}}\n.param sweep_step = {{sweep_lsb_ps * 1e-12 / {SWEEP_POINTS}}}"


def pwl_lines() -> str:
    """The div and rst sources' PWL points for the deck, from PLAN (values in {vdd}; a swept point's times in
    {sweep_step}, the deck's step at its corner)."""
    half = EDGE_PS / 2

    def at(ps, steps):
        return f"{ps:.0f}p" if steps == 0 else f"{{{ps:.0f}p+{steps}*sweep_step}}"

    div, rst = ["0 0"], []
    for k, (_, t_ps, steps, _) in enumerate(PLAN):
        rise = (T_REF0_NS + PERIOD_NS * k) * 1e3 + t_ps
        fall = (T_REF0_NS + PERIOD_NS * (k + 0.5)) * 1e3  # with ref's fall: the PFD acts on rising edges only, and
        #                                                   the two falls at once cost one burst of small steps, not two
        div += [f"{at(rise - half, steps)} 0", f"{at(rise + half, steps)} {{vdd}}", f"{fall - half:.0f}p {{vdd}}",
                f"{fall + half:.0f}p 0"]
    level = None
    for k, (_, _, _, high) in enumerate(PLAN):
        edge = (T_REF0_NS + PERIOD_NS * (k - 0.5)) * 1e3  # the logic's clk rising before this cycle
        if level is None:
            rst.append(f"0 {'{vdd}' if high else '0'}")
        elif high != level:
            a, b = ("0", "{vdd}") if high else ("{vdd}", "0")
            rst += [f"{edge - half:.0f}p {a}", f"{edge + half:.0f}p {b}"]
        level = high

    def wrap(name, node, points):
        lines, line = [], f"v{name} {node} 0 pwl("
        for point in points:
            if len(line) + len(point) > 110:
                lines.append(line)
                line = "+"
            line += f" {point}" if not line.endswith("(") else point
        return "\n".join(lines + [line + ")"])

    return wrap("div", "div", div) + "\n" + wrap("rst", "brst", rst)  # div at the PFD's pin, rst into the kit buf_2


def _vector(plot, name):
    try:
        return plot.vector(name)
    except (RawError, KeyError, AttributeError) as error:
        raise BenchError(f"tdc.raw has no {name}: {error}")


def _load(path: Path):
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write its data")
    try:
        plot = read_raw(path)
    except RawError as error:
        raise BenchError(str(error))
    t = plot.values[0]
    if len(t) < 2 or t[-1] < (T_STOP_NS - 1.0) * 1e-9:
        raise BenchError(f"{path} ends at {t[-1] * 1e9 if len(t) else 0:.1f} ns, before the schedule's "
                         f"{T_STOP_NS - 1.0:.1f} ns: a short run")
    return plot, t


def analyse(path: Path) -> dict:
    plot, t = _load(path)
    v = {name: np.asarray(_vector(plot, f"v({name})"), dtype=float) for name in ["ref", "div", "en", "st"]}
    outs = {name: np.asarray(_vector(plot, f"v(b{name})"), dtype=float) for name in OUTPUTS}
    vdd = float(np.max(v["ref"]))
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"ref reaches {vdd:.3f} V: not a supply of this kit")
    half = vdd / 2
    ref_up = edge_times(t, v["ref"], half, "rising", 0.2 * vdd)
    div_up = edge_times(t, v["div"], half, "rising", 0.2 * vdd)
    en_up = edge_times(t, v["en"], half, "rising", 0.2 * vdd)
    en_dn = edge_times(t, v["en"], half, "falling", 0.2 * vdd)
    st_up = edge_times(t, v["st"], half, "rising", 0.2 * vdd)
    lsb_sweep = corner_lsb(vdd)
    sched = schedule(lsb_sweep)
    n = len(sched)
    if len(ref_up) < n:
        raise BenchError(f"{len(ref_up)} ref edges for {n} scheduled cycles")
    ref_up = ref_up[:n]

    readings, intervals = [], []
    for k, (section, t_ps, in_reset) in enumerate(sched):
        t0 = ref_up[k]
        if abs(t0 - (T_REF0_NS + PERIOD_NS * k) * 1e-9) > 0.2e-9:
            raise BenchError(f"cycle {k}: ref at {t0 * 1e9:.3f} ns, off its schedule")
        near = div_up[np.abs(div_up - t0) < 5e-9]
        if len(near) != 1:
            raise BenchError(f"cycle {k}: {len(near)} div edges within 5 ns of ref")
        interval = (near[0] - t0) * 1e12
        if abs(interval - t_ps) > 1.0:  # within 0.1 ps on the runs; the sweep's points lie 5.5 to 9 ps apart
            raise BenchError(f"cycle {k}: interval {interval:.1f} ps, scheduled {t_ps:.1f} ps")
        intervals.append(interval)
        at = t0 + SAMPLE_NS * 1e-9
        if in_reset:
            # rst holds the PFD cleared (no pulse, no strobe), the ring at s = 4 and the counter at 0: the latches
            # are not written in this cycle, so the logic discards its reading; the next reading counts from there
            readings.append(dict(section=section, s=4, c=0, h=0, sign=None, p=4, en_end=None, st=None))
            continue
        levels = {name: float(np.interp(at, t, wave)) for name, wave in outs.items()}
        try:
            bits = dict(zip(OUTPUTS, bits_from_levels([levels[name] for name in OUTPUTS], vdd)))
        except TdcError as error:
            raise BenchError(f"cycle {k} ({section}): {error}")
        ph = [bits[f"ph{i}"] for i in range(7)]
        c = [bits[f"c{i}"] for i in range(6)]
        try:
            s = state(ph)
        except TdcError as error:
            raise BenchError(f"cycle {k} ({section}): {error}")
        count = sum(b << i for i, b in enumerate(c))
        en_end = en_dn[(en_dn > t0 + min(0.0, interval * 1e-12) - 0.1e-9) & (en_dn < at)]
        st_rise = st_up[(st_up > t0) & (st_up < at)]
        readings.append(dict(section=section, s=s, c=count, h=bits["h"], sign=bits["sign"],
                             p=phase(ph, c, bits["h"]),
                             en_end=en_end[-1] if len(en_end) else None, st=st_rise[-1] if len(st_rise) else None))
    intervals = np.asarray(intervals)

    d = np.full(n, np.nan)
    for k in range(1, n):
        d[k] = (readings[k]["p"] - readings[k - 1]["p"]) % MODULUS

    # (1) the sweep: 16 readings at each interval, trimmed on its own points (the row's figure)
    sweep = [k for k in range(n) if sched[k][0] == "sweep"]
    points = [[k for k in sweep if sched[k][1] == t_ps] for t_ps in sweep_ps(lsb_sweep)]
    if any(len(ks) != PER_POINT for ks in points):
        raise BenchError(f"the sweep's points have {[len(ks) for ks in points]} readings, not {PER_POINT} each")
    fit = mean16_error([intervals[ks].mean() for ks in points], [d[ks] for ks in points], PER_POINT)

    # (1b) the same sweep trimmed from the two intervals outside it (R15): a line through their 16-reading means
    ext = [[k for k in range(n) if sched[k] == ("ext", t_ps, False)] for t_ps in EXT_PS]
    if any(len(ks) != PER_POINT for ks in ext):
        raise BenchError(f"the trim intervals have {[len(ks) for ks in ext]} readings, not {PER_POINT} each")
    t_ext = [float(intervals[ks].mean()) for ks in ext]
    m_ext = [float(d[ks].mean()) for ks in ext]
    slope = (m_ext[1] - m_ext[0]) / (t_ext[1] - t_ext[0])
    if not slope > 0:
        raise BenchError(f"mean D does not rise from {t_ext[0]:.0f} to {t_ext[1]:.0f} ps (slope {slope:g})")
    offset = m_ext[0] - slope * t_ext[0]
    err_ext = [(d[ks].mean() - offset - slope * intervals[ks].mean()) / slope for ks in points]
    ext_rms = float(np.sqrt(np.mean(np.square(err_ext))))

    def expected(k):
        return offset + slope * abs(intervals[k])

    # (2) torn readings over the sweep and the trim intervals, the states they held and the count edges they crossed
    judged = [k for k in range(n) if sched[k][0] in ("sweep", "ext")]
    err = np.array([d[k] - expected(k) for k in judged])
    torn = int(np.sum(np.abs(err) >= STATES))
    held = {readings[k]["s"] for k in sweep}
    crossings = sum(1 for k in sweep if readings[k]["c"] != readings[k - 1]["c"])

    # (3) after each reset
    reset_errors = 0
    first_reset = next(k for k in range(n) if sched[k][2])
    for k in range(n):
        section = sched[k][0]
        r = readings[k]
        if section == "after":
            reset_errors += abs(d[k] - expected(k)) >= STATES / 2
            reset_errors += _far_from_edges(r["s"]) and not parity_ok(r["s"], r["c"], r["h"])
    parity_errors = sum(1 for k in range(first_reset, n)
                        if _far_from_edges(readings[k]["s"]) and not parity_ok(readings[k]["s"], readings[k]["c"],
                                                                               readings[k]["h"]))
    sign_errors = sum(1 for k in range(n) if not sched[k][2] and readings[k]["sign"] != (intervals[k] > 0))

    st_delays = [r["st"] - r["en_end"] for r in readings[1:] if r["st"] is not None and r["en_end"] is not None]
    strobed = sum(1 for k in range(1, n) if not sched[k][2])      # cycles under rst have no pulse and no st
    if len(st_delays) < strobed:
        raise BenchError(f"st or the end of en was found in only {len(st_delays)} of {strobed} cycles")
    stretch = []
    for k in sweep:
        ups = en_up[(en_up > ref_up[k] - 0.1e-9) & (en_up < ref_up[k] + 3e-9)]
        downs = en_dn[(en_dn > ref_up[k]) & (en_dn < ref_up[k] + 3e-9)]
        if len(ups) != 1 or len(downs) != 1:
            raise BenchError(f"cycle {k}: {len(ups)} en rising and {len(downs)} falling edges in the pulse")
        stretch.append((downs[0] - ups[0]) * 1e12 - intervals[k])

    i_tdc = np.asarray(_vector(plot, "i(vmeter)"), dtype=float)
    v_tdc = np.asarray(_vector(plot, "v(vddd_t)"), dtype=float)
    lo, hi = ref_up[sweep[0]], ref_up[sweep[-1]] + PERIOD_NS * 1e-9
    inside = (t >= lo) & (t <= hi)
    tt, pp = t[inside], (v_tdc * i_tdc)[inside]
    power = float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))
    if not power > 0:
        raise BenchError(f"the TDC's supply power reads {power:g} W: a wrong sign or an idle supply")

    return {
        "mean16_err_ps": ext_rms,
        "mean16_err_local_ps": fit.err_ps,
        "lsb_ps": fit.lsb_ps,
        "offset_states": fit.offset_states,
        "lsb_lock_ps": 1 / slope,
        "offset_ext_states": offset,
        "torn": torn,
        "d_err_max_states": float(np.max(np.abs(err))),
        "held_states": len(held),
        "count_edges": crossings,
        "reset_errors": int(reset_errors),
        "sign_errors": int(sign_errors),
        "parity_errors": int(parity_errors),
        "st_delay_min_ns": float(np.min(st_delays) * 1e9),
        "st_delay_max_ns": float(np.max(st_delays) * 1e9),
        "en_stretch_ps": float(np.mean(stretch)),
        "power_uw": power * 1e6,
    }


def _far_from_edges(s: int) -> bool:
    """States at least 2 away from the count edge (14 to 1) and the h edge (7 to 8)."""
    return s in (3, 4, 5, 10, 11, 12)


def main(argv):
    if argv[1:] == ["--pwl"]:
        print(param_lines())
        print(pwl_lines())
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(folder / "tdc.raw")
    except (BenchError, TdcError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
