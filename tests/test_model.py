"""The event-driven model (model/): known-answer tests.

The model is built with `make -C model` (build/model/, or $YL_MODEL_OUT; about 30 s with two jobs) if it is not
there or is stale.
- Bandwidth: the closed-loop -3 dB and peaking that the model measures (a swept phase modulation of the reference
  through the Verilated logic) against the discrete-time transfer function of the loop computed here, with the
  logic's latency (2.5 reference cycles) and its gains as it applies them (Ki rounded to 2^a +- 2^b, Kp to three
  such terms), for
  alpha = 0.128 and for twice that; each must match its own alpha and not the other, nor a loop without the
  latency.
- DCO and divider: a constant code gives divider-making DCO edges exactly 2M/f apart, the first on the (2M - 1)-th
  DCO edge; a code change between two edges splits the phase at the change.
- TDC: the mean of 16 readings of a constant interval is within 1/16 LSB of (interval + stretch) / LSB (first-order
  shaping: a quantiser that drops the fraction fails by up to a whole LSB), every reading is a state of the ring with
  a consistent turn bit (measure.tdc), the Verilated yl_tdc_decode decodes the same D as the model, and its e is
  the signed reading less the stretch and the lock offset on either side of zero.
- Parameters: a missing, unknown, repeated or garbled key fails with a non-zero exit and a message.
"""

import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from measure import tdc as tdcdec

import model_cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = pathlib.Path(os.environ.get("YL_MODEL_OUT", ROOT / "build" / "model"))
BIN = OUT / "yl_model"
TDC_BIN = OUT / "yl_tdc_check"
PARAMS = ROOT / "model" / "params"
F_REF = 50e6


@pytest.fixture(scope="module", autouse=True)
def built():
    proc = subprocess.run(["make", "-C", str(ROOT / "model"), f"OUT={OUT}"], capture_output=True, text=True,
                          timeout=300)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert BIN.exists() and TDC_BIN.exists()


def run(args, binary=BIN, ok=True):
    return model_cli.run(binary, args, ok)


figures = model_cli.figures


def read_params(path):
    vals = {}
    for ln in path.read_text().splitlines():
        ln = ln.split("#")[0].strip()
        if ln:
            k, v = (s.strip() for s in ln.split("="))
            vals[k] = float(v)
    return vals


# -------------------------------------------------------------------------------------------------- bandwidth
ALPHA = 0.128          # rtl/yl_seq.sv's NUM_KP / 2^16
RHO = ALPHA ** 2 / 5   # NUM_KI / 2^24
LATENCY = 2            # cycles of the pipeline beyond the half cycle to clk (yl_core: pins, e, code registered)


def closed_loop(alpha, rho, f, latency=LATENCY):
    """H = divider phase / reference phase of the loop in discrete time (one sample a reference cycle):
    e[k] = x_div[k] - x_ref[k] (TDC LSB); u[k] = alpha e[k] + rho sum_{j<k} e[j] (yl_pi: the integral reaches u a
    cycle after the proportional term), in units of G; the code computed from e[k] acts from the clk edge
    latency + 1/2 cycles after reference edge k, so the DCO phase over cycle m -> m+1 carries u[m-1-latency] for its
    first half and u[m-latency] for its second: x_div[m+1] = x_div[m] - (u[m-latency] + u[m-1-latency]) / 2."""
    z = np.exp(2j * np.pi * np.asarray(f) / F_REF)
    c = alpha + rho / (z - 1)
    loop = c * (1 + 1 / z) / 2 / (z - 1) * z ** (-latency)
    return loop / (1 + loop)


def bw_peaking(alpha, rho, latency=LATENCY):
    f = np.linspace(1e3, 20e6, 400001)
    g = 20 * np.log10(np.abs(closed_loop(alpha, rho, f, latency)))
    pk = int(np.argmax(g))
    above = np.nonzero(g[pk:] < -10 * math.log10(2))[0]
    assert above.size, "no -3 dB point below 20 MHz"
    return f[pk + above[0]] / 1e6, float(g[pk])


def two_terms(x):
    """Ki as yl_pi applies it: x rounded to the nearest 2^a + 2^b, 2^(a+1) - 2^b or 2^a (a the highest bit of x;
    each remainder to its nearest power of two, a tie down; between the two forms, a tie takes the sum)."""
    if x <= 0:
        return 0
    a = x.bit_length() - 1
    ra, sb = x - (1 << a), (2 << a) - x
    if ra == 0:
        return x
    qa, qb = _pow2_near(ra), _pow2_near(sb)
    return (1 << a) + (1 << qa) if abs((1 << qa) - ra) <= abs((1 << qb) - sb) else (2 << a) - (1 << qb)


def three_terms(x):
    """Kp as yl_pi applies it: two_terms, plus what it leaves rounded to the nearest power of two."""
    y = two_terms(x)
    r = x - y
    return y if r == 0 else y + (1 << _pow2_near(r)) if r > 0 else y - (1 << _pow2_near(-r))


def _pow2_near(r):
    p = r.bit_length() - 1
    return p + 1 if (2 << p) - r < r - (1 << p) else p


def test_gain_rounding_known_answers():
    """The rounding rules against hand-worked values (as tb/yl_pi_sdm_tb.sv checks them in the logic)."""
    for x, want in [(0, 0), (1, 1), (7, 7), (11, 10), (13, 12), (85, 80), (100, 96), (2000, 2016), (4095, 4095),
                    (1000, 1008), (426, 448), (65535, 65535)]:
        assert two_terms(x) == want, (x, two_terms(x), want)
    for x, want in [(0, 0), (85, 84), (43, 42), (45, 46), (300, 296), (2752, 2688), (3000, 3008), (4095, 4095)]:
        assert three_terms(x) == want, (x, three_terms(x), want)
    assert max(abs(two_terms(x) / x - 1) for x in range(1, 65536)) == pytest.approx(1 / 11, abs=1e-9)
    assert max(abs(three_terms(x) / x - 1) for x in range(1, 4096)) == pytest.approx(1 / 43, abs=1e-9)


def test_theory_known_points():
    """The transfer function itself: unity at low frequency; alpha = 1/8, rho = alpha^2/5 with the latency gives
    1.96 MHz and 1.49 dB (worked by hand); alpha = 0.128 lies within the bandwidth row (1.5 to 2.5 MHz, peaking <=
    2 dB); without the latency the same gains read 1.35 MHz, and alpha = 0.16, rho = alpha^2/4 (right for a half
    cycle of latency) give 2.84 MHz and 2.2 dB with it, outside the row."""
    assert abs(closed_loop(ALPHA, RHO, [1e3])[0] - 1) < 1e-3
    bw, pk = bw_peaking(0.125, 0.125 ** 2 / 5)
    assert bw == pytest.approx(1.96, abs=0.01) and pk == pytest.approx(1.49, abs=0.02)
    bw, pk = bw_peaking(ALPHA, RHO)
    assert 1.5 < bw < 2.5 and 0 < pk < 2
    assert bw_peaking(0.125, 0.125 ** 2 / 5, latency=0)[0] < 1.96 * 0.8
    bw, pk = bw_peaking(0.16, 0.16 ** 2 / 4)
    assert bw > 2.5 and pk > 2


@pytest.mark.parametrize("alpha", [ALPHA, 2 * ALPHA])
def test_bandwidth_against_theory(alpha):
    rho = alpha ** 2 / 5
    # --no-cold: Kp = alpha/G, Ki = rho/G from the parameters (the cold start's own trim would replace them)
    fig = figures(run(["bw", "--params", PARAMS / "tt.txt", "--alpha", alpha, "--rho", rho, "--no-cold"]).stdout)
    g = fig["model.loop_gain"]
    assert fig["model.kp_applied"] == three_terms(int(fig["model.kp"]))
    assert fig["model.ki_applied"] == two_terms(int(fig["model.ki"]))
    a_eff, r_eff = fig["model.kp_applied"] / 256 * g, fig["model.ki_applied"] / 65536 * g  # as the logic applies them
    assert abs(a_eff / alpha - 1) < 1 / 43 + 0.01 and abs(r_eff / rho - 1) < 1 / 11 + 0.01
    bw, pk = bw_peaking(a_eff, r_eff)
    assert fig["model.bw_mhz"] == pytest.approx(bw, rel=0.03)
    assert fig["model.peaking_db"] == pytest.approx(pk, abs=0.25)
    # a factor of 2 in alpha shows: the other alpha's answer is far outside the tolerance
    other = alpha * 2 if alpha < 0.2 else alpha / 2
    assert abs(fig["model.bw_mhz"] / bw_peaking(other, other ** 2 / 5)[0] - 1) > 0.3
    # and so does a loop without the pipeline's two cycles (about 30 % narrower at the same gains)
    assert abs(fig["model.bw_mhz"] / bw_peaking(a_eff, r_eff, latency=0)[0] - 1) > 0.2
    assert fig["model.pm_min_interval_ps"] > 0  # the modulation never flipped the PFD's sign


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_sim_locks_and_follows_the_step(corner):
    """make sim's run: a cold start through the sequencer locks within the specification's 20 us with GAIN's G
    within 8 % of the table's; the MANUAL loop locks, follows a +300 ps reference step (the first error is the step,
    the last within one TDC LSB), and prints no jitter figure."""
    proc = run(["sim", "--params", PARAMS / f"{corner}.txt", "--n", 20, "--phase-step", "300p", "--no-bw"])
    fig = figures(proc.stdout)
    assert 0 < fig["model.lock_cycle"] < 3000
    err = [float(m) for m in re.findall(r"^step k=\d+ err_ps=(\S+)", proc.stdout, re.M)]
    assert len(err) == 80
    lsb = read_params(PARAMS / f"{corner}.txt")["tdc_lsb_ps"]
    assert err[0] == pytest.approx(-300, abs=lsb)
    assert abs(err[-1]) < lsb
    # in lock the mean reading is PHOFF, so the divider sits at the lock offset that the TDC's runs measured
    assert fig["model.locked_offset_ps"] == pytest.approx(read_params(PARAMS / f"{corner}.txt")["lock_offset_ps"],
                                                          abs=0.25 * lsb)
    assert not any("jitter" in k for k in fig)
    assert 0 < fig["model.lock_us"] <= 20            # the specification's cold lock
    assert fig["model.cold_g"] == pytest.approx(fig["model.cold_g_table"], rel=0.08)  # GAIN's trim within 8 %


# ------------------------------------------------------------------------------------------------ DCO, divider
def law(p, fine):
    return (p["dco_f0_mhz"] + p["kdco_mhz"] * (fine - p["dco_fine0"])) * 1e6


def dco_edges(text):
    return [float(t) for t in re.findall(r"^dco edge i=\d+ theta=\S+ t=(\S+)$", text, re.M)]


@pytest.mark.parametrize("m", [10, 7])
def test_dco_constant_code(m):
    p = read_params(PARAMS / "tt.txt")
    fine = 50.0
    f = law(p, fine)
    t = dco_edges(run(["dco", "--params", PARAMS / "tt.txt", "--fine", fine, "--m", m, "--edges", 6]).stdout)
    assert len(t) == 6
    assert t[0] == pytest.approx((2 * m - 1) / f, rel=1e-12)      # the (2M - 1)-th DCO edge after release
    assert np.allclose(np.diff(t), 2 * m / f, rtol=1e-12, atol=0)  # then every 2M DCO edges


def test_dco_code_change_splits_the_phase():
    p = read_params(PARAMS / "tt.txt")
    f1, f2 = law(p, 50), law(p, 100)
    t = dco_edges(run(["dco", "--params", PARAMS / "tt.txt", "--fine", 50, "--m", 10, "--edges", 4]).stdout)
    t_c = t[1] + 0.3 * (t[2] - t[1])                   # between the second and third edge
    t2 = dco_edges(run(["dco", "--params", PARAMS / "tt.txt", "--fine", 50, "--m", 10, "--edges", 4,
                        "--fine2", 100, "--t-change", repr(t_c)]).stdout)
    assert t2[:2] == pytest.approx(t[:2], rel=1e-12)
    # 20 DCO cycles between edges 1 and 2: f1 (t_c - t1) + f2 (t2 - t_c) = 20
    expect = t_c + (20 - f1 * (t_c - t[1])) / f2
    assert t2[2] == pytest.approx(expect, rel=1e-12)
    assert t2[3] - t2[2] == pytest.approx(20 / f2, rel=1e-12)
    assert abs(t2[2] - t[2]) > 0.1e-9                   # the change moved the edge (not a no-op)


def test_dco_lag_after_a_coarse_step():
    """A lag d0 at t = 0 (what a range or band step leaves): f(t) = f + d0 exp(-t / tau), tau = dac_settle / ln 1000;
    each edge where the phase f t + d0 tau (1 - exp(-t / tau)) reaches 19, 39, ... (solved here by bisection)."""
    p = read_params(PARAMS / "tt.txt")
    f = law(p, 50)
    tau = p["dac_settle_ns"] * 1e-9 / math.log(1000)
    d0 = 0.02 * f
    t = dco_edges(run(["dco", "--params", PARAMS / "tt.txt", "--fine", 50, "--m", 10, "--edges", 5,
                       "--lag-hz", d0]).stdout)

    def phase(x):
        return f * x + d0 * tau * (1 - math.exp(-x / tau))

    for i, ti in enumerate(t):
        lo, hi = 0.0, 1e-6
        for _ in range(200):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if phase(mid) < 19 + 20 * i else (lo, mid)
        assert ti == pytest.approx(lo, rel=1e-10)
    assert t[1] - t[0] < 20 / f                     # faster while the lag lasts, and the edges show it


# ---------------------------------------------------------------------------------------------------------- TDC
def tdc_run(corner, interval, readings=16):
    proc = run(["--params", PARAMS / f"{corner}.txt", "--interval", repr(interval), "--readings", readings],
               binary=TDC_BIN)
    rows = [dict((k, int(v)) for k, v in re.findall(r"(\w+)=(-?\d+)", ln))
            for ln in proc.stdout.splitlines() if ln.startswith("tdc k=")]
    assert len(rows) == readings
    return rows, figures(proc.stdout)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tdc_mean_of_16_and_decode(corner):
    p = read_params(PARAMS / f"{corner}.txt")
    lsb, stretch = p["tdc_lsb_ps"] * 1e-12, p["phoff"] * p["tdc_lsb_ps"] * 1e-12 - p["lock_offset_ps"] * 1e-12
    # intervals across one LSB near the locked one (fractions of the reading 0 .. 7/8), and one with the divider first
    intervals = [p["lock_offset_ps"] * 1e-12 + (i / 8 + 0.03) * lsb for i in range(8)] + [-0.7 * lsb]
    for iv in intervals:
        rows, fig = tdc_run(corner, iv)
        expected = (abs(iv) + stretch) / lsb
        assert fig["tdc.expected_d"] == pytest.approx(expected, rel=1e-9)
        d = np.array([r["d_model"] for r in rows])
        assert abs(d.mean() - expected) <= 1 / 16 + 1e-9
        for r in rows:
            assert r["d_rtl"] == r["d_model"] and r["valid"] == 1
            assert r["sign"] == (1 if iv > 0 else 0)
            # e = +-(D - S) - LOCK_OFS with S = PHOFF - LOCK_OFS (LOCK_OFS = 4, the logic's): continuous through 0
            s_lsb = p["phoff"] - 4
            e = (r["d_model"] - s_lsb if r["sign"] else s_lsb - r["d_model"]) - 4
            assert r["e_rtl"] == max(-64, min(64, e))
            ph = [(r["ph"] >> k) & 1 for k in range(7)]
            s = tdcdec.state(ph)                        # a state of the ring (docs/blocks.md)
            assert tdcdec.parity_ok(s, r["c"], r["h"])  # the turn bit agrees with the count


def test_tdc_counter_wraps():
    """Long pulses (about 50 states a reading): the count wraps every 896 states and the decode follows."""
    rows, fig = tdc_run("tt", 2.0e-9, readings=200)
    d = np.array([r["d_model"] for r in rows])
    assert all(r["d_rtl"] == r["d_model"] for r in rows)
    assert abs(d.mean() - fig["tdc.expected_d"]) <= 1 / 200 + 1e-9
    assert len({r["c"] for r in rows}) > 32             # the count went round


# --------------------------------------------------------------------------------------------------- parameters
def bad_file(tmp_path, edit):
    text = (PARAMS / "tt.txt").read_text()
    path = tmp_path / "bad.txt"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^tdc_lsb_ps.*$", "", t, flags=re.M), "missing key \"tdc_lsb_ps\""),
    (lambda t: re.sub(r"^(kdco_mhz = )\S+", r"\g<1>1.145MHz", t, flags=re.M), "not a number"),
    (lambda t: re.sub(r"^(phoff = )\S+", r"\g<1>", t, flags=re.M), "not a number"),
    (lambda t: t + "\nkdco_mhz = 1.2\n", "given twice"),
    (lambda t: t + "\nkdco = 1.2\n", "unknown key"),
    (lambda t: t + "\nstray words\n", "no '='"),
    (lambda t: re.sub(r"^(dco_band = )\S+", r"\g<1>8.5", t, flags=re.M), "not an integer"),
    (lambda t: re.sub(r"^(lock_offset_ps = )\S+", r"\g<1>900", t, flags=re.M), "stretch"),
])
def test_bad_parameter_file_fails(tmp_path, edit, message):
    path = bad_file(tmp_path, edit)
    for args, binary in ((["sim", "--params", path, "--no-bw"], BIN), (["--params", path, "--interval", "1e-10"],
                                                                       TDC_BIN)):
        proc = run(args, binary=binary, ok=False)
        assert proc.returncode != 0
        assert message in proc.stderr and str(path) in proc.stderr
        assert not figures(proc.stdout)


def test_missing_parameter_file_fails(tmp_path):
    proc = run(["sim", "--params", tmp_path / "none.txt"], ok=False)
    assert proc.returncode != 0 and "cannot be read" in proc.stderr


# ------------------------------------------------------------------------------------- a noiseless parameter set
def _noiseless(tmp_path, text):
    path = tmp_path / "quiet.txt"
    path.write_text(text)
    return path


def _strip_noise(text):
    keys = ("dco_pn_white_dbc_1mhz", "dco_pn_flicker_corner_hz", "ref_jitter_ps", "noise_seed")
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith(keys)) + "\n"


def test_noise_off_runs_sim_and_refuses_jitter(tmp_path):
    """noise = 0 (the loop bench's step comparison): sim runs with no noise key and gives the same step response as
    the full set; jitter and pn refuse it."""
    full = PARAMS / "tt.txt"
    quiet = _noiseless(tmp_path, _strip_noise(full.read_text()) + "noise = 0\n")
    s1 = run(["sim", "--params", full, "--no-bw", "--no-cold"]).stdout
    s2 = run(["sim", "--params", quiet, "--no-bw", "--no-cold"]).stdout
    steps = re.findall(r"^step .*$", s2, re.M)
    assert len(steps) == 80 and steps == re.findall(r"^step .*$", s1, re.M)
    for cmd in ("jitter", "pn"):
        proc = run([cmd, "--params", quiet], ok=False)
        assert proc.returncode != 0 and "noise = 0" in proc.stderr and not figures(proc.stdout)


@pytest.mark.parametrize("tail, message", [
    ("noise = 0\n", None),                       # with the noise keys still there: refused
    ("noise = 2\n", "noise must be 0 or 1"),
    ("noise = off\n", "not a number"),
])
def test_noise_key_garbled_fails(tmp_path, tail, message):
    text = (PARAMS / "tt.txt").read_text() + tail
    proc = run(["sim", "--params", _noiseless(tmp_path, text), "--no-bw"], ok=False)
    assert proc.returncode != 0 and not figures(proc.stdout)
    assert (message or "given with noise = 0") in proc.stderr


def test_noise_on_without_its_keys_fails(tmp_path):
    proc = run(["sim", "--params", _noiseless(tmp_path, _strip_noise((PARAMS / "tt.txt").read_text())), "--no-bw"],
               ok=False)
    assert proc.returncode != 0 and "missing key" in proc.stderr
