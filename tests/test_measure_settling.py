"""Design review R6: TIE and spur of a settled clock, and of one still settling, which must come out larger.

The settled clock: 1 GHz, 40 reference cycles (800 edges), a 10 ps peak TIE at 50 MHz. The settling one adds the
loop's integral tail, a phase error of +-30 ps decaying with 200 ns (4 reference cycles of 50 MHz), in that window.
"""

import math

import numpy as np
import pytest

from measure.spur import largest_spur, spur_dbc
from measure.tie import tie_fit, tie_ideal

F0_HZ = 1e9
N_EDGES = 800
T_S = 3e-9 + np.arange(N_EDGES) / F0_HZ
SETTLED = T_S + 10e-12 * np.sin(2 * np.pi * 50e6 * T_S)
SPUR_10PS_DBC = 20 * math.log10(math.pi * F0_HZ * 10e-12)  # -30.06 dBc


def settling(sign):
    return SETTLED + sign * 30e-12 * np.exp(-(T_S - T_S[0]) / 200e-9)


def test_settled_clock_reads_its_known_figures():
    assert tie_ideal(SETTLED, 1e-9, N_EDGES).tie_pp_s == pytest.approx(20e-12, abs=0.01e-12)
    assert tie_fit(SETTLED, N_EDGES).tie_pp_s == pytest.approx(20e-12, abs=0.5e-12)
    assert spur_dbc(SETTLED, F0_HZ, 50e6) == pytest.approx(SPUR_10PS_DBC, abs=0.01)
    assert largest_spur(SETTLED, F0_HZ)[1] < -55  # only the 50 MHz tone's share through the line


@pytest.mark.parametrize("sign", [+1, -1])
def test_settling_clock_reads_larger(sign):
    edges = settling(sign)
    settled_fit = tie_fit(SETTLED, N_EDGES).tie_pp_s
    assert tie_fit(edges, N_EDGES).tie_pp_s > settled_fit + 10e-12
    assert tie_ideal(edges, 1e-9, N_EDGES).tie_pp_s > 20e-12 + 25e-12
    assert largest_spur(edges, F0_HZ)[1] > largest_spur(SETTLED, F0_HZ)[1] + 20
    assert spur_dbc(edges, F0_HZ, 50e6) == pytest.approx(SPUR_10PS_DBC, abs=0.1)  # the tail is not a 50 MHz tone
