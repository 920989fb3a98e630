#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# restart_post.py   the restart bench's schedule and figures
# ------------------------------------------------------------------------------------------------------------------
"""The restart bench's trials (`--pwl` prints the deck's sources) and its figures from restart.raw in $SIGNOFF_DIR.

The trials, the readings and the figures are docs/blocks.md, section 10.8. Missing or short data, pulses off their
schedule, or a turn that the trials do not cover exits non-zero with no figure.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import edge_times  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402
from measure.tdc import MODULUS, STATES, TdcError, bits_from_levels, parity_ok, phase, state  # noqa: E402

PERIOD_NS = 20.0  # from a pulse to the next, as the reference cycle
TRIAL_NS = 72.0  # rst, then pulses A, B and C
RST_NS = 8.0  # rst high from the trial's start: at ss, 125 C the ring's reset device takes n0 (and tap) up in 2 ns
A_AFTER_NS = 12.0  # pulse A this long after the trial starts
EDGE_PS = 60.0  # 0-100 % edge of the sources
ST_AFTER_PS = 2500.0  # st rises this long after en falls: yl_pfd's least strobe delay
ST_PS = 1500.0
READ_BEFORE_PS = 500.0  # a reading this long before the next pulse or reset
TRIALS = 24
A_STATES = 5.5  # pulse A: 5.5 to 21.5 LSB, so that its stops span 16 states from s = 4, more than a turn
A_SPAN_STATES = 16.0
B_STATES = 7.5  # pulses B and C: 7.5 to 10.5 LSB, each with a whole phase of tap after a restart near an edge
B_SPAN_STATES = 3.0
SILVER = math.sqrt(2) - 1
# the corner's LSB on the extracted ring (tdc bench, lsb_lock_ps: 72.7 ps at ss, 43.5 at ff; tt about 56), chosen by
# the supply as the deck sees it ({vdd}); a supply that is none of these has no step, and this script stops
CORNER_LSB_PS = ((1.71, 72.7), (1.80, 56.1), (1.89, 43.5))
MIN_EDGE_RESTARTS = 4


class BenchError(RuntimeError):
    pass


def corner_lsb(vdd: float) -> float:
    for supply, lsb in CORNER_LSB_PS:
        if abs(vdd - supply) < 0.02:
            return lsb
    raise BenchError(f"no corner of this bench has a {vdd:.3f} V supply: the pulses' widths are not known")


def pulses() -> list[tuple[int, str, float, float]]:
    """Every pulse: (trial, name, en rising in ns, width in LSB of the corner)."""
    out = []
    for j in range(TRIALS):
        t0 = j * TRIAL_NS + A_AFTER_NS
        out.append((j, "A", t0, A_STATES + A_SPAN_STATES * (j + 0.5) / TRIALS))
        for k, name in ((1, "B"), (2, "C")):
            u = ((2 * j + k) * SILVER) % 1.0
            out.append((j, name, t0 + k * PERIOD_NS, B_STATES + B_SPAN_STATES * u))
    return out


def t_stop_ns() -> float:
    return TRIALS * TRIAL_NS


def next_event_ns(i: int) -> float:
    """When pulse i's cycle ends: the next pulse, or the next trial's rst."""
    plan = pulses()
    if i + 1 < len(plan) and plan[i + 1][0] == plan[i][0]:
        return plan[i + 1][2]
    return (plan[i][0] + 1) * TRIAL_NS


# ---- the deck's sources ---------------------------------------------------------------------------------------------
def pwl_lines() -> str:
    """The en, st and rst sources' PWL points (each into a kit buf_2), widths in {lsb} (the deck's corner step)."""
    half = EDGE_PS / 2
    en, st, rst = ["0 0"], ["0 0"], ["0 {vdd}"]
    for j in range(TRIALS):
        if j:
            t0 = j * TRIAL_NS * 1e3
            rst += [f"{t0 - half:.0f}p 0", f"{t0 + half:.0f}p {{vdd}}"]
        t1 = (j * TRIAL_NS + RST_NS) * 1e3
        rst += [f"{t1 - half:.0f}p {{vdd}}", f"{t1 + half:.0f}p 0"]
    for _, _, rise_ns, w in pulses():
        t0 = rise_ns * 1e3
        fall = f"{t0:.0f}p+{w:.4f}*lsb"
        en += [f"{t0 - half:.0f}p 0", f"{t0 + half:.0f}p {{vdd}}", f"{{{fall}-{half:.0f}p}} {{vdd}}",
               f"{{{fall}+{half:.0f}p}} 0"]
        s0 = f"{fall}+{ST_AFTER_PS:.0f}p"
        st += [f"{{{s0}-{half:.0f}p}} 0", f"{{{s0}+{half:.0f}p}} {{vdd}}", f"{{{s0}+{ST_PS - half:.0f}p}} {{vdd}}",
               f"{{{s0}+{ST_PS + half:.0f}p}} 0"]

    def wrap(name, node, points):
        lines, line = [], f"v{name} {node} 0 pwl("
        for point in points:
            if len(line) + len(point) > 110:
                lines.append(line)
                line = "+"
            line += point if line.endswith("(") else f" {point}"
        return "\n".join(lines + [line + ")"])

    cut = [(lo[0] + hi[0]) / 2 for lo, hi in zip(CORNER_LSB_PS, CORNER_LSB_PS[1:])]
    choice = f"{CORNER_LSB_PS[-1][1]:g}p"
    for (_, lsb), supply in reversed(list(zip(CORNER_LSB_PS, cut))):
        choice = f"vdd < {supply:g} ? {lsb:g}p : ({choice})"
    return "\n".join([f".param lsb = {{{choice}}}", wrap("en", "sen", en), wrap("st", "sst", st),
                      wrap("rst", "srst", rst), f"* the schedule ends at {t_stop_ns():.3f} ns"])


# ---- figures --------------------------------------------------------------------------------------------------------
OUTPUTS = [f"ph{k}" for k in range(7)] + [f"c{k}" for k in range(6)] + ["h"]


def _vector(plot, name):
    try:
        return np.asarray(plot.vector(name), dtype=float)
    except (RawError, KeyError, AttributeError) as error:
        raise BenchError(f"restart.raw has no {name}: {error}")


def _far_from_edges(s: int) -> bool:
    """States at least 2 away from the count edge (14 to 1) and the h edge (7 to 8)."""
    return s in (3, 4, 5, 10, 11, 12)


def spans(t, v, half, edge_from: str, starts, ends) -> list[float]:
    """Times (ps) that v spends past half (below it for edge_from = 'falling') between its edge after each start
    and its return before the matching end; spans that do not close before their end are left out."""
    down = edge_times(t, v, half, edge_from)
    back = edge_times(t, v, half, "rising" if edge_from == "falling" else "falling")
    out = []
    for a, b in zip(starts, ends):
        for d in down[(down >= a) & (down <= b)]:
            r = back[back > d]
            if len(r) and r[0] <= b:
                out.append(float((r[0] - d) * 1e12))
    return out


def line_errors(widths, d) -> np.ndarray:
    """D against the pulse width: a straight line fitted, then refitted without the points half a turn or more off
    it; the errors (states) against the refit."""
    w, d = np.asarray(widths, dtype=float), np.asarray(d, dtype=float)
    keep = np.ones(len(d), dtype=bool)
    for _ in range(2):
        if keep.sum() < 3:
            raise BenchError("too few readings near a line to fit D against the width")
        slope, offset = np.polyfit(w[keep], d[keep], 1)
        err = d - (offset + slope * w)
        keep = np.abs(err) < STATES / 2
    if not slope > 0:
        raise BenchError(f"D does not grow with the pulse's width (slope {slope:g})")
    return err


def analyse(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write its data")
    try:
        plot = read_raw(path)
    except RawError as error:
        raise BenchError(str(error))
    t = np.asarray(plot.values[0], dtype=float)
    t_end = t_stop_ns() * 1e-9
    if len(t) < 2 or t[-1] < t_end - 1e-10:
        raise BenchError(f"restart.raw ends at {t[-1] * 1e9 if len(t) else 0:.1f} ns, before {t_end * 1e9:.1f} ns")
    en = _vector(plot, "v(en)")
    vdd = float(np.median(_vector(plot, "v(vs)")))
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"the supply source reads {vdd:.3f} V: not a supply of this kit")
    half = vdd / 2
    lsb = corner_lsb(vdd)
    plan = pulses()
    ups = edge_times(t, en, half, "rising", 0.2 * vdd)
    downs = edge_times(t, en, half, "falling", 0.2 * vdd)
    if len(ups) != len(plan) or len(downs) != len(plan):
        raise BenchError(f"{len(ups)} en rising and {len(downs)} falling edges for {len(plan)} pulses")
    for i, (j, name, rise_ns, w) in enumerate(plan):
        if abs(ups[i] - rise_ns * 1e-9) > 0.2e-9:
            raise BenchError(f"trial {j} pulse {name}: en rises at {ups[i] * 1e9:.3f} ns, off its schedule")
        if abs((downs[i] - ups[i]) * 1e12 - w * lsb) > 30.0:
            raise BenchError(f"trial {j} pulse {name}: en lasts {(downs[i] - ups[i]) * 1e12:.0f} ps, scheduled "
                             f"{w * lsb:.0f} ps")
    outs = {name: _vector(plot, f"v(b{name})") for name in OUTPUTS}

    readings = []
    for i in range(len(plan)):
        at = next_event_ns(i) * 1e-9 - READ_BEFORE_PS * 1e-12
        levels = [float(np.interp(at, t, outs[name])) for name in OUTPUTS]
        try:
            bits = bits_from_levels(levels, vdd)
            s = state(bits[:7])
            p = phase(bits[:7], bits[7:13], bits[13])
        except TdcError:
            readings.append(None)  # an output between the levels or a garbled ring: a reading lost
            continue
        count = sum(b << i for i, b in enumerate(bits[7:13]))
        readings.append(dict(s=s, c=count, h=bits[13], p=p))

    reset = dict(s=4, c=0, h=0, p=4)  # the state rst leaves: each trial's pulse A starts from it
    before = [reset if name == "A" else readings[i - 1] for i, (_, name, _, _) in enumerate(plan)]
    d = np.array([np.nan if r is None or b is None else (r["p"] - b["p"]) % MODULUS
                  for r, b in zip(readings, before)])
    d = np.where(d > MODULUS / 2, d - MODULUS, d)  # a turn lost on a short pulse reads negative, not 890
    known = np.isfinite(d)
    err = np.full(len(plan), np.inf)
    err[known] = line_errors(np.asarray([w for *_, w in plan])[known], d[known])
    starts = [b for (_, name, _, _), b in zip(plan, before) if name != "A" and b is not None]
    held = {b["s"] for b in starts}
    near = sum(1 for b in starts if b["s"] in (13, 14, 6, 7))
    if len(held) < STATES or near < MIN_EDGE_RESTARTS:
        raise BenchError(f"the trials restarted from {len(held)} of {STATES} states and {near} times near an edge: "
                         f"they do not cover the turn")
    decoded = [r for r in readings if r is not None]
    parity = sum(1 for r in decoded if _far_from_edges(r["s"]) and not parity_ok(r["s"], r["c"], r["h"]))

    k0 = _vector(plot, "v(xcnt.k0)")
    kh = _vector(plot, "v(xcnt.kh)")
    begin = ups - 0.1e-9
    end = np.array([next_event_ns(i) for i in range(len(plan))]) * 1e-9 - 0.1e-9
    phases = {"k0_low_min_ps": spans(t, k0, half, "falling", begin, end),
              "k0_high_min_ps": spans(t, k0, half, "rising", begin, end),
              "kh_high_min_ps": spans(t, kh, half, "rising", begin, end),
              "kh_low_min_ps": spans(t, kh, half, "falling", begin, end)}
    if not all(phases.values()):
        raise BenchError("k0 or kh made no complete low or high time within a pulse's cycle")
    figures = {"lost": int(np.sum(np.abs(err) >= STATES / 2)), "parity_errors": int(parity)}
    figures.update({name: min(values) for name, values in phases.items()})
    figures["clock_min_ps"] = min(figures[name] for name in phases)
    figures["half_turn_ps"] = float(np.median(phases["k0_low_min_ps"]))
    figures.update({"held_states": len(held), "restarts_edge": int(near)})
    return figures


def main(argv):
    if argv[1:] == ["--pwl"]:
        print(pwl_lines())
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(folder / "restart.raw")
    except BenchError as error:
        print(f"restart_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
