"""measure.tie: TIE against a fitted ideal clock and against a given period."""

import numpy as np
import pytest

from measure.tie import tie_fit, tie_ideal, tie_pp_s

F0_HZ = 1e9
N_EDGES = 800  # 40 reference cycles of 50 MHz at 1 GHz
T0_S = 3e-9


def clock(tie_s=lambda t: 0.0 * t, f0_hz=F0_HZ, n=N_EDGES, t0_s=T0_S):
    """Rising edges of a clock at f0 whose edges sit tie_s(t) late."""
    t = t0_s + np.arange(n) / f0_hz
    return t + tie_s(t)


def sine_tie(peak_s=10e-12, fm_hz=50e6, phase=0.0):
    return lambda t: peak_s * np.sin(2 * np.pi * fm_hz * t + phase)


def test_clean_clock_gives_its_period_and_phase():
    edges = clock(f0_hz=800e6, t0_s=2.5e-9)
    fit = tie_fit(edges, min_edges=100)
    assert fit.period_s == pytest.approx(1.25e-9, rel=1e-12)
    assert fit.phase_s == pytest.approx(2.5e-9, rel=1e-12)
    assert fit.tie_pp_s < 1e-18
    assert fit.n_edges == N_EDGES


def test_sinusoidal_tie_of_10ps_peak_gives_20ps_pp():
    edges = clock(sine_tie(10e-12))
    # the given period 1 / f0: the TIE is the sine itself (its samples reach both peaks)
    ideal = tie_ideal(edges, 1 / F0_HZ, min_edges=N_EDGES)
    assert ideal.tie_pp_s == pytest.approx(20e-12, abs=0.01e-12)
    np.testing.assert_allclose(ideal.tie_s, 10e-12 * np.sin(2 * np.pi * 50e6 * clock()), rtol=0, atol=1e-16)
    # the fitted line takes a little of a sine's slope over 40 cycles (6 A / (pi k) = 0.48 ps end to end)
    assert tie_fit(edges, min_edges=N_EDGES).tie_pp_s == pytest.approx(20e-12, abs=0.5e-12)
    assert tie_pp_s(edges, N_EDGES) == tie_fit(edges, N_EDGES).tie_pp_s
    assert tie_pp_s(edges, N_EDGES, period_s=1e-9) == ideal.tie_pp_s


def test_tie_sign_is_late_positive():
    edges = clock()
    edges[400] += 5e-12  # one edge 5 ps late
    tie = tie_ideal(edges, 1e-9, min_edges=N_EDGES).tie_s
    assert tie[400] == pytest.approx(5e-12 * (1 - 1 / N_EDGES), abs=1e-17)
    assert tie[399] == pytest.approx(-5e-12 / N_EDGES, abs=1e-17)


def test_given_period_shows_a_clock_off_frequency():
    edges = clock(f0_hz=1.001e9, n=100)  # 0.1 % fast: 99 edges drift 98.9 ps from a 1 ns clock
    assert tie_fit(edges, 100).tie_pp_s < 1e-18
    assert tie_ideal(edges, 1e-9, 100).tie_pp_s == pytest.approx(99 * (1e-9 - 1e-9 / 1.001), rel=1e-9)


def test_fewer_edges_than_asked_are_refused():
    edges = clock(n=30)
    with pytest.raises(ValueError, match="fewer than the 31"):
        tie_fit(edges, min_edges=31)
    with pytest.raises(ValueError, match="fewer than the 31"):
        tie_ideal(edges, 1e-9, min_edges=31)
    with pytest.raises(ValueError, match="at least 3"):
        tie_fit(edges[:2], min_edges=2)


def test_missing_or_extra_edge_is_refused_by_the_fit():
    edges = clock(n=100)
    with pytest.raises(ValueError, match="missing or extra"):
        tie_fit(np.delete(edges, 50), min_edges=90)
    with pytest.raises(ValueError, match="missing or extra"):
        tie_fit(np.sort(np.append(edges, edges[50] + 0.3e-9)), min_edges=90)


@pytest.mark.parametrize("edges", [
    np.array([1e-9, 2e-9, np.nan, 4e-9]),
    np.array([1e-9, 3e-9, 2e-9, 4e-9]),
    np.array([1e-9, 2e-9, 2e-9, 3e-9]),
    np.ones((4, 2)),
])
def test_garbled_edges_are_refused(edges):
    with pytest.raises(ValueError):
        tie_fit(edges, min_edges=3)
    with pytest.raises(ValueError):
        tie_ideal(edges, 1e-9, min_edges=3)


def test_bad_period_is_refused():
    with pytest.raises(ValueError):
        tie_ideal(clock(n=10), 0.0, min_edges=3)
