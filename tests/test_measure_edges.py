"""measure.edges: threshold crossings, interpolated, rising or falling, with hysteresis."""

import numpy as np
import pytest

from measure.edges import edge_times

# A clock drawn by hand: 0 -> 1.8 V between 1 and 2 ns and between 6 and 7 ns, 1.8 -> 0 V between 4 and 5 ns.
T_NS = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float)
V = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8])


def test_rising_and_falling_at_the_interpolated_point():
    np.testing.assert_allclose(edge_times(T_NS, V, 0.9), [1.5, 6.5], rtol=0, atol=1e-12)
    np.testing.assert_allclose(edge_times(T_NS, V, 0.45, "rising"), [1.25, 6.25], rtol=0, atol=1e-12)
    np.testing.assert_allclose(edge_times(T_NS, V, 0.45, "falling"), [4.75], rtol=0, atol=1e-12)


def test_falling_asked_does_not_return_rising():
    falling = edge_times(T_NS, V, 0.9, edge="falling")
    np.testing.assert_allclose(falling, [4.5], rtol=0, atol=1e-12)
    assert not np.any(np.isin(falling, edge_times(T_NS, V, 0.9, edge="rising")))


def test_sine_crossings_on_an_uneven_grid():
    # 1 GHz sine, about 50 samples a cycle on a jittered grid: rising zero crossings at whole ns, falling at +0.5
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(10e-12, 30e-12, 2000))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rising = edge_times(t, v, 0.9)
    falling = edge_times(t, v, 0.9, "falling")
    first = np.ceil(t[0] * 1e9)
    # linear interpolation errs by 15 fs here; a sample's own time would be off by up to 30 ps
    np.testing.assert_allclose(rising, (first + np.arange(len(rising))) * 1e-9, rtol=0, atol=0.05e-12)
    first_fall = np.ceil(t[0] * 1e9 - 0.5) + 0.5
    np.testing.assert_allclose(falling, (first_fall + np.arange(len(falling))) * 1e-9, rtol=0, atol=0.05e-12)


# A slow noisy rising edge that wanders across 0.9 V three times, then a clean falling one.
NOISY_T = np.arange(10, dtype=float)
NOISY_V = np.array([0, 0.8, 1.0, 0.85, 0.95, 0.88, 1.5, 1.8, 0.0, 0.0])


def test_hysteresis_counts_a_noisy_edge_once_at_its_last_crossing():
    assert len(edge_times(NOISY_T, NOISY_V, 0.9)) == 3
    once = edge_times(NOISY_T, NOISY_V, 0.9, hysteresis=0.4)  # levels 0.7 and 1.1 V
    np.testing.assert_allclose(once, [5 + (0.9 - 0.88) / (1.5 - 0.88)], rtol=0, atol=1e-12)
    np.testing.assert_allclose(edge_times(NOISY_T, NOISY_V, 0.9, "falling", hysteresis=0.4), [7.5], atol=1e-12)


def test_hysteresis_falling_noisy_edge():
    t = np.arange(8, dtype=float)
    v = 1.8 - np.array([0, 0.8, 1.0, 0.85, 0.95, 0.88, 1.5, 1.8])  # the noisy edge mirrored
    assert len(edge_times(t, v, 0.9, "falling")) == 3
    np.testing.assert_allclose(edge_times(t, v, 0.9, "falling", hysteresis=0.4), [5 + 0.02 / 0.62], atol=1e-12)
    assert len(edge_times(t, v, 0.9, "rising", hysteresis=0.4)) == 0


def test_a_start_between_the_levels_is_not_an_edge():
    t = np.arange(6, dtype=float)
    v = np.array([0.85, 0.95, 1.8, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(edge_times(t, v, 0.9, hysteresis=0.4), [3.5], atol=1e-12)
    np.testing.assert_allclose(edge_times(t, v, 0.9), [0.5, 3.5], atol=1e-12)


@pytest.mark.parametrize("t, v, kwargs", [
    (T_NS, V[:-1], {}),                                   # lengths differ
    (T_NS[::-1], V, {}),                                  # time runs back
    (T_NS, np.where(V > 1, np.nan, V), {}),               # NaN
    (T_NS[:1], V[:1], {}),                                # one sample
    (T_NS, V, {"edge": "rise"}),                          # no such edge
    (T_NS, V, {"hysteresis": -0.1}),                      # negative band
    (T_NS, V, {"threshold": np.nan}),                     # no threshold
])
def test_garbled_input_fails(t, v, kwargs):
    args = {"threshold": 0.9, **kwargs}
    with pytest.raises(ValueError):
        edge_times(t, v, **args)
