"""benches/restart_post.py: the restart bench's figures on a synthetic gated ring and counter with known answers.

The synthetic ring follows the bench's own trials at the ss step (72.7 ps, 1.71 V): rst puts it at s = 4 with the
count at 0, and its phase runs at one state an LSB from en rising to a stretch after en falls. n0 rises where the
phase crosses a multiple of 14 states (the count edge) and falls half a turn later; k0 is not n0, and kh follows n0
30 ps later. Outputs (ph, c, h) change 3 ns after each pulse, as the strobe gives them. A restart within a state of
an edge may shorten the first phase of k0 after it by a known time, and the counter may drop a count at a chosen
pulse.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import restart_post as r  # noqa: E402
from measure.raw import write_raw  # noqa: E402

VDD = 1.71
LSB = 72.7  # ps, the bench's ss step
STRETCH = 1.3  # states the ring runs after en falls


def nodes(s):
    ph = [k & 1 for k in range(7)]
    for j in range(s % 14):
        ph[j % 7] ^= 1
    return ph


def alternating(edges, level=0):
    """The edges in time order, each one a change of level (k0 starts low: n0 is high in reset)."""
    out = []
    for x, lv in sorted(edges):
        if lv != level:
            out.append((x, lv))
            level = lv
    return out


def synth(path, vdd=VDD, lsb=LSB, cut_low=0.0, cut_high=0.0, lose_at=None, drop=None, cut_ns=None, still=False):
    k0_edges, en_edges = [], []  # (t ps, level)
    outs = [(0.0, nodes(4), 0, 0)]  # (from t ps, ph, c, h)
    level = 0  # k0 = not n0: 0 in reset (n0 = 1)
    phi = c = h = 0
    for i, (j, name, rise_ns, w) in enumerate(r.pulses()):
        t0 = rise_ns * 1e3
        if name == "A":  # rst at the trial's start: the ring to s = 4, the count to 0
            phi, c, h = 3.5, 0, 0
            if level:
                k0_edges.append((j * r.TRIAL_NS * 1e3 + 300.0, 0))
                level = 0
            outs.append((j * r.TRIAL_NS * 1e3 + 300.0, outs[-1][1], 0, 0))
        en_edges += [(t0, 1), (t0 + w * lsb, 0)]
        start, end = phi, phi + (0.0 if still else w + STRETCH)
        ms = list(range(int(np.floor(start / 7)) + 1, int(np.floor(end / 7)) + 1))
        at = [t0 + (m * 7 - start) * lsb for m in ms]
        if len(ms) >= 2 and ms[0] * 7 - start < 1.0:  # a restart within a state of an edge
            at[1] -= cut_low if ms[0] % 2 == 0 else cut_high
        for m, x in zip(ms, at):
            rising = m % 2 == 0  # n0 rises where the phase crosses a multiple of 14
            level = 0 if rising else 1
            k0_edges.append((x, level))
            if rising:
                c += 1
            else:
                h ^= 1
        phi = end
        if lose_at == i:
            c -= 1
        s = int(np.floor(phi % 14)) + 1
        outs.append((t0 + w * lsb + 3000.0, nodes(s), c % 64, h))
    k0_edges = alternating(k0_edges)
    t_end = r.t_stop_ns() * 1e3
    times = {0.0, t_end}
    for at, _ in k0_edges + en_edges:
        times.update((at - 10.0, at + 10.0, at + 20.0, at + 40.0))
    for at, *_ in outs[1:]:
        times.update((at - 1.0, at))
    times.update(np.arange(0.0, t_end, 1000.0))
    t = np.array(sorted(times))

    def wave(edges, start):
        xs, ys = [0.0], [start * vdd]
        for at, lv in edges:
            xs += [at - 10.0, at + 10.0]
            ys += [(1 - lv) * vdd, lv * vdd]
        return np.interp(t, xs, ys)

    vec = {"time": t * 1e-12, "v(vs)": np.full(len(t), vdd), "v(en)": wave(en_edges, 0),
           "v(st)": np.zeros(len(t)), "v(xcnt.k0)": wave(k0_edges, 0),
           "v(xcnt.kh)": vdd - wave([(x + 30.0, lv) for x, lv in k0_edges], 0)}
    out_t = np.array([x for x, *_ in outs])
    idx = np.searchsorted(out_t, t, side="right") - 1
    for j in range(7):
        vec[f"v(bph{j})"] = np.array([outs[i][1][j] for i in idx]) * vdd
    for j in range(6):
        vec[f"v(bc{j})"] = np.array([(outs[i][2] >> j) & 1 for i in idx]) * vdd
    vec["v(bh)"] = np.array([outs[i][3] for i in idx]) * vdd
    if drop:
        del vec[drop]
    if cut_ns is not None:
        keep = t < cut_ns * 1e3
        vec = {name: values[keep] for name, values in vec.items()}
    write_raw(path, vec, binary=True)
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return r.analyse(synth(tmp_path_factory.mktemp("restart") / "restart.raw"))


def test_clean_ring(clean):
    assert clean["lost"] == 0
    assert clean["parity_errors"] == 0
    assert clean["held_states"] == 14
    assert clean["restarts_edge"] >= r.MIN_EDGE_RESTARTS
    assert clean["half_turn_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert clean["k0_low_min_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert clean["k0_high_min_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert clean["kh_high_min_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert clean["kh_low_min_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert clean["clock_min_ps"] == pytest.approx(7 * LSB, abs=2.0)


@pytest.mark.parametrize("cut_low,cut_high", [(200.0, 0.0), (0.0, 200.0), (150.0, 250.0), (250.0, 150.0)])
def test_shortest_phase_either_order(tmp_path, cut_low, cut_high):
    f = r.analyse(synth(tmp_path / "a.raw", cut_low=cut_low, cut_high=cut_high))
    assert f["k0_low_min_ps"] == pytest.approx(7 * LSB - cut_low, abs=2.0)
    assert f["k0_high_min_ps"] == pytest.approx(7 * LSB - cut_high, abs=2.0)
    assert f["kh_high_min_ps"] == pytest.approx(7 * LSB - cut_low, abs=2.0)  # kh follows tap: high while k0 is low
    assert f["kh_low_min_ps"] == pytest.approx(7 * LSB - cut_high, abs=2.0)
    assert f["clock_min_ps"] == pytest.approx(7 * LSB - max(cut_low, cut_high), abs=2.0)
    assert f["half_turn_ps"] == pytest.approx(7 * LSB, abs=2.0)
    assert f["lost"] == 0


def test_a_lost_count(tmp_path):
    f = r.analyse(synth(tmp_path / "a.raw", lose_at=30))
    assert f["lost"] >= 1
    assert f["parity_errors"] >= 1


def test_unknown_supply_fails(tmp_path):
    with pytest.raises(r.BenchError):
        r.analyse(synth(tmp_path / "a.raw", vdd=1.5))


def test_a_ring_that_does_not_run_fails(tmp_path):
    with pytest.raises(r.BenchError):
        r.analyse(synth(tmp_path / "a.raw", still=True))


@pytest.mark.parametrize("name", ["v(xcnt.k0)", "v(xcnt.kh)", "v(bph3)", "v(en)", "v(vs)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(r.BenchError):
        r.analyse(synth(tmp_path / "a.raw", drop=name))


def test_short_or_missing_run_fails(tmp_path):
    with pytest.raises(r.BenchError):
        r.analyse(synth(tmp_path / "a.raw", cut_ns=800.0))
    with pytest.raises(r.BenchError):
        r.analyse(tmp_path / "none.raw")


def test_pwl_spans_the_turn():
    text = r.pwl_lines()
    assert text.startswith(".param lsb = {vdd < 1.755 ? 72.7p : (vdd < 1.845 ? 56.1p : (43.5p))}")
    plan = r.pulses()
    assert len(plan) == 3 * r.TRIALS
    assert all(abs(rise - (j * r.TRIAL_NS + r.A_AFTER_NS + "ABC".index(n) * r.PERIOD_NS)) < 1e-9
               for j, n, rise, _ in plan)
    # the trials' restarts cover the turn whatever the true step and stretch: every state restarted from, and
    # the states just before the two edges (13, 14, 6, 7) at least MIN_EDGE_RESTARTS times
    for scale in (0.85, 1.0, 1.15):
        for stretch in (0.5, 1.3, 2.5):
            stops = []
            for j in range(r.TRIALS):
                w = [x for jj, _, _, x in plan if jj == j]
                stops += [3.5 + w[0] * scale + stretch, 3.5 + (w[0] + w[1]) * scale + 2 * stretch]
            held = np.bincount(np.floor(np.asarray(stops) % 14).astype(int), minlength=14)
            assert held.min() >= 1, (scale, stretch, held)
            assert held[[12, 13, 5, 6]].sum() >= r.MIN_EDGE_RESTARTS, (scale, stretch, held)
