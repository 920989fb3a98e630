#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# supply_post.py   figures of the supply bench
# ------------------------------------------------------------------------------------------------------------------
"""Figures of the supply bench (docs/blocks.md, section 10.4) from supply_ac.txt in the run folder.

A resonance is where the phase of Z falls through zero; its Q comes from the phase slope there,

    Q = -(f0 / 2) dphi/df,

which for a parallel RLC is R sqrt(C / L) and needs no peak, so a damped network still has a resonance and a Q.
"""
import math
import os
import sys
from pathlib import Path

BAND_HZ = (0.5e9, 1.2e9)  # q_band's band
NAMES = ("za", "zd", "zx", "zoa", "zod")


class BenchError(Exception):
    pass


# ---- table -------------------------------------------------------------------------------------------------------
def read_table(path):
    """{name: (freqs, complex values)} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    head = lines[0]
    if head[0] != "frequency":
        raise BenchError(f"{path}: the first column is {head[0]}, not frequency")
    # two columns a complex vector (real, imaginary), its name written twice
    names = head[1:]
    if len(names) % 2 or any(a != b for a, b in zip(names[::2], names[1::2])):
        raise BenchError(f"{path}: the header does not name complex vectors in pairs: {' '.join(names)}")
    cols = {}
    k = 1
    data = []
    for row in lines[1:]:
        try:
            data.append([float(x) for x in row])
        except ValueError as error:
            raise BenchError(f"{path}: a garbled number: {error}") from None
        if len(data[-1]) != len(data[0]):
            raise BenchError(f"{path}: a row of {len(data[-1])} columns where the first has {len(data[0])}")
    if len(data[0]) != len(head):
        raise BenchError(f"{path}: {len(data[0])} columns under a header of {len(head)}")
    freqs = [row[0] for row in data]
    for name in names[::2]:
        cols[name] = [complex(row[k], row[k + 1]) for row in data]
        k += 2
    for name in NAMES:
        if name not in cols:
            raise BenchError(f"{path} has no column {name}")
    if any(not (b > a) for a, b in zip(freqs, freqs[1:])):
        raise BenchError(f"{path}: frequencies do not rise")
    for name, vals in cols.items():
        if any(math.isnan(v.real) or math.isnan(v.imag) for v in vals):
            raise BenchError(f"{path}: {name} holds nan")
    return freqs, cols


# ---- figures -----------------------------------------------------------------------------------------------------
def at(freqs, vals, f):
    """|Z| at f, interpolated on a log frequency scale; f must lie inside the sweep."""
    if not freqs[0] <= f <= freqs[-1]:
        raise BenchError(f"{f:.3g} Hz lies outside the sweep")
    for k in range(len(freqs) - 1):
        if freqs[k] <= f <= freqs[k + 1]:
            x = math.log(f / freqs[k]) / math.log(freqs[k + 1] / freqs[k])
            return (1 - x) * abs(vals[k]) + x * abs(vals[k + 1])
    raise BenchError("unreachable")


def resonances(freqs, vals):
    """[(f0, Q, |Z| at f0)] for each point where the phase of Z falls through zero."""
    ph = [math.atan2(v.imag, v.real) for v in vals]
    out = []
    for k in range(len(freqs) - 1):
        if ph[k] > 0 >= ph[k + 1] and ph[k] - ph[k + 1] < math.pi / 2:
            x = ph[k] / (ph[k] - ph[k + 1])
            f0 = freqs[k] + x * (freqs[k + 1] - freqs[k])
            slope = (ph[k + 1] - ph[k]) / (freqs[k + 1] - freqs[k])
            out.append((f0, -f0 / 2 * slope, (1 - x) * abs(vals[k]) + x * abs(vals[k + 1])))
    return out


def band_q(res_lists):
    """Largest Q of a resonance inside BAND_HZ; where none lies inside, the largest of the nearest below and above."""
    allres = [r for rl in res_lists for r in rl]
    inside = [q for f0, q, _ in allres if BAND_HZ[0] <= f0 <= BAND_HZ[1]]
    if inside:
        return max(inside)
    below = [r for r in allres if r[0] < BAND_HZ[0]]
    above = [r for r in allres if r[0] > BAND_HZ[1]]
    near = []
    if below:
        near.append(max(below, key=lambda r: r[0])[1])
    if above:
        near.append(min(above, key=lambda r: r[0])[1])
    if not near:
        raise BenchError("no resonance in the sweep")
    return max(near)


def capacitance_pf(freqs, vals):
    """On-chip capacitance at the sweep's first frequency from an open-pin impedance (a capacitor: Im Z < 0)."""
    f, z = freqs[0], vals[0]
    if not z.imag < 0:
        raise BenchError(f"the open-pin impedance at {f:.3g} Hz is not capacitive ({z})")
    return -1 / (2 * math.pi * f * z.imag) * 1e12


def analyse(path):
    freqs, z = read_table(path)
    ra, rd = resonances(freqs, z["za"]), resonances(freqs, z["zd"])
    if not ra or not rd:
        raise BenchError("no resonance of za or zd in the sweep")
    main_a = max(ra, key=lambda r: r[2])
    main_d = max(rd, key=lambda r: r[2])
    fig = {
        "fres_vdda_mhz": main_a[0] / 1e6, "q_vdda": main_a[1],
        "fres_vddd_mhz": main_d[0] / 1e6, "q_vddd": main_d[1],
        "z1g_vdda_ohm": at(freqs, z["za"], 1e9), "z50m_vdda_ohm": at(freqs, z["za"], 50e6),
        "z1g_vddd_ohm": at(freqs, z["zd"], 1e9), "z50m_vddd_ohm": at(freqs, z["zd"], 50e6),
        "zx1g_ohm": at(freqs, z["zx"], 1e9), "zx50m_ohm": at(freqs, z["zx"], 50e6),
        "zmax_vdda_ohm": max(abs(v) for v in z["za"]), "zmax_vddd_ohm": max(abs(v) for v in z["zd"]),
        "q_band": band_q([ra, rd]),
        "c_vdda_pf": capacitance_pf(freqs, z["zoa"]), "c_vddd_pf": capacitance_pf(freqs, z["zod"]),
    }
    lines = [f"resonance {name}: {f0 / 1e6:.1f} MHz, Q {q:.2f}, |Z| {zm:.2f} ohm"
             for name, rl in (("vdda", ra), ("vddd", rd)) for f0, q, zm in rl]
    return fig, lines


# ---- main --------------------------------------------------------------------------------------------------------
def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "supply_ac.txt"
    try:
        figures, lines = analyse(path)
    except BenchError as error:
        print(f"supply: {error}: no figure")
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
