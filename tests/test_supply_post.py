"""Tests of benches/supply_post.py, the supply bench's figures, on synthetic impedance tables with known answers.

Each table is written as the deck writes it (ngspice wrdata with wr_singlescale and wr_vecnames: a frequency column
and each complex vector as two columns under its name written twice), 10 MHz to 2 GHz, 200 points a decade.
"""
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import supply_post  # noqa: E402

FREQS = [10e6 * 10 ** (k / 200) for k in range(int(200 * math.log10(200)) + 1)]


def parallel_rlc(f0, q, r):
    """Z of R, L and C in parallel with resonance f0 and quality factor q = R / (w0 L)."""
    w0 = 2 * math.pi * f0
    lval = r / (w0 * q)
    cval = 1 / (w0 ** 2 * lval)

    def z(f):
        w = 2 * math.pi * f
        return 1 / (1 / r + 1j * w * cval + 1 / (1j * w * lval))
    return z


def series(*zs):
    return lambda f: sum(z(f) for z in zs)


def cap(c):
    return lambda f: 1 / (1j * 2 * math.pi * f * c)


def write(path, za, zd=None, zx=None, zoa=None, zod=None, drop=None, garble=False):
    fns = {"za": za, "zd": zd or za, "zx": zx or za, "zoa": zoa or cap(80e-12), "zod": zod or cap(40e-12)}
    names = [n for n in ("za", "zd", "zx", "zoa", "zod") if n != drop]
    lines = [" ".join(["frequency"] + [n for n in names for _ in range(2)])]
    for k, f in enumerate(FREQS):
        row = [f"{f:.8e}"]
        for n in names:
            v = fns[n](f)
            row += [f"{v.real:.8e}", f"{v.imag:.8e}"]
        if garble and k == 100:
            row[3] = "1.2.3"
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    fig, _ = supply_post.analyse(path)
    return fig


def test_known_resonance(tmp_path):
    f = figures(write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0)))
    assert f["fres_vdda_mhz"] == pytest.approx(800, rel=2e-3)
    assert f["q_vdda"] == pytest.approx(5.0, rel=0.02)
    assert f["q_band"] == pytest.approx(5.0, rel=0.02)
    assert f["zmax_vdda_ohm"] == pytest.approx(40.0, rel=1e-3)
    # |Z| of the same network at 1 GHz and 50 MHz, from the formula
    z = parallel_rlc(800e6, 5.0, 40.0)
    assert f["z1g_vdda_ohm"] == pytest.approx(abs(z(1e9)), rel=2e-3)
    assert f["z50m_vdda_ohm"] == pytest.approx(abs(z(50e6)), rel=2e-3)


@pytest.mark.parametrize("q", [0.5, 1.0, 2.0, 4.0])
def test_q_scales(tmp_path, q):
    f = figures(write(tmp_path / "t.txt", parallel_rlc(700e6, q, 10.0)))
    assert f["q_band"] == pytest.approx(q, rel=0.02)


def test_in_band_resonance_judged_not_the_larger_outside(tmp_path):
    # za: Q = 1.5 at 900 MHz (in the band); zd: Q = 8 at 1.6 GHz (outside)
    f = figures(write(tmp_path / "t.txt", parallel_rlc(900e6, 1.5, 10.0), zd=parallel_rlc(1.6e9, 8.0, 30.0)))
    assert f["q_band"] == pytest.approx(1.5, rel=0.02)
    assert f["fres_vddd_mhz"] == pytest.approx(1600, rel=2e-3)
    assert f["q_vddd"] == pytest.approx(8.0, rel=0.02)


def test_main_resonance_is_the_largest_peak(tmp_path):
    # two resonances of za 8x apart: 200 MHz (Q 6, 2 ohm) and 1.6 GHz (Q 3, 20 ohm): the main one is 1.6 GHz
    za = series(parallel_rlc(200e6, 6.0, 2.0), parallel_rlc(1.6e9, 3.0, 20.0))
    f = figures(write(tmp_path / "t.txt", za))
    assert f["fres_vdda_mhz"] == pytest.approx(1600, rel=5e-3)
    assert f["q_vdda"] == pytest.approx(3.0, rel=0.03)
    za = series(parallel_rlc(200e6, 6.0, 20.0), parallel_rlc(1.6e9, 3.0, 2.0))
    f = figures(write(tmp_path / "u.txt", za))
    assert f["fres_vdda_mhz"] == pytest.approx(200, rel=5e-3)
    assert f["q_vdda"] == pytest.approx(6.0, rel=0.03)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_supply_either_order(tmp_path, swap):
    z1, z2 = parallel_rlc(600e6, 1.2, 10.0), parallel_rlc(1.0e9, 3.0, 10.0)
    za, zd = (z2, z1) if swap else (z1, z2)
    f = figures(write(tmp_path / "t.txt", za, zd=zd))
    assert f["q_band"] == pytest.approx(3.0, rel=0.03)


def test_none_in_band_takes_the_nearest_on_each_side(tmp_path):
    za = series(parallel_rlc(200e6, 6.0, 2.0), parallel_rlc(1.6e9, 3.0, 20.0))
    f = figures(write(tmp_path / "t.txt", za, zd=parallel_rlc(300e6, 0.7, 5.0)))
    # nearest below the band: 300 MHz (Q 0.7), not 200 MHz (Q 6); nearest above: 1.6 GHz (Q 3)
    assert f["q_band"] == pytest.approx(3.0, rel=0.03)
    f = figures(write(tmp_path / "u.txt", parallel_rlc(200e6, 6.0, 2.0), zd=parallel_rlc(300e6, 0.7, 5.0)))
    assert f["q_band"] == pytest.approx(0.7, rel=0.03)


def test_capacitance_and_transfer(tmp_path):
    f = figures(write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0), zx=parallel_rlc(800e6, 5.0, 20.0),
                      zoa=series(cap(81e-12), lambda f: 1.7), zod=cap(12e-12)))
    assert f["c_vdda_pf"] == pytest.approx(81.0, rel=1e-4)
    assert f["c_vddd_pf"] == pytest.approx(12.0, rel=1e-4)
    assert f["zx1g_ohm"] == pytest.approx(f["z1g_vdda_ohm"] / 2, rel=1e-3)


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert out.returncode == 1
    assert " = " not in out.stdout


def test_main_prints_figures(tmp_path):
    path = write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0))
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py"), str(path)],
                         capture_output=True, text=True)
    assert out.returncode == 0
    assert "q_band = 5" in out.stdout


@pytest.mark.parametrize("name", ["za", "zd", "zx", "zoa", "zod"])
def test_missing_column_fails(tmp_path, name):
    with pytest.raises(supply_post.BenchError):
        figures(write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0), drop=name))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(supply_post.BenchError):
        figures(write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0), garble=True))


def test_no_resonance_fails(tmp_path):
    with pytest.raises(supply_post.BenchError):
        figures(write(tmp_path / "t.txt", cap(80e-12)))


def test_open_pins_not_capacitive_fails(tmp_path):
    with pytest.raises(supply_post.BenchError):
        figures(write(tmp_path / "t.txt", parallel_rlc(800e6, 5.0, 40.0), zoa=lambda f: 3.0 + 2j))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("")
    with pytest.raises(supply_post.BenchError):
        figures(path)
