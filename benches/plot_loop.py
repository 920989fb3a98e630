#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# plot_loop.py   lock-transient plots of a loop bench run
# ------------------------------------------------------------------------------------------------------------------
"""Plot a loop run: fine code, phase error e, and the TDC's decoded pulse length D and held ring state s at each
reference cycle, from a raw file of the loop bench (benches/loop.py writes settle.raw and loop.raw in its run folder).

    python3 benches/plot_loop.py RAW_FILE OUT.png [TITLE]

The TDC values are decoded with measure/tdc.py from the latched outputs (ph, c, h) sampled 1 ns before each clk
rising edge, as the logic reads them. Needs matplotlib (make plots installs it); not part of CI.
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, raw, tdc  # noqa: E402


def sample_bits(plot, names, t_s, vth):
    idx = np.searchsorted(plot.time, t_s)
    return [int(plot.vector(f"v({n})")[idx] > vth) for n in names]


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    rawfile, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) > 3 else str(rawfile)
    plot = raw.read_raw(rawfile)
    vdd = float(np.max(plot.vector("v(vddd_s)")))
    vth = vdd / 2
    clk = edges.edge_times(plot.time, plot.vector("v(clk)"), vth, "rising")
    t_read = clk - 1e-9
    t_read = t_read[t_read > plot.time[0]]
    fine, e, d, s = [], [], [], []
    prev = None
    for tr in t_read:
        fine.append(sum(b << i for i, b in enumerate(sample_bits(plot, [f"f{i}" for i in range(7)], tr, vth))))
        eb = sample_bits(plot, [f"e{i}_o" for i in range(8)], tr + 2e-9, vth)   # e comes out after the edge
        ev = sum(b << i for i, b in enumerate(eb))
        e.append(ev - 256 if ev > 127 else ev)
        ph = sample_bits(plot, [f"ph{i}" for i in range(7)], tr, vth)
        c = sample_bits(plot, [f"c{i}" for i in range(6)], tr, vth)
        h = sample_bits(plot, ["h"], tr, vth)[0]
        try:
            p = tdc.phase(ph, c, h)
            s.append(tdc.state(ph))
        except tdc.TdcError:
            p = None
            s.append(np.nan)
        d.append(np.nan if p is None or prev is None else (p - prev) % tdc.MODULUS)
        prev = p
    t_us = t_read * 1e6
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    ax[0].step(t_us, fine, where="post")
    ax[0].set_ylabel("fine code")
    ax[1].step(t_us, e, where="post")
    ax[1].set_ylabel("e (TDC LSB)")
    ax[2].plot(t_us, d, ".", ms=3)
    ax[2].set_ylabel("D (ring states)")
    ax[2].set_ylim(-1, 30)
    ax[3].plot(t_us, s, ".", ms=3)
    ax[3].set_ylabel("held state s")
    ax[3].set_xlabel("time (us)")
    ax[0].set_title(title, fontsize=9)
    for a in ax:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
