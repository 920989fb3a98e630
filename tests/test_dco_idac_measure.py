"""Tests of the idac bench's settling measurements (the .control block of benches/idac.sp).

The block runs unchanged against a behavioural stand-in whose frequency after the code change at t0 is known:
f(t) = f_after + A exp(-(t - t0) / tau), A = f_before - f_after + glitch, with the static law
f(r, b, c, t) = F0 R[r] (1 + S c / 127) (1 + TS (t - 4)) / (1 + D b) read from the bench's own code parameters
(t: the tracking code). tau depends on the step: a range step (by the range it goes to), a band step, a tracking
step, or a fine step (0 -> 127 or mid-scale). The filtered bias node keeps a step of KICK volts after a tracking
step, with a bounce 20 times larger that decays within 2 ns. The expected figures
follow from the exact crossing times of that law by the bench's definitions: for fine steps the end of the last
cycle whose period differs from the final one by more than 1% of the 0 -> 127 step; for range and band steps the
end of the last window of 8 cycles whose mean frequency differs by more than 0.1% from the final frequency. The
stand-in is a test fixture written here, not the DAC.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "idac.sp"
VDD = 1.8
F0 = 0.42e9
RANGE = [1.0, 1.5, 2.25, 3.375]
S = 0.13
D = 0.05
TS = 0.012
KICK = 2e-4
TSTART = 5e-9           # the fine runs count rising crossings from 5 ns
NC = 24
TSW_FINE = 15e-9        # the fine runs' code edge: 15 ns to 15.05 ns
TSW_STEP = 10e-9        # the range and band steps' code edge: 10 ns to 10.05 ns

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = BENCH.read_text()
    return text[text.index("\n.control\n") + 1:]


def law(r, b, c, t=4):
    return F0 * RANGE[r] * (1 + S * c / 127) * (1 + TS * (t - 4)) / (1 + D * b)


def fixture_deck(tau_full, tau_mid, glitch_mid, tau_r=(1e-9, 1e-9, 1e-9, 1e-9), tau_b=1e-9, dead=False,
                 tau_t=1e-9):
    code_a = "(" + " + ".join("{}*fa{}".format(2 ** k, k) for k in range(7)) + ")"
    code_b = "(" + " + ".join("{}*fb{}".format(2 ** k, k) for k in range(7)) + ")"
    rng_a, rng_z = "(ra0 + 2*ra1)", "(rz0 + 2*rz1)"
    band_a = "(" + " + ".join("{}*ba{}".format(2 ** k, k) for k in range(4)) + ")"
    band_z = "(" + " + ".join("{}*bz{}".format(2 ** k, k) for k in range(4)) + ")"
    trk_a = "(" + " + ".join("{}*ta{}".format(2 ** k, k) for k in range(3)) + ")"
    trk_z = "(" + " + ".join("{}*tz{}".format(2 ** k, k) for k in range(3)) + ")"

    def f_expr(r, b, c, t):
        gain = "({}*({r}<0.5) + {}*({r}>0.5)*({r}<1.5) + {}*({r}>1.5)*({r}<2.5) + {}*({r}>2.5))".format(
            *RANGE, r=r)
        return "{}*{}*(1 + {}*{}/127)*(1 + {}*({} - 4))/(1 + {}*{})".format(F0, gain, S, c, TS, t, D, b)

    tau_rz = "({}*({r}<0.5) + {}*({r}>0.5)*({r}<1.5) + {}*({r}>1.5)*({r}<2.5) + {}*({r}>2.5))".format(
        *tau_r, r=rng_z)
    lines = [
        "idac measurement test: behavioural frequency step",
        ".param tsw=15n",
        ".param ra0=0 ra1=1 rz0=0 rz1=1",
        ".param ba0=0 ba1=1 ba2=0 ba3=0 bz0=0 bz1=1 bz2=0 bz3=0",
        ".param fa0=1 fa1=1 fa2=1 fa3=1 fa4=1 fa5=1 fa6=0",
        ".param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=1",
        ".param ta0=0 ta1=0 ta2=1 tz0=0 tz1=0 tz2=1",
        ".param fbef={{{}}}".format(f_expr(rng_a, band_a, code_a, trk_a)),
        ".param faft={{{}}}".format(f_expr(rng_z, band_z, code_b, trk_z)),
        # a range step: tau by the range it goes to; a band step: tau_b; the fine 0 -> 127 step starts from code 0
        # (its own tau, no glitch); the mid-scale step: tau_mid and a glitch; a reference run (no code change): none
        ".param rstep={{abs({} - {}) > 0.5}}".format(rng_a, rng_z),
        ".param bstep={{abs({} - {}) > 0.5}}".format(band_a, band_z),
        ".param tstep={{abs({} - {}) > 0.5}}".format(trk_a, trk_z),
        ".param tau={{rstep ? {} : (bstep ? {} : (tstep ? {} : (({} < 0.5) ? {} : {})))}}".format(
            tau_rz, tau_b, tau_t, code_a, tau_full, tau_mid),
        ".param fstep={{abs({} - {}) > 0.5}}".format(code_a, code_b),
        ".param amp={{fbef - faft + ((fstep && !rstep && !bstep && {} > 0.5) ? {} : 0)}}".format(code_a, glitch_mid),
        ".param kick={{tstep ? {} : 0}}".format(KICK),
        ".param t0={tsw + 25p}",
        "Vsupd sd 0 {}".format(VDD),
        "Rsd sd 0 1k",
    ]
    for k in range(7):
        lines.append("Vf{0} f{0} 0 pwl(0 {{{1}*fa{0}}} {{tsw}} {{{1}*fa{0}}} {{tsw+50p}} {{{1}*fb{0}}})".format(k, VDD))
        lines.append("Rf{0} f{0} 0 1meg".format(k))
    for k in range(3):
        lines.append("Vt{0} t{0} 0 pwl(0 {{{1}*ta{0}}} {{tsw}} {{{1}*ta{0}}} {{tsw+50p}} {{{1}*tz{0}}})".format(k, VDD))
        lines.append("Rt{0} t{0} 0 1meg".format(k))
    # the filtered bias node, by the DAC's name for it, and vss: a tracking step leaves a step of KICK on it
    # (vbf relaxes over 0.5 us), on top of a bounce that is gone within 2 ns
    lines.append("Vvss vss 0 0")
    lines.append("Bvbf xdco.xdac.vbf 0 V = 0.6 + kick*(time > t0)*(1 + 20*exp(-(time - t0)/0.3n))")
    lines.append("Rvbf xdco.xdac.vbf 0 1meg")
    phase = ("(time < t0) ? fbef*time : fbef*t0 + faft*(time - t0) + amp*tau*(1 - exp(-(time - t0)/tau))")
    if dead:
        lines.append("Bout out 0 V = 0")
    else:
        lines.append("Bout out 0 V = {0} + {0}*tanh(3*sin(6.283185307*({1})))".format(VDD / 2, phase))
    lines.append("Rout out 0 1meg")
    return "\n".join(lines) + "\n" + control_block()


def run(deck_text, tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text(deck_text)
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=900)
    out = res.stdout + res.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)\s*$", out, re.M))
    return figs, out


def crossings(f_before, f_after, amp, tau, t0, tstart, n, tend):
    """The first n rising crossings after tstart: where the stand-in's phase passes a whole number."""
    def phase(t):
        if t < t0:
            return f_before * t
        return f_before * t0 + f_after * (t - t0) + amp * tau * (1 - math.exp(-(t - t0) / tau))
    out = []
    k = math.floor(phase(tstart)) + 1
    while len(out) < n:
        lo, hi = tstart, tend
        for _ in range(100):
            mid = (lo + hi) / 2
            if phase(mid) < k:
                lo = mid
            else:
                hi = mid
        if lo > tstart:
            out.append(lo)
        k += 1
    return out


def settle_fine(f_before, f_after, amp, tau, band):
    t0 = TSW_FINE + 25e-12
    tc = crossings(f_before, f_after, amp, tau, t0, TSTART, NC, 45e-9)
    pk = [b - a for a, b in zip(tc, tc[1:])]
    pf = sum(pk[18:23]) / 5
    last = t0
    for k, p in enumerate(pk):
        if tc[k + 1] > t0 and abs(p - pf) > band:
            last = tc[k + 1]
    return last - t0


def expected_fine(tau_full, tau_mid, glitch_mid):
    t0 = TSW_FINE + 25e-12
    f0, f127 = law(2, 2, 0), law(2, 2, 127)
    tc = crossings(f0, f127, f0 - f127, tau_full, t0, TSTART, NC, 45e-9)
    pk = [b - a for a, b in zip(tc, tc[1:])]
    pf = sum(pk[18:23]) / 5
    pa = [p for k, p in enumerate(pk) if t0 - 6e-9 < tc[k + 1] < t0]
    band = 0.01 * abs(pf - sum(pa) / len(pa))
    s_full = settle_fine(f0, f127, f0 - f127, tau_full, band)
    f63, f64 = law(2, 2, 63), law(2, 2, 64)
    s_mid = settle_fine(f63, f64, f63 - f64 + glitch_mid, tau_mid, band)
    return s_full * 1e9, s_mid * 1e9


def expected_track(tau_t):
    """The tracking step 3 -> 4 at range 2, band 2, fine 64: settling, step in % and in fine LSB (against the full
    step's period change), by the bench's definitions."""
    t0 = TSW_FINE + 25e-12
    f0, f127 = law(2, 2, 0), law(2, 2, 127)
    tc = crossings(f0, f127, f0 - f127, 0.3e-9, t0, TSTART, NC, 45e-9)
    pk = [b - a for a, b in zip(tc, tc[1:])]
    pf = sum(pk[18:23]) / 5
    pa = [p for k, p in enumerate(pk) if t0 - 6e-9 < tc[k + 1] < t0]
    band = 0.01 * abs(pf - sum(pa) / len(pa))
    f3, f4 = law(2, 2, 64, 3), law(2, 2, 64, 4)
    s_t = settle_fine(f3, f4, f3 - f4, tau_t, band)
    return s_t * 1e9, 100 * (f4 / f3 - 1), 127 * (1 / f3 - 1 / f4) / (1 / f0 - 1 / f127)


def expected_step(f_before, f_after, tau, tstop):
    """Range or band step by the bench's window definition; None where it does not settle within the run."""
    t0 = TSW_STEP + 25e-12
    nw = min(63, max(6, math.floor(0.8 * (tstop - t0) / (8 / f_after))))
    tc = crossings(f_before, f_after, f_before - f_after, tau, t0, t0, 2 + 8 * nw, tstop)
    cw = [tc[1 + 8 * k] for k in range(nw + 1)]
    last = cw[0]
    for k in range(nw):
        if abs(8 / (cw[k + 1] - cw[k]) - f_after) > 1e-3 * f_after:
            last = cw[k + 1]
    if last > cw[nw - 4]:
        return None
    return (last - t0) * 1e9


def expected_steps(tau_r, tau_b):
    s02 = expected_step(law(0, 4, 64), law(2, 4, 64), tau_r[2], 170e-9)
    s23 = expected_step(law(2, 4, 64), law(3, 4, 64), tau_r[3], 120e-9)
    sb = expected_step(law(2, 8, 64), law(2, 4, 64), tau_b, 80e-9)
    return s02, s23, sb


# the worst settling from the full step, then from the mid-scale step (its glitch); for the range steps the worse
# from 0 -> 2, then from 2 -> 3
@pytest.mark.parametrize("tau_full,tau_mid,glitch_mid,tau_r,tau_b", [
    (0.6e-9, 0.2e-9, -3e7, (1e-9, 1e-9, 12e-9, 4e-9), 2.5e-9),
    (0.2e-9, 0.5e-9, -6e7, (1e-9, 1e-9, 5e-9, 7e-9), 2.5e-9),
])
def test_known_settling(tau_full, tau_mid, glitch_mid, tau_r, tau_b, tmp_path):
    figs, out = run(fixture_deck(tau_full, tau_mid, glitch_mid, tau_r, tau_b), tmp_path)
    s_full, s_mid = expected_fine(tau_full, tau_mid, glitch_mid)
    assert "settle_ns" in figs, out[-2000:]
    assert figs["settle_full_ns"] == pytest.approx(s_full, abs=0.03)
    assert figs["settle_mid_ns"] == pytest.approx(s_mid, abs=0.03)
    assert figs["settle_ns"] == pytest.approx(max(s_full, s_mid), abs=0.03)
    assert figs["step_full_pct"] == pytest.approx(100 * S, abs=0.01)
    s02, s23, sb = expected_steps(tau_r, tau_b)
    assert "range_settle_ns" in figs, out[-2000:]
    assert figs["range02_settle_ns"] == pytest.approx(s02, abs=0.05)
    assert figs["range23_settle_ns"] == pytest.approx(s23, abs=0.05)
    assert figs["range_settle_ns"] == pytest.approx(max(s02, s23), abs=0.05)
    assert figs["band_settle_ns"] == pytest.approx(sb, abs=0.05)


def test_range_step_that_does_not_settle_prints_no_range_figure(tmp_path):
    tau_r = (1e-9, 1e-9, 80e-9, 5e-9)
    assert expected_steps(tau_r, 3e-9)[0] is None
    figs, out = run(fixture_deck(0.3e-9, 0.3e-9, 0, tau_r, 3e-9), tmp_path)
    assert "settle_ns" in figs, out[-2000:]
    assert "range_settle_ns" not in figs
    assert "band_settle_ns" not in figs
    assert "did not settle" in out


def test_band_step_that_does_not_settle_prints_no_band_figure(tmp_path):
    tau_r = (1e-9, 1e-9, 5e-9, 4e-9)
    assert expected_steps(tau_r, 30e-9)[2] is None
    figs, out = run(fixture_deck(0.3e-9, 0.3e-9, 0, tau_r, 30e-9), tmp_path)
    s02, s23, _ = expected_steps(tau_r, 30e-9)
    assert figs["range_settle_ns"] == pytest.approx(max(s02, s23), abs=0.05), out[-2000:]
    assert "band_settle_ns" not in figs
    assert "band step failed or did not settle" in out


def test_no_oscillation_prints_no_figure(tmp_path):
    figs, out = run(fixture_deck(0.3e-9, 0.3e-9, 0, dead=True), tmp_path)
    assert "settle_ns" not in figs
    assert "range_settle_ns" not in figs
    assert "no figure" in out


# the tracking step 3 -> 4: its settling, size and the filtered bias's kick
def test_tracking_step(tmp_path):
    tau_t = 0.7e-9
    figs, out = run(fixture_deck(0.3e-9, 0.3e-9, 0, (1e-9, 1e-9, 5e-9, 4e-9), 3e-9, tau_t=tau_t), tmp_path)
    assert "track_settle_ns" in figs, out[-2000:]
    s_t, pct, codes = expected_track(tau_t)
    assert figs["track_settle_ns"] == pytest.approx(s_t, abs=0.03)
    assert figs["track_step_pct"] == pytest.approx(pct, abs=0.01)
    assert figs["track_step_codes"] == pytest.approx(codes, rel=0.01)
    assert figs["track_vbf_uv"] == pytest.approx(1e6 * KICK, rel=0.02)
    # the fine steps' figure (own_idac_settle) leaves the tracking step out
    assert figs["settle_ns"] == pytest.approx(max(figs["settle_full_ns"], figs["settle_mid_ns"]), abs=1e-9)
