#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# ring_pn.py   the ring's phase noise by source, an estimate
# ------------------------------------------------------------------------------------------------------------------
"""yerlock ring_pn: the DCO's free-running phase noise by source, an estimate from its impulse sensitivity function
(benches/ring_isf.sp) and its devices' noise at the cycle's bias points (benches/ring_noise.sp), with Hajimiri's model
("A general theory of phase noise in electrical oscillators", A. Hajimiri and T. H. Lee, IEEE JSSC 33(2), 1998).

    python3 benches/ring_pn.py --corner tt [--params P] [--header H] [--netlist N] [--rundir D] [--keys-out F]
                               [--points 12] [--plot P]
    python3 benches/ring_pn.py --plot-from RUNDIR/pn_curves.txt --plot P      (the plot alone; needs matplotlib)
    (under signoff, as a command bench: corner, models, leaves and run folder from $SIGNOFF_CORNER, $SIGNOFF_HEADER,
    $SIGNOFF_NETLIST and $SIGNOFF_DIR)

The corner's models and leaves come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (or --header, --netlist); the code from
--params (the model_params.txt that benches/loop.py --model writes in its run folder) or else model/params/CORNER.txt:
dco_range, dco_band, and dco_fine0 (written with its fraction) rounded half up: the loop bench's 1.0 GHz code. Both
decks run in the run folder, one after the other, one thread each. Figures are printed as `name = number`; a figure
that is not a finite number fails the script.

1. ISF. Each kick of charge dq (4 fC) at place x of the cycle (from y0's rising crossing) shifts the phase by
       dphi = Gamma_k(x) dq / q_max      (rad; the edges of out after the kick against a line through those before)
   so the deck gives the sensitivity g_k(x) = Gamma_k(x) / q_max = dphi / dq (rad/C) of node k at 8 places. The three
   stages are alike (stage 0 is a NAND with en high): node k's waveform is node 0's shifted by o_k (measured), so the
   24 kicks, placed at u = x - o_k, sample one shape g(u) (about every 0.042 cycle at 1.0 GHz), read between
   samples by periodic linear interpolation: g_k(x) = g(x - o_k). Gamma_rms and Gamma_dc of each node from its own 8
   kicks (periodic trapezoid), with q_max = C_y0 Vdd (C_y0 the small-signal capacitance of y0 over the cycle, from
   the noise deck). Two checks void the reading: the drift check (out's unkicked edges before the first kick, fitted
   by e_n = a + b n + c n^2 / 2 + d (-1)^n: a period still changing by c a cycle moves a kick's step by up to 4 c,
   which must stay within DRIFT_MAX_PCT of the kicks' rms step), the spacing check (no kick's 3 baseline edges
   before the previous kick's second edge after it) and the coverage check (no gap between the kicks' places u
   wider than GAP_MAX).
2. Noise. At P = 12 bias points x_j (--points), the ring held at that point, the current noise that each device
   injects into each held node k, P_dk(x_j, f) (A^2/Hz, thermal class: every component but flicker; flicker:
   "1overf"), and the lines' transfer to the node currents, a_k = d i_k / d vsn, b_k = d i_k / d vsp (A/V, signed,
   1 kHz). The three stages are alike, so the ring a third of a cycle on is the ring turned by one stage: the deck
   holds only the first P/3 points, and point j + m P/3 is read as point j with node k + m for node k and stage
   s + m's device for stage s's (the output buffer and everything outside the ring turn with nothing). The turn
   check voids the reading when the ISF run's nodes a third of a cycle on differ from the next node's by more than
   TURN_MAX_MV.
3. Phase noise, L(f) = S_phi(f) / 2 with S_phi = S_w / (2 pi f)^2 and S_w the PSD of the phase's rate of change:
   - a device of the ring (or any device but the DAC's and the bias's): its noise i_d enters the held nodes with a
     fixed sign, so dphi/dt = G_d(x) i_d with G_d(x) = sum_k g_k(x) |h_dk(x)|; for its thermal class (white, up to
     far above f0) S_w = mean_x G_d^2 S_d (Gamma_rms's place in Hajimiri's model; cyclostationary: its noise
     modulating function is in |h_dk(x)|), for its flicker (slow) S_w = (mean_x G_d)^2 S_d (Gamma_dc's place):
         L_w(f) = mean_j (sum_k g_k(x_j) sqrt(P_dk,th(x_j)))^2 / (2 (2 pi f)^2)
         L_fl(f) = (mean_j sum_k g_k(x_j) sqrt(P_dk,fl(x_j, f)))^2 / (2 (2 pi f)^2)
   - the DAC's and the bias's devices reach the ring through vsn and vsp alone: dphi/dt = A(x) v_n + B(x) v_p with
     A = sum_k g_k a_k, B = sum_k g_k b_k; each device's noise on the lines (n_d, p_d: .noise of v(vsn), v(vsp); their
     correlation c_d = (n_d^2 + p_d^2 - q_d^2) / 2 from q_d, the .noise of v(vsn, vsp)):
         S_w(f) = mean(A)^2 n^2(f) + mean(B)^2 p^2(f) + 2 mean(A) mean(B) c(f)             (slow: the DC term)
                + [var(A) n^2 + var(B) p^2 + 2 cov(A, B) c] at 100 MHz, thermal class only  (folded from f0's harmonics)
   Sources are grouped: the starving devices (XSN, XSP), the inverters (XP, XN, XE, XH), the ring's other devices
   (bank switches and ties, output buffer), the DAC, the bias, and the rest (supplies' decoupling, code and divider
   cells): each with its thermal class and its flicker.
4. The model's keys: dco_pn_white_dbc_1mhz = the thermal classes' L at 1 MHz; dco_pn_flicker_corner_hz = 1 MHz x the
   flickers' L over the thermal classes' at 1 MHz (the 1/f^3 corner if the flicker falls as 1/f^3; the fit's error
   at 100 kHz and 10 kHz is printed). Written as "key = value" lines to --keys-out; the curves by source to
   pn_curves.txt in the run folder (the plot's data).

Everything here is an estimate (ngspice has no periodic noise analysis): the figures say so. A deck that fails, a
measure that finds nothing or a file that is missing ends the script with a non-zero exit and no figure.

Runs (schematic, leaves of 8bf7952 plus the working tree, each corner's 1.0 GHz code and models from the model
bench of 6254e68, signoff's start-up file; /usr/bin/time user + sys of the whole script, on a shared machine at load
7 on 8 cores): the ISF deck at 20 ps, 4.13 ns apart, and 4 held bias points turned to 12, against the same schedule
at 5 ps (200 points a cycle), and against the deck of 6254e68 (5 ps, 5.04 ns apart, 12 points held; its CI run).
model.jitter_ps is `yl_model jitter` on that CI run's parameters with these keys (seeds 2 to 4 move it by 0.6 % at
tt and ss, 0.8 % at ff, rms):
    corner  run          white L(1 MHz)  1/f^3 corner  Gamma_rms  jitter_ps  ISF points  CPU: ISF, noise, script
    tt      20 ps        -95.41          884 kHz       1.910      9.51       6340        102, 30, 144 s
            5 ps         -95.41          891 kHz       1.922      9.52       23789       225, 30, 270 s
            6254e68      -95.33          891 kHz       1.921      9.58       27952 (**)  383, 57, 461 s (CI)
    ss      20 ps        -95.58          538 kHz       1.922      8.38       6360        102, 33, 149 s
            5 ps         -95.54          547 kHz       1.921      8.44       23796       258, 19, 287 s
            6254e68      -95.57          550 kHz       1.903      8.40       27949 (**)  375, 42, 442 s (CI)
    ff      20 ps        -84.81          970 kHz       3.339      29.36      6449        96, 87, 198 s
            5 ps         -84.85          968 kHz       3.310      29.25      23780       206, 66, 283 s
            6254e68      -84.92          966 kHz       3.297      28.99      27954 (**)  361, 129, 518 s (CI)
(**) accepted points (the CI deck printed no count). The noise deck's operating points straight to gmin stepping
(noopiter, after these runs) read the same keys and take 21, 23 and 37 s at tt, ss and ff.
On the ISF of 6254e68 at tt, its first 4 bias points turned read -95.34 dBc/Hz and 890 kHz against -95.33 and 891
kHz with all 12 held; the 12 points themselves read the same keys within 0.17 dB and 1.1 % as 24 (48-kick ISF).
About 10 s of a run's script is measure/raw.py reading the 15 noise raws (7028 vectors each).
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import edges, raw  # noqa: E402

N_POINTS = 12              # bias points over one cycle (24 gave the same keys within 0.2 dB at tt: module doc);
                           # the noise deck holds the first third of them, the rest are its stages turned
TURN_MAX_MV = 10.0         # the turn check: a held node's voltage a third of a cycle on, against the next node's
                           # (3 to 4 mV at the three corners; at tt, 3 mV, each ring device's noise turned is within
                           # 0.09 dB of its held figure)
OFFSETS = (1e4, 1e5, 1e6, 1e7)   # Hz: offsets read from the per-node .noise runs (10 kHz .. 100 MHz, a point a decade)
F_HI = 1e8                 # Hz: the thermal class's folding is read here
BASE_START = 10.5e-9      # s: the unkicked cycles from here to the first kick (the deck starts the ring at 0.2 ns)
BASE_GUARD = 0.2e-9       # s: ... less this before the first kick
DRIFT_MAX_PCT = 5.0       # the drift check: the unkicked period's curvature may move a kick's step by at most this
                          # much of the kicks' rms step (5 % on every kick would be 0.4 dB on L; the drift decays
                          # after the first kick)
GAP_MAX = 0.15            # cycle: the widest gap between the kicks' places u (pooled) that the reading accepts;
                          # the ISF's steep rise spans about 0.2 cycle at every corner (48-kick runs)
KICK_EDGES_BEFORE = 3      # edges of out before a kick for its baseline
KICK_EDGES_AFTER = (2, 3, 4)     # edges after it (the first carries the amplitude's recovery)
GROUPS = ("starving", "inverters", "ring_other", "dac", "bias", "other")
MIN_KICKS = 20             # kicks the ISF reads at the least (the coverage check bounds their gaps)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------------------- decks
def read_params(path):
    """The code keys of a params file (model/params/CORNER.txt, or the model_params.txt that benches/loop.py --model
    writes): "key = value" lines, "#" comments; a missing, repeated or garbled code key fails."""
    vals = {}
    for ln in pathlib.Path(path).read_text().splitlines():
        ln = ln.split("#")[0].strip()
        k, eq, v = ln.partition("=")
        k = k.strip()
        if not eq or k not in ("dco_range", "dco_band", "dco_fine0"):
            continue
        if k in vals:
            raise BenchError(f"{path}: {k} given twice")
        try:
            vals[k] = float(v)
        except ValueError:
            raise BenchError(f"{path}: {k} = {v.strip()!r} is not a number") from None
    for k in ("dco_range", "dco_band", "dco_fine0"):
        if k not in vals:
            raise BenchError(f"{path}: no {k}")
    return vals


def deck_code(p):
    """(range, band, fine) for the decks from a params file's keys: the loop bench's 1.0 GHz code, its fine code
    (written with its fraction) rounded half up; each in the DAC's range."""
    code = (p["dco_range"], p["dco_band"], math.floor(p["dco_fine0"] + 0.5))
    for name, v, hi in zip(("dco_range", "dco_band", "dco_fine0"), code, (3, 15, 127)):
        if v != int(v) or not 0 <= v <= hi:
            raise BenchError(f"params: {name} = {v} is not a code 0..{hi}")
    return tuple(int(v) for v in code)


def header_vdd(header):
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
    if not m:
        raise BenchError(f"{header}: no '.param vdd='")
    return float(m.group(1))


def fill(deck_path, header, netlist, code, vectors=None):
    """The deck with the corner's models and leaves after its title line, $ROOT and $PDK_ROOT, and the code."""
    text = pathlib.Path(deck_path).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    title, rest = text.split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    line = ".param rng=3 band=8 fine=61"
    if line not in text:
        raise BenchError(f"{deck_path}: no '{line}' line to fill in")
    text = text.replace(line, ".param rng={} band={} fine={}".format(*code))
    for name, values in (vectors or {}).items():
        pat = re.compile(rf"^compose {name} values .*$", re.M)
        if len(pat.findall(text)) != 1:
            raise BenchError(f"{deck_path}: no single 'compose {name}' line")
        text = pat.sub(f"compose {name} values " + " ".join(f"{v:.6g}" for v in values), text)
    return text


def run_deck(text, rundir, name, timeout_s):
    rundir = pathlib.Path(rundir).resolve()
    path = rundir / f"{name}.sp"
    path.write_text(text)
    log = rundir / f"{name}.log"
    t0 = time.time()
    try:
        proc = subprocess.run(["/usr/bin/time", "-f", "cpu_s=%U+%S", "ngspice", "-b", "-o", str(log), str(path)],
                              cwd=rundir, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice ran past {timeout_s} s") from exc
    out = log.read_text(errors="replace") if log.exists() else ""
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}; see {log}")
    bad = [ln for ln in out.splitlines() if re.search(r"\berror\b", ln, re.I)]
    if bad:
        raise BenchError(f"{name}: ngspice reported: {bad[0].strip()}")
    m = re.search(r"cpu_s=([0-9.]+)\+([0-9.]+)", proc.stderr)
    if not m:
        raise BenchError(f"{name}: no CPU time from /usr/bin/time")
    cpu = float(m.group(1)) + float(m.group(2))
    print(f"# {name}: {time.time() - t0:.0f} s wall, {cpu:.1f} s CPU (user + sys)", flush=True)
    return out, cpu


def solver_counts(log_text, name):
    """The transient's time points, rejected points and iterations from the deck's `rusage all` (the last
    printed); a missing count fails."""
    out = {}
    for label, key in (("Transient timepoints", "timepoints"), ("Rejected timepoints", "rejected"),
                       ("Transient iterations", "iterations")):
        found = re.findall(rf"^{label}\s*=\s*([0-9]+)\s*$", log_text, re.M)
        if not found:
            raise BenchError(f"{name}: no '{label}' in its log (rusage all)")
        out[key] = int(found[-1])
    return out


# ------------------------------------------------------------------------------------------------------ ISF
def kicks_from_deck(text):
    """(node, centre time s, charge C) of each kick: the Ik sources' triangular PWL pulses (0, peak, 0)."""
    out = []
    for k in range(3):
        m = re.search(rf"^Ik{k} vss xdco\.xring\.y{k} pwl\((.*?)\)", text, re.M | re.S)
        if not m:
            raise BenchError(f"ring_isf.sp: no kick source Ik{k}")
        vals = [_num(v) for v in m.group(1).replace("+", " ").split()]
        pts = list(zip(vals[0::2], vals[1::2]))
        for i in range(1, len(pts) - 1):
            (t0, v0), (t1, v1), (t2, v2) = pts[i - 1], pts[i], pts[i + 1]
            if v1 > 0 and v0 == 0 and v2 == 0:
                out.append((k, t1, 0.5 * v1 * (t2 - t0)))
    if len(out) < MIN_KICKS:
        raise BenchError(f"ring_isf.sp: {len(out)} kicks, fewer than {MIN_KICKS}")
    return sorted(out, key=lambda r: r[1])


def _num(s):
    suf = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    s = s.strip().lower()
    if s[-1:] in suf:
        return float(s[:-1]) * suf[s[-1]]
    return float(s)


def periodic_mean(x, y):
    """Mean over one period of y sampled at places x (cycles, any order): periodic trapezoid."""
    o = np.argsort(np.mod(x, 1.0))
    xs, ys = np.mod(np.asarray(x)[o], 1.0), np.asarray(y)[o]
    xe = np.concatenate([xs, [xs[0] + 1]])
    ye = np.concatenate([ys, [ys[0]]])
    return float(np.sum(0.5 * (ye[1:] + ye[:-1]) * np.diff(xe)))


def periodic_interp(u, x, y):
    xs = np.mod(np.asarray(x), 1.0)
    o = np.argsort(xs)
    xs, ys = xs[o], np.asarray(y)[o]
    return np.interp(np.mod(u, 1.0), np.concatenate([xs - 1, xs, xs + 1]), np.concatenate([ys, ys, ys]))


def isf_analysis(raw_path, kicks, vdd, n_points=N_POINTS):
    plot = raw.read_raw(raw_path)
    t = plot.vector("time")
    v = {n: plot.vector(f"v(xdco.xring.y{n})") for n in range(3)}
    vout = plot.vector("v(dco)")
    th = vdd / 2
    e_out = edges.edge_times(t, vout, th, "rising")
    e_y = {n: edges.edge_times(t, v[n], th, "rising") for n in range(3)}
    if len(e_out) < 4 * len(kicks):
        raise BenchError(f"ring_isf: {len(e_out)} rising edges of out for {len(kicks)} kicks: the ring did not run")
    # the unkicked cycles: period, node offsets, bias points
    w_end = kicks[0][1] - BASE_GUARD
    base = e_y[0][(e_y[0] > BASE_START) & (e_y[0] < w_end)]
    if len(base) < 4:
        raise BenchError("ring_isf: fewer than 4 unkicked cycles of y0 before the first kick")
    period = float(np.mean(np.diff(base)))
    offs = {}
    for n in range(3):
        d = [np.mod((e_y[n][np.searchsorted(e_y[n], tb)] - tb) / period, 1.0) for tb in base[:-1]]
        offs[n] = float(np.mean(d))
    ta, tb = base[-3], base[-2]
    xj = (np.arange(n_points) + 0.5) / n_points
    tj = ta + xj * (tb - ta)
    vy = {n: np.interp(tj, t, v[n]) for n in range(3)}
    # the drift check: out's unkicked edges e_n = a + b n + c n^2 / 2 + d (-1)^n (d: the divider's load, which
    # alternates from cycle to cycle); a period changing by c a cycle moves a kick's step (the after line less the
    # before line, at the kick) by 4 c at most
    eb = e_out[(e_out > BASE_START) & (e_out < w_end)]
    if len(eb) < 6:
        raise BenchError("ring_isf: fewer than 6 unkicked edges of out for the drift check")
    nn = np.arange(len(eb), dtype=float)
    fit = np.linalg.lstsq(np.column_stack([np.ones_like(nn), nn, nn ** 2 / 2, (-1.0) ** nn]), eb - eb[0], rcond=None)
    curv = float(fit[0][2])
    # each kick: baseline of out's edges before it, the line after it, the step at the kick
    rows = []
    i_prev = None
    for node, tk, q in kicks:
        i = np.searchsorted(e_out, tk - 5e-12)       # first edge at or after the pulse's start
        if i < KICK_EDGES_BEFORE or i - 1 + max(KICK_EDGES_AFTER) >= len(e_out):
            raise BenchError(f"ring_isf: kick at {tk * 1e9:.3f} ns has too few edges about it")
        if i_prev is not None and i - KICK_EDGES_BEFORE < i_prev + 1:
            raise BenchError(f"ring_isf: kick at {tk * 1e9:.3f} ns: its baseline reaches back before the previous "
                             "kick's second edge (the kicks are too close for this period)")
        i_prev = i
        nb = np.arange(i - KICK_EDGES_BEFORE, i)
        na = np.array([i - 1 + a for a in KICK_EDGES_AFTER])
        pb = np.polyfit(nb, e_out[nb], 1)
        pa = np.polyfit(na, e_out[na], 1)
        t_per = pb[0]
        nk = (i - 1) + (tk - e_out[i - 1]) / t_per      # the kick's place on the edge count
        dt = np.polyval(pa, nk) - np.polyval(pb, nk)
        dphi = -2 * math.pi * dt / t_per                 # later edges: a phase lag
        j0 = np.searchsorted(e_y[0], tk) - 1
        x = (tk - e_y[0][j0]) / t_per
        if not 0 <= x < 1.05:
            raise BenchError(f"ring_isf: kick at {tk * 1e9:.3f} ns: its place in the cycle {x:.3f} is not in 0..1")
        rows.append({"node": node, "t": tk, "q": q, "x": float(np.mod(x, 1.0)), "g": dphi / q, "dt": float(dt),
                     "u": float(np.mod(x - offs[node], 1.0))})
    us = np.sort([r["u"] for r in rows])
    gap = float(np.max(np.diff(np.concatenate([us, [us[0] + 1]]))))
    if not gap <= GAP_MAX:
        raise BenchError(f"ring_isf: the kicks' places leave a gap of {gap:.3f} cycle (at most {GAP_MAX}): the ring's "
                         "period has moved from the one that ring_isf.sp's kick spacing was set for")
    dt_rms = math.sqrt(np.mean([r["dt"] ** 2 for r in rows]))
    drift_pct = 100 * 4 * abs(curv) / dt_rms
    if not drift_pct <= DRIFT_MAX_PCT:
        raise BenchError(f"ring_isf: drift check: the unkicked period changes by {curv * 1e15:.1f} fs a cycle, "
                         f"{drift_pct:.2f} % of the kicks' rms step (at most {DRIFT_MAX_PCT} %): the ring had not "
                         "settled before the first kick")
    return {"period": period, "offs": offs, "xj": xj, "vy": vy, "rows": rows, "t_first_kick": kicks[0][1],
            "drift_fs": curv * 1e15, "drift_pct": drift_pct, "dt_rms": dt_rms, "n_base": len(eb), "gap": gap}


# ---------------------------------------------------------------------------------------------------- noise
def group_of(dev):
    d = dev.lower()
    if d.startswith("m.xdco.xring.") or ".xdco.xring." in d:
        leaf = d.split("xdco.xring.")[1].split(".")[0]
        if re.fullmatch(r"xs[np]\d", leaf):
            return "starving"
        if re.fullmatch(r"x[pneh]\d", leaf):
            return "inverters"
        return "ring_other"
    if "xdco.xdac." in d:
        return "dac"
    if "xbias." in d:
        return "bias"
    return "other"


def device_psd(path, freqs):
    """{device: (thermal class, flicker)} A^2/Hz (or V^2/Hz) at freqs, from one noise1 raw file."""
    plot = raw.read_raw(path)
    f = plot.vector("frequency")
    names = [n for n in plot.names if n.startswith("onoise.")]
    nameset = set(names)
    out = {}
    for n in names:
        if n.rsplit(".", 1)[0] in nameset:   # a component of a device listed on its own
            continue
        tot = np.interp(np.log(freqs), np.log(f), plot.vector(n) ** 2)
        fl_name = n + ".1overf"
        fl = np.interp(np.log(freqs), np.log(f), plot.vector(fl_name) ** 2) if fl_name in nameset else 0 * tot
        out[n[len("onoise."):]] = (np.maximum(tot - fl, 0.0), fl)
    if not out:
        raise BenchError(f"{path}: no device noise vectors")
    return out


def turn_device(dev, m):
    """The ring device m stages on from dev (a stage's device, x<kind><stage> or x<kind><stage><bit>); any other
    device (the output buffer, the bank's shared tie, everything outside the ring) is its own."""
    head, sep, tail = dev.partition("xdco.xring.")
    if not sep:
        return dev
    leaf, dot, rest = tail.partition(".")
    mt = re.fullmatch(r"x(sp|p|n|e|sn|h|cf)([0-2])", leaf) or re.fullmatch(r"x(c|s|t)([0-2])([0-3])", leaf)
    if not mt:
        return dev
    turned = f"x{mt.group(1)}{(int(mt.group(2)) + m) % 3}" + (mt.group(3) if mt.lastindex == 3 else "")
    return f"{head}{sep}{turned}{dot}{rest}"


def turn_check(vy):
    """The largest difference (V) between node k a third of a cycle on and node k + 1 (vy: 3 x n points over a
    cycle): how far the three stages are from alike."""
    n = len(vy[0])
    third = n // 3
    return max(abs(vy[k][(j + m * third) % n] - vy[(k + m) % 3][j]) for j in range(third) for m in (1, 2)
               for k in range(3))


def parse_rows(text, key):
    rows = []
    for ln in text.splitlines():
        if ln.startswith(key + " "):
            rows.append({k: float(v) for k, _, v in (tok.partition("=") for tok in ln.split()[1:])})
    if not rows:
        raise BenchError(f"ring_noise: no '{key}' line in the log")
    return rows


def combine(isf, rundir, log_text, vdd):
    rows = isf["rows"]
    u_all = np.array([r["u"] for r in rows])
    g_all = np.array([r["g"] for r in rows])
    xj = isf["xj"]
    n_pts = len(xj)
    third = n_pts // 3
    gk = {k: periodic_interp(xj - isf["offs"][k], u_all, g_all) for k in range(3)}   # rad/C at the bias points
    # the held points: the first third of the cycle; point j + m third is point j with the stages turned by m
    # (node k there is node k + m at j, and stage s's device there is stage s + m's at j)
    inj_n = turned_rows(parse_rows(log_text, "injn"), third)
    inj_p = turned_rows(parse_rows(log_text, "injp"), third)
    cn = list(turned_rows(parse_rows(log_text, "cnode"), third, "c").values())
    # the lines' transfer at each point: solve i = a vn + b vp from the two injections
    A, B = np.zeros(n_pts), np.zeros(n_pts)
    for j in range(n_pts):
        m = np.array([[inj_n[j]["vsn"], inj_n[j]["vsp"]], [inj_p[j]["vsn"], inj_p[j]["vsp"]]])
        for k in range(3):
            a, b = np.linalg.solve(m, np.array([inj_n[j][f"i{k}"], inj_p[j][f"i{k}"]]))
            A[j] += gk[k][j] * a
            B[j] += gk[k][j] * b
    c_node = float(np.mean([r["c0"] for r in cn]))
    freqs = np.array(OFFSETS + (F_HI,))
    w2 = (2 * np.pi * freqs) ** 2
    lw = {g: np.zeros(len(freqs)) for g in GROUPS}
    lf = {g: np.zeros(len(freqs)) for g in GROUPS}
    by_dev = {}   # device: L at 1 MHz, thermal class plus flicker
    i1 = list(freqs).index(1e6)
    # ring (and other) devices, from the held nodes' currents
    held = [[device_psd(rundir / f"noise_{j}_{k}.raw", freqs) for k in range(3)] for j in range(third)]
    per = turned_points(held)
    devs = set(per[0][0])
    # the current-noise PSDs into each node (every device, the cycle's mean; A^2/Hz): thermal class at 100 MHz,
    # flicker at 1 MHz
    in_node = {k: (np.mean([sum(v[0][-1] for v in per[j][k].values()) for j in range(n_pts)]),
                   np.mean([sum(v[1][i1] for v in per[j][k].values()) for j in range(n_pts)])) for k in range(3)}
    for dev in devs:
        grp = group_of(dev)
        if grp in ("dac", "bias"):
            continue
        gw = np.zeros((n_pts, len(freqs)))
        gf = np.zeros((n_pts, len(freqs)))
        for j in range(n_pts):
            for k in range(3):
                th, fl = per[j][k].get(dev, (0 * freqs, 0 * freqs))
                gw[j] += gk[k][j] * np.sqrt(th)
                gf[j] += gk[k][j] * np.sqrt(fl)
        dw = np.mean(gw[:, -1] ** 2) / (2 * w2)            # white: mean of the square (at 100 MHz; flat)
        df = np.mean(gf, axis=0) ** 2 / (2 * w2)            # flicker: square of the mean
        lw[grp] += dw
        lf[grp] += df
        by_dev[dev] = dw[i1] + df[i1]
    # DAC and bias, through the lines
    ln = device_psd(rundir / "noise_vsn.raw", freqs)
    lp = device_psd(rundir / "noise_vsp.raw", freqs)
    lq = device_psd(rundir / "noise_vnp.raw", freqs)
    am, bm = A.mean(), B.mean()
    va, vb, cab = np.mean((A - am) ** 2), np.mean((B - bm) ** 2), np.mean((A - am) * (B - bm))
    for dev in ln:
        grp = group_of(dev)
        if grp not in ("dac", "bias"):
            continue
        for cls, acc in ((0, lw), (1, lf)):
            n2, p2, q2 = ln[dev][cls], lp.get(dev, (0 * freqs, 0 * freqs))[cls], lq.get(dev, (0 * freqs, 0 * freqs))[cls]
            c = (n2 + p2 - q2) / 2
            sw = am ** 2 * n2 + bm ** 2 * p2 + 2 * am * bm * c
            if cls == 0:
                sw = sw + va * n2[-1] + vb * p2[-1] + 2 * cab * c[-1]
            acc[grp] += sw / (2 * w2)
            by_dev[dev] = by_dev.get(dev, 0.0) + sw[i1] / (2 * w2[i1])
    lines_1mhz = {name: math.sqrt(sum(v[0][i1] + v[1][i1] for v in d.values())) for name, d in (("vsn", ln), ("vsp", lp))}
    return {"freqs": freqs, "lw": lw, "lf": lf, "gk": gk, "A": A, "B": B, "c_node": c_node, "by_dev": by_dev,
            "in_node": in_node, "lines_1mhz": lines_1mhz}


def turned_points(held):
    """Each device's noise into each node over the whole cycle from the held points (held[j][k]: {device: PSDs}
    into node k at point j < third): at point j + m third, device d into node k is device d turned by m into node
    k + m at j."""
    third = len(held)
    return [[{dev: held[j % third][(k + j // third) % 3][turn_device(dev, j // third)] for dev in held[j % third][k]}
             for k in range(3)] for j in range(3 * third)]


def turned_rows(rows, third, key="i"):
    """The ac rows of the held points (j < third) for the whole cycle: at point j + m third, the value of node k
    is node k + m's at j; a missing or repeated point fails."""
    by_j = {}
    for r in rows:
        j = int(r["j"])
        if j in by_j or not 0 <= j < third:
            raise BenchError(f"ring_noise: ac row for point {j} repeated or out of 0..{third - 1}")
        by_j[j] = r
    if len(by_j) != third:
        raise BenchError("ring_noise: not every held bias point has its ac rows")
    out = {}
    for j in range(3 * third):
        r, m = by_j[j % third], j // third
        row = {k: v for k, v in r.items() if not k.startswith(key)}
        row.update({f"{key}{k}": r[f"{key}{(k + m) % 3}"] for k in range(3)})
        row["j"] = j
        out[j] = row
    return out


def gamma_stats(isf, q_max):
    out = {}
    rows = isf["rows"]
    for k in range(3):
        x = [r["x"] for r in rows if r["node"] == k]
        g = np.array([r["g"] for r in rows if r["node"] == k]) * q_max
        out[k] = (math.sqrt(periodic_mean(x, g ** 2)), periodic_mean(x, g), len(x))
    u = [r["u"] for r in rows]
    g = np.array([r["g"] for r in rows]) * q_max
    out["pooled"] = (math.sqrt(periodic_mean(u, g ** 2)), periodic_mean(u, g), len(u))
    return out


def db(x):
    return 10 * math.log10(x) if x > 0 else -math.inf


def write_curves(res, keys, corner, path):
    """The plotted data as text: offset, then L of each group's thermal class and flicker (dBc/Hz)."""
    f = res["freqs"][:-1]
    cols = [f"{g}_{c}" for g in GROUPS for c in ("thermal", "flicker")]
    lines = [f"# ring_pn {corner}: L(f) by source, dBc/Hz (estimate); white_dbc_1mhz "
             f"{keys['dco_pn_white_dbc_1mhz']:.3f} flicker_corner_hz {keys['dco_pn_flicker_corner_hz']:.1f}",
             "offset_hz " + " ".join(cols)]
    for i, fo in enumerate(f):
        vals = [res[c][g][i] for g in GROUPS for c in ("lw", "lf")]
        lines.append(f"{fo:.6g} " + " ".join(f"{db(v):.3f}" if v > 0 else "-inf" for v in vals))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    text = pathlib.Path(path).read_text().splitlines()
    m = re.search(r"^# ring_pn (\S+): .* white_dbc_1mhz (\S+) flicker_corner_hz (\S+)", text[0])
    if not m or not text[1].startswith("offset_hz "):
        raise BenchError(f"{path}: not a ring_pn curves file")
    rows = np.array([[float(v) for v in ln.split()] for ln in text[2:] if ln.strip()])
    res = {"freqs": np.concatenate([rows[:, 0], [F_HI]]), "lw": {}, "lf": {}}
    for i, g in enumerate(GROUPS):
        for j, c in enumerate(("lw", "lf")):
            res[c][g] = np.concatenate([10 ** (rows[:, 1 + 2 * i + j] / 10), [0.0]])
    return m.group(1), res, {"dco_pn_white_dbc_1mhz": float(m.group(2)), "dco_pn_flicker_corner_hz": float(m.group(3))}


def plot_pn(res, keys, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = res["freqs"][:-1]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    labels = {"starving": "starving devices", "inverters": "inverters", "ring_other": "ring: bank, buffer",
              "dac": "DAC", "bias": "bias", "other": "supplies, cells"}
    colors = {"starving": "tab:blue", "inverters": "tab:orange", "ring_other": "tab:green", "dac": "tab:red",
              "bias": "tab:purple", "other": "tab:gray"}
    tot = np.zeros(len(f))
    for g in GROUPS:
        for cls, style in (("lw", "-"), ("lf", "--")):
            y = res[cls][g][:-1]
            tot += y
            if np.max(y) > 1e-18:
                ax.semilogx(f, 10 * np.log10(np.maximum(y, 1e-30)), style, color=colors[g], marker=".",
                            label=f"{labels[g]}, {'thermal' if cls == 'lw' else 'flicker'}")
    ax.semilogx(f, 10 * np.log10(tot), "k-", lw=2, label="total")
    lw1, fc = keys["dco_pn_white_dbc_1mhz"], keys["dco_pn_flicker_corner_hz"]
    ff = np.logspace(4, 7, 61)
    ax.semilogx(ff, lw1 + 20 * np.log10(1e6 / ff) + 10 * np.log10(1 + fc / ff), "k:", label="model fit")
    ax.set_xlabel("offset from 1.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(-200, 10 * np.log10(tot.min()) - 60), 10 * np.log10(tot.max()) + 10)
    ax.set_title(f"DCO free-running phase noise by source, {corner} (estimate: ISF x .noise, schematic)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), choices=("tt", "ss", "ff"))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--params", default=None)
    ap.add_argument("--keys-out", default=None)
    ap.add_argument("--plot", default=None)
    ap.add_argument("--plot-from", default=None, help="only plot a run's pn_curves.txt (no simulation)")
    ap.add_argument("--points", type=int, default=N_POINTS,
                    help="bias points over the cycle, a multiple of 3 from 6 (default %(default)s)")
    ap.add_argument("--reuse", action="store_true", help="read a deck's outputs already in the run folder (scratch)")
    ap.add_argument("--isf-deck", default=str(ROOT / "benches" / "ring_isf.sp"),
                    help="the ISF deck (default %(default)s; another only for a comparison run)")
    a = ap.parse_args()
    if a.plot_from:
        if not a.plot:
            raise BenchError("--plot-from needs --plot")
        corner, res, keys = read_curves(a.plot_from)
        plot_pn(res, keys, corner, a.plot)
        return 0
    if not a.corner:
        raise BenchError("no corner: give --corner (or run under signoff)")
    if a.points < 6 or a.points % 3:
        raise BenchError(f"--points {a.points}: a multiple of 3 from 6 (the noise deck holds the first third, and "
                         "ngspice cannot index a vector of one value)")
    if not a.header or not a.netlist:
        raise BenchError("no models or leaves: give --header and --netlist (or run under signoff)")
    header, netlist = (str(pathlib.Path(x).resolve()) for x in (a.header, a.netlist))   # the decks run in rundir
    rundir = pathlib.Path(a.rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    pfile = a.params or ROOT / "model" / "params" / f"{a.corner}.txt"
    p = read_params(pfile)
    code = deck_code(p)
    vdd = header_vdd(header)
    isf_text = fill(a.isf_deck, header, netlist, code)
    kicks = kicks_from_deck(isf_text)
    cpu = {}
    reused = []
    if a.reuse and (rundir / "ring_isf.raw").exists():
        reused.append("ring_isf")
    else:
        _, cpu["ring_isf"] = run_deck(isf_text, rundir, "ring_isf", 3600)
    counts = solver_counts((rundir / "ring_isf.log").read_text(errors="replace"), "ring_isf")
    isf = isf_analysis(rundir / "ring_isf.raw", kicks, vdd, a.points)
    turn_v = turn_check(isf["vy"])
    if not turn_v * 1e3 <= TURN_MAX_MV:
        raise BenchError(f"ring_isf: the turn check: node k a third of a cycle on differs from node k + 1 by "
                         f"{turn_v * 1e3:.1f} mV (at most {TURN_MAX_MV} mV): the stages are not alike enough to "
                         "hold only the first third of the cycle")
    third = a.points // 3
    vec = {"px": isf["xj"][:third], "vy0": isf["vy"][0][:third], "vy1": isf["vy"][1][:third],
           "vy2": isf["vy"][2][:third]}
    nz_text = fill(ROOT / "benches" / "ring_noise.sp", header, netlist, code, vec)
    if a.reuse and (rundir / "ring_noise.log").exists() and "cnode" in (rundir / "ring_noise.log").read_text():
        log = (rundir / "ring_noise.log").read_text()
        reused.append("ring_noise")
    else:
        log, cpu["ring_noise"] = run_deck(nz_text, rundir, "ring_noise", 3600)
    res = combine(isf, rundir, log, vdd)
    q_max = res["c_node"] * vdd
    gs = gamma_stats(isf, q_max)
    f = res["freqs"]
    i1 = list(f).index(1e6)
    lw_tot = sum(res["lw"][g] for g in GROUPS)
    lf_tot = sum(res["lf"][g] for g in GROUPS)
    keys = {"dco_pn_white_dbc_1mhz": db(lw_tot[i1]), "dco_pn_flicker_corner_hz": 1e6 * lf_tot[i1] / lw_tot[i1]}
    fig = []
    put = lambda k, v, fmt="{:.4g}": fig.append((k, float(v), fmt))  # noqa: E731
    put("pn.f_dco_mhz", 1e-6 / isf["period"], "{:.2f}")
    put("pn.kicks", len(isf["rows"]), "{:.0f}")
    put("pn.c_node_ff", res["c_node"] * 1e15, "{:.1f}")
    put("pn.kick_step_rms_ps", isf["dt_rms"] * 1e12, "{:.3f}")
    put("pn.drift_fs_per_cycle", isf["drift_fs"], "{:.2f}")
    put("pn.drift_step_error_pct", isf["drift_pct"], "{:.3f}")
    put("pn.kick_gap_cycle", isf["gap"], "{:.4f}")
    put("pn.turn_mv", turn_v * 1e3, "{:.2f}")
    for k in (0, 1, 2, "pooled"):
        name = f"y{k}" if k != "pooled" else "pooled"
        put(f"pn.gamma_rms_{name}", gs[k][0], "{:.4f}")
        put(f"pn.gamma_dc_{name}", gs[k][1], "{:.4f}")
    for k in range(3):
        put(f"pn.in_y{k}_thermal_pa_rthz", math.sqrt(res["in_node"][k][0]) * 1e12, "{:.2f}")
        put(f"pn.in_y{k}_flicker_1mhz_pa_rthz", math.sqrt(res["in_node"][k][1]) * 1e12, "{:.2f}")
    put("pn.vsn_1mhz_nv_rthz", res["lines_1mhz"]["vsn"] * 1e9, "{:.2f}")
    put("pn.vsp_1mhz_nv_rthz", res["lines_1mhz"]["vsp"] * 1e9, "{:.2f}")
    put("pn.kvsn_mhz_per_v", res["A"].mean() / (2 * math.pi) / 1e6, "{:.2f}")
    put("pn.kvsp_mhz_per_v", res["B"].mean() / (2 * math.pi) / 1e6, "{:.2f}")
    for g in GROUPS:
        put(f"pn.l_1mhz_{g}_thermal_dbc", db(res["lw"][g][i1]), "{:.2f}")
        put(f"pn.l_1mhz_{g}_flicker_dbc", db(res["lf"][g][i1]), "{:.2f}")
    for fo in OFFSETS:
        i = list(f).index(fo)
        put(f"pn.l_{int(fo / 1e3)}khz_total_dbc", db(lw_tot[i] + lf_tot[i]), "{:.2f}")
        fit = keys["dco_pn_white_dbc_1mhz"] + 20 * math.log10(1e6 / fo) + 10 * math.log10(
            1 + keys["dco_pn_flicker_corner_hz"] / fo)
        put(f"pn.fit_error_{int(fo / 1e3)}khz_db", fit - db(lw_tot[i] + lf_tot[i]), "{:.2f}")
    put("pn.l_1mhz_total_dbc", db(lw_tot[i1] + lf_tot[i1]), "{:.2f}")
    put("dco_pn_white_dbc_1mhz", keys["dco_pn_white_dbc_1mhz"], "{:.2f}")
    put("dco_pn_flicker_corner_hz", keys["dco_pn_flicker_corner_hz"], "{:.0f}")
    for k, v in counts.items():
        put(f"pn.isf_{k}", v, "{:.0f}")
    for k, v in cpu.items():
        put(f"pn.cpu_{k}_s", v, "{:.1f}")
    bad = [k for k, v, _ in fig if not math.isfinite(v)]
    if bad:
        raise BenchError("no finite figure for " + ", ".join(bad))
    print(f"# ring_pn, {a.corner}: estimates from the schematic (ISF from {len(isf['rows'])} kicks in one transient, "
          f".noise at {len(isf['xj'])} bias points, {third} held and the rest turned); code range {code[0]} band "
          f"{code[1]} fine {code[2]}"
          + (f"; reused from the run folder: {', '.join(reused)}" if reused else ""))
    for k, v, fmt in fig:
        print(f"{k} = {fmt.format(v)}")
    top = sorted(res["by_dev"].items(), key=lambda kv: -kv[1])[:8]
    print("# largest single devices at 1 MHz (thermal class + flicker), estimate:")
    for dev, val in top:
        print(f"#   {db(val):8.2f} dBc/Hz  {dev}")
    for fo in OFFSETS:
        i = list(f).index(fo)
        print(f"# L({fo / 1e3:g} kHz) by group, thermal / flicker (dBc/Hz): " + ", ".join(
            f"{g} {db(res['lw'][g][i]):.1f} / {db(res['lf'][g][i]):.1f}" for g in GROUPS))
    if a.keys_out:
        pathlib.Path(a.keys_out).write_text(
            f"# benches/ring_pn.py --corner {a.corner}: estimates (ISF x .noise, schematic)\n"
            f"dco_pn_white_dbc_1mhz = {keys['dco_pn_white_dbc_1mhz']:.2f}\n"
            f"dco_pn_flicker_corner_hz = {keys['dco_pn_flicker_corner_hz']:.0f}\n")
    write_curves(res, keys, a.corner, rundir / "pn_curves.txt")
    if a.plot:
        plot_pn(res, keys, a.corner, a.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, raw.RawError, ValueError, OSError) as exc:
        print(f"ring_pn: {exc}", file=sys.stderr)
        sys.exit(1)
