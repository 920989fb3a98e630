"""benches/gcnt_post.py: the gcnt bench's figures on synthetic runs of a counter with known needs.

The synthetic run follows the bench's own schedule: tap as the deck's source gives it (60 ps edges), k0 its inverse
and kh a copy, 40 ps later, and outputs c and h from a counter that counts a tap rise only when tap was low for at
least need_high before it and stays high for at least need_low after it, toggles h on a tap fall only when tap was
high for at least h_high before it and stays low for at least h_low after it, and reads 0 under rst.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gcnt_post as g  # noqa: E402
from measure.raw import write_raw  # noqa: E402

VDD = 1.8


def synth(path, need_low=150.0, need_high=120.0, h_high=0.0, h_low=0.0, count_falls=False, drop=None, cut_ns=None,
          stuck_bit=None):
    s = g.schedule()
    half = g.EDGE_PS / 2
    taps = s.tap  # (t ps, level), first at 0
    rst = s.rst
    # times: every corner of every source, the readings, and a coarse grid
    times = {0.0, s.t_end_ps}
    for at, _ in taps[1:] + rst[1:]:
        times.update((at - half, at + half, at - half + 40.0, at + half + 40.0))
    times.update(r.t_ps for r in s.readings)
    times.update(np.arange(0.0, s.t_end_ps, 500.0))
    t = np.array(sorted(times))

    def wave(levels):
        xs, ys = [0.0], [levels[0][1] * VDD]
        for at, level in levels[1:]:
            xs += [at - half, at + half]
            ys += [(1 - level) * VDD, level * VDD]
        return np.interp(t, xs, ys)

    tap, rst_v = wave(taps), wave(rst)
    # the counter, event by event: a tap change while rst = 0 counts; rst = 1 clears and holds
    events = sorted([(at, "tap", k) for k, (at, _) in enumerate(taps) if k] +
                    [(at, "rst", level) for at, level in rst[1:]])
    c = h = 0
    held = 1  # rst from power-up
    snaps = [(0.0, 0, 0)]
    for at, kind, arg in events:
        if kind == "rst":
            held = arg
            if held:
                c = h = 0
        elif not held:
            level = taps[arg][1]
            before = at - taps[arg - 1][0]
            after = (taps[arg + 1][0] if arg + 1 < len(taps) else s.t_end_ps) - at
            if level == (0 if count_falls else 1):
                if before >= need_high and after >= need_low:
                    c = (c + 1) % 64
            elif before >= h_high and after >= h_low:
                h ^= 1
        snaps.append((at + 100.0, 0 if held else c, 0 if held else h))
    snap_t = np.array([x for x, _, _ in snaps])
    idx = np.searchsorted(snap_t, t, side="right") - 1
    bits = np.array([snaps[i][1:] for i in idx])
    out = {"time": t * 1e-12, "v(tap)": tap, "v(tapb)": VDD - tap, "v(st)": np.zeros_like(t), "v(rst)": rst_v,
           "v(xdut.k0)": VDD - np.interp(t, t + 40.0, tap), "v(xdut.kh)": np.interp(t, t + 40.0, tap)}
    for k in range(6):
        level = ((bits[:, 0] >> k) & 1) * VDD
        if stuck_bit == k:
            level = np.full_like(level, VDD)
        out[f"v(bc{k})"] = level
    out["v(bh)"] = bits[:, 1] * VDD
    if drop:
        del out[drop]
    if cut_ns is not None:
        keep = t < cut_ns * 1e3
        out = {name: values[keep] for name, values in out.items()}
    write_raw(path, out, binary=True)
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return g.analyse(synth(tmp_path_factory.mktemp("gcnt") / "gcnt.raw"))


def test_clean_counter(clean):
    assert clean["count_errors"] == 0
    assert clean["reset_errors"] == 0
    assert clean["hold_errors"] == 0


def test_needs_read_from_the_ladder(clean):
    # need_low 150 ps: the 160 ps pulse counts, the 140 ps one does not; need_high 120 ps: 120 counts, 100 not
    assert clean["k0_low_need_ps"] == pytest.approx(160.0, abs=2.0)
    assert clean["k0_high_need_ps"] == pytest.approx(120.0, abs=2.0)
    assert clean["kh_high_need_ps"] == pytest.approx(80.0, abs=2.0)  # h needs nothing: the ladder's floor
    assert clean["kh_low_need_ps"] == pytest.approx(80.0, abs=2.0)
    assert clean["clock_need_ps"] == pytest.approx(160.0, abs=2.0)


def test_worst_need_either_order(tmp_path):
    f = g.analyse(synth(tmp_path / "a.raw", need_low=100.0, need_high=230.0))
    assert f["k0_low_need_ps"] == pytest.approx(100.0, abs=2.0)
    assert f["k0_high_need_ps"] == pytest.approx(230.0, abs=2.0)
    assert f["clock_need_ps"] == pytest.approx(230.0, abs=2.0)
    f = g.analyse(synth(tmp_path / "b.raw", need_low=100.0, need_high=100.0, h_high=185.0, h_low=125.0))
    assert f["kh_high_need_ps"] == pytest.approx(190.0, abs=2.0)
    assert f["kh_low_need_ps"] == pytest.approx(140.0, abs=2.0)
    assert f["k0_low_need_ps"] == pytest.approx(100.0, abs=2.0)
    assert f["clock_need_ps"] == pytest.approx(190.0, abs=2.0)
    f = g.analyse(synth(tmp_path / "c.raw", need_low=100.0, need_high=100.0, h_high=125.0, h_low=185.0))
    assert f["kh_high_need_ps"] == pytest.approx(140.0, abs=2.0)
    assert f["kh_low_need_ps"] == pytest.approx(190.0, abs=2.0)
    assert f["clock_need_ps"] == pytest.approx(190.0, abs=2.0)


def test_need_beyond_the_ladder(tmp_path):
    f = g.analyse(synth(tmp_path / "a.raw", need_low=400.0))
    assert f["k0_low_need_ps"] == pytest.approx(300.0 + g.LADDER_STEP_PS, abs=2.0)
    assert f["count_errors"] > 0  # the bursts' 270 ps phases are short too


def test_need_under_the_ladder_is_its_floor(tmp_path):
    f = g.analyse(synth(tmp_path / "a.raw", need_low=10.0, need_high=10.0))
    assert f["k0_low_need_ps"] == pytest.approx(80.0, abs=2.0)
    assert f["k0_high_need_ps"] == pytest.approx(80.0, abs=2.0)


def test_counting_the_wrong_edge_fails(tmp_path):
    f = g.analyse(synth(tmp_path / "a.raw", count_falls=True))
    assert f["count_errors"] > 5


def test_a_stuck_bit_fails_count_and_reset(tmp_path):
    f = g.analyse(synth(tmp_path / "a.raw", stuck_bit=5))
    assert f["count_errors"] > 5
    assert f["reset_errors"] > 5


@pytest.mark.parametrize("name", ["v(xdut.k0)", "v(xdut.kh)", "v(bc3)", "v(tap)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(g.BenchError):
        g.analyse(synth(tmp_path / "a.raw", drop=name))


def test_short_or_missing_run_fails(tmp_path):
    with pytest.raises(g.BenchError):
        g.analyse(synth(tmp_path / "a.raw", cut_ns=2000.0))
    with pytest.raises(g.BenchError):
        g.analyse(tmp_path / "none.raw")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 9\n")
    with pytest.raises(g.BenchError):
        g.analyse(path)


def test_pwl_follows_the_schedule():
    text = g.pwl_lines()
    s = g.schedule()
    assert text.count("vtap stap 0 pwl(") == 1 and "vrst srst" in text and "vst sst" in text
    # times strictly rising in each source
    for line in text.split("\nv")[0:3]:
        pts = [p for p in line.replace("+", " ").replace(")", " ").split("pwl(")[1].split() if p.endswith("p")]
        ts = [float(p[:-1]) for p in pts]
        assert all(b > a for a, b in zip(ts, ts[1:]))
    # 64 and more rising edges outside the ladder, and a hold of at least 3 us
    burst_rises = [x for x in s.rises if x < s.readings[[r.section for r in s.readings].index("ladder")].t_ps - 1e4]
    assert len(burst_rises) >= 64
    assert max(b - a for a, b in zip(s.rises, s.rises[1:])) >= 3e6
