"""measure.tdc: the decode of docs/blocks.md on hand-made readings, and the 16-cycle mean error.

Readings are built from a known total phase P = 14 c + s: the ring nodes of state s (along a turn n0 rises at
s = 1, n1 falls at 2, ..., n6 falls at 14), the true count c and the turn bit h of that count.
"""

import numpy as np
import pytest

from measure.tdc import (MODULUS, TdcError, bits_from_levels, mean16_error, parity_ok, phase, pulse_lengths,
                         state)


def nodes(s):
    """ph0..ph6 of ring state s in 1..14, written out by walking the turn from s = 14 (ph(k) = k odd)."""
    ph = [k & 1 for k in range(7)]
    for j in range(s % 14):
        ph[j % 7] ^= 1
    return ph


def count_bits(c):
    return [(c >> k) & 1 for k in range(6)]


def reading(p, count_error=0):
    """ph, c, h of total phase p; count_error moves the counter's reading (a torn count) but not h."""
    c_true, s = divmod(p - 1, 14)
    s += 1
    h = c_true & 1 if s <= 7 else 1 - (c_true & 1)
    return nodes(s), count_bits((c_true + count_error) % 64), h


# --- the ring state -----------------------------------------------------------------------------------------

def test_reset_state_is_four():
    assert state([1, 0, 1, 0, 0, 1, 0]) == 4  # docs/blocks.md: the reset state


def test_every_state_of_a_turn():
    assert [state(nodes(s)) for s in range(1, 15)] == list(range(1, 15))
    assert state([0, 1, 0, 1, 0, 1, 0]) == 14  # normalised all zeros
    assert state([1, 0, 1, 0, 1, 0, 1]) == 7  # normalised all ones


@pytest.mark.parametrize("ph", [[1, 0, 1, 0, 0, 1], [1, 0, 1, 0, 0, 1, 0, 1], []])
def test_wrong_length_raises(ph):
    with pytest.raises(TdcError):
        state(ph)


@pytest.mark.parametrize("ph", [[1, 1, 1, 0, 0, 1, 0],  # a bubble: normalised 1 0 1 1 0 0 0
                                [0, 0, 0, 1, 0, 1, 0],  # normalised 0 1 0 0 0 0 0
                                [1, 0, 0, 0, 1, 1, 0]])  # normalised 1 1 0 1 1 0 0
def test_non_thermometer_raises(ph):
    with pytest.raises(TdcError):
        state(ph)


def test_bit_that_is_not_a_bit_raises():
    with pytest.raises(TdcError):
        state([1, 0, 2, 0, 0, 1, 0])
    with pytest.raises(TdcError):
        phase(nodes(4), [0, 0, 0, 0, 0, 0], 0.5)
    with pytest.raises(TdcError):
        phase(nodes(4), [0, 0, 0, 0, 0], 0)  # 5 count bits


# --- the phase and the turn bit -----------------------------------------------------------------------------

def test_phase_of_clean_readings():
    for p in range(1, MODULUS):
        assert phase(*reading(p)) == p
    assert phase(*reading(MODULUS)) == 0  # 14 x 64: the count wraps


def test_parity_rule():
    assert parity_ok(4, 0, 0) and not parity_ok(4, 0, 1)  # the reset state: c = 0, h = 0
    assert parity_ok(8, 0, 1) and parity_ok(14, 3, 0) and parity_ok(1, 3, 1)


@pytest.mark.parametrize("boundary", [14, 14 * 5, 14 * 37, 14 * 64])
def test_turn_boundary_both_ways(boundary):
    """Across the count edge (s 14 -> 1) in both directions, in steps of one state."""
    ps = list(range(boundary - 4, boundary + 5))
    got = [phase(*reading(p)) for p in ps]
    assert got == [p % MODULUS for p in ps]
    assert list(pulse_lengths(got)) == [1] * 8
    back = [phase(*reading(p)) for p in reversed(ps)]
    assert list(pulse_lengths(back)) == [MODULUS - 1] * 8  # D wraps modulo 896: -1 state


@pytest.mark.parametrize("s", [12, 13, 14])
def test_count_torn_early_is_corrected(s):
    """The counter counted the tap edge, the latches had not reached it: c one high, h right."""
    p = 14 * 9 + s
    assert phase(*reading(p, count_error=+1)) == p


@pytest.mark.parametrize("s", [1, 2, 3])
def test_count_torn_late_is_corrected(s):
    """The latches passed the count edge, the counter did not count it yet: c one low, h right."""
    p = 14 * 10 + s
    assert phase(*reading(p, count_error=-1)) == p


def test_count_torn_at_zero_wraps():
    assert phase(*reading(14 * 64 - 1, count_error=+1)) == 14 * 64 - 1  # c read 0, true 63
    assert phase(*reading(14 * 64 + 2, count_error=-1)) == 2  # c read 63, true 64 = 0


def test_count_far_from_the_edge_is_taken_as_it_is():
    """Away from the count edge the count is not corrected: a wrong c there shows as a wrong P."""
    p = 14 * 9 + 7
    assert phase(*reading(p, count_error=+1)) == p + 14


def test_pulse_lengths_need_two_readings_and_valid_phases():
    with pytest.raises(TdcError):
        pulse_lengths([5])
    with pytest.raises(TdcError):
        pulse_lengths([5, 896])


# --- the 16-cycle mean ------------------------------------------------------------------------------------

def shaped_readings(t_ps, lsb_ps, offset_states, n=17, start=0.37):
    """A first-order shaped TDC: the ring advances (t / lsb + offset) states a pulse and holds its residue."""
    x = start + np.arange(n) * (t_ps / lsb_ps + offset_states)
    return np.diff(np.floor(x))


def test_mean16_of_an_ideal_shaped_tdc():
    """16 readings of a first-order shaped quantiser: the mean's error is at most one state / 16."""
    lsb, sweep = 40.0, [180.0 + 5.0 * i for i in range(9)]
    fit = mean16_error(sweep, [shaped_readings(t, lsb, 3.0) for t in sweep])
    assert fit.lsb_ps == pytest.approx(lsb, rel=0.03)
    assert fit.err_ps < lsb / 16
    assert fit.offset_states == pytest.approx(3.0, abs=0.2)


def test_mean16_known_error():
    """9 exact points but the middle one, 0.25 state high: the fit keeps its slope (the error is symmetric) and
    rises by 0.25 / 9; residuals 2/9 state there and -1/36 elsewhere: rms = sqrt((4/81 + 8/1296) / 9) state,
    3.928 ps at a 50 ps step."""
    lsb, sweep = 50.0, [200.0 + 6.0 * i for i in range(9)]
    readings = [np.full(16, t / lsb + 2.0) for t in sweep]
    readings[4] = readings[4] + 0.25
    fit = mean16_error(sweep, readings)
    assert fit.err_ps == pytest.approx(3.928, abs=0.002)
    assert fit.lsb_ps == pytest.approx(lsb, rel=1e-9)
    assert fit.offset_states == pytest.approx(2.0 + 0.25 / 9, abs=1e-9)
    assert fit.point_err_ps[4] == pytest.approx(50.0 * 2 / 9, abs=1e-6)
    assert fit.point_err_ps[0] == pytest.approx(-50.0 / 36, abs=1e-6)


def test_mean16_uses_the_first_16_and_needs_16():
    sweep = [100.0, 110.0, 120.0]
    good = [np.append(np.full(16, t / 10), 999.0) for t in sweep]  # a 17th reading far off is not used
    assert mean16_error(sweep, good).err_ps == pytest.approx(0.0, abs=1e-9)
    short = [np.full(16, 10.0), np.full(15, 11.0), np.full(16, 12.0)]
    with pytest.raises(TdcError):
        mean16_error(sweep, short)


def test_mean16_refuses_a_falling_or_flat_sweep():
    sweep = [100.0, 110.0, 120.0]
    with pytest.raises(TdcError):
        mean16_error(sweep, [np.full(16, 12.0 - t / 10) for t in sweep])  # swapped sign
    with pytest.raises(TdcError):
        mean16_error([100.0, 100.0, 100.0], [np.full(16, 10.0)] * 3)
    with pytest.raises(TdcError):
        mean16_error(sweep, [np.full(16, 10.0)] * 2)  # a point missing


# --- levels -------------------------------------------------------------------------------------------------

def test_levels():
    assert bits_from_levels([1.79, 0.01, 1.5, 0.3], 1.8) == [1, 0, 1, 0]
    with pytest.raises(TdcError):
        bits_from_levels([0.9], 1.8)  # mid-rail: no bit
    with pytest.raises(TdcError):
        bits_from_levels([float("nan")], 1.8)
    with pytest.raises(TdcError):
        bits_from_levels([1.0], 0.0)


# --- the bench's post-processing (benches/tdc_post.py) -------------------------------------------------------

def _post():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "tdc_post.py"
    spec = importlib.util.spec_from_file_location("tdc_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _deck():
    from pathlib import Path
    return (Path(__file__).resolve().parent.parent / "benches" / "tdc.sp").read_text()


def test_deck_pwl_follows_the_schedule():
    """benches/tdc.sp's sweep step and its div and rst sources are what the schedule writes, point for point."""
    post = _post()
    deck = _deck()
    for line in post.param_lines().split("\n"):
        assert any(row.strip() == line for row in deck.splitlines())
    for block in post.pwl_lines().split("\nv"):
        head = "v" + block.lstrip("v").split("pwl(", 1)[0] + "pwl("
        points = " ".join(block.replace("\n+", " ").split("pwl(", 1)[1].rstrip(")").split())
        start = deck.index(head)
        text = deck[start:deck.index(")", start)].replace("\n+", " ")
        assert " ".join(text.split("pwl(", 1)[1].split()) == points


def _deck_div_rises(vdd):
    """div's rising edges (50 % points, ps) as ngspice reads the deck's PWL at supply vdd: each time either a number
    in ps or {N p + i * sweep_step}, sweep_step from the deck's own .param table."""
    import re
    deck = _deck()
    table = re.search(r"^\.param sweep_lsb_ps = \{(.*)\}$", deck, flags=re.M).group(1)
    choices = [(float(a), float(b)) for a, b in re.findall(r"vdd < ([\d.]+) \? ([\d.]+)", table)]
    lsb = next((b for a, b in choices if vdd < a), float(re.search(r"\(([\d.]+)\)+$", table).group(1)))
    assert re.search(r"^\.param sweep_step = \{sweep_lsb_ps \* 1e-12 / 8\}$", deck, flags=re.M)
    step_ps = lsb / 8
    start = deck.index("vdiv div 0 pwl(")
    text = deck[start:deck.index(")", start)].replace("\n+", " ").split("pwl(", 1)[1].split()
    times = []
    for token in text[0::2]:
        m = re.fullmatch(r"\{(\d+)p\+(\d+)\*sweep_step\}", token)
        times.append(float(m.group(1)) + int(m.group(2)) * step_ps if m else float(token.rstrip("p") or 0))
    levels = text[1::2]
    return [(times[j] + times[j + 1]) / 2 for j in range(len(levels) - 1)
            if levels[j] == "0" and levels[j + 1] == "{vdd}"]


@pytest.mark.parametrize("vdd, lsb", [(1.71, 71.1), (1.80, 56.1), (1.89, 43.8)])
def test_deck_sweeps_one_step_of_the_corner(vdd, lsb):
    """At each corner's supply the deck's div edges give the schedule's intervals, and the sweep is 8 points one
    eighth of that corner's step apart from 180 ps (ss 71.1, tt 56.1, ff 43.8 ps: a neighbouring corner's step moves
    the last point by 11 to 13 ps, a factor 2 by 38 ps or more)."""
    post = _post()
    assert post.corner_lsb(vdd) == lsb
    sched = post.schedule(lsb)
    rises = _deck_div_rises(vdd)
    assert len(rises) == len(sched)
    for k, (_, t_ps, _) in enumerate(sched):
        assert rises[k] - (post.T_REF0_NS + post.PERIOD_NS * k) * 1e3 == pytest.approx(t_ps, abs=0.01)
    points = post.sweep_ps(lsb)
    assert len(points) == 8 and points[0] == 180.0
    assert np.diff(points) == pytest.approx([lsb / 8] * 7)
    assert [t for sec, t, _ in sched if sec == "sweep"] == [t for t in points for _ in range(16)]
    judged = [k for k, (sec, _, _) in enumerate(sched) if sec in ("sweep", "ext")]
    assert len(judged) == 160      # the torn count's readings: 8 points and the two trim intervals, 16 each


def test_corner_step_needs_a_known_supply():
    post = _post()
    assert post.corner_lsb(1.715) == 71.1 and post.corner_lsb(1.885) == 43.8
    for vdd in (1.5, 1.755, 2.0):
        with pytest.raises(post.BenchError):
            post.corner_lsb(vdd)


def test_deck_runs_the_whole_schedule():
    """benches/tdc.sp's tran stops at the end of the schedule's last cycle: no cycle cut off, none run for nothing."""
    import re
    post = _post()
    stop = re.search(r"^tran \S+ (\d+(?:\.\d+)?)n ", _deck(), flags=re.M)
    assert stop and post.T_STOP_NS <= float(stop.group(1)) < post.T_STOP_NS + post.PERIOD_NS


def test_post_fails_without_data(tmp_path, monkeypatch, capsys):
    post = _post()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tdc_post.py"]) != 0
    assert "=" not in capsys.readouterr().out


def test_post_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    from measure.raw import write_raw
    post = _post()
    t = np.linspace(0, 200e-9, 2001)
    vectors = {"time": t}
    for name in ["ref", "div", "en", "st", "rst", "vddd_t"] + ["b" + n for n in post.OUTPUTS]:
        vectors[f"v({name})"] = np.full_like(t, 1.8)
    vectors["i(vmeter)"] = np.full_like(t, 1e-4)
    write_raw(tmp_path / "tdc.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tdc_post.py"]) != 0
    assert "=" not in capsys.readouterr().out


def test_post_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    post = _post()
    (tmp_path / "tdc.raw").write_text("Title: not a raw file\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tdc_post.py"]) != 0
    assert "=" not in capsys.readouterr().out


def _bench_run(folder, post, lsb_ps=45.0, offset_ps=90.0, flip_h=False, ext_extra_ps=(0.0, 0.0), sweep_lsb=56.1,
               vdd=1.8):
    """A run of the tdc bench by an ideal gated ring: each pulse runs it |T| + offset, rst puts it at P = 4 (c = 0,
    h = 0); its readings appear on the outputs 0.3 ns after st. Written as tdc.raw on a 50 ps grid.
    ext_extra_ps lengthens the pulses of the low and the high trim interval (EXT_PS) by that much. The sweep's
    intervals are spaced for a corner step of sweep_lsb (the tt step, 56.1 ps, by default), the supply is vdd."""
    from measure.raw import write_raw
    sched = post.schedule(sweep_lsb)
    n = len(sched)
    t = np.arange(0.0, post.T_STOP_NS * 1e-9 + 1e-12, 50e-12)
    ramp = 200e-12

    def step(times, levels, start):
        """A waveform from `start` that moves to levels[j] at times[j], each with a linear 200 ps ramp."""
        tp, vp = [0.0], [start]
        for when, level in zip(times, levels):
            tp += [when - ramp / 2, when + ramp / 2]
            vp += [vp[-1], level]
        return np.interp(t, tp + [t[-1] + 1e-9], vp + [vp[-1]])

    ref_t, div_t, en_t, st_t, out_t = [], [], [], [], []
    x = 4.0
    readings = []
    for k, (_, t_ps, rst) in enumerate(sched):
        t0 = (post.T_REF0_NS + post.PERIOD_NS * k) * 1e-9
        td = t0 + t_ps * 1e-12
        first, last = min(t0, td), max(t0, td)
        ref_t += [(t0, vdd), (t0 + 10e-9, 0.0)]
        div_t += [(td, vdd), (t0 + 10e-9, 0.0)]  # div falls with ref, as in the deck
        en_on, en_off = first + 270e-12, last + 360e-12
        en_t += [(en_on, vdd), (en_off, 0.0)]
        st_t += [(en_off + 3.5e-9, vdd), (en_off + 5.4e-9, 0.0)]
        extra = ext_extra_ps[post.EXT_PS.index(t_ps)] if sched[k][0] == "ext" else 0.0
        x = 4.0 if rst else x + (abs(t_ps) + offset_ps + extra) / lsb_ps
        p = int(np.floor(x))
        c_true, s = divmod(p - 1, 14)
        s += 1
        h = c_true & 1 if s <= 7 else 1 - (c_true & 1)
        if flip_h and not rst:
            h = 1 - h
        ph = nodes(s)
        bits = ph + count_bits(c_true % 64) + [h, int(t_ps > 0)]
        out_t.append((en_off + 3.8e-9, bits))
    vectors = {"time": t}
    for name, events in (("ref", ref_t), ("div", div_t), ("en", en_t), ("st", st_t)):
        vectors[f"v({name})"] = step([e[0] for e in events], [e[1] for e in events], 0.0)
    for j, name in enumerate(post.OUTPUTS):
        vectors[f"v(b{name})"] = step([e[0] for e in out_t], [vdd * e[1][j] for e in out_t], 0.0)
    vectors["v(rst)"] = np.zeros_like(t)
    vectors["v(vddd_t)"] = np.full_like(t, vdd)
    vectors["i(vmeter)"] = np.full_like(t, 100e-6)
    write_raw(folder / "tdc.raw", vectors, binary=True)


def test_post_on_an_ideal_ring(tmp_path):
    """An ideal shaped TDC of 45 ps with 2 states of gating offset: the figures it must give."""
    post = _post()
    _bench_run(tmp_path, post)
    f = post.analyse(tmp_path / "tdc.raw")
    assert f["lsb_ps"] == pytest.approx(45.0, rel=0.05)  # a local slope over 49 ps, each mean within 1/16 state
    assert f["offset_states"] == pytest.approx(2.0, abs=0.3)
    assert f["mean16_err_local_ps"] < 45.0 / 16
    assert f["lsb_lock_ps"] == pytest.approx(45.0, rel=0.02)
    assert f["offset_ext_states"] == pytest.approx(2.0, abs=0.2)
    assert f["mean16_err_ps"] < 45.0 / 8      # the row's figure: trimmed from the two outer intervals (R15)
    assert f["torn"] == 0 and f["reset_errors"] == 0 and f["sign_errors"] == 0 and f["parity_errors"] == 0
    assert f["held_states"] == 14 and f["count_edges"] >= 2
    assert f["st_delay_min_ns"] == pytest.approx(3.5, abs=0.05)
    assert f["en_stretch_ps"] == pytest.approx(90.0, abs=3.0)
    assert f["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_post_catches_a_wrong_turn_bit(tmp_path):
    """h of the wrong parity (the power-up fault that rst cures): the decode takes wrong turns near the count edge."""
    post = _post()
    _bench_run(tmp_path, post, flip_h=True)
    try:
        f = post.analyse(tmp_path / "tdc.raw")
    except (TdcError, post.BenchError):
        return  # the wrong turns bend the sweep so far that no line fits: no figure, the bench fails
    assert f["torn"] > 0 and f["reset_errors"] > 0 and f["parity_errors"] > 0


def test_post_trims_from_the_outer_intervals(tmp_path):
    """Trim intervals whose pulses run long: the local fit does not see it, the outer trim (the row's figure) does.
    Both 45 ps long (one state): the outer line sits a state high, so every sweep point reads about -45 ps.
    Only the high one 90 ps long: the outer step is 400 / (400 / 45 + 2) = 36.7 ps, and the sweep points read
    short by 0.5 to 1.2 states, growing towards the low end."""
    post = _post()
    for _, lsb in post.CORNER_LSB_PS:
        assert post.EXT_PS[0] < min(post.sweep_ps(lsb)) and post.EXT_PS[1] > max(post.sweep_ps(lsb))
    _bench_run(tmp_path, post, ext_extra_ps=(45.0, 45.0))
    f = post.analyse(tmp_path / "tdc.raw")
    assert f["mean16_err_local_ps"] < 45.0 / 16
    assert f["mean16_err_ps"] == pytest.approx(45.0, abs=45.0 / 8)
    assert f["lsb_lock_ps"] == pytest.approx(45.0, rel=0.03)
    assert f["offset_ext_states"] == pytest.approx(3.0, abs=0.2)
    _bench_run(tmp_path, post, ext_extra_ps=(0.0, 90.0))
    f = post.analyse(tmp_path / "tdc.raw")
    span = post.EXT_PS[1] - post.EXT_PS[0]
    assert f["lsb_lock_ps"] == pytest.approx(span / (span / 45.0 + 2.0), rel=0.03)
    assert 0.5 * 36.7 < f["mean16_err_ps"] < 1.3 * 36.7
    assert f["mean16_err_local_ps"] < 45.0 / 16


def test_post_fails_without_the_trim_intervals(tmp_path, monkeypatch):
    """A schedule whose trim intervals are missing cannot give the outer-trim figure: it fails, not zero."""
    post = _post()
    _bench_run(tmp_path, post)
    monkeypatch.setattr(post, "PLAN", [(("x" if sec == "ext" else sec), t, i, r) for sec, t, i, r in post.PLAN])
    with pytest.raises(post.BenchError):
        post.analyse(tmp_path / "tdc.raw")


def test_post_refuses_a_sweep_at_another_corners_step(tmp_path):
    """A run at tt (1.8 V) whose sweep is spaced for ss's step: the last point lies 13 ps off tt's schedule, so the
    bench stops with no figure; so does the tt sweep run at ss's supply, and a run at a supply of no corner."""
    post = _post()
    _bench_run(tmp_path, post, sweep_lsb=71.1)
    with pytest.raises(post.BenchError, match="interval"):
        post.analyse(tmp_path / "tdc.raw")
    _bench_run(tmp_path, post, vdd=1.71)
    with pytest.raises(post.BenchError, match="interval"):
        post.analyse(tmp_path / "tdc.raw")
    _bench_run(tmp_path, post, vdd=1.6)
    with pytest.raises(post.BenchError, match="supply"):
        post.analyse(tmp_path / "tdc.raw")


def test_post_on_an_ideal_ring_at_ss_and_ff(tmp_path):
    """The ideal ring at ss's and ff's supplies with their own sweep spacing: the same figures as at tt."""
    post = _post()
    for vdd, lsb in ((1.71, 71.1), (1.89, 43.8)):
        _bench_run(tmp_path, post, sweep_lsb=lsb, vdd=vdd)
        f = post.analyse(tmp_path / "tdc.raw")
        assert f["lsb_lock_ps"] == pytest.approx(45.0, rel=0.02)
        assert f["mean16_err_ps"] < 45.0 / 8
        assert f["torn"] == 0 and f["reset_errors"] == 0
