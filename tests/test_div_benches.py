"""Tests of the measurements in benches/div.sp and benches/obuf.sp.

Each bench's .control block is run by ngspice on a synthetic circuit from tests/cases/ (ideal sources with known
edges in place of the blocks), and the figures it prints are checked against the known answers; a broken divider
or a missing output must give a 0 or no figure at all.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")
pytestmark = pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")


def control_block(bench):
    """The .control ... .endc block of a bench deck."""
    text = (ROOT / "benches" / bench).read_text()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    assert m, f"no .control block in {bench}"
    return m.group(0)


def run(case, bench, tmp_path, params):
    """Run the bench's control block on a synthetic case; return the figures printed as name = number."""
    deck = (ROOT / "tests" / "cases" / case).read_text()
    for name, value in params.items():
        deck, n = re.subn(rf"(^\.param .*?\b{name}=)\S+", rf"\g<1>{value}", deck, count=1, flags=re.M)
        assert n == 1, f"no parameter {name} in {case}"
    path = tmp_path / "deck.sp"
    path.write_text(deck + control_block(bench) + ".end\n")
    out = subprocess.run([NGSPICE, "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = {}
    for line in (out.stdout + out.stderr).splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures


DIV_FIGURES = ("fmax_ok", "f_fast_ghz", "count_ok", "first_edge_ok", "delay_ns", "delay_spread_ps", "outl_delay_ns",
               "power_mw")


def test_div_known_divider(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {})
    assert all(k in f for k in DIV_FIGURES), f
    assert f["fmax_ok"] == 1 and f["count_ok"] == 1 and f["first_edge_ok"] == 1
    assert f["f_fast_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert f["delay_ns"] == pytest.approx(0.4, abs=0.002)
    assert f["delay_spread_ps"] == pytest.approx(0.0, abs=2)
    assert f["outl_delay_ns"] == pytest.approx(0.45, abs=0.002)
    assert f["power_mw"] == pytest.approx(0.324, rel=0.01)


def test_div_slow_supply_uses_ss_clock(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"vdd": 1.71})
    assert f["f_fast_ghz"] == pytest.approx(1.7, rel=1e-3)
    assert f["fmax_ok"] == 1


def test_div_delay_doubled(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"dly": "0.8n"})
    assert f["delay_ns"] == pytest.approx(0.8, abs=0.002)
    assert f["outl_delay_ns"] == pytest.approx(0.85, abs=0.002)
    assert f["count_ok"] == 1 and f["first_edge_ok"] == 1


@pytest.mark.parametrize("dly, worst", [("{0.3n+0.01n*mval}", 0.40), ("{0.5n-0.01n*mval}", 0.44)])
def test_div_worst_delay_over_m_both_orders(tmp_path, dly, worst):
    f = run("div_synth.sp", "div.sp", tmp_path, {"dly": dly})
    assert f["delay_ns"] == pytest.approx(worst, abs=0.002)
    assert f["delay_spread_ps"] == pytest.approx(40, abs=2)


def test_div_wrong_ratio_fails(tmp_path):
    # one clk period too many in each output period: divides by 2 M + 1
    f = run("div_synth.sp", "div.sp", tmp_path, {"extra": 1})
    assert f["count_ok"] == 0 and f["fmax_ok"] == 0


def test_div_two_more_edges_fails(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"extra": 2})
    assert f["count_ok"] == 0 and f["fmax_ok"] == 0


@pytest.mark.parametrize("shift", [2, -2])
def test_div_first_edge_one_cycle_off_fails(tmp_path, shift):
    f = run("div_synth.sp", "div.sp", tmp_path, {"shift": shift})
    assert f["first_edge_ok"] == 0 and f["fmax_ok"] == 0
    assert f["count_ok"] == 1


def test_div_missing_output_gives_no_figure(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"flat": 1})
    assert not any(k in f for k in DIV_FIGURES), f


def test_div_outl_missing_gives_no_figure(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"flatl": 1})
    assert not any(k in f for k in DIV_FIGURES), f


def test_div_outl_wrong_ratio_fails_the_count(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"extral": 2})
    assert f["count_ok"] == 0 and f["fmax_ok"] == 0
    assert f["delay_ns"] == pytest.approx(0.4, abs=0.002)


def test_div_outl_a_clk_period_late_fails_the_count(tmp_path):
    f = run("div_synth.sp", "div.sp", tmp_path, {"skewl": "1n"})
    assert f["count_ok"] == 0
    assert f["outl_delay_ns"] == pytest.approx(1.4, abs=0.002)


OBUF_FIGURES = ("duty_pct", "rise_ps", "fall_ps", "power_mw", "refbuf_delay_ns", "refbuf_rise_ps", "refbuf_fall_ps",
                "refbuf_duty_pct", "refbuf_power_uw")


def test_obuf_known_signals(tmp_path):
    f = run("obuf_synth.sp", "obuf.sp", tmp_path, {})
    assert all(k in f for k in OBUF_FIGURES), f
    assert f["duty_pct"] == pytest.approx(48.0, abs=0.1)
    assert f["in_duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert f["rise_ps"] == pytest.approx(80.0, abs=1)
    assert f["fall_ps"] == pytest.approx(48.0, abs=1)
    assert f["power_mw"] == pytest.approx(0.36, rel=0.01)
    assert f["refbuf_delay_ns"] == pytest.approx(0.30, abs=0.002)
    assert f["refbuf_rise_ps"] == pytest.approx(96.0, abs=1)
    assert f["refbuf_fall_ps"] == pytest.approx(64.0, abs=1)
    assert f["refbuf_duty_pct"] == pytest.approx(50.25, abs=0.02)
    assert f["refbuf_power_uw"] == pytest.approx(180.0, rel=0.01)


def test_obuf_duty_and_edges_not_swapped(tmp_path):
    f = run("obuf_synth.sp", "obuf.sp", tmp_path, {"tr": "60p", "tf": "100p", "pw": "540p"})
    assert f["duty_pct"] == pytest.approx(62.0, abs=0.1)
    assert f["rise_ps"] == pytest.approx(48.0, abs=1)
    assert f["fall_ps"] == pytest.approx(80.0, abs=1)


@pytest.mark.parametrize("dr, df", [("0.25n", "0.3n"), ("0.3n", "0.25n")])
def test_obuf_refbuf_slower_edge_both_orders(tmp_path, dr, df):
    f = run("obuf_synth.sp", "obuf.sp", tmp_path, {"dr": dr, "df": df})
    assert f["refbuf_delay_ns"] == pytest.approx(0.30, abs=0.002)


def test_obuf_missing_output_gives_no_figure(tmp_path):
    f = run("obuf_synth.sp", "obuf.sp", tmp_path, {"flat": 1})
    assert not any(k in f for k in ("duty_pct", "rise_ps", "fall_ps", "power_mw")), f
