#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# plot_dco.py   the DCO's tuning curves from dco bench run folders (benches/dco.sp)
# ------------------------------------------------------------------------------------------------------------------
"""Draws, for each run folder given (one a corner), every range and band at fine 0 and 127 (the sweep) and the fine
curve of the band that holds 1.0 GHz, as the bench printed them in its log (run.log): one PNG, a column a corner.

    plot_dco.py OUT.png LABEL=RUNFOLDER [LABEL=RUNFOLDER ...]

A folder without the bench's sweep tables (both fine codes, 64 entries each) or its curve table fails: the plot is
never drawn from part of a run.
"""
import re
import sys
from pathlib import Path

_ROW = re.compile(r"^(\d+)\t(.*)$")


def tables(text):
    """Every table that ngspice's print wrote: {column name: {index: value}}, pages of one table merged."""
    out = {}
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        head = lines[i].split()
        if head and head[0] == "Index" and len(head) > 1 and i + 1 < len(lines) and lines[i + 1].startswith("---"):
            names = head[1:]
            i += 2
            while i < len(lines):
                m = _ROW.match(lines[i])
                if not m:
                    break
                vals = m.group(2).split()
                if len(vals) != len(names):
                    raise ValueError("a row of {} has {} values: {!r}".format(names, len(vals), lines[i]))
                for name, v in zip(names, vals):
                    out.setdefault(name, {})[int(m.group(1))] = float(v)
                i += 1
        else:
            i += 1
    return out


def read_run(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        hits = sorted(Path(folder).glob("**/run.log"))
        if len(hits) != 1:
            raise SystemExit("plot_dco: {}: no single run.log ({} found)".format(folder, len(hits)))
        log = hits[0]
    text = log.read_text()
    t = tables(text)
    for name, n in (("fzm", 64), ("ftm", 64), ("cc", 20), ("c1m", 20)):
        if len(t.get(name, {})) != n:
            raise SystemExit("plot_dco: {}: table {} has {} of {} entries".format(log, name, len(t.get(name, {})), n))
    figs = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    for key in ("f_1g_range", "f_1g_band", "f_1g_fine"):
        if key not in figs:
            raise SystemExit("plot_dco: {}: no {}".format(log, key))
    return t, figs


def main(argv):
    if len(argv) < 3 or any("=" not in a for a in argv[2:]):
        raise SystemExit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [a.split("=", 1) for a in argv[2:]]
    fig, axes = plt.subplots(2, len(runs), figsize=(3.6 * len(runs), 6.2), squeeze=False)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for col, (label, folder) in enumerate(runs):
        t, figs = read_run(folder)
        ax = axes[0][col]
        for r in range(4):
            for b in range(16):
                i = 16 * r + b
                ax.plot([b, b], [t["fzm"][i], t["ftm"][i]], color=colours[r], lw=2.5, alpha=0.8)
            ax.plot([], [], color=colours[r], lw=2.5, label="range {}".format(r))
        ax.axhspan(600, 1000, color="0.9", zorder=0, label="600-1000 MHz")
        ax.set_xlabel("band code")
        ax.set_ylabel("f (MHz), fine 0 to 127")
        ax.set_title("{}: every range and band".format(label), fontsize=9)
        ax.legend(fontsize=7, loc="upper right")
        ax.set_xticks(range(0, 16, 3))
        ax = axes[1][col]
        codes = [t["cc"][k] for k in range(20)]
        f = [t["c1m"][k] for k in range(20)]
        ax.plot(codes, f, "o-", ms=3)
        ax.axhline(1000, color="0.6", lw=0.8)
        ax.axvline(float(figs["f_1g_fine"]), color="0.6", lw=0.8, ls="--")
        ax.set_xlabel("fine code")
        ax.set_ylabel("f (MHz)")
        ax.set_title("{}: fine curve, range {} band {}".format(label, figs["f_1g_range"], figs["f_1g_band"]),
                     fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    print("plot_dco: wrote", argv[1])


if __name__ == "__main__":
    main(sys.argv)
