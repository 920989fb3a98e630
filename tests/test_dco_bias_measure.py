"""Tests of the bias bench's measurement (the .tran line and .control block of benches/bias.sp).

The block runs unchanged against a behavioural stand-in for yl_bias and its probe: from ts on, the probe's current
rises as I0 (1 - exp(-(t - ts) / tau)), and vbn falls to 0 V once pd rises at 30 us. The expected start time is
the last time the current lies outside 5% of its final value after 10 us (vdda at 90%), less 10 us:
ts + tau ln(20) - 10 us. The stand-in is a test fixture written here, not the bias.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = BENCH.read_text()
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    return tran + "\n" + text[text.index("\n.control\n") + 1:]


def fixture_deck(i0, ts, tau):
    lines = [
        "bias measurement test: behavioural current",
        "Vsupa vdda 0 1.8",
        "Vsense vdda dm 0",
        "Bload dm 0 I = (time > {ts}) ? {i0}*(1 - exp(-(time - {ts})/{tau})) : 0".format(i0=i0, ts=ts, tau=tau),
        "Bvbn vbn 0 V = (time < 30u) ? 0.6 : 0.002",
        "Rvbn vbn 0 1meg",
    ]
    return "\n".join(lines) + "\n" + control_block()


def run(deck_text, tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text(deck_text)
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    out = res.stdout + res.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)\s*$", out, re.M))
    return figs, out


# a slow start after the ramp, then a fast one: the start time must follow both
@pytest.mark.parametrize("i0,ts,tau", [(20e-6, 9e-6, 1.5e-6), (12e-6, 10.5e-6, 0.3e-6)])
def test_known_start(i0, ts, tau, tmp_path):
    figs, out = run(fixture_deck(i0, ts, tau), tmp_path)
    assert "start_us" in figs, out[-2000:]
    assert figs["ibias_ua"] == pytest.approx(i0 * 1e6 * (1 - math.exp(-(29e-6 - ts) / tau)), rel=1e-3)
    # the current is sampled on a 20 ns grid: the last sample outside the band is at most one step early
    assert figs["start_us"] == pytest.approx((ts + tau * math.log(20) - 10e-6) * 1e6, abs=0.03)
    assert figs["vbn_pd_mv"] == pytest.approx(2.0, abs=0.1)


def test_no_start_prints_no_figure(tmp_path):
    figs, out = run(fixture_deck(0.0, 9e-6, 1e-6), tmp_path)
    assert "ibias_ua" not in figs and "start_us" not in figs
    assert "did not start" in out
