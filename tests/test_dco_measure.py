"""Tests of the dco bench's measurement (the .control block of benches/dco.sp).

The block runs unchanged against a behavioural stand-in for the DCO whose frequency law is known:
f(r, b, c) = F0 * R[r] * (1 + S[r] * c / 127) / (1 + D * b), with r, b, c read from the bench's own code
sources, times (1 + TC (T - 27)) at the circuit's temperature T where a test says, and times (1 + TS (t - 4)) at
the tracking code t where a test says. The expected figures follow from
the law by the bench's definitions. The stand-in is a test fixture, written here; it is not the DCO.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dco.sp"
VDD = 1.8
F0 = 400e6
RANGE = [1.0, 1.5, 2.25, 3.375]
D = 0.05
P_W = VDD * VDD / 1800.0  # the supply's load: 1.8 kohm

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = BENCH.read_text()
    start = text.index("\n.control\n") + 1
    return text[start:]


def bit(name, k):
    return "(v({}{}s) > {})".format(name, k, VDD / 2)


def law(spans, dead=None, q=0.0, tc=0.0, dead_below=None, ts=0.0, boost=None):
    """B-source expression of the frequency law; dead = (r, b, c) gives 0 Hz (a ring that does not run), as does
    every code with the circuit below dead_below (C); tc: the law's temperature coefficient (1/K) about 27 C;
    boost = (r, x, c0): bands 8 to 15 of range r run (1 + x) times faster (a band bit 3 that adds too little), at
    fine codes below 64 when c0 is 0, at 64 and above when it is 127."""
    r = "({} + 2*{})".format(bit("r", 0), bit("r", 1))
    b = "(" + " + ".join("{}*{}".format(2 ** k, bit("b", k)) for k in range(4)) + ")"
    c = "(" + " + ".join("{}*{}".format(2 ** k, bit("f", k)) for k in range(7)) + ")"
    gain = "({}*({}<0.5) + {}*({}>0.5)*({}<1.5) + {}*({}>1.5)*({}<2.5) + {}*({}>2.5))".format(
        RANGE[0], r, RANGE[1], r, r, RANGE[2], r, r, RANGE[3], r)
    span = "({}*({}<0.5) + {}*({}>0.5)*({}<1.5) + {}*({}>1.5)*({}<2.5) + {}*({}>2.5))".format(
        spans[0], r, spans[1], r, r, spans[2], r, r, spans[3], r)
    f = "{}*{}*(1 + {}*{}/127 + {}*({}/127)*({}/127))/(1 + {}*{})".format(F0, gain, span, c, q, c, c, D, b)
    if tc:
        f += "*(1 + {}*(temper - 27))".format(tc)
    if ts:
        t = "(" + " + ".join("{}*{}".format(2 ** k, bit("t", k)) for k in range(3)) + ")"
        f += "*(1 + {}*({} - 4))".format(ts, t)
    if boost is not None:
        half = "({} < 63.5)".format(c) if boost[2] == 0 else "({} > 63.5)".format(c)
        f += "*(1 + {}*({} > 7.5)*(abs({} - {}) < 0.5)*{})".format(boost[1], b, r, boost[0], half)
    if dead_below is not None:
        f += "*(temper > {})".format(dead_below)
    if dead is not None:
        f += "*(1 - (abs({} - {}) < 0.5)*(abs({} - {}) < 0.5)*(abs({} - {}) < 0.5))".format(
            r, dead[0], b, dead[1], c, dead[2])
    return f


def fixture_deck(spans, dead=None, q=0.0, tc=0.0, temp=None, dead_below=None, ts=0.0, boost=None):
    lines = ["dco measurement test: behavioural frequency law", "Vsupa sa 0 {}".format(VDD), "Rload sa 0 1800"]
    if temp is not None:
        lines.append(".temp {}".format(temp))
    for name, n in (("r", 2), ("f", 7), ("b", 4), ("t", 3)):
        for k in range(n):
            lines.append("V{0}{1} {0}{1}s 0 0".format(name, k))
            lines.append("R{0}{1} {0}{1}s 0 1meg".format(name, k))
    lines.append("Bfreq fhz 0 V = {}".format(law(spans, dead, q, tc, dead_below, ts, boost)))
    lines.append("Rfreq fhz 0 1meg")
    # out: a square-ish wave of the law's frequency, rising through vdd/2 at whole cycles of f * time
    # soft edges (tanh of 3 sin) so that the bench's 50 points a cycle resolve them; no law, no wave (0.2 V)
    lines.append("Bout out 0 V = (v(fhz) > 1) ? {0} + {0}*tanh(3*sin(6.283185307*v(fhz)*time)) : 0.2".format(VDD / 2))
    lines.append("Rout out 0 1meg")
    return "\n".join(lines) + "\n" + control_block()


def run(deck_text, tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text(deck_text)
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=900)
    out = res.stdout + res.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)\s*$", out, re.M))
    return figs, out


def freq(r, b, c, spans, q=0.0):
    return F0 * RANGE[r] * (1 + spans[r] * c / 127 + q * (c / 127) ** 2) / (1 + D * b)


CURVE = [0, 8, 16, 24, 32, 40, 48, 56, 62, 63, 64, 65, 72, 80, 88, 96, 104, 112, 120, 127]


GRID = [c for c in CURVE if c % 8 == 0 or c == 127]


def segment_slope(r, b, x, spans, q, codes=CURVE):
    """Slope of the bench's curve segment (between consecutive codes of codes) that holds code x."""
    for ca, cb in zip(codes, codes[1:]):
        if ca <= x < cb:
            return (freq(r, b, cb, spans, q) - freq(r, b, ca, spans, q)) / (cb - ca)
    raise ValueError(x)


def expected(spans):
    fz = {(r, b): freq(r, b, 0, spans) for r in range(4) for b in range(16)}
    ft = {(r, b): freq(r, b, 127, spans) for r in range(4) for b in range(16)}
    ovl = min((ft[r, b + 1] - fz[r, b]) / fz[r, b] for r in range(4) for b in range(15))
    gap = min((ft[r, 0] - fz[r + 1, 15]) / fz[r + 1, 15] for r in range(3))
    step = min(min(fz[r, b] / fz[r, b + 1], ft[r, b] / ft[r, b + 1]) - 1 for r in range(4) for b in range(15))
    # the band that holds 1 GHz with most margin, and the code nearest 1 GHz on it
    best = max(fz, key=lambda k: min((1e9 - fz[k]) / fz[k], (ft[k] - 1e9) / ft[k]))
    code = round((1e9 / fz[best] - 1) * 127 / spans[best[0]])
    return {
        "f_min_mhz": min(fz.values()) / 1e6,
        "f_max_mhz": max(ft.values()) / 1e6,
        "overlap_min_pct": 100 * ovl,
        "range_gap_pct": 100 * gap,
        "fine_span_pct": 100 * min(spans),
        "band_step_min_pct": 100 * step,
        "kdco_lsb_pct": 100 * max(spans) / 127,
        "f_1g_range": best[0],
        "f_1g_band": best[1],
        "f_1g_fine": code,
        "f_1g_mhz": freq(best[0], best[1], code, spans) / 1e6,
        "kdco_1g_mhz": fz[best] * spans[best[0]] / 127 / 1e6,
        "power_mw": P_W * 1e3,
    }


# the narrowest fine span (the worst overlap) in range 0, then in range 3
@pytest.mark.parametrize("spans", [[0.13, 0.14, 0.15, 0.16], [0.16, 0.15, 0.14, 0.13]])
def test_known_law(spans, tmp_path):
    figs, out = run(fixture_deck(spans), tmp_path)
    exp = expected(spans)
    for name, value in exp.items():
        assert name in figs, "{} not printed\n{}".format(name, out[-2000:])
        if name in ("f_1g_range", "f_1g_band"):
            assert figs[name] == value, name
        elif name == "f_1g_fine":
            # the nearest code from measured curve points: the exact one, or its neighbour at a half-way point
            assert abs(figs[name] - value) <= 1, name
        elif name == "f_1g_mhz":
            code = int(figs["f_1g_fine"])
            assert figs[name] == pytest.approx(freq(exp["f_1g_range"], exp["f_1g_band"], code, spans) / 1e6,
                                               rel=2e-3), name
        elif name.endswith("_pct"):
            assert figs[name] == pytest.approx(value, abs=0.02), name
        else:
            assert figs[name] == pytest.approx(value, rel=2e-3), name
    # a law without temperature: the 1 GHz code reads the same at -40 and 125 C, and the run ends at 27 C
    for name in ("drift_m40_pct", "drift_125_pct", "drift_m40_codes", "drift_125_codes", "drift_span_codes"):
        assert figs[name] == pytest.approx(0, abs=1e-9), name
    # a law without tracking: every tracking code reads the 1 GHz code's frequency (4-cycle readings: within
    # 0.05 LSB, 0.005 %)
    for name in ("tstep_codes", "tstep_down_codes", "track_span_codes"):
        assert figs[name] == pytest.approx(0, abs=0.05), name
    assert figs["tstep_pct"] == pytest.approx(0, abs=0.005)
    assert "set back to 27 C" in out
    # a 27 C run runs the 1 GHz code at both other temperatures
    assert "the 1 GHz code at -40 C" in out and "the 1 GHz code at 125 C" in out


# drift of the 1 GHz code over temperature, in a run at 125 C: the law's 1 GHz code read at -40 C (and at 125 C,
# the run's own, by construction the same), the circuit set back to 125 C
def test_drift_over_temperature(tmp_path):
    spans, tc, trun = [0.13, 0.14, 0.15, 0.16], -1e-3, 125
    figs, out = run(fixture_deck(spans, tc=tc, temp=trun), tmp_path)
    assert "drift_m40_codes" in figs, out[-2000:]
    assert re.search(r"Doing analysis at TEMP = -40\.0", out)
    assert "set back to 125 C" in out
    # at the run's own temperature the 1 GHz code is not run again: its own reading stands for it
    assert "the 1 GHz code at -40 C" in out and "the 1 GHz code at 125 C" not in out
    f1g, kd = figs["f_1g_mhz"], figs["kdco_1g_mhz"]
    ratio = (1 + tc * (-40 - 27)) / (1 + tc * (trun - 27))
    assert figs["f_1g_m40_mhz"] == pytest.approx(f1g * ratio, rel=1e-3)
    assert figs["f_1g_125_mhz"] == f1g
    assert figs["drift_m40_pct"] == pytest.approx(100 * (ratio - 1), abs=0.1)
    assert figs["drift_125_pct"] == 0
    assert figs["drift_125_codes"] == 0
    assert figs["drift_m40_codes"] == pytest.approx((figs["f_1g_m40_mhz"] - f1g) / kd, rel=1e-4)
    # against the law: the code's slope at 125 C, the bench's 1 GHz code and band
    r, b = int(figs["f_1g_range"]), int(figs["f_1g_band"])
    kd_law = freq(r, b, 0, spans) * spans[r] / 127 * (1 + tc * (trun - 27))
    assert figs["drift_m40_codes"] == pytest.approx(f1g * 1e6 * (ratio - 1) / kd_law, rel=0.02)


# the linear range about the 1 GHz code: a curve that bends up (q > 0) or down (q < 0)
@pytest.mark.parametrize("q", [0.03, -0.03])
def test_linear_range_about_1g_code(q, tmp_path):
    spans = [0.13, 0.14, 0.15, 0.16]
    figs, out = run(fixture_deck(spans, q=q), tmp_path)
    assert "kdco_m16_pct" in figs, out[-2000:]
    r, b, c1 = int(figs["f_1g_range"]), int(figs["f_1g_band"]), int(figs["f_1g_fine"])
    assert 16 <= c1 <= 111
    kc = segment_slope(r, b, c1, spans, q, GRID)
    km = segment_slope(r, b, c1 - 16, spans, q, GRID)
    kp = segment_slope(r, b, c1 + 16, spans, q, GRID)
    # 8-code slopes from 3-period readings: about 0.6% of a slope
    assert figs["kdco_m16_pct"] == pytest.approx(100 * (km / kc - 1), abs=1.0)
    assert figs["kdco_p16_pct"] == pytest.approx(100 * (kp / kc - 1), abs=1.0)
    # the sign follows the bend: below the code the slope is smaller when the curve bends up
    assert (figs["kdco_m16_pct"] < 0) == (q > 0)
    assert (figs["kdco_p16_pct"] > 0) == (q > 0)
    assert figs["f_1g_margin_codes"] == min(c1, 127 - c1)


def test_dead_code_prints_no_figure(tmp_path):
    # range 2, band 7 at fine 127 does not run: the bench must print no figure at all
    figs, out = run(fixture_deck([0.13, 0.14, 0.15, 0.16], dead=(2, 7, 127)), tmp_path)
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "range_gap_pct", "power_mw"):
        assert name not in figs
    assert "no figures" in out


def test_dead_when_cold_prints_no_figure(tmp_path):
    # every code stops below -20 C: the 1 GHz code's -40 C reading fails, and the run prints no figure
    figs, out = run(fixture_deck([0.13, 0.14, 0.15, 0.16], dead_below=-20), tmp_path)
    assert not figs, sorted(figs)
    assert "no figures" in out


# the tracking current: a law whose frequency moves by TS a tracking step, in a run at 125 C with a temperature
# coefficient: each step, the reach up (4 -> 7) and down (4 -> 0) in fine LSB at the 1 GHz code's gain, and the
# cover against the drift span over -40, 27 and 125 C
def test_tracking_step_and_span(tmp_path):
    spans, tc, ts, trun = [0.13, 0.14, 0.15, 0.16], -1e-3, 0.012, 125
    figs, out = run(fixture_deck(spans, tc=tc, temp=trun, ts=ts), tmp_path)
    assert "tstep_codes" in figs, out[-2000:]
    f1g, kd = figs["f_1g_mhz"], figs["kdco_1g_mhz"]
    r, b, c1 = int(figs["f_1g_range"]), int(figs["f_1g_band"]), int(figs["f_1g_fine"])
    f4 = freq(r, b, c1, spans) * (1 + tc * (trun - 27)) / 1e6
    # one step from two 4-cycle readings, each a transient of its own: each reads within about 3e-5 of f, so a
    # 1.2 % step within about 0.25 % of itself
    assert figs["tstep_codes"] == pytest.approx(f4 * ts / kd, rel=5e-3)
    assert figs["tstep_down_codes"] == pytest.approx(f4 * ts / kd, rel=5e-3)
    assert figs["tstep_pct"] == pytest.approx(100 * ts, rel=5e-3)
    assert figs["track_up_codes"] == pytest.approx(3 * f4 * ts / kd, rel=2e-3)
    assert figs["track_down_codes"] == pytest.approx(4 * f4 * ts / kd, rel=2e-3)
    assert figs["track_span_codes"] == pytest.approx(7 * f4 * ts / kd, rel=2e-3)
    # drift: -40 C reads higher (tc < 0), 125 C is the run's own (0): the span is the -40 C drift
    assert figs["drift_span_codes"] == pytest.approx(figs["drift_m40_codes"], rel=1e-6)
    assert figs["track_cover_codes"] == pytest.approx(figs["track_span_codes"] - figs["drift_span_codes"], abs=1e-3)


# the band step: bands 8 to 15 of one range (range 0, then range 3: the worst found in either order) 10 % faster
# at one fine code (0, then 127), so that band 8 runs faster than band 7 there: the smallest step is 7 -> 8 of that
# range, and negative
@pytest.mark.parametrize("rb", [0, 3])
@pytest.mark.parametrize("c0", [0, 127])
def test_band_step_not_monotonic(rb, c0, tmp_path):
    spans, x = [0.13, 0.14, 0.15, 0.16], 0.10
    figs, out = run(fixture_deck(spans, boost=(rb, x, c0)), tmp_path)
    assert "band_step_min_pct" in figs, out[-2000:]
    step = (1 + D * 8) / (1 + D * 7) / (1 + x) - 1
    assert figs["band_step_min_pct"] == pytest.approx(100 * step, abs=0.02)
    assert figs["band_step_min_pct"] < 0
    assert figs["band_step_min_range"] == rb
    assert figs["band_step_min_band"] == 7
