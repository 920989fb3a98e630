"""The model's measured tables (model/src/params.h: dco_coarse, dco_fine, dco_track, tdc_transfer): known-answer tests.

- DCO: `yl_model table` reads a synthetic plant back at every measured point, and between them as model/README.md
  states: linear in the fine code between the locked band's measured codes; in any other band its own fine 0 and
  127 with the locked band's fine shape, scaled; a band not measured by 1/f along the locked range's bands; the
  tracking code as a ratio to code 4, the end segments' lines beyond the measured codes. The plant's fine law is
  curved (30 % across the band), so a straight line between fine 0 and 127 misses by far more than the tolerance.
- TDC: the transfer read back at its intervals, between them (linear) and beyond them (the end segments' lines);
  the locked interval (D = PHOFF) and the step there. The gated ring follows it (`yl_tdc_check`): the mean of 16
  first-order shaped readings within 1/16 of D, the decode agreeing; a TDC whose step grows 20 % beyond 1.2 ns reads
  1 ns there as 1 / 1.2 of what it reads below.
- The strobe: st comes st_delay after en falls; a strobe after the logic's sample (half a reference cycle after the
  reference edge) is read a cycle late, in yl_tdc_check and in the loop (the step's first reading moves one cycle).
- The cold start on a measured table locks where the table puts the target (band and fine code), not where the
  parameters' linear law would, at N = 20 and 12; the MANUAL loop is preset in the band that the calibration chose.
  The nominal plant written as a table runs the cold start exactly as the first cut does (tt, ff), and at ff, where
  the calibration keeps another band than the parameters', the bandwidth is measured in the calibration's band.
- A table that is garbled, incomplete or lacks what the cold start reads fails with a message; without tables the
  model runs the nominal plant as before (tests/test_model.py).
The model's build folder is build/model, or $YL_MODEL_OUT where set (as tb/logic_bench.sh).
"""

import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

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
                          timeout=600)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert BIN.exists() and TDC_BIN.exists()


def run(args, binary=BIN, ok=True):
    return model_cli.run(binary, args, ok)


figures = model_cli.figures


def base_keys(corner="tt", **repl):
    """A corner's parameter file with keys replaced (key = value lines, comments kept)."""
    text = (PARAMS / f"{corner}.txt").read_text()
    for k, v in repl.items():
        text, n = re.subn(rf"^{k} = \S+", f"{k} = {v}", text, flags=re.M)
        assert n == 1, k
    return text


def key(text, name):
    return float(re.search(rf"^{name} = (\S+)", text, re.M).group(1))


# ---------------------------------------------------------------------------------------------- synthetic plant
# f(r, b, fine) = F_r / (1 + KB b) (1 + SPAN g(fine)),  g = u + C u (1 - u),  u = fine / 127: ranges 1.45, 1.4 and
# 1.45 apart (the plan's nominal: 1.5, 1.5, 1.51), bands 4.5 % (nominal 6 %), a fine law curved by C. 1.0 GHz lies in
# range 3 band 8 at fine 70.0, nine codes above the parameters' dco_fine0 (61.31): the table, not the law, must
# decide where the cold start locks.
KB, SPAN, C = 0.045, 0.146, 0.3
G70 = 70 / 127 + C * (70 / 127) * (1 - 70 / 127)
F_R = [None, None, None, 1000e6 * (1 + 8 * KB) / (1 + SPAN * G70)]
F_R[2] = F_R[3] / 1.45
F_R[1] = F_R[2] / 1.4
F_R[0] = F_R[1] / 1.45
CURVE = [54, 62, 66, 69, 70, 71, 74, 78, 86]   # the fine curve's codes about the 1.0 GHz code
TRACK = {3: 0.9905, 4: 1.0, 5: 1.0102}         # the tracking code's ratio (about 9 and 10 fine LSB a step)
PARTIAL = {1: [0, 6, 15]}                      # range 1 measured at band 6 too


def plant(r, b, fine):
    u = fine / 127
    return F_R[r] / (1 + KB * b) * (1 + SPAN * (u + C * u * (1 - u)))


def dco_tables(track=True):
    rows = []
    for r in range(4):
        for b in (range(16) if r == 3 else PARTIAL.get(r, [0, 15])):
            for f in (0, 127):
                rows.append(f"  {r} {b:2d} {f:3d} {plant(r, b, f) / 1e6:.6f}")
    text = "table dco_coarse range band fine f_mhz   # f at fine 0 and 127\n" + "\n".join(rows) + "\nend\n"
    text += "table dco_fine fine f_mhz\n" + "".join(f"  {f} {plant(3, 8, f) / 1e6:.6f}\n" for f in CURVE) + "end\n"
    if track:
        text += "table dco_track trk f_mhz\n" + "".join(
            f"  {t} {plant(3, 8, 70) * q / 1e6:.6f}\n" for t, q in TRACK.items()) + "end\n"
    return text


def measured_points():
    """The table's own numbers, as written (MHz rounded to 1 Hz)."""
    pts = {}
    for r in range(4):
        for b in (range(16) if r == 3 else PARTIAL.get(r, [0, 15])):
            for f in (0, 127):
                pts[(r, b, f)] = round(plant(r, b, f) / 1e6, 6) * 1e6
    for f in CURVE:
        pts[(3, 8, f)] = round(plant(3, 8, f) / 1e6, 6) * 1e6
    return pts


def reference_dco(pts):
    """The interpolation as model/README.md states it, written here from the table's points."""
    r0, b0 = 3, 8
    xs = [0] + CURVE + [127]
    law = np.array([pts[(r0, b0, x)] for x in xs])

    def locked(f):
        return float(np.interp(f, xs, law))

    def shape(f):
        return (locked(f) - law[0]) / (law[-1] - law[0])

    def edge(r, b, x):
        if (r, b, x) in pts:
            return pts[(r, b, x)]
        meas = sorted({k[1] for k in pts if k[0] == r and k[2] == 0})
        b1, b2 = max(m for m in meas if m < b), min(m for m in meas if m > b)
        u, u1, u2 = (1 / pts[(r0, bb, x)] for bb in (b, b1, b2))
        w = (u - u1) / (u2 - u1)
        return 1 / (1 / pts[(r, b1, x)] + w * (1 / pts[(r, b2, x)] - 1 / pts[(r, b1, x)]))

    def f_hz(r, b, f):
        if (r, b) == (r0, b0):
            return locked(f)
        return edge(r, b, 0) + (edge(r, b, 127) - edge(r, b, 0)) * shape(f)
    return f_hz


def write(tmp_path, text, name="p.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read_table(text):
    dco = {}
    for m in re.finditer(r"^dco range=(\d+) band=(\d+) fine=(\d+) f_hz=(\S+)", text, re.M):
        dco[tuple(int(g) for g in m.groups()[:3])] = float(m.group(4))
    trk = {int(t): float(q) for t, q in re.findall(r"^track trk=(\d) ratio=(\S+)", text, re.M)}
    tdc = {int(i): float(d) for i, d in re.findall(r"^tdc interval_ps=(\d+) d=(\S+)", text, re.M)}
    return dco, trk, tdc, figures(text)


# ------------------------------------------------------------------------------------------------------- DCO
def test_dco_table_at_its_points_and_between(tmp_path):
    path = write(tmp_path, base_keys() + dco_tables())
    dco, trk, _, _ = read_table(run(["table", "--params", path]).stdout)
    assert len(dco) == 4 * 16 * 128
    pts = measured_points()
    for k, f in pts.items():                                   # at the points: the numbers written
        assert dco[k] == pytest.approx(f, rel=1e-9), k
    ref = reference_dco(pts)
    for (r, b, f), v in dco.items():                           # between: the stated rules
        assert v == pytest.approx(ref(r, b, f), rel=1e-9), (r, b, f)
    # known answers by hand: linear between curve codes 71 and 74 at 72; between 86 and 127 at 100
    assert dco[(3, 8, 72)] == pytest.approx(pts[(3, 8, 71)] + (pts[(3, 8, 74)] - pts[(3, 8, 71)]) / 3, rel=1e-10)
    assert dco[(3, 8, 100)] == pytest.approx(pts[(3, 8, 86)] + (pts[(3, 8, 127)] - pts[(3, 8, 86)]) * 14 / 41,
                                             rel=1e-10)
    # another band follows the curved shape, not a line from its fine 0 to 127 (the plant's curve bows 12 MHz)
    lo, hi = pts[(3, 2, 0)], pts[(3, 2, 127)]
    assert abs(dco[(3, 2, 64)] - (lo + (hi - lo) * 64 / 127)) > 5e6
    assert dco[(3, 2, 64)] == pytest.approx(plant(3, 2, 64), rel=2e-3)
    # a band not measured (range 2 band 8; range 1 band 10 between its measured 6 and 15) lies within 0.2 % of the
    # plant, whose bands follow the locked range's in 1/f
    for r, b in ((2, 8), (1, 10), (0, 3)):
        for f in (0, 70, 127):
            assert dco[(r, b, f)] == pytest.approx(plant(r, b, f), rel=2e-3), (r, b, f)
    # bands fall with the band code in every range
    for r in range(4):
        assert all(dco[(r, b, 64)] > dco[(r, b + 1, 64)] for b in range(15))
    # tracking: ratios to code 4, the end segments' lines beyond 3 and 5
    assert trk[4] == 1
    assert trk[5] == pytest.approx(TRACK[5], rel=1e-6) and trk[3] == pytest.approx(TRACK[3], rel=1e-6)
    assert trk[7] == pytest.approx(1 + 3 * (TRACK[5] - 1), rel=1e-6)
    assert trk[0] == pytest.approx(1 - 4 * (1 - TRACK[3]), rel=1e-6)
    dco5, _, _, _ = read_table(run(["table", "--params", path, "--trk", 5]).stdout)
    assert dco5[(1, 3, 17)] == pytest.approx(dco[(1, 3, 17)] * trk[5], rel=1e-9)


def test_no_table_is_the_first_cut(tmp_path):
    """Without tables `table` prints the first cut's law in the locked band and one TDC step for every length."""
    text = base_keys()
    dco, trk, tdc, fig = read_table(run(["table", "--params", write(tmp_path, text)]).stdout)
    f0, k, fine0 = key(text, "dco_f0_mhz") * 1e6, key(text, "kdco_mhz") * 1e6, key(text, "dco_fine0")
    assert set(dco) == {(3, 8, f) for f in range(128)} and not trk
    assert dco[(3, 8, 20)] == pytest.approx(f0 + k * (20 - fine0), rel=1e-9)
    lsb, off = key(text, "tdc_lsb_ps"), key(text, "lock_offset_ps")
    stretch = 10 * lsb - off
    assert tdc[1000] == pytest.approx((1000 + stretch) / lsb, rel=1e-8)
    assert fig["tdc.locked_interval_ps"] == pytest.approx(off) and fig["tdc.locked_lsb_ps"] == pytest.approx(lsb)


# ------------------------------------------------------------------------------------------------------- TDC
TDC_ROWS = [(0.0, 6.0), (0.1, 8.3), (0.3, 12.5), (1.2, 31.0), (2.5, 55.0), (4.5, 90.0)]


def tdc_table(rows):
    return "table tdc_transfer interval_ns d_lsb\n" + "".join(f"  {i:.4f} {d:.6f}\n" for i, d in rows) + "end\n"


def step20_rows(text, grow=1.2):
    """tt's TDC with its step grown by `grow` beyond 1.2 ns (the logic bench's case): D = (iv + stretch) / LSB up to
    1.2 ns, then 1 / (grow LSB) a second."""
    lsb, off = key(text, "tdc_lsb_ps") * 1e-3, key(text, "lock_offset_ps") * 1e-3   # ns
    stretch = 10 * lsb - off
    d12 = (1.2 + stretch) / lsb
    return [(0.0, stretch / lsb), (1.2, d12), (4.5, d12 + 3.3 / (grow * lsb))]


def test_tdc_table_at_its_points_and_between(tmp_path):
    _, _, tdc, fig = read_table(run(["table", "--params", write(tmp_path, base_keys() + tdc_table(TDC_ROWS))]).stdout)
    xs, ds = [r[0] * 1000 for r in TDC_ROWS], [r[1] for r in TDC_ROWS]
    for x, d in zip(xs, ds):                                 # at the points
        assert tdc[round(x)] == pytest.approx(d, abs=1e-9)
    assert tdc[200] == pytest.approx((8.3 + 12.5) / 2, abs=1e-9)             # between: linear
    assert tdc[1850] == pytest.approx((31.0 + 55.0) / 2, abs=1e-9)
    assert tdc[6000] == pytest.approx(90.0 + 1.5 * 35.0 / 2.0, abs=1e-9)     # beyond: the last segment's line
    for i in range(0, 6001, 7):
        assert tdc[i] == pytest.approx(np.interp(i, xs, ds) if i <= 4500 else 90 + (i - 4500) * 35 / 2000, abs=1e-9)
    # D = PHOFF = 10 between 0.1 and 0.3 ns; the step there 0.2 ns / 4.2 states
    assert fig["tdc.locked_interval_ps"] == pytest.approx(100 + 200 * 1.7 / 4.2, abs=1e-3)
    assert fig["tdc.locked_lsb_ps"] == pytest.approx(200 / 4.2, abs=1e-3)


def tdc_check(path, interval, readings=16):
    proc = run(["--params", path, "--interval", repr(interval), "--readings", readings], binary=TDC_BIN)
    rows = [dict((k, int(v)) for k, v in re.findall(r"(\w+)=(-?\d+)", ln))
            for ln in proc.stdout.splitlines() if ln.startswith("tdc k=")]
    assert len(rows) == readings
    return rows, figures(proc.stdout)


@pytest.mark.parametrize("interval", [0.3e-9, 0.75e-9, 2.5e-9, 3.9e-9, -0.75e-9])
def test_gated_ring_follows_the_table(tmp_path, interval):
    path = write(tmp_path, base_keys() + tdc_table(TDC_ROWS))
    rows, fig = tdc_check(path, interval)
    xs, ds = [r[0] * 1e-9 for r in TDC_ROWS], [r[1] for r in TDC_ROWS]
    expected = float(np.interp(abs(interval), xs, ds))
    assert fig["tdc.expected_d"] == pytest.approx(expected, abs=1e-9)
    d = np.array([r["d_model"] for r in rows])
    assert abs(d.mean() - expected) <= 1 / 16 + 1e-9          # the fraction carried: first-order shaping
    assert all(r["d_rtl"] == r["d_model"] and r["late"] == 0 for r in rows)
    assert all(r["sign"] == (interval > 0) for r in rows)


def test_step_grown_20_pct_beyond_1p2_ns(tmp_path):
    """A TDC whose step grows 20 % beyond 1.2 ns, as a table: 1 ns there reads 1 / 1.2 of what 1 ns below reads."""
    text = base_keys()
    path = write(tmp_path, text + tdc_table(step20_rows(text)))
    lsb = key(text, "tdc_lsb_ps") * 1e-12
    means = {}
    for iv in (0.15e-9, 1.15e-9, 2.0e-9, 3.0e-9):
        rows, fig = tdc_check(path, iv, readings=64)
        means[iv] = np.mean([r["d_model"] for r in rows])
        assert abs(means[iv] - fig["tdc.expected_d"]) <= 1 / 64 + 1e-9
    below, beyond = means[1.15e-9] - means[0.15e-9], means[3.0e-9] - means[2.0e-9]
    assert below == pytest.approx(1e-9 / lsb, abs=2 / 64)
    assert beyond == pytest.approx(1e-9 / lsb / 1.2, abs=2 / 64)   # a uniform step would read 21.0 here, not 17.5
    _, _, _, fig = read_table(run(["table", "--params", path]).stdout)
    assert fig["tdc.locked_interval_ps"] == pytest.approx(key(text, "lock_offset_ps"), abs=1e-3)
    assert fig["tdc.locked_lsb_ps"] == pytest.approx(key(text, "tdc_lsb_ps"), abs=1e-3)


# ---------------------------------------------------------------------------------------------------- strobe
@pytest.mark.parametrize("st_ns, interval, late", [
    (9.5, 0.1e-9, 0), (9.5, 0.3e-9, 1),        # en falls |T| + stretch (0.331 ns) after the reference edge
    (9.5, -0.3e-9, 0), (9.7, -0.3e-9, 1),      # the divider first: en falls the stretch after the reference edge
    (2.75, 2.0e-9, 0),
])
def test_strobe_after_the_sample_is_read_a_cycle_late(tmp_path, st_ns, interval, late):
    path = write(tmp_path, base_keys(st_delay_ns=st_ns))
    rows, fig = tdc_check(path, interval)
    assert all(r["late"] == late for r in rows)
    assert all(r["d_rtl"] == r["d_model"] for r in rows)
    assert abs(np.mean([r["d_model"] for r in rows]) - fig["tdc.expected_d"]) <= 1 / 16 + 1e-9


def first_reading_of_the_step(path):
    proc = run(["sim", "--params", path, "--no-bw", "--no-cold", "--phase-step", "300p"])
    e = [int(v) for v in re.findall(r"^step k=\d+ err_ps=\S+ e=(-?\d+)", proc.stdout, re.M)]
    assert len(e) == 80   # the step's response: 80 cycles
    late = re.search(r"^# MANUAL loop: (\d+) readings taken a cycle late", proc.stdout, re.M)
    return next(k for k, v in enumerate(e) if v <= -4), int(late.group(1)) if late else 0  # +300 ps: 6.3 LSB less


def test_strobe_delay_moves_the_loops_reading(tmp_path):
    """The loop with st 9.9 ns after en falls (past clk rising for the locked 0.48 ns pulse): the step is read one
    cycle later than with 2.75 ns."""
    k_on, n_on = first_reading_of_the_step(write(tmp_path, base_keys(), "on.txt"))
    k_late, n_late = first_reading_of_the_step(write(tmp_path, base_keys(st_delay_ns=9.9), "late.txt"))
    assert k_late == k_on + 1
    assert n_on == 0 and n_late > 100                       # every locked reading late, and said so


# ------------------------------------------------------------------------------------------ cold start, table
def track_ratio(t):
    """The tracking ratio to code 4 on the measured codes' segments (3 to 4 below 4, 4 to 5 above)."""
    return 1 + (t - 4) * ((TRACK[5] - 1) if t >= 4 else (1 - TRACK[3]))


def cold_run(path, n, bw=False):
    proc = run(["sim", "--params", path, "--n", n] + ([] if bw else ["--no-bw"]))
    m = re.search(r"^# cold start: locked at cycle \d+ in range (\d) band (\d+) tracking (\d) fine (\d+)", proc.stdout,
                  re.M)
    pre = re.search(r"^# N = \d+, f = \S+ MHz; preset range (\d) band (\d+) fine (\d+) \+ (\d+)/65536", proc.stdout,
                    re.M)
    assert m and pre, proc.stdout[:3000]
    return [int(g) for g in m.groups()], [int(g) for g in pre.groups()], figures(proc.stdout), proc.stdout


@pytest.mark.parametrize("n", [20, 12])
def test_cold_start_locks_where_the_table_says(tmp_path, n):
    path = write(tmp_path, base_keys() + dco_tables())
    (r, b, t, fine), (pr, pb, pf, pfrac), fig, text = cold_run(path, n)
    assert 0 < fig["model.lock_us"] <= 20
    assert fig["model.dco_scaled"] == 0 and "the DCO table is the measured one" in text
    ref = reference_dco(measured_points())
    target = n * F_REF
    f_lock = ref(r, b, fine) * track_ratio(t)
    k_local = ref(r, b, fine + 1) - ref(r, b, fine)
    assert abs(f_lock - target) <= 3 * k_local               # locked on the table's code (the integrator dithers)
    assert 16 <= fine <= 111
    # the MANUAL loop is preset in the calibration's band at the table's code for the target
    assert (pr, pb) == (r, b) and fig["model.cold_band"] == b
    x = pf + pfrac / 65536
    assert ref(r, b, int(x)) + (ref(r, b, int(x) + 1) - ref(r, b, int(x))) * (x - int(x)) == pytest.approx(
        target / track_ratio(t), rel=1e-5)
    if n == 20:   # the table's code for 1.0 GHz (70.0), not the parameters' law's (61.31)
        assert (r, b) == (3, 8) and abs(fine - 70) <= 2 and abs(x - 70) < 0.01


def nominal_tables(text):
    """The nominal plant (model/README.md: ranges 1, 1.5, 2.25, 3.4, bands 6 %, tracking 3 % about the locked band's
    linear law) written as measured tables: every range and band, fine 0 and 127."""
    rm, kb, kt = [1, 1.5, 2.25, 3.4], 0.06, 0.03
    r0, b0 = int(key(text, "dco_range")), int(key(text, "dco_band"))
    f0, k, x0 = key(text, "dco_f0_mhz"), key(text, "kdco_mhz"), key(text, "dco_fine0")

    def nom(r, b, f):
        return (f0 + k * (f - x0)) * rm[r] / rm[r0] * (1 + kb * b0) / (1 + kb * b)
    s = "table dco_coarse range band fine f_mhz\n" + "".join(
        f"  {r} {b:2d} {f:3d} {nom(r, b, f):.9f}\n" for r in range(4) for b in range(16) for f in (0, 127)) + "end\n"
    s += "table dco_fine fine f_mhz\n" + "".join(
        f"  {f} {nom(r0, b0, f):.9f}\n" for f in sorted({int(x0) - 20, int(x0), int(x0) + 1, int(x0) + 20})) + "end\n"
    s += "table dco_track trk f_mhz\n" + "".join(
        f"  {t} {nom(r0, b0, 64) * (1 + kt * (t - 4)):.9f}\n" for t in (3, 4, 5)) + "end\n"
    return s


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_nominal_plant_as_a_table_runs_as_the_first_cut(tmp_path, corner):
    """The table path on the nominal plant reproduces the first cut's cold start exactly (cycle, codes, G, gains);
    the MANUAL loop then runs in the band that the calibration chose: at tt that is the parameters' band and every
    figure agrees; at ff the calibration keeps band 5 where the parameters say 6, and the bandwidth is band 5's."""
    text = base_keys(corner)
    cold_t, pre_t, fig_t, _ = cold_run(write(tmp_path, text + nominal_tables(text), "table.txt"), 20, bw=True)
    cold_n, pre_n, fig_n, _ = cold_run(write(tmp_path, text, "plain.txt"), 20, bw=True)
    assert cold_t == cold_n
    for k in ("lock_us", "cold_g", "cold_g_table", "cold_band", "kp", "ki"):
        assert fig_t[f"model.{k}"] == fig_n[f"model.{k}"], k
    assert pre_t[:2] == cold_t[:2]                           # range and band of the calibration
    if (cold_n[0], cold_n[1]) == (key(text, "dco_range"), key(text, "dco_band")):
        assert fig_t["model.bw_mhz"] == fig_n["model.bw_mhz"] and pre_t == pre_n
    else:
        assert pre_n[:2] != cold_n[:2] and abs(fig_t["model.bw_mhz"] / fig_n["model.bw_mhz"] - 1) > 0.02


def test_free_running_at_the_tables_code_for_f0(tmp_path):
    """`pn` runs the DCO free at f0: on the table's own code for it (70.0), not at dco_fine0 (61.31, 9 MHz low)."""
    proc = run(["pn", "--params", write(tmp_path, base_keys() + dco_tables()), "--cycles", 140000])
    assert re.search(r"^# free-running DCO at fine0 \(1000 MHz\)", proc.stdout, re.M), proc.stdout
    assert "model.free_jitter_ps" in figures(proc.stdout)


def test_cold_start_with_the_step_grown_tdc(tmp_path):
    """The cold start on that TDC: it runs, and the table's G uses the step at the locked interval (so that GAIN's
    trim on long pulses shows against it)."""
    text = base_keys()
    path = write(tmp_path, text + tdc_table(step20_rows(text)))
    proc = run(["sim", "--params", path, "--no-bw"])
    fig = figures(proc.stdout)
    assert 0 < fig["model.lock_us"] <= 20
    plain = figures(run(["sim", "--params", write(tmp_path, text, "plain.txt"), "--no-bw"]).stdout)
    assert fig["model.cold_g_table"] == pytest.approx(plain["model.cold_g_table"], rel=0.02)
    assert re.search(r"^# cold start: \d+ of \d+ TDC pulses beyond", proc.stdout, re.M)


# -------------------------------------------------------------------------------------------------- strictness
def coarse_without(r, b, f):
    return lambda t: re.sub(rf"^  {r} {b:2d} {f:3d} \S+\n", "", t, flags=re.M)


@pytest.mark.parametrize("edit, message", [
    (coarse_without(2, 15, 127), "has fine 0 but not 127"),
    (lambda t: re.sub(r"^  2 15 +0 \S+\n  2 15 127 \S+\n", "", t, flags=re.M), "lacks range 2 band 15"),
    (lambda t: re.sub(r"^  3  5 +0 \S+\n  3  5 127 \S+\n", "", t, flags=re.M), "lacks range 3 band 5"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 3 64 700.0\n", t), "fine must be 0 or 127"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 0 0 700.0\n", t), "given twice"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  4 0 0 700.0\n", t), "range must be an integer 0..3"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 16 0 700.0\n", t), "band must be an integer 0..15"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 1.5 0 700.0\n", t), "band must be an integer"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 3 0\n", t), "a row of 4 numbers"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 3 0 7e2MHz\n", t), "f_mhz is not a number"),
    (lambda t: re.sub(r"(table dco_coarse[^\n]*\n)", r"\1  0 3 0 -700\n", t), "f_mhz must be positive"),
    (lambda t: t.replace("table dco_coarse range band fine f_mhz", "table dco_coarse range band f_mhz fine"),
     "columns \"range band fine f_mhz\" expected"),
    (lambda t: t.replace("table dco_fine fine f_mhz", "table dco_curve fine f_mhz"), "unknown table \"dco_curve\""),
    (lambda t: re.sub(r"table dco_fine.*?end\n", "", t, flags=re.S), "table dco_fine is needed"),
    (lambda t: re.sub(r"table dco_coarse.*?end\n", "", t, flags=re.S), "table dco_coarse is needed"),
    (lambda t: re.sub(r"^  (66|69|70|71|74|78|86) \S+\n", "", t, flags=re.M), "bracket dco_f0_mhz"),
    (lambda t: re.sub(r"^  66 ", "  60 ", t, flags=re.M), "the fine codes must rise"),
    (lambda t: re.sub(r"(table dco_fine[^\n]*\n)", r"\1  0 700.0\n", t), "fine must be an integer 1..126"),
    (lambda t: re.sub(r"^  4 \S+\n", "", t, flags=re.M), "no row at tracking code 4"),
    (lambda t: t + dco_tables().split("table dco_fine")[0], "table \"dco_coarse\" given twice"),
    (lambda t: t.rstrip("\n").removesuffix("end"), "has no 'end'"),
    (lambda t: t + "end\n", "'end' outside a table"),
    (lambda t: t.replace("table dco_track trk f_mhz\n", "table dco_track trk f_mhz\nkdco_mhz = 1.2\n"),
     "a row of 2 numbers"),
])
def test_bad_dco_table_fails(tmp_path, edit, message):
    path = write(tmp_path, edit(base_keys() + dco_tables()))
    for args, binary in ((["sim", "--params", path, "--no-bw"], BIN), (["table", "--params", path], BIN),
                         (["--params", path, "--interval", "1e-10"], TDC_BIN)):
        proc = run(args, binary=binary, ok=False)
        assert proc.returncode != 0
        assert message in proc.stderr and str(path) in proc.stderr, proc.stderr
        assert not figures(proc.stdout)


@pytest.mark.parametrize("rows, message", [
    ([(0.2, 11.2), (1.2, 32.2), (4.5, 101.5)], "above lock_offset_ps"),
    ([(0.0, 7.0), (1.2, 32.2), (4.4, 99.4)], "below 4.5 ns"),
    ([(0.0, 7.0), (1.2, 32.2), (1.2, 40.0), (4.5, 101.5)], "the intervals must rise"),
    ([(0.0, 7.0), (1.2, 32.2), (2.0, 30.0), (4.5, 101.5)], "d_lsb must be positive and rise"),
    ([(0.0, 0.0), (1.2, 32.2), (4.5, 101.5)], "d_lsb must be positive"),
    ([(0.0, 12.0), (1.2, 32.2), (4.5, 101.5)], "does not reach PHOFF"),
    ([(4.5, 101.5)], "at least two rows"),
])
def test_bad_tdc_table_fails(tmp_path, rows, message):
    path = write(tmp_path, base_keys() + tdc_table(rows))
    for args, binary in ((["sim", "--params", path, "--no-bw"], BIN), (["--params", path, "--interval", "1e-10"],
                                                                       TDC_BIN)):
        proc = run(args, binary=binary, ok=False)
        assert proc.returncode != 0 and message in proc.stderr, proc.stderr
        assert not figures(proc.stdout)


def test_tdc_table_row_garbled_fails(tmp_path):
    text = base_keys() + tdc_table(TDC_ROWS).replace("  1.2000 31.000000", "  1.2000 31.0 7")
    proc = run(["table", "--params", write(tmp_path, text)], ok=False)
    assert proc.returncode != 0 and "a row of 2 numbers (interval_ns d_lsb) expected" in proc.stderr
