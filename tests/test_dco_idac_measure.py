"""Tests of the idac bench's settling measurement (the .control block of benches/idac.sp).

The block runs unchanged against a behavioural stand-in whose frequency after the code change at t0 is known:
f(t) = f_after + A exp(-(t - t0) / tau), A = f_before - f_after + glitch, and f(code) = F0 (1 + S code / 127).
The expected settling follows from the exact crossing times of that law by the bench's definition: the end of the
last cycle whose period differs from the final one by more than 1% of the 0 -> 127 step. The stand-in is a test
fixture written here, not the DAC.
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
F0 = 1.0e9
S = 0.13
T0 = 15.025e-9          # the fine bits' PWL edge is 15 ns to 15.05 ns: they cross vdd/2 here
TSTART = 5e-9           # the bench counts rising crossings from 5 ns
NC = 30

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = BENCH.read_text()
    return text[text.index("\n.control\n") + 1:]


def fixture_deck(tau_full, tau_mid, glitch_mid, dead=False):
    code_a = "(" + " + ".join("{}*fa{}".format(2 ** k, k) for k in range(7)) + ")"
    code_b = "(" + " + ".join("{}*fb{}".format(2 ** k, k) for k in range(7)) + ")"
    lines = [
        "idac measurement test: behavioural frequency step",
        ".param fa0=1 fa1=1 fa2=1 fa3=1 fa4=1 fa5=1 fa6=0",
        ".param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=1",
        ".param fbef={{{}*(1 + {}*{}/127)}}".format(F0, S, code_a),
        ".param faft={{{}*(1 + {}*{}/127)}}".format(F0, S, code_b),
        # the 0 -> 127 step starts from code 0: its own tau, no glitch; the mid-scale step: tau_mid and a glitch
        ".param tau={{({} < 0.5) ? {} : {}}}".format(code_a, tau_full, tau_mid),
        ".param amp={{fbef - faft + (({} < 0.5) ? 0 : {})}}".format(code_a, glitch_mid),
        "Vsupd sd 0 {}".format(VDD),
        "Rsd sd 0 1k",
    ]
    for k in range(7):
        lines.append("Vf{0} f{0} 0 pwl(0 {{{1}*fa{0}}} 15n {{{1}*fa{0}}} 15.05n {{{1}*fb{0}}})".format(k, VDD))
        lines.append("Rf{0} f{0} 0 1meg".format(k))
    phase = ("(time < {t0}) ? fbef*time : fbef*{t0} + faft*(time - {t0}) + amp*tau*(1 - exp(-(time - {t0})/tau))"
             .format(t0=T0))
    if dead:
        lines.append("Bout out 0 V = 0")
    else:
        lines.append("Bout out 0 V = {0} + {0}*tanh(3*sin(6.283185307*({1})))".format(VDD / 2, phase))
    lines.append("Rout out 0 1meg")
    return "\n".join(lines) + "\n" + control_block()


def run(deck_text, tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text(deck_text)
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    out = res.stdout + res.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)\s*$", out, re.M))
    return figs, out


def crossings(f_before, f_after, amp, tau):
    """Rising crossings of the stand-in after TSTART: where its phase passes a whole number."""
    def phase(t):
        if t < T0:
            return f_before * t
        return f_before * T0 + f_after * (t - T0) + amp * tau * (1 - math.exp(-(t - T0) / tau))
    out = []
    k = math.floor(phase(TSTART)) + 1
    while len(out) < NC:
        lo, hi = TSTART, 60e-9
        for _ in range(100):
            mid = (lo + hi) / 2
            if phase(mid) < k:
                lo = mid
            else:
                hi = mid
        if lo > TSTART:
            out.append(lo)
        k += 1
    return out


def settle(f_before, f_after, amp, tau, band):
    tc = crossings(f_before, f_after, amp, tau)
    pk = [b - a for a, b in zip(tc, tc[1:])]
    pf = sum(pk[24:29]) / 5
    last = T0
    for k, p in enumerate(pk):
        if tc[k + 1] > T0 and abs(p - pf) > band:
            last = tc[k + 1]
    return last - T0, pf


def expected(tau_full, tau_mid, glitch_mid):
    f0, f127 = F0, F0 * (1 + S)
    tc = crossings(f0, f127, f0 - f127, tau_full)
    pk = [b - a for a, b in zip(tc, tc[1:])]
    pf = sum(pk[24:29]) / 5
    pa = [p for k, p in enumerate(pk) if T0 - 6e-9 < tc[k + 1] < T0]
    band = 0.01 * abs(pf - sum(pa) / len(pa))
    s_full, _ = settle(f0, f127, f0 - f127, tau_full, band)
    f63, f64 = F0 * (1 + S * 63 / 127), F0 * (1 + S * 64 / 127)
    s_mid, _ = settle(f63, f64, f63 - f64 + glitch_mid, tau_mid, band)
    return s_full * 1e9, s_mid * 1e9


# the worst settling from the full step, then from the mid-scale step (its glitch)
@pytest.mark.parametrize("tau_full,tau_mid,glitch_mid", [(0.6e-9, 0.2e-9, -3e7), (0.2e-9, 0.5e-9, -6e7)])
def test_known_settling(tau_full, tau_mid, glitch_mid, tmp_path):
    figs, out = run(fixture_deck(tau_full, tau_mid, glitch_mid), tmp_path)
    s_full, s_mid = expected(tau_full, tau_mid, glitch_mid)
    assert "settle_ns" in figs, out[-2000:]
    assert figs["settle_full_ns"] == pytest.approx(s_full, abs=0.03)
    assert figs["settle_mid_ns"] == pytest.approx(s_mid, abs=0.03)
    assert figs["settle_ns"] == pytest.approx(max(s_full, s_mid), abs=0.03)
    assert figs["step_full_pct"] == pytest.approx(100 * S, abs=0.01)


def test_no_oscillation_prints_no_figure(tmp_path):
    figs, out = run(fixture_deck(0.3e-9, 0.3e-9, 0, dead=True), tmp_path)
    assert "settle_ns" not in figs
    assert "no figure" in out
