"""The model's noise (model/src/blocks.cpp, Noise; main.cpp, the jitter measurement): known-answer tests.

- A free-running DCO with a white-FM phase noise L(f) = L_w (1 MHz / f)^2 (no flicker, no reference): the integrated
  jitter 10 kHz to 25 MHz that `yl_model pn` measures from the divider edges (Welch PSD of their time error) is
      sigma^2 = 2 L_w (1 MHz)^2 (1 / f1 - 1 / f2) / (2 pi f0)^2      (L_w = -90 dBc/Hz: 71.2 ps at 1 GHz)
  within 10 %, and L(1 MHz), L(100 kHz) within 0.5 dB; 10 dB less noise gives sqrt(10) less jitter (a factor of 2 in
  the noise's power or a swapped dB sign fails).
- With a 1/f^3 corner f_c the flicker adds 2 L_w (1 MHz)^2 f_c / 2 (1 / f1^2 - 1 / f2^2) / (2 pi f0)^2 (f_c = 20 kHz
  doubles the power at f1 = 10 kHz): within 10 %.
- In lock (`yl_model jitter`) the loop high-passes the DCO's noise: the integrated jitter is positive, below the
  free-running one, and a given seed gives the same figure twice, another seed another figure; `yl_model sim` stays
  noiseless (its step response does not move with the noise keys).
- A garbled, missing or implausible noise key fails with a non-zero exit and a message, and prints no figure.
- benches/ring_pn.py's ISF reading, on synthetic node waveforms whose phase jumps by a known G(u) dq at each of the
  deck's 24 kicks: G, its place and sign at every kick, the node offsets, Gamma_dc and Gamma_rms; the drift check
  (a period that still settles fails the reading), the spacing check (a ring too slow for the deck's spacing fails
  it) and the coverage check (a gap between the kicks' places wider than 0.15 cycle fails it).
- benches/ring_pn.py's code from the params file that benches/loop.py --model writes: range and band, the fine code
  with its fraction rounded half up; a missing or garbled code key fails.
"""

import math
import os
import pathlib
import re
import subprocess

import pytest

import model_cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = pathlib.Path(os.environ.get("YL_MODEL_OUT", ROOT / "build" / "model"))
BIN = OUT / "yl_model"
PARAMS = ROOT / "model" / "params"
F1, F2 = 10e3, 25e6


@pytest.fixture(scope="module", autouse=True)
def built():
    proc = subprocess.run(["make", "-C", str(ROOT / "model"), f"OUT={OUT}"], capture_output=True, text=True,
                          timeout=300)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert BIN.exists()


def run(args, ok=True):
    return model_cli.run(BIN, args, ok)


figures = model_cli.figures


def params_with(tmp_path, name="p.txt", **keys):
    """tt's parameter file with the given keys replaced."""
    text = (PARAMS / "tt.txt").read_text()
    for k, v in keys.items():
        text, n = re.subn(rf"^{k} = \S+", f"{k} = {v}", text, flags=re.M)
        assert n == 1, k
    path = tmp_path / name
    path.write_text(text)
    return path


def free_jitter_ps(l_w_dbc, fc_hz=0.0, f0=1e9):
    lw = 10 ** (l_w_dbc / 10)
    s2 = 2 * lw * 1e12 * ((1 / F1 - 1 / F2) + fc_hz / 2 * (1 / F1 ** 2 - 1 / F2 ** 2))
    return math.sqrt(s2) / (2 * math.pi * f0) * 1e12


@pytest.mark.parametrize("l_w", [-90.0, -100.0])
def test_free_running_white(tmp_path, l_w):
    path = params_with(tmp_path, dco_pn_white_dbc_1mhz=l_w, dco_pn_flicker_corner_hz=0, ref_jitter_ps=0)
    fig = figures(run(["pn", "--params", path, "--cycles", 1 << 20]).stdout)
    assert fig["model.free_jitter_ps"] == pytest.approx(free_jitter_ps(l_w), rel=0.10)
    assert fig["model.free_l_1mhz_dbc"] == pytest.approx(l_w, abs=0.5)
    assert fig["model.free_l_100khz_dbc"] == pytest.approx(l_w + 20, abs=0.5)


def test_free_running_flicker(tmp_path):
    path = params_with(tmp_path, dco_pn_white_dbc_1mhz=-90, dco_pn_flicker_corner_hz=20000, ref_jitter_ps=0)
    fig = figures(run(["pn", "--params", path, "--cycles", 1 << 21]).stdout)
    assert fig["model.free_jitter_ps"] == pytest.approx(free_jitter_ps(-90, 20e3), rel=0.10)
    assert fig["model.free_jitter_ps"] > 1.2 * free_jitter_ps(-90)   # the flicker is there


def test_locked_jitter_is_high_passed_and_seeded(tmp_path):
    path = params_with(tmp_path, dco_pn_white_dbc_1mhz=-90, dco_pn_flicker_corner_hz=0)
    a = figures(run(["jitter", "--params", path]).stdout)
    b = figures(run(["jitter", "--params", path]).stdout)
    c = figures(run(["jitter", "--params", path, "--seed", 7]).stdout)
    assert 0 < a["model.jitter_ps"] < 0.5 * free_jitter_ps(-90)
    assert a["model.jitter_ps"] == b["model.jitter_ps"]
    assert c["model.jitter_ps"] != a["model.jitter_ps"]
    # the noise sources are off in sim (its figures are the noiseless loop's): the same step response either way
    quiet = params_with(tmp_path, "q.txt", dco_pn_white_dbc_1mhz=-60, ref_jitter_ps=100)
    s1 = run(["sim", "--params", path, "--no-bw"]).stdout
    s2 = run(["sim", "--params", quiet, "--no-bw"]).stdout
    assert re.findall(r"^step .*$", s1, re.M) == re.findall(r"^step .*$", s2, re.M)


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^dco_pn_white_dbc_1mhz.*$", "", t, flags=re.M), "missing key \"dco_pn_white_dbc_1mhz\""),
    (lambda t: re.sub(r"^noise_seed.*$", "", t, flags=re.M), "missing key \"noise_seed\""),
    (lambda t: re.sub(r"^(dco_pn_white_dbc_1mhz = )\S+", r"\g<1>-90dBc", t, flags=re.M), "not a number"),
    (lambda t: re.sub(r"^(dco_pn_white_dbc_1mhz = )\S+", r"\g<1>90", t, flags=re.M), "must lie in"),
    (lambda t: re.sub(r"^(dco_pn_flicker_corner_hz = )\S+", r"\g<1>-5", t, flags=re.M), "dco_pn_flicker_corner_hz"),
    (lambda t: re.sub(r"^(ref_jitter_ps = )\S+", r"\g<1>", t, flags=re.M), "not a number"),
    (lambda t: re.sub(r"^(noise_seed = )\S+", r"\g<1>1.5", t, flags=re.M), "not an integer"),
])
def test_bad_noise_key_fails(tmp_path, edit, message):
    path = tmp_path / "bad.txt"
    path.write_text(edit((PARAMS / "tt.txt").read_text()))
    for args in (["sim", "--params", path, "--no-bw"], ["jitter", "--params", path], ["pn", "--params", path]):
        proc = run(args, ok=False)
        assert proc.returncode != 0
        assert message in proc.stderr and str(path) in proc.stderr
        assert not figures(proc.stdout)


# --------------------------------------------------------------------------------- benches/ring_pn.py's ISF
# The ISF measurement on a signal with a known answer: three sine-wave nodes a third of a cycle apart (y1 two thirds
# behind y0, y2 one third, as the ring's), whose phase jumps at each kick of the deck's own schedule by
# dphi = G(u) dq, with G(u) = 1e13 cos(2 pi u) + 3e12 rad/C and u the kick's place from its own node's rising
# crossing. ring_pn must read G back at every kick (its sign, its size, its place), and the node offsets.
def _ring_pn():
    import importlib
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    return importlib.import_module("ring_pn")


def g_true(u):
    return 1e13 * math.cos(2 * math.pi * u) + 3e12


def synthetic_isf(tmp_path, kicks, f0=1.0e9, drift=0.0):
    """Three sine-wave nodes (y1 two thirds of a cycle behind y0, y2 one third), whose phase jumps by g_true(u) dq at
    each kick; drift: the frequency's relative change per ns (a ring still settling). Returns the raw file."""
    import numpy as np
    from measure import raw
    dt = 10e-12
    t = np.arange(0, 140e-9, dt)
    phase = 2 * math.pi * f0 * (t + 0.5 * drift * 1e9 * t ** 2)
    offs = {0: 0.0, 1: 2 / 3, 2: 1 / 3}
    for node, tk, q in kicks:     # in time order: each jump at its kick, on the phase as it stands there
        x = (np.interp(tk, t, phase) / (2 * math.pi)) % 1.0
        phase = phase + np.where(t >= tk, g_true(x - offs[node]) * q, 0.0)
    v = {k: 0.9 + 0.8 * np.sin(phase - 2 * math.pi * offs[k]) for k in range(3)}
    path = tmp_path / "isf.raw"
    raw.write_raw(path, {"time": t, "v(dco)": v[2], "v(xdco.xring.y0)": v[0], "v(xdco.xring.y1)": v[1],
                         "v(xdco.xring.y2)": v[2]}, binary=True)
    return path


def deck_kicks():
    return _ring_pn().kicks_from_deck((ROOT / "benches" / "ring_isf.sp").read_text())


def test_isf_known_answer(tmp_path):
    import numpy as np
    rp = _ring_pn()
    kicks = deck_kicks()
    assert len(kicks) == 24 and [sum(1 for k, _, _ in kicks if k == n) for n in range(3)] == [8, 8, 8]
    assert all(q == pytest.approx(4e-15, rel=1e-6) for _, _, q in kicks)
    isf = rp.isf_analysis(synthetic_isf(tmp_path, kicks), kicks, 1.8)
    assert isf["period"] == pytest.approx(1e-9, rel=1e-4)
    assert isf["offs"][1] == pytest.approx(2 / 3, abs=1e-3) and isf["offs"][2] == pytest.approx(1 / 3, abs=1e-3)
    assert isf["drift_pct"] < 0.5
    for r in isf["rows"]:
        assert r["g"] == pytest.approx(g_true(r["u"]), abs=0.02 * 1e13), r
    # each node's 8 kicks spread over its whole cycle: no gap between places wider than a quarter cycle
    for n in range(3):
        u = sorted(r["u"] for r in isf["rows"] if r["node"] == n)
        assert max(list(np.diff(u)) + [1 + u[0] - u[-1]]) < 0.25, u
    # Gamma_dc over the pooled samples: 3e12 rad/C, times q_max
    stats = rp.gamma_stats(isf, 1e-13)
    assert stats["pooled"][1] == pytest.approx(0.3, abs=0.03)
    assert stats["pooled"][0] == pytest.approx(math.sqrt(0.5 + 0.09), rel=0.05)


def test_isf_drift_check_fails(tmp_path):
    """A ring whose frequency still moves by 0.1 % over the unkicked window (a period changing by 0.15 ps a cycle:
    up to 0.6 ps on a step, 12 % of the synthetic kicks' 5.1 ps rms step) fails the drift check, with no reading."""
    rp = _ring_pn()
    kicks = deck_kicks()
    with pytest.raises(rp.BenchError, match="drift check"):
        rp.isf_analysis(synthetic_isf(tmp_path, kicks, drift=-1.5e-4), kicks, 1.8)


def test_isf_spacing_check_fails(tmp_path):
    """At 0.75 GHz (a 1.33 ns cycle) the deck's 4.13 ns holds less than the 4 cycles after each kick that its reading
    and the next kick's baseline need: the reading fails rather than fit a baseline across a kick."""
    rp = _ring_pn()
    kicks = deck_kicks()
    with pytest.raises(rp.BenchError, match="too close|too few edges"):
        rp.isf_analysis(synthetic_isf(tmp_path, kicks, f0=0.75e9), kicks, 1.8)


def test_isf_coverage_check_fails(tmp_path):
    """The kicks' places follow the ring's own phase: at 1.005 GHz the deck's fixed schedule leaves a 0.2 cycle gap
    between the pooled places (0.07 at 1.0 GHz): the reading fails rather than interpolate across it."""
    rp = _ring_pn()
    kicks = deck_kicks()
    with pytest.raises(rp.BenchError, match="leave a gap"):
        rp.isf_analysis(synthetic_isf(tmp_path, kicks, f0=1.005e9), kicks, 1.8)


# ------------------------------------------------------------------------- benches/ring_pn.py's turned points
# The noise deck holds the first third of the cycle's bias points; the rest are the ring turned by one or two stages.
def test_turn_device_names():
    """A stage's device turns to the next stage's (the stage is the first digit after its kind); the output buffer,
    the shared tie and everything outside the ring stay."""
    rp = _ring_pn()
    m = "m.xdco.xring.{}.msky130_fd_pr__nfet_01v8_lvt"
    for leaf, turns in (("xsn0", ("xsn1", "xsn2")), ("xp2", ("xp0", "xp1")), ("xs12", ("xs22", "xs02")),
                        ("xt03", ("xt13", "xt23")), ("xe1", ("xe2", "xe0"))):
        assert [rp.turn_device(m.format(leaf), k) for k in (1, 2)] == [m.format(x) for x in turns]
        assert rp.turn_device(m.format(leaf), 0) == m.format(leaf)
    for dev in (m.format("xbn0"), m.format("xtd"), m.format("xtp"), "m.xdco.xdac.xsn1.msky130_fd_pr__nfet_01v8",
                "m.xb0.x1.msky130_fd_pr__pfet_01v8_hvt"):
        assert rp.turn_device(dev, 1) == dev


def test_turned_rows_known_answer():
    """Point j + m third reads node k from node k + m at j (unequal values, so a turn the wrong way fails), and keeps
    the line voltages; a missing, repeated or out-of-range point fails."""
    rp = _ring_pn()
    rows = [{"j": j, "vsn": 10.0 + j, "vsp": 20.0 + j, "i0": 100 + j, "i1": 200 + j, "i2": 300 + j} for j in range(4)]
    out = rp.turned_rows(rows, 4)
    assert sorted(out) == list(range(12))
    assert [out[5][f"i{k}"] for k in range(3)] == [201, 301, 101]
    assert [out[9][f"i{k}"] for k in range(3)] == [301, 101, 201]
    assert out[9]["vsn"] == 11.0 and out[9]["vsp"] == 21.0 and out[9]["j"] == 9
    assert rp.turned_rows(list(reversed(rows)), 4)[6]["i0"] == 202
    c = rp.turned_rows([{"j": j, "c0": 1.0 + j, "c1": 2.0 + j, "c2": 3.0 + j} for j in range(2)], 2, "c")
    assert [c[j]["c0"] for j in range(6)] == [1.0, 2.0, 2.0, 3.0, 3.0, 4.0]
    for bad, msg in ((rows[:3], "not every"), (rows + [rows[0]], "repeated"),
                     (rows[:3] + [dict(rows[3], j=4)], "out of")):
        with pytest.raises(rp.BenchError, match=msg):
            rp.turned_rows(bad, 4)


def test_turned_points_known_answer():
    """Device d's noise into node k at point j + m third is device d turned by m into node k + m at j (unequal values
    everywhere, so a turn the wrong way fails); the output buffer keeps its name."""
    rp = _ring_pn()
    inv = "m.xdco.xring.xn{}.msky130_fd_pr__nfet_01v8_lvt"
    buf = "m.xdco.xring.xbn0.msky130_fd_pr__nfet_01v8_lvt"
    # held[j][k][dev] = 1000 j + 100 k + stage (the buffer: 9)
    held = [[{**{inv.format(s): 1000 * j + 100 * k + s for s in range(3)}, buf: 1000 * j + 100 * k + 9}
             for k in range(3)] for j in range(2)]
    per = rp.turned_points(held)
    assert len(per) == 6
    assert per[1][2][inv.format(1)] == 1000 + 200 + 1                       # held points as they are
    assert per[3][0][inv.format(2)] == 1000 + 100 + 0                       # m = 1: node 1, stage 0, at point 1
    assert per[4][2][inv.format(1)] == 0 + 100 + 0                          # m = 2: node 1, stage 0, at point 0
    assert per[5][1][buf] == 1000 + 0 + 9                                   # m = 2: node 0, the same buffer


def test_turn_check():
    """Three sine-wave nodes a third of a cycle apart turn onto each other (well under a millivolt); a node 20 mV off
    at one point, or one whose phase is 0.02 cycle off, fails the 10 mV bound."""
    import numpy as np
    rp = _ring_pn()
    x = (np.arange(12) + 0.5) / 12
    offs = {0: 0.0, 1: 2 / 3, 2: 1 / 3}
    vy = {k: 0.9 + 0.8 * np.sin(2 * np.pi * (x - offs[k])) for k in range(3)}
    assert rp.turn_check(vy) < 1e-6
    bent = {k: v.copy() for k, v in vy.items()}
    bent[1][7] += 0.02
    assert rp.turn_check(bent) == pytest.approx(0.02, rel=1e-6)
    skew = {**vy, 2: 0.9 + 0.8 * np.sin(2 * np.pi * (x - offs[2] - 0.02))}
    assert rp.turn_check(skew) * 1e3 > rp.TURN_MAX_MV


def test_solver_counts():
    """The ISF deck's time points, rejected points and iterations from its `rusage all`; a log without them fails."""
    rp = _ring_pn()
    log = ("Transient iterations = 24261\nTransient timepoints = 6340\nAccepted timepoints = 6283\n"
           "Rejected timepoints = 57\n")
    assert rp.solver_counts(log, "ring_isf") == {"timepoints": 6340, "rejected": 57, "iterations": 24261}
    with pytest.raises(rp.BenchError, match="Rejected timepoints"):
        rp.solver_counts(log.replace("Rejected", "Refused"), "ring_isf")


def test_points_must_turn():
    """Bias points that a third of a cycle does not divide, or a single held point, fail before any deck runs."""
    import sys
    for pts in ("3", "8", "0"):
        proc = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_pn.py"), "--corner", "tt", "--points", pts],
                              capture_output=True, text=True, timeout=60)
        assert proc.returncode == 1 and "a multiple of 3 from 6" in proc.stderr, proc.stderr


def test_code_from_loop_params(tmp_path):
    """ring_pn reads the code from the file that benches/loop.py --model writes (model_params), fine rounded half up."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    rp = _ring_pn()
    for fine_x, fine in ((61.31, 61), (61.5, 62), (61.49, 61), (0.2, 0)):
        path = tmp_path / "model_params.txt"
        path.write_text(loop.model_params({"range": 2, "band": 11, "fine_x": fine_x, "kdco_hz": 1.1e6,
                                           "tdc_lock_s": 145e-12}, 47.6e-12, 0.375e-9, "tt")
                        + "# the ring's noise\ndco_pn_white_dbc_1mhz = -91.00\n")
        assert rp.deck_code(rp.read_params(path)) == (2, 11, fine)
    for bad, msg in (("dco_band = 8\n", "no dco_range"),
                     ("dco_range = 3\ndco_band = x\ndco_fine0 = 61.3\n", "not a number"),
                     ("dco_range = 3\ndco_band = 8\ndco_fine0 = 61.3\ndco_band = 9\n", "given twice"),
                     ("dco_range = 3\ndco_band = 16\ndco_fine0 = 61.3\n", "not a code")):
        path = tmp_path / "bad.txt"
        path.write_text(bad)
        with pytest.raises(rp.BenchError, match=msg):
            rp.deck_code(rp.read_params(path))
