"""measure.lockcount: divider and output edges over K reference cycles, and the worst div - ref offset."""

import numpy as np
import pytest

from measure.lockcount import lock_count

T_REF = 20e-9  # 50 MHz
N = 20
K = 40
REF = 1e-9 + np.arange(60) * T_REF
OFFSET = 150e-12  # div follows ref by 4 TDC LSB or so


def div_edges(offset_s=OFFSET):
    return REF + offset_s


def out_edges(f_hz=N / T_REF, phase_s=1e-12):
    # an output edge 1 ps after each ref edge, +-3 ps of jitter (sign flipping every 7 edges): an edge lands on
    # either side of ref, so a count bounded by the ref edges themselves reads 799 or 801 in some windows
    t = REF[0] - 5e-9 + phase_s + np.arange(1300) / f_hz
    return t + 3e-12 * np.where((np.arange(len(t)) // 7) % 2, 1, -1)


def test_locked_loop_counts_k_and_nk():
    result = lock_count(REF, div_edges(), out_edges(), N, K)
    assert (result.div_count, result.out_count) == (K, N * K)
    assert result.passed
    assert result.max_offset_s == pytest.approx(OFFSET, abs=1e-18)
    assert result.worst_offset_s == pytest.approx(OFFSET, abs=1e-18)
    assert (result.t_start_s, result.t_stop_s) == (REF[0], REF[K])


@pytest.mark.parametrize("first", range(15))
def test_window_starts_at_the_first_ref_edge_after_start(first):
    out = out_edges()
    bounded_by_ref = np.count_nonzero((out >= REF[first]) & (out < REF[first + K]))
    result = lock_count(REF, div_edges(), out, N, K, start_s=REF[first] - 1e-9)
    assert result.t_start_s == REF[first] and result.t_stop_s == REF[first + K]
    assert result.out_count == N * K and result.passed
    if first in (0, 6, 7):
        assert bounded_by_ref != N * K  # the jitter this test is built to have


@pytest.mark.parametrize("offset_s", [-300e-12, 0.0, 9e-9, -9e-9])
def test_div_on_either_side_of_ref_still_counts_k(offset_s):
    result = lock_count(REF, div_edges(offset_s), out_edges(), N, K)
    assert result.div_count == K and result.passed
    assert result.worst_offset_s == pytest.approx(offset_s, abs=1e-18)


def test_missing_divider_edge_fails():
    result = lock_count(REF, np.delete(div_edges(), 20), out_edges(), N, K)
    assert result.div_count == K - 1 and not result.passed


def test_output_off_frequency_fails():
    fast = lock_count(REF, div_edges(), out_edges(f_hz=1.001e9), N, K)  # slips 0.8 ns over 800 ns
    slow = lock_count(REF, div_edges(), out_edges(f_hz=0.999e9), N, K)
    assert fast.out_count == N * K + 1 and not fast.passed
    assert slow.out_count == N * K - 1 and not slow.passed


def test_dead_output_fails_without_an_exception():
    result = lock_count(REF, div_edges(), np.array([]), N, K)
    assert result.out_count == 0 and not result.passed


@pytest.mark.parametrize("where", [0, K - 1])
@pytest.mark.parametrize("worst_s", [400e-12, -450e-12])
def test_worst_offset_first_or_last_in_the_window(where, worst_s):
    div = div_edges()
    div[where] = REF[where] + worst_s
    div[K + 5] = REF[K + 5] + 2e-9  # outside the window: not counted
    result = lock_count(REF, div, out_edges(), N, K)
    assert result.worst_offset_s == pytest.approx(worst_s, abs=1e-18)
    assert result.max_offset_s == pytest.approx(abs(worst_s), abs=1e-18)
    assert lock_count(REF, div, out_edges(), N, K, offset_limit_s=500e-12).passed
    assert not lock_count(REF, div, out_edges(), N, K, offset_limit_s=300e-12).passed


def test_too_few_reference_edges_are_refused():
    with pytest.raises(ValueError, match="needs 41"):
        lock_count(REF[:K], div_edges()[:K], out_edges(), N, K)
    with pytest.raises(ValueError, match="needs 41"):
        lock_count(REF, div_edges(), out_edges(), N, K, start_s=REF[30])


@pytest.mark.parametrize("which", [0, 1, 2])
def test_garbled_edges_are_refused(which):
    sets = [REF.copy(), div_edges(), out_edges()]
    sets[which][5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lock_count(*sets, N, K)
    sets = [REF.copy(), div_edges(), out_edges()]
    sets[which] = sets[which][::-1]
    with pytest.raises(ValueError, match="strictly rise"):
        lock_count(*sets, N, K)


@pytest.mark.parametrize("n, k", [(0, K), (N, 0), (20.5, K)])
def test_bad_n_or_k_is_refused(n, k):
    with pytest.raises(ValueError):
        lock_count(REF, div_edges(), out_edges(), n, k)
