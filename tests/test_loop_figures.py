"""Tests of the loop bench's own figures (benches/loop.py): lock, counts, settled codes and the correction's sign,
on small raw files written here with known answers, and its log parsing on good and garbled lines."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import raw  # noqa: E402

VDD = 1.8
DT = 10e-12


def clock(t, first, period, high, ramp=20e-12):
    """A rail-to-rail clock with linear edges: rising at first + k period, high for `high`."""
    ph = np.mod(t - first, period)
    v = np.where(ph < high, 1.0, 0.0)
    v = np.where(ph < ramp, ph / ramp, v)
    v = np.where((ph >= high) & (ph < high + ramp), 1 - (ph - high) / ramp, v)
    return np.where(t < first, 0.0, v) * VDD


def bits(values, width, t, t_change):
    """Vectors of a code that takes values[k] from t_change[k] on (the logic's outputs)."""
    idx = np.searchsorted(t_change, t, side="right") - 1
    code = np.asarray(values)[np.clip(idx, 0, len(values) - 1)] & ((1 << width) - 1)
    return [((code >> i) & 1) * VDD for i in range(width)]


def write_loop(path, n_cycles, div_shift=0.1e-9, lock_at=None, lock_off=None, drop_div=None,
               fine=None, e=None, valid_from=7, i_ma=(1.0, 2.0), div_i_lag=60e-12, drop_div_i=None, extra_div_i=None):
    t = np.arange(0, loop.T_REF_START + n_cycles * loop.T_REF + 15e-9, DT)
    vec = {"time": t, "v(refo)": clock(t, loop.T_REF_START, loop.T_REF, 10e-9)}
    div = clock(t, loop.T_REF_START + div_shift, loop.T_REF, 4e-9)
    if drop_div is not None:                      # one divider edge missing: a slip
        k0 = loop.T_REF_START + drop_div * loop.T_REF + div_shift
        div = np.where((t > k0 - 1e-9) & (t < k0 + 5e-9), 0.0, div)
    vec["v(div)"] = div
    vec["v(xip.div)"] = div
    # the logic's input cell on divo: the divided clock inverted, div_i_lag after div; a cycle's edge dropped, or a
    # second edge 6 ns after a cycle's reference edge
    divo_k = VDD - clock(t, loop.T_REF_START + div_shift + div_i_lag, loop.T_REF, 4e-9)
    if drop_div_i is not None:
        k0 = loop.T_REF_START + drop_div_i * loop.T_REF
        divo_k = np.where((t > k0 - 1e-9) & (t < k0 + 5e-9), VDD, divo_k)
    if extra_div_i is not None:
        k0 = loop.T_REF_START + extra_div_i * loop.T_REF
        divo_k = np.where((t > k0 + 6e-9) & (t < k0 + 7e-9), 0.0, divo_k)
    vec["v(divo_k)"] = divo_k
    vec["v(clk_out)"] = clock(t, loop.T_REF_START + 0.05e-9, loop.T_REF / loop.N_DIV, 0.5e-9)
    lock = np.zeros_like(t)
    if lock_at is not None:
        lock = np.where(t > lock_at, VDD, 0.0)
        if lock_off is not None:
            lock = np.where((t > lock_off[0]) & (t < lock_off[1]), 0.0, lock)
    vec["v(lock_o)"] = lock
    t_code = loop.T_REF_START + 10e-9 + 0.45e-9 + loop.T_REF * np.arange(n_cycles + 1)   # after each clk edge
    fine = fine if fine is not None else [64] * (n_cycles + 1)
    e = e if e is not None else [0] * (n_cycles + 1)
    for i, v in enumerate(bits(fine, 7, t, t_code)):
        vec[f"v(f{i})"] = v
    for i, v in enumerate(bits([x & 0xFF for x in e], 8, t, t_code)):
        vec[f"v(e{i}_o)"] = v
    vec["v(e_valid_o)"] = bits([int(k >= valid_from) for k in range(n_cycles + 1)], 1, t, t_code)[0]
    vec["v(vdda_s)"] = np.full_like(t, VDD)
    vec["v(vddd_s)"] = np.full_like(t, VDD)
    vec["i(vdda_s)"] = np.full_like(t, -i_ma[0] * 1e-3)
    vec["i(vddd_s)"] = np.full_like(t, -i_ma[1] * 1e-3)
    raw.write_raw(path, vec, binary=True)
    return raw.read_raw(path)


def test_events_parse_and_refuse():
    ev = loop.loop_events("x\nloop_event lock_s=1e-06\nloop_event switch_s=2e-06 end_s=3e-06\n")
    assert ev == {"lock_s": 1e-6, "switch_s": 2e-6, "end_s": 3e-6}
    assert loop.loop_events("loop_event no_lock_s=4e-06")["no_lock_s"] == 4e-6
    with pytest.raises(loop.BenchError):
        loop.loop_events("no events here")
    with pytest.raises(loop.BenchError):
        loop.loop_events("loop_event lock_s=1e-06\n")                 # incomplete
    with pytest.raises(loop.BenchError):
        loop.loop_events("loop_event lock_s=abc switch_s=1 end_s=2")  # garbled


def test_settled_run_locks_counts_and_power(tmp_path):
    n = 110
    p = write_loop(tmp_path / "a.raw", n, lock_at=0.4e-6)
    ev = {"lock_s": 0.4e-6, "switch_s": loop.T_REF_START + 100 * loop.T_REF - 5e-9, "end_s": 2.2e-6}
    res, ref = loop.to_lock_figures(p, VDD, ev, "v(xip.div)", "v(clk_out)")
    assert res["locked"] == 1 and res["div_count"] == 64 and res["out_count"] == 64 * loop.N_DIV
    assert res["step_cycle"] == 100
    assert res["tie_pp_ps"] < 1.0                                    # an ideal clock
    assert res["power_mw"] == pytest.approx(VDD * 3.0, rel=1e-3)   # 1 mA and 2 mA from 1.8 V: 5.4 mW, not 2x
    assert res["spur_dbc"] < -80


@pytest.mark.parametrize("case", ["lock_falls", "div_slips"])
def test_settled_run_not_locked(tmp_path, case):
    n = 110
    kw = {"lock_off": (1.0e-6, 1.05e-6)} if case == "lock_falls" else {"drop_div": 80}
    p = write_loop(tmp_path / "b.raw", n, lock_at=0.4e-6, **kw)
    ev = {"lock_s": 0.4e-6, "switch_s": loop.T_REF_START + 100 * loop.T_REF - 5e-9, "end_s": 2.2e-6}
    res, _ = loop.to_lock_figures(p, VDD, ev, "v(xip.div)", "v(clk_out)")
    assert res["locked"] == 0


def test_no_lock_prints_zero(tmp_path):
    p = write_loop(tmp_path / "c.raw", 20)
    res, _ = loop.to_lock_figures(p, VDD, {"no_lock_s": 3e-6}, "v(div)")
    assert res == {"locked": 0, "lock_cycle": -1}


def test_settled_codes_mean(tmp_path):
    n = 60
    fine = [70 + (k % 2) for k in range(n + 1)]          # 70, 71, ...: mean 70.5
    p = write_loop(tmp_path / "d.raw", n, fine=fine)
    ref = np.array([loop.T_REF_START + k * loop.T_REF for k in range(n + 1)])
    whole, frac, mean = loop.settled_codes(p, VDD, ref, 50)
    assert whole == 70 and mean == pytest.approx(70.5) and frac == pytest.approx(32768, abs=1)


# the transistor run: in lock from the start, the window's 40 cycles from cycle 5, the stated step at cycle 45, 16
# cycles after it (the synthetic run's reference edges at 1 ns + k T; readings valid from cycle 7)
N_TR = loop.TR_STEP_CYCLE + loop.STEP_CYCLES - 1


def tr_run(tmp_path, name, fine=None, e=None, **kw):
    p = write_loop(tmp_path / name, N_TR, fine=fine, e=e, **kw)
    return loop.transistor_figures(p, VDD, loop.TR_MEAS, loop.TR_ALIGN_AT, loop.TR_STEP_AT)


def stepped(e_step, tail=None, window=None):
    """e over the run: 0 in the window (or `window` from cycle 7), then e_step from the step's cycle on (padded with
    0), the last 8 readings `tail` (default 0)."""
    k_s = loop.TR_STEP_CYCLE
    e = [0] * 7 + (list(window) if window is not None else [0] * (k_s - 7))
    e = (e + [0] * k_s)[:k_s] + list(e_step)
    e = (e + [0] * (N_TR + 1))[:N_TR + 1]
    if tail is not None:
        e[-8:] = list(tail)
    return e


def codes(after, at_reading=64, window=64):
    """fine over the run: `window` up to the step, the reading's own edge (cycle 46) `at_reading`, then `after`."""
    k = loop.TR_STEP_CYCLE + 1
    f = [window] * k + [at_reading] + list(after)
    return (f + [window] * (N_TR + 1))[:N_TR + 1]


def test_tr_cycles_window_then_step():
    """The window starts at the first reference edge after the alignment, the step at the first after TR_STEP_AT:
    40 cycles apart; a step one cycle off, or a run too short for the comparison, fails."""
    ref = loop.T_REF_START + 0.6e-9 + np.arange(N_TR + 1) * loop.T_REF
    assert loop.tr_cycles(ref, loop.TR_ALIGN_AT, loop.TR_STEP_AT, loop.TR_MEAS) == (5, loop.TR_STEP_CYCLE)
    with pytest.raises(loop.BenchError):
        loop.tr_cycles(ref, loop.TR_ALIGN_AT, loop.TR_STEP_AT + loop.T_REF, loop.TR_MEAS)
    with pytest.raises(loop.BenchError):
        loop.tr_cycles(ref[:-1], loop.TR_ALIGN_AT, loop.TR_STEP_AT, loop.TR_MEAS)


def test_correction_right_sign(tmp_path):
    e = stepped([0, 4, 4, 2, 1])                                      # a late divider after the step: e > 0
    res = tr_run(tmp_path, "e.raw", fine=codes([65, 65, 65, 64, 64]), e=e)
    assert res["tr_correction_ok"] == 1 and res["tr_count_ok"] == 1 and res["tr_in_lock"] == 1
    assert res["tr_div_count"] == loop.TR_MEAS and res["tr_out_count"] == loop.TR_MEAS * loop.N_DIV
    assert res["tr_e_window_max_abs"] == 0 and res["tr_e_step"] == 4 and res["tr_e_first"] == 0
    assert res["tr_window_fine_mean"] == pytest.approx(64.0)
    assert res["tie_pp_ps"] < 1.0 and res["spur_dbc"] < -80                 # an ideal clock
    assert res["power_mw"] == pytest.approx(VDD * 3.0, rel=1e-3)             # 1 mA and 2 mA from 1.8 V, not 2x


@pytest.mark.parametrize("late", [5, -5])
def test_not_in_lock_over_the_window(tmp_path, late):
    """One reading of |e| = 5 (either sign) in the window is out of lock; 4 is in; the step's own readings after the
    window are not judged for lock."""
    fine = codes([65, 65, 65, 64])
    window = [0] * 30 + [late] + [0] * 7
    res = tr_run(tmp_path, "l.raw", fine=fine, e=stepped([0, 6, 5, 2], window=window))
    assert res["tr_in_lock"] == 0 and res["tr_e_window_max_abs"] == 5
    window[30] = 4 if late > 0 else -4
    res = tr_run(tmp_path, "m.raw", fine=fine, e=stepped([0, 6, 5, 2], window=window))
    assert res["tr_in_lock"] == 1 and res["tr_e_window_max_abs"] == 4


@pytest.mark.parametrize("e0", [3, -3])
def test_small_step_reading_moves_with_its_sign(tmp_path, e0):
    """A step reading of |e| = MOVES_E: the fine code moves one clk edge after the e that the logic shows, so the mean
    of the four codes from the edge after that reading must lie on e's side of the window's mean code (64.4 here);
    the code at the reading's own edge (here on the other side) is not read, and the same codes with the opposite
    e fail."""
    up, down = [65, 65, 65, 64], [64, 63, 64, 64]             # means 64.75 and 63.75 about 64.4
    window = [64, 65, 64, 64, 65] * 10                        # mean 64.4
    e = stepped([0, e0, e0, e0 // 2 if e0 > 0 else -((-e0) // 2)])
    good, bad = (up, down) if e0 > 0 else (down, up)
    at_reading = 62 if e0 > 0 else 67

    def fine(after):
        f = codes(after, at_reading)
        f[:loop.TR_STEP_CYCLE + 1] = window[:loop.TR_STEP_CYCLE + 1]
        return f
    res = tr_run(tmp_path, "s1.raw", fine=fine(good), e=e)
    assert res["tr_window_fine_mean"] == pytest.approx(64.4, abs=0.03) and res["tr_correction_ok"] == 1
    assert tr_run(tmp_path, "s2.raw", fine=fine(bad), e=e)["tr_correction_ok"] == 0


def test_tdc_lock_point_known_answer():
    """LSB 50 ps and D = 4 + (T - 100 ps) / LSB: D = PHOFF = 10 at T = 400 ps; a factor of 2 in either shows."""
    n = 4
    iv = [200e-12] * (n + 1) + [1200e-12] * n
    d = [4 + (x - 100e-12) / 50e-12 for x in iv[1:]]
    lsb, lock, fig = loop.tdc_lock_point(iv, d, n, phoff=10)
    assert lsb == pytest.approx(50e-12, rel=1e-9) and lock == pytest.approx(400e-12, rel=1e-9)
    # the mean over each group: dithered readings 5 and 6 at A (mean 5.5) move the lock point by half an LSB
    d2 = [5, 6, 5, 6] + d[n:]
    _, lock2, _ = loop.tdc_lock_point(iv, d2, n, phoff=10)
    assert lock2 == pytest.approx(200e-12 + (10 - 5.5) * (1000e-12 / (d[n] - 5.5)), rel=1e-9)


def test_tdc_lock_point_refuses_swapped_or_missing():
    n = 4
    iv = [200e-12] * (n + 1) + [1200e-12] * n
    d = [6.0] * n + [26.0] * n
    with pytest.raises(loop.BenchError):
        loop.tdc_lock_point(iv[::-1], d, n)           # B before A
    with pytest.raises(loop.BenchError):
        loop.tdc_lock_point(iv, d[::-1], n)           # lengths fall as intervals grow
    with pytest.raises(loop.BenchError):
        loop.tdc_lock_point(iv[:-1], d, n)            # a reading missing


def test_correction_wrong_sign_fails(tmp_path):
    e = stepped([0, -4, -4, -2, -1])                     # an early divider: e < 0
    assert tr_run(tmp_path, "f.raw", fine=codes([66, 66, 67, 66]), e=e)["tr_correction_ok"] == 0  # moves up


def test_correction_growing_error_fails(tmp_path):
    e = stepped([0, -4, -5, -6], tail=[-6, -7, -8, -9, -10, -11, -12, -13])
    assert tr_run(tmp_path, "g.raw", fine=codes([63, 62, 62, 62]), e=e)["tr_correction_ok"] == 0


def test_step_not_seen_fails(tmp_path):
    """A step that no reading of the first three after it shows (|e| < MOVES_E) is not a correction: it fails."""
    e = stepped([0, 2, 2, 1])
    res = tr_run(tmp_path, "n.raw", fine=codes([65, 65, 65, 64]), e=e)
    assert res["tr_correction_ok"] == 0 and res["tr_e_step"] == 2


def test_div_i_one_edge_a_cycle_and_its_lag(tmp_path):
    res = tr_run(tmp_path, "di.raw", div_i_lag=60e-12)
    assert (res["tr_div_i_ok"], res["tr_div_i_count"]) == (1, loop.TR_MEAS)
    assert res["tr_div_i_lag_ps"] == pytest.approx(60, abs=1)     # the pin's rising edge, not its falling one


@pytest.mark.parametrize("kw, count", [({"drop_div_i": 20}, loop.TR_MEAS - 1),
                                       ({"extra_div_i": 20}, loop.TR_MEAS + 1)])
def test_div_i_missing_or_extra_edge_fails(tmp_path, kw, count):
    res = tr_run(tmp_path, "dj.raw", **kw)
    assert (res["tr_div_i_ok"], res["tr_div_i_count"]) == (0, count)
    assert "tr_div_i_lag_ps" not in res
    assert res["tr_count_ok"] == 1                                 # the PFD's div is whole: only the pin is short


def test_div_i_edge_outside_the_window_not_counted(tmp_path):
    res = tr_run(tmp_path, "dk.raw", drop_div_i=loop.TR_STEP_CYCLE + 2)
    assert (res["tr_div_i_ok"], res["tr_div_i_count"]) == (1, loop.TR_MEAS)


def test_edges_per_cycle_known_answer():
    ref = loop.T_REF_START + loop.T_REF * np.arange(4)
    e = [ref[0] + 1e-9, ref[1] - 9.9e-9, ref[1] + 2e-9, ref[3] + 9.99e-9]      # ref[1] - 9.9 ns is cycle 1's
    assert list(loop.edges_per_cycle(ref, e)) == [1, 2, 0, 1]


def test_missing_div_i_vector_fails(tmp_path):
    p = write_loop(tmp_path / "dl.raw", N_TR)
    vec = {k: p.vector(k) for k in p.names if k != "v(divo_k)"}
    vec["time"] = p.time
    raw.write_raw(tmp_path / "dm.raw", vec, binary=True)
    with pytest.raises(raw.RawError):
        loop.transistor_figures(raw.read_raw(tmp_path / "dm.raw"), VDD, loop.TR_MEAS, loop.TR_ALIGN_AT,
                                loop.TR_STEP_AT)


def test_missing_vector_fails(tmp_path):
    p = write_loop(tmp_path / "h.raw", N_TR)
    vec = {k: p.vector(k) for k in p.names if k != "v(clk_out)"}
    vec["time"] = p.time
    raw.write_raw(tmp_path / "i.raw", vec, binary=True)
    with pytest.raises(raw.RawError):
        loop.transistor_figures(raw.read_raw(tmp_path / "i.raw"), VDD, loop.TR_MEAS, loop.TR_ALIGN_AT,
                                loop.TR_STEP_AT)


def test_transistor_errors_window_and_step(tmp_path):
    """Divider 150 ps after the reference throughout, TDC locked interval 100 ps: the window reads +50 ps each cycle,
    the step's errors are taken from the window's mean (0 here); a 2x or a swapped sign shows."""
    p = write_loop(tmp_path / "w.raw", N_TR, div_shift=150e-12)
    win, step = loop.transistor_errors(p, VDD, 100e-12, loop.TR_ALIGN_AT, loop.TR_STEP_AT, loop.TR_MEAS)
    assert len(win) == loop.TR_MEAS and len(step) == loop.STEP_CYCLES
    assert win * 1e12 == pytest.approx(np.full(loop.TR_MEAS, 50.0), abs=0.5)
    assert step * 1e12 == pytest.approx(np.zeros(loop.STEP_CYCLES), abs=0.5)
    win2, _ = loop.transistor_errors(p, VDD, 200e-12, loop.TR_ALIGN_AT, loop.TR_STEP_AT, loop.TR_MEAS)
    assert win2 * 1e12 == pytest.approx(np.full(loop.TR_MEAS, -50.0), abs=0.5)


def test_run_that_ends_with_its_window(tmp_path):
    """The settling run stops where its window ends: no reference edge comes after it (the CI run that found this
    stopped with 'the window's end has 91 reference edges before it')."""
    n = 90
    p = write_loop(tmp_path / "j.raw", n, lock_at=1.0e-6)
    t_end = loop.T_REF_START + n * loop.T_REF + 14e-9
    ev = {"lock_s": 1.0e-6, "switch_s": t_end - 1e-9, "end_s": t_end}
    res, ref = loop.to_lock_figures(p, VDD, ev, "v(div)")
    assert res["locked"] == 1 and res["step_cycle"] == len(ref) - 1 and res["div_count"] == 64


def test_wrong_count_gives_figures_not_an_error(tmp_path):
    """A transistor run whose divider misses an edge in the window is a loop that is not locked: counted, with no
    TIE or spur."""
    e = stepped([0, 4, 4, 2, 1])
    res = tr_run(tmp_path, "k.raw", fine=codes([65, 65, 65, 64]), e=e, drop_div=30)
    assert res["tr_count_ok"] == 0 and res["tr_div_count"] == loop.TR_MEAS - 1
    assert "tie_pp_ps" not in res and "spur_dbc" not in res


def state_raw(path, drop=None):
    """A loop-condition run's raw file: bias, DAC, ring and supply nodes ramping to known final values."""
    t = np.linspace(0, 100e-9, 11)
    final = {"xdco.xdac.vbf": 0.6321, "xdco.vsn": 0.95, "xdco.xring.y0": 1.7, "vbn": 0.6323, "vdda": 1.79,
             "xbias.vbi": 0.55, "xdeca.mid": 1.2, "dco": 0.9, "xdiv.x1.q": 1.8}
    vec = {"time": t}
    for node, v in final.items():
        if node != drop:
            vec[f"v({node})"] = v * t / t[-1]
    vec["i(vdda_s)"] = -1e-3 * np.ones_like(t)
    raw.write_raw(path, vec, binary=True)
    return final


def test_run_state_takes_the_last_values_of_the_stated_blocks(tmp_path):
    final = state_raw(tmp_path / "s.raw")
    st = loop.run_state(tmp_path / "s.raw")
    assert st["xdco.xdac.vbf"] == pytest.approx(final["xdco.xdac.vbf"])   # the last point, not the first or a mean
    assert st["vdda"] == pytest.approx(1.79) and st["xbias.vbi"] == pytest.approx(0.55)
    assert "dco" not in st and "xdiv.x1.q" not in st                      # the divider and output start from reset
    lines = loop.start_state(st, {"range": 2, "band": 5, "fine": 73, "m": 10}, 1.8).splitlines()
    assert ".ic v(xip.xdco.xdac.vbf)=0.6321" in lines and ".ic v(vdda)=1.79" in lines
    assert ".ic v(xip.vbn)=0.6323" in lines and ".ic v(vbn)=0.6323" not in lines   # vbn lies inside yl_analog
    # the code nets at the preset: range 2 = r1, band 5 = b0 b2, fine 73 = 1001001
    assert ".ic v(r1)=1.8" in lines and ".ic v(r0)=0" in lines and ".ic v(b2)=1.8" in lines and ".ic v(b1)=0" in lines
    assert ".ic v(f0)=1.8" in lines and ".ic v(f1)=0" in lines and ".ic v(f6)=1.8" in lines
    # the logic's control nets at their reset levels: dividers and TDC held, ring on, bias on, M = 10 = m1 m3
    assert ".ic v(div_rst)=1.8" in lines and ".ic v(tdc_rst)=1.8" in lines and ".ic v(pd)=0" in lines
    assert ".ic v(m1)=1.8" in lines and ".ic v(m3)=1.8" in lines and ".ic v(m0)=0" in lines


def test_run_state_missing_filter_node_fails(tmp_path):
    state_raw(tmp_path / "t.raw", drop="xdco.xdac.vbf")
    with pytest.raises(loop.BenchError):
        loop.run_state(tmp_path / "t.raw")


def test_run_state_garbled_file_fails(tmp_path):
    (tmp_path / "u.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(raw.RawError):
        loop.run_state(tmp_path / "u.raw")


@pytest.mark.parametrize("shift", [0.15e-9, -0.4e-9])
def test_settled_offset_known_answer(tmp_path, shift):
    """The divider edge's place after the reference edge, either sign: the clock() edges cross vdd/2 half a ramp
    (10 ps) after their start on both, so the offset is the shift itself."""
    n = 40
    p = write_loop(tmp_path / "o.raw", n, div_shift=shift)
    ref = np.array([loop.T_REF_START + k * loop.T_REF for k in range(n + 1)]) + 10e-12
    assert loop.settled_offset(p, VDD, ref, 35) == pytest.approx(shift, abs=2e-12)


def test_settled_offset_missing_edge_fails(tmp_path):
    n = 40
    p = write_loop(tmp_path / "q.raw", n, drop_div=30)
    ref = np.array([loop.T_REF_START + k * loop.T_REF for k in range(n + 1)]) + 10e-12
    with pytest.raises(loop.BenchError):
        loop.settled_offset(p, VDD, ref, 35)


def test_loop_events_needed_keys():
    ev = loop.loop_events("loop_event first_div_s=8.1e-08 ref_s=8.13e-08 shift_ns=-0.75", ("first_div_s", "shift_ns"))
    assert ev["shift_ns"] == pytest.approx(-0.75)
    with pytest.raises(loop.BenchError):
        loop.loop_events("loop_event first_div_s=8.1e-08", ("first_div_s", "shift_ns"))


def test_settled_window_leaves_out_the_restart(tmp_path):
    """A settling run that locks at cycle 43 and ends 16 cycles later: the dividers were held over the first cycles
    (no edge there), and the count covers only the 32 cycles the detector judged and the 16 after (the CI run that
    found this counted 54 of 57 edges over cycles 1 to 57 and read a locked loop as not locked)."""
    n = 60
    p = write_loop(tmp_path / "r.raw", n, lock_at=loop.T_REF_START + 43 * loop.T_REF + 2e-9, drop_div=2)
    ks_t = loop.T_REF_START + 59 * loop.T_REF - 5e-9
    ev = {"lock_s": loop.T_REF_START + 43 * loop.T_REF + 2e-9, "switch_s": ks_t, "end_s": ks_t + 10e-9}
    res, _ = loop.to_lock_figures(p, VDD, ev, "v(div)")
    assert res["locked"] == 1 and res["div_count"] == 59 - 43 + 32


def test_preset_fraction_in_units_of_1_over_65536():
    """The preset port holds the fraction in units of 1/65536 of a fine LSB (tb/yl_cosim.sv, rtl/yl_ctrl.sv)."""
    assert loop.preset_fraction(0.5) == 32768
    assert loop.preset_fraction(0.3) == 19661             # 0.3 x 65536 = 19660.8 (x 65535 would give 19660)
    assert loop.preset_fraction(0.0) == 0
    assert loop.preset_fraction(0.99999) == 65535         # 65535.3 rounds within the port's 16 bits


# ------------------------------------------------------------------------------ model agreement on a phase step
def test_step_error_known_answer_and_order():
    """rms(transistor - model) / rms(model): a transistor response 10 % larger reads 10 %; the model's rms is the
    denominator, so the two orders differ as the definition says (10 % against 1/11 = 9.09 %)."""
    model = np.array([200, 120, 60, 20, -5, -10, -5, 0]) * 1e-12
    assert loop.step_error_pct(1.1 * model, model) == pytest.approx(10.0, rel=1e-9)
    assert loop.step_error_pct(model, 1.1 * model) == pytest.approx(100 / 11, rel=1e-9)
    assert loop.step_error_pct(model, model) == 0
    # a factor of 2 shows: 100 %
    assert loop.step_error_pct(2 * model, model) == pytest.approx(100.0)
    # a response of the wrong sign: 200 %
    assert loop.step_error_pct(-model, model) == pytest.approx(200.0)


@pytest.mark.parametrize("tr, model", [
    (np.ones(4), np.ones(5)),            # lengths differ
    (np.array([]), np.array([])),        # nothing compared
    (np.array([1.0, np.nan]), np.ones(2)),
    (np.ones(3), np.zeros(3)),           # the model's response is zero
])
def test_step_error_garbled_fails(tr, model):
    with pytest.raises(loop.BenchError):
        loop.step_error_pct(tr, model)


def test_divider_errors_nearest_edge_and_offset():
    """Each cycle's divider edge is the one nearest its reference edge, less the reference edge and the offset; an
    edge early of its reference (negative error) is found as well as a late one."""
    ref = 1e-9 + np.arange(6) * loop.T_REF
    lag = np.array([300, 250, -100, 150, 160, 170]) * 1e-12
    div = np.sort(np.concatenate([ref + lag, ref[:3] + 0.5 * loop.T_REF]))    # extra edges half a cycle away
    err = loop.divider_errors(ref, div, 1, 4, 150e-12)
    assert err * 1e12 == pytest.approx([100, -250, 0, 10], abs=1e-6)
    with pytest.raises(loop.BenchError):                 # more cycles than the run holds
        loop.divider_errors(ref, div, 3, 4, 0)
    with pytest.raises(loop.BenchError):                 # a cycle with no divider edge near its reference edge
        loop.divider_errors(ref, (ref + lag)[[0, 1, 3, 4, 5]], 0, 6, 0)


# ------------------------------------------------------------------------ the preset from the two codes about 1.0 GHz
def test_preset_code_known_answer_and_state_code():
    """Between the pair: f(62) = 999.0, f(63) = 1000.2 MHz put 1.0 GHz at 62 + 1.0 / 1.2; the state comes from the
    run the preset's whole part sits on (62 here, 63 when the code is at or above 63)."""
    x, code = loop.preset_code(62, 999.0e6, 1000.2e6)
    assert x == pytest.approx(62 + 1.0 / 1.2) and code == 62
    x, code = loop.preset_code(62, 999.5e6, 999.9e6)          # 1.0 GHz above the pair: the local line, 63.25
    assert x == pytest.approx(63.25) and code == 63
    x, code = loop.preset_code(62, 1000.4e6, 1001.6e6)        # below the pair: 61.667, the state from 62
    assert x == pytest.approx(62 - 0.4 / 1.2) and code == 62


def test_preset_code_catches_a_factor_of_two_and_the_pair_swapped():
    x1, _ = loop.preset_code(62, 999.4e6, 1000.6e6)
    x2, _ = loop.preset_code(62, 999.4e6, 1001.8e6)           # twice the step: half the fraction
    assert x1 - 62 == pytest.approx(0.5) and x2 - 62 == pytest.approx(0.25)
    with pytest.raises(loop.BenchError):                      # the pair swapped: the frequency does not rise
        loop.preset_code(62, 1000.6e6, 999.4e6)
    with pytest.raises(loop.BenchError):                      # 1.0 GHz two LSB away from the pair
        loop.preset_code(62, 997.0e6, 998.0e6)


def test_char_segments_first_from_the_operating_point():
    """Each window holds rising edges 2 to cycles + 2 after its start for a code 13 % slow (the CI-like run at ss
    that found this read a 12-cycle window's last edge at 990 MHz 0.18 ns past a window of 1.15 x 12 ns)."""
    seg = loop.char_segments([12, 24])
    assert seg[0][0] == 0 and seg[0][1] == pytest.approx(loop.CHAR_SETTLE_S)
    assert seg[0][2] - seg[0][1] == pytest.approx(1.15 * 14 / loop.F_TARGET)
    assert seg[0][2] - seg[0][1] > 14 / 0.99e9 + 1 / 0.99e9                  # 990 MHz: 14 periods after up to one
    assert seg[1][0] == pytest.approx(seg[0][2])                              # the step when the first is read
    assert seg[1][1] - seg[1][0] == pytest.approx(loop.CHAR_STEP_SETTLE_S)
    assert seg[1][2] - seg[1][1] == pytest.approx(1.15 * 26 / loop.F_TARGET)


def test_char_segments_pair_windows():
    """The pair's windows (CHAR_PAIR_SLOW) hold their rising edges 2 to CHAR_CYCLES + 2 for a code 2.5 % slow, and the
    default ones stay 1.15 x; a slow list that is 2x too tight would not hold them."""
    n = loop.CHAR_CYCLES
    seg = loop.char_segments([12, n], [1.15, loop.CHAR_PAIR_SLOW])
    f_slow = loop.F_TARGET / 1.025
    assert seg[1][2] - seg[1][1] > (n + 2) / f_slow
    assert seg[0][2] - seg[0][1] == pytest.approx(1.15 * 14 / loop.F_TARGET)
    assert loop.char_segments([n], [loop.CHAR_PAIR_SLOW / 2])[0][2] - loop.CHAR_SETTLE_S < (n + 2) / f_slow


def test_run_state_at_a_segment_end(tmp_path):
    """run_state at t_at takes the last point at or before it (here the ramps' value at 60 % of the run), not the
    run's end; a time past the run fails."""
    final = state_raw(tmp_path / "m.raw")
    t_end = 100e-9
    st = loop.run_state(tmp_path / "m.raw", 0.65 * t_end)     # the points lie 10 ns apart: the one at 60 ns
    assert st["xdco.xdac.vbf"] == pytest.approx(0.6 * final["xdco.xdac.vbf"], rel=1e-3)
    with pytest.raises(loop.BenchError):
        loop.run_state(tmp_path / "m.raw", 2 * t_end)


# ------------------------------------------------------------------------------------------- the window's drift
def test_window_drift_known_answer_both_signs():
    k = np.arange(40)
    err = (-3.0 * k + 20 + 5 * (-1.0) ** k) * 1e-12          # -3 ps a cycle under a limit cycle of +-5 ps
    slope, mean, pp = loop.window_drift(err)
    assert slope * 1e12 == pytest.approx(-3.0, abs=0.02)
    assert mean * 1e12 == pytest.approx(20 - 3 * 19.5, abs=1e-6)
    assert pp * 1e12 == pytest.approx(3 * 39 + 10, abs=1e-6)
    slope2, _, _ = loop.window_drift(-err[::-1])              # reversed in time and sign: the same slope
    assert slope2 * 1e12 == pytest.approx(-3.0, abs=0.02)
    assert loop.window_drift(2 * err)[0] * 1e12 == pytest.approx(-6.0, abs=0.04)


@pytest.mark.parametrize("err", [np.ones(5) * 1e-12, np.array([1e-12] * 20 + [np.nan])])
def test_window_drift_short_or_garbled_fails(err):
    with pytest.raises(loop.BenchError):
        loop.window_drift(err)


def test_model_window_tail_takes_the_window_part_only():
    err = np.array([240, 120, 40, -30, -12, 6, -4, 3, 25]) * 1e-12
    tail, n = loop.model_window_tail(err, 4, 4)
    assert tail * 1e12 == pytest.approx(12) and n == 4           # neither the -30 before nor the 25 after is read
    tail, n = loop.model_window_tail(err, 3, 3)
    assert tail * 1e12 == pytest.approx(30) and n == 3
    tail, n = loop.model_window_tail(err, 6, 40)                  # the response holds 3 of the window's 40 cycles
    assert tail * 1e12 == pytest.approx(25) and n == 3
    with pytest.raises(loop.BenchError):
        loop.model_window_tail(err, 9, 4)
    with pytest.raises(loop.BenchError):
        loop.model_window_tail(err, -1, 4)


def test_solver_counts_last_rusage_or_nothing():
    log = ("Transient timepoints = 1196\nRejected timepoints = 52\nTransient iterations = 4545\n"
           "Transient timepoints = 2000\n")
    assert loop.solver_counts(log) == "; points 2000, rejected 52, iterations 4545"
    assert loop.solver_counts("no counts here") == ""


def test_fine_alters_set_each_bit_of_the_code():
    """The control lines that switch the fine code in a stepped run: bit i of 73 = 1001001 (LSB first), at vdd."""
    import math
    lines = loop.fine_alters(1.8, "cpair")
    lets = [ln for ln in lines if ln.startswith("let ")]
    assert len(lets) == 7 and sum(ln.startswith("alter Vf") for ln in lines) == 7
    got = [eval(ln.split("=", 1)[1].replace("floor", "math.floor"), {"math": math, "cpair": 73}) for ln in lets]
    assert got == pytest.approx([1.8, 0, 0, 1.8, 0, 0, 1.8])
    got = [eval(ln.split("=", 1)[1].replace("floor", "math.floor"), {"math": math, "cpair": 62}) for ln in lets]
    assert got == pytest.approx([0, 1.8, 1.8, 1.8, 1.8, 1.8, 0])    # 62 = 0111110
