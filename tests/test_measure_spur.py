"""measure.spur: PM sidebands from edge times, the largest one, and the window's checks."""

import math

import numpy as np
import pytest

from measure.spur import largest_spur, spur_dbc

F0_HZ = 1e9
N_EDGES = 800  # 40 reference cycles of 50 MHz at 1 GHz: bins of 1.25 MHz


def clock(*tones, f0_hz=F0_HZ, n=N_EDGES, t0_s=3e-9):
    """Rising edges of a clock at f0 whose edges sit late by the tones (peak s, f Hz, phase rad)."""
    t = t0_s + np.arange(n) / f0_hz
    return t + sum(peak * np.sin(2 * np.pi * f * t + ph) for peak, f, ph in tones)


def dbc(peak_s, f0_hz=F0_HZ):
    return 20 * math.log10(math.pi * f0_hz * peak_s)  # phi / 2 with phi = 2 pi f0 A


def test_10ps_at_50mhz_is_minus_30_06_dbc():
    assert dbc(10e-12) == pytest.approx(-30.057, abs=0.001)
    for phase in (0.0, 1.0, math.pi / 2):
        assert spur_dbc(clock((10e-12, 50e6, phase)), F0_HZ, 50e6) == pytest.approx(-30.057, abs=0.01)
    assert spur_dbc(clock((5e-12, 50e6, 0.3)), F0_HZ, 50e6) == pytest.approx(-36.078, abs=0.01)


def test_other_n_and_window():
    # N = 16 (800 MHz), 25 reference cycles: 400 edges, bins of 2 MHz
    edges = clock((10e-12, 50e6, 0.2), (4e-12, 6e6, 1.0), f0_hz=800e6, n=400)
    assert spur_dbc(edges, 800e6, 50e6) == pytest.approx(dbc(10e-12, 800e6), abs=0.01)
    # the 50 MHz tone shows a little on bin 3 through the fitted line (measure/spur.py): 0.05 dB here
    assert spur_dbc(edges, 800e6, 6e6) == pytest.approx(dbc(4e-12, 800e6), abs=0.1)
    assert largest_spur(edges, 800e6)[0] == 6e6


def test_a_tone_on_the_first_bin_is_not_eaten_by_the_line():
    # a straight-line fit alone takes 61 % of a sine-phase tone on bin 1 (8 dB low)
    edges = clock((10e-12, 1.25e6, 0.0))
    assert spur_dbc(edges, F0_HZ, 1.25e6) == pytest.approx(dbc(10e-12), abs=0.02)
    assert largest_spur(edges, F0_HZ) == (1.25e6, pytest.approx(dbc(10e-12), abs=0.02))


@pytest.mark.parametrize("first, second", [((10e-12, 5e6), (3e-12, 12.5e6)), ((3e-12, 5e6), (10e-12, 12.5e6))])
def test_largest_spur_in_both_orders(first, second):
    edges = clock((first[0], first[1], 0.4), (second[0], second[1], 2.0))
    big = max(first, second)
    f_hz, level = largest_spur(edges, F0_HZ, fmax_hz=25e6)
    assert f_hz == big[1]
    assert level == pytest.approx(dbc(10e-12), abs=0.05)
    # the 10 ps tone shows a little on the other's bin through the fitted line (measure/spur.py): 0.24 dB here
    assert spur_dbc(edges, F0_HZ, min(first, second)[1]) == pytest.approx(dbc(3e-12), abs=0.3)


def test_tones_above_fmax_are_not_the_largest():
    edges = clock((10e-12, 50e6, 0.0), (1e-12, 10e6, 0.0))
    f_hz, level = largest_spur(edges, F0_HZ, fmax_hz=25e6)
    assert f_hz == 10e6 and level == pytest.approx(dbc(1e-12), abs=0.3)


def test_window_of_part_of_a_reference_cycle_is_refused():
    with pytest.raises(ValueError, match="whole number"):
        spur_dbc(clock((10e-12, 50e6, 0.0), n=N_EDGES + 1), F0_HZ, 50e6)
    with pytest.raises(ValueError, match="whole number"):
        largest_spur(clock(n=N_EDGES - 10), F0_HZ)


def test_f0_that_is_not_the_clocks_is_refused():
    with pytest.raises(ValueError, match="not 1 / f0"):
        spur_dbc(clock((10e-12, 50e6, 0.0)), 2 * F0_HZ, 50e6)  # 800 edges are 20 cycles at 2 GHz
    with pytest.raises(ValueError, match="not 1 / f0"):
        spur_dbc(clock((10e-12, 50e6, 0.0), f0_hz=1.02e9), F0_HZ, 50e6)


@pytest.mark.parametrize("fm_hz", [51e6, 0.0, -50e6, 500e6, math.nan])
def test_offset_off_the_bins_or_out_of_range_is_refused(fm_hz):
    with pytest.raises(ValueError):
        spur_dbc(clock((10e-12, 50e6, 0.0)), F0_HZ, fm_hz)


@pytest.mark.parametrize("fmax_hz", [1e6, 0.0, 600e6])
def test_fmax_out_of_range_is_refused(fmax_hz):
    with pytest.raises(ValueError):
        largest_spur(clock(), F0_HZ, fmax_hz=fmax_hz)


def test_missing_edge_or_garbled_edges_are_refused():
    edges = clock((10e-12, 50e6, 0.0), n=N_EDGES + 1)
    with pytest.raises(ValueError, match="missing or extra"):
        spur_dbc(np.delete(edges, 300), F0_HZ, 50e6)
    edges = clock()
    edges[10] = np.nan
    with pytest.raises(ValueError):
        spur_dbc(edges, F0_HZ, 50e6)
    with pytest.raises(ValueError):
        largest_spur(clock()[::-1], F0_HZ)
