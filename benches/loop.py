#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# loop.py   loop and model benches: characterisation, runs, figures
# ------------------------------------------------------------------------------------------------------------------
"""yerlock loop bench: the PLL's loop at N = 20 (1.0 GHz), with the logic (rtl/) in ngspice's d_cosim.

Run by signoff as the command bench `loop` (signoff/yerlock.toml), once a corner, in $SIGNOFF_DIR, with the corner's
models in $SIGNOFF_HEADER and the leaves in $SIGNOFF_NETLIST. The whole loop on transistors, run until lock, 80
cycles and a step, takes far over 30 minutes a corner here (docs/design-notes.md), so a characterisation and a
transistor run started in lock serve in its place, each figure naming its run:

1. Characterisation on transistors, each a plain ngspice run in the run folder, one at a time: dco_char (yl_dco on
   yl_bias, loaded as in the loop, short runs on plain supplies: the range and band for 1.0 GHz), dco_char_loop (one
   run in loop conditions, R12: the package and the product's decoupling, the divider running, the first code in
   force from the operating point and read from 20 ns on, each later one switched in and read 3 ns after: fine
   f_est -+ 12 for K_DCO, then the two codes about 1.0 GHz that the sigma-delta toggles between, for the fine code
   for 1.0 GHz with its fraction, R17), tdc_char (yl_tdc at two constant intervals near the locked one, R15: its LSB
   there, and the interval at which its mean reading D equals PHOFF, where the loop locks), div_char.
2. Transistor run (tr_*): every analog block on transistors (yl_analog), started in lock: the characterisation's code
   for 1.0 GHz (fine with its fraction, as the integrator) is the logic's MANUAL preset, so no code changes when the
   logic starts (R9). It starts from stated initial conditions (uic: the whole deck's operating point does not
   converge at ff, -40 C): the bias, DAC, ring and decoupling nodes and the supplies as the loop-condition run's
   segment at the preset's whole part left them, the code nets at the preset; every other node from 0 V under the
   logic's reset. The logic releases the dividers on a reference edge and the TDC half a cycle later, from its reset
   state (ring and counter consistent), and nothing restarts after that. The dividers' first edge lands wherever the
   ring's phase puts it (up to a DCO period from its place); the bench then shifts the reference once, while it is
   high and before any reading acts, so that the following edges meet the divider at the TDC's locked interval: the
   loop starts in lock (tr_ref_shift_ns is the shift). The window is the TR_MEAS = 40 cycles from the first reference
   edge after that shift (cycles 5 to 44): tr_count_ok when divider and output count 40 and 800 edges there,
   tr_div_i_ok when the logic's div_i pin (yl_analog's divo through the logic's input cell) rises once a cycle there,
   tr_in_lock when every valid reading there is within the lock detector's |e| <= 4; tie_pp_ps, spur_dbc,
   spur_max_dbc and power_mw come from those 40 cycles in lock (R16); tr_drift_ps_per_cycle is the slope of the
   divider-edge error over them (from the TDC's locked interval). Then the stated phase step: the reference edges
   TR_PHASE_ERROR_LSB TDC LSB earlier from cycle 45 on (shifted while high, tr_step_ps), so that the divider lies
   late; the run ends with the divider edge of the STEP_CYCLES-th cycle from it. tr_correction_ok when one of the
   first readings after the step shows |e| >= MOVES_E, the fine code then moves with its sign, and the error
   shrinks; tr_lock_detector when the detector is high at the end and has held since it rose.

locked = tr_count_ok and tr_correction_ok and tr_in_lock and tr_lock_detector. The model, built from the same
characterisation (noiseless, the same gains), takes the same step from its own lock, and step_error_pct compares the
divider-edge errors of the two over the STEP_CYCLES cycles from the first shifted edge, each from its own locked
place (the transistor run's: the window's mean) (model_agreement). model_window_tail_ps is the model's largest
|error| over TR_MEAS cycles in lock without a step: how settled a window of the noiseless loop can be.

With --model (the `model` bench) the script characterises the blocks as above, runs the ring's noise decks
(benches/ring_pn.py), writes the model's parameters in the run folder and runs the model on them: bw_mhz,
peaking_db and lock_us (`yl_model sim`: a cold start through the sequencer, whose gain trim sets the gains) and
jitter_ps (`yl_model jitter`, an estimate); no transistor run. With --settle (make loop-settle, not
in CI) a settling run comes before the transistor run: the oscillator and dividers behavioural
(behav/yl_dcodiv_behav.spice, fitted to step 1), reference buffer, PFD, gated ring, counter and the logic's edge
cells on transistors, from a fine-code error of FINE_ERROR LSB to lock and SETTLE_HOLD cycles more (settle_locked
when the detector rose and held and the divider counted one edge a cycle over the last 64 cycles); the transistor
run then starts from its settled codes and place, and locked needs settle_locked too. With --full (make loop-full,
not in CI) the whole loop on transistors runs to lock, 80 cycles and a step, and its figures come from the 40 cycles
before the step.
A step that fails (an ngspice error, a measure that finds nothing, a missing file) ends the script with a non-zero
exit and prints no figure but the run times; a loop that does not lock prints locked = 0.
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

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6          # Hz, the crystal
T_REF = 1 / F_REF
N_DIV = 20            # the loop runs at 1.0 GHz
F_TARGET = N_DIV * F_REF
ALPHA = 0.128         # normalised proportional gain: the logic's (rtl/yl_seq.sv NUM_KP; 2.5 reference cycles of latency)
RHO = ALPHA ** 2 / 5  # normalised integral gain (rtl/yl_seq.sv NUM_KI)
PHOFF = 10            # TDC LSB: the PFD's stretch (about 5.5 states, 7.4 at ss) plus 4 (docs/blocks.md)
FINE_ERROR = 2        # fine LSB: the preset's error from the code measured for 1.0 GHz
N_CYCLES = 220        # reference cycles of the sources; the run ends 20 cycles after the step
SETTLE_CYCLES = 160   # cycles from the lock detector's rise to the +300 ps reference step (R6; the integral's tail,
                      # alpha / rho = 39 cycles, settled)
AFTER_CYCLES = 20     # cycles after the step
STEP_PS = 300
T_REF_START = 1e-9    # the first reference edge
SETTLE_STEP = "40p"   # the settling run's largest step: no 1 GHz node is left; 1 TDC LSB
SETTLE_HOLD = 16      # the settling run goes on 16 cycles after lock, over which the settled codes are averaged
N_SETTLE = 165        # the settling run's length when it does not lock: lock must come by cycle 123
TR_MEAS = 40          # the window: 40 cycles in lock, from the first reference edge after the alignment (cycle 5),
                      # over which counts, TIE, spur and power are read (R16)
TR_STEP_CYCLE = 45    # the stated phase step: the first shifted reference edge, the one after the window's 40 cycles
STEP_CYCLES = 16      # ... and the run ends with the divider edge of the 16th cycle from it: the cycles of the step
                      # response compared with the model (model_agreement)
LOCK_E = 4            # TDC LSB: the lock detector's |e| bound (rtl/yl_lockdet.sv); in lock over the window
TR_PHASE_ERROR_LSB = 4  # the stated phase step: the reference edges this many TDC LSB earlier, so the divider lies late
MOVES_E = 3           # a reading of at least this |e| after the step must move the fine code with its sign (Kp |e| is
                      # 0.5 to 1.7 fine LSB at the three corners; the mean of 4 first-order sigma-delta outputs is
                      # within 1/4)
STEP_SEEN = 3         # ... and one of the first 3 valid readings after the step must show it (|e| >= MOVES_E)
TR_RELEASE_PS = 5000  # the transistor run holds the logic in reset for 5 ns: its stated start settles (the first
                      # picoseconds move every node), and no glitch on clk counts as an edge of the start sequence
TR_ALIGN_AT = 87e-9   # the reference's shift is applied here: reference high (81-91 ns), after the dividers' first
                      # edge (near 81 ns) and before any reading acts (191 ns)
TR_STEP_AT = T_REF_START + (TR_STEP_CYCLE - 1) * T_REF + 5e-9   # the step's shift: reference high (its edge at
                      # 1 ns + 44 T + the alignment's shift, at most 2 ns either way), after the window's last edge
CHAR_SPAN = 12        # fine LSB either side of the estimated 1.0 GHz code, where K_DCO is measured
CHAR_SETTLE_S = 20e-9  # loop-condition runs read the frequency from this time on (the code is in force from the
                       # operating point and the ring kicked into oscillation at 0.2 ns; read from 20 ns, the codes
                       # also read from 40 ns in the CI run of 6254e68 (all four at tt, the pair at ff) agree within
                       # 0.01 MHz, and the first half of each window differs from the second by 0.001 to 0.013 %:
                       # char_drift_pct prints it for every run)
CHAR_CYCLES = 20      # ... over this many cycles: the two codes about 1.0 GHz (20 DCO cycles are one period of the
                      # divider at N = 20, so its load's pattern repeats whole within the reading; two runs of the
                      # pair at tt with different histories read 1000.00 and 1000.01 MHz: about 1e-5, 0.01 fine LSB)
CHAR_PAIR_SLOW = 1.03  # ... whose windows hold a code up to 3 % slow (the pair lies within a fine LSB of 1.0 GHz, 0.15 %)
CHAR_SPAN_CYCLES = 12  # ... and at f_est -+ CHAR_SPAN, for K_DCO over 24 codes and the line's estimate, which
                      # only picks the two codes about 1.0 GHz (crossings to about 1 ps over 12 ns: 8e-5, 0.1 fine LSB
                      # at ss's K_DCO, 0.8 % of K over 24 codes)
CHAR_STEP_SETTLE_S = 3e-9  # a loop-condition run steps its code: each code read from this long after its step,
                      # and from its second rising edge after that (a fine step settles within two or three periods
                      # in the idac bench; char_drift_pct shows the rest)


class BenchError(RuntimeError):
    """A step of the bench failed; no figure is printed."""


def corner_env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    return {k: os.environ[k] for k in need}


def run_ngspice(deck, rundir, name):
    """Write and run one deck in batch mode; return its log text. Any ngspice error fails the bench. No wall-clock
    limit here: each deck's length is set by its stop time and step, and signoff's `minutes` for the bench ends a run
    that hangs (a time-out fails the bench); a limit in seconds would fail a sound run on a loaded or slower machine.
    The runs go one at a time, so the children's CPU time (user + sys) across the call is this run's.)"""
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    log = rundir / f"{name}.log"
    t0 = time.time()
    c0 = os.times()
    proc = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=rundir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += proc.stdout.decode(errors="replace")
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}; see {log}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "simulation(s) aborted" not in ln]
    if bad:
        raise BenchError(f"{name}: ngspice reported: {bad[0].strip()}")
    print(f"# {name}: {time.time() - t0:.0f} s, CPU {cpu:.0f} s{solver_counts(text)}", flush=True)
    return text


def solver_counts(log_text):
    """The solver's counts that a deck's `rusage all` printed last (time points, rejected points, iterations), as a
    note for the run's line; empty where the deck printed none."""
    keys = (("Transient timepoints", "points"), ("Rejected timepoints", "rejected"),
            ("Transient iterations", "iterations"))
    out = []
    for key, short in keys:
        found = re.findall(rf"^{key} = (\d+)", log_text, re.M)
        if found:
            out.append(f"{short} {found[-1]}")
    return ("; " + ", ".join(out)) if out else ""


def parse_values(text, key):
    """Lines 'key a=1 b=2 ...' printed by a deck's echo; a missing key fails."""
    rows = []
    for ln in text.splitlines():
        if ln.startswith(key + " "):
            row = {}
            for tok in ln.split()[1:]:
                k, _, v = tok.partition("=")
                try:
                    row[k] = float(v)
                except ValueError as exc:
                    raise BenchError(f"unreadable value in: {ln.strip()}") from exc
            rows.append(row)
    if not rows:
        raise BenchError(f"no '{key}' line in the log")
    return rows


def header(env, extra=""):
    """The corner's models, the leaves, the kit cells at the logic's edge and the levels."""
    return "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        extra,
    ])


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# ------------------------------------------------------------------------------------------------ characterisation
DCO_CHAR = """{title}
{header}
.include {root}/blocks/yl_dco.spice
.include {root}/blocks/yl_div.spice
{supplies}
Xbias vdda vss pd vbn yl_bias
Vpd pdin 0 0
Xpd pdin vss vss vddd vddd pd sky130_fd_sc_hd__buf_2
Cw_vbn vbn vss 3f
{code_sources}
Xdco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en dco yl_dco
Cw_dco dco vss 5f
Xobuf vddd vss dco clk_out yl_obuf
Cout clk_out vss 50f
Xdiv vddd vss dco m0 m1 m2 m3 drst div divo yl_div
Xldivo divo vss vss vddd vddd divol sky130_fd_sc_hd__inv_1
Vm0 m0 0 0
Vm1 m1 0 {{vdd}}
Vm2 m2 0 0
Vm3 m3 0 {{vdd}}
{divider}
.options method=trap
.control
set num_threads=1
{runs}
rusage all
.endc
.end
"""

# the range and band choice: plain supplies, the divider held; one 4 fC kick into the ring's first stage at 0.2 ns
# starts it at once (from its operating point, its metastable point, only the solver's rounding starts it)
CHAR_PLAIN = {
    "title": "dco_char: yl_dco on yl_bias at listed codes, for the range and band choice: on plain supplies, the divider held",
    "supplies": "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdd}\nVss vss 0 0",
    "divider": "Vdrst drst 0 {vdd}\nCw_div div vss 5f\n"
               "Ist vss xdco.xring.y0 pwl(0 0 0.2n 0 0.205n 0.8m 0.21n 0)   ; the start kick (a bench stimulus)"}
# loop conditions (R12)
CHAR_LOOP = {
    "title": "dco_char_loop: yl_dco on yl_bias at one code and then the next in loop conditions: the package and the product's\n"
             "* decoupling on every supply pin, the first code in force from the operating point and each later one switched in\n"
             "* by its bits' sources, the divider running at M = 10 into the PFD's input\n"
             "* and the output buffer loaded by 50 fF",
    "divider": "* the divider is held through the operating point (a running TSPC divider has no DC state: the operating point\n"
               "* fails at ff, -40 C) and released at 5 ns\n"
               "Vdrst drsts 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)\n"
               "Xdrst drsts vss vss vddd vddd drst sky130_fd_sc_hd__buf_2\n"
               "Cw_div div vss 5f\n"
               "Xldiv div vss vss vddd vddd divl sky130_fd_sc_hd__inv_1\n"
               "Ist vss xdco.xring.y0 pwl(0 0 0.2n 0 0.205n 0.8m 0.21n 0)   ; the start kick (a bench stimulus)"}

CODE_NAMES = ["r0", "r1", "f0", "f1", "f2", "f3", "f4", "f5", "f6", "b0", "b1", "b2", "b3", "t0", "t1", "t2", "en"]
TRACK_START = 4       # the DAC's tracking code at the start, in MANUAL and through the loop runs (rtl/yl_seq.sv)


def code_vector(rng, band, fine):
    return dict(zip(CODE_NAMES, bits(rng, 2) + bits(fine, 7) + bits(band, 4) + bits(TRACK_START, 3) + [1]))


def code_sources(vdd):
    """Each code bit from a source through a kit buf_2 on vddd, as the logic's cells drive them."""
    src = []
    for n in CODE_NAMES:
        src.append(f"V{n} {n}_d 0 0")
        src.append(f"X{n} {n}_d vss vss vddd vddd {n} sky130_fd_sc_hd__buf_2")
    return "\n".join(src)


def product_decaps():
    """The decoupling instances of blocks/yl_analog.spice, copied as they stand: one network in the product and in
    the characterisation (a missing instance fails)."""
    lines = [ln.split(";")[0].strip() for ln in (ROOT / "blocks" / "yl_analog.spice").read_text().splitlines()
             if ln.startswith(("Xdeca ", "Xdecd "))]
    if len(lines) != 2:
        raise BenchError(f"blocks/yl_analog.spice: {len(lines)} decoupling instances (Xdeca, Xdecd), not 2")
    return "\n".join(lines)


def dco_deck(env, runs, loop_conditions=False):
    vdd = float(env["SIGNOFF_VDD"])
    if loop_conditions:
        parts = dict(CHAR_LOOP, supplies=SUPPLIES.format(vdd=vdd) + "\n" + product_decaps())
    else:
        parts = CHAR_PLAIN
    return DCO_CHAR.format(header=header(env), root=ROOT, code_sources=code_sources(vdd), runs=runs, **parts)


CHAR_READ_S = 6e-9    # short runs read 3 periods from the first rising edge after this (the ring started by a kick at
                      # 0.2 ns, CHAR_PLAIN; from the operating point alone the runs at tt first rose 4 to 10 ns in, and
                      # the DAC and supplies move on for tens of ns: reading from 6 ns keeps the reads near where the
                      # runs from the operating point read them)
CHAR_STOP_S = {(0, 0): 15e-9, (0, 15): 25e-9, (1, 0): 13e-9, (1, 15): 20e-9,   # short runs' length by range and
               (2, 0): 12e-9, (2, 15): 17e-9, (3, 0): 11e-9, (3, 15): 16e-9}   # band: 4 rising edges after
                      # CHAR_READ_S down to 0.8 of the slowest of the three corners (band 0 and 15 at fine 64 read
                      # 588/272, 760/369, 925/467 and 1052/544 MHz in ranges 0 to 3 at ss, 125 C, in the CI run of
                      # 6254e68; tt and ff faster): 6 ns + 4 periods at 470/218, 608/295, 740/374 and 842/435 MHz
CHAR_SWITCH_S = 3e-9  # ... and each later code of a stepped run (one range: band and fine switches) from this long
                      # after its switch (the four band-choice codes read within 0.04 % at tt and 0.25 % at ff of runs
                      # from the operating point, the CI run of 6254e68)
CHAR_STOP_1G_S = 13e-9  # ... and for codes near 1.0 GHz (the band choice, read 944 to 1060 MHz there): down to about
                        # 570 MHz
def dco_char(env, rundir, codes, name, t_stop=None, stepped=False):
    """Frequency (Hz) of the ring's output at each (range, band, fine) in codes, for the range and band choice, at 40
    ps steps (25 points a cycle at 1 GHz, crossings interpolated: a choice of range and band, not a frequency that
    the loop uses), each reading the mean period over 3 cycles from the first rising edge after its start (crossings
    to about 1 ps: 0.1 % of a 1 ns period, below the DAC's unsettled 0.5 to 1.5 % here). Short runs, one a code, each
    read from CHAR_READ_S after its operating point and CHAR_STOP_S by range and band (or t_stop) long; or, stepped,
    one run: the first code in force from the operating point and read from CHAR_READ_S on, each later one switched
    in by its bits' sources when the one before has been read and read from CHAR_SWITCH_S after its switch, for
    codes of one range only (band and fine switches settle within that; a range switch moves the DAC's coarse
    currents, and 3 ns after one the stepped ranges read 0.7 to 5.6 % low at tt against runs from the operating
    point). Read this early, the DAC and the supplies have not settled (0.5% at tt, up to about 1.5%: the review's
    R12): the loop's code comes from dco_char_loop. A run or segment too short for its 4 edges leaves a measure
    failed, or reads past its segment's end: an error."""
    vdd = float(env["SIGNOFF_VDD"])
    vth = vdd / 2
    if not stepped:
        runs = []
        for i, (rng, band, fine) in enumerate(codes):
            runs += code_alters(vdd, (rng, band, fine))
            runs.append(f"tran 40p {t_stop or CHAR_STOP_S[(rng, band)]:.3e} 0 40p")
            runs.append(f"meas tran ta{i} when v(dco)={vth:.4f} rise=1 td={CHAR_READ_S:.3e}")
            runs.append(f"meas tran tb{i} when v(dco)={vth:.4f} rise=4 td={CHAR_READ_S:.3e}")
            runs.append(f"let fhz = 3/(tb{i}-ta{i})")
            runs.append(f"echo \"fdco i={i} r={rng} b={band} f={fine} hz=$&fhz\"")
            runs.append("destroy all")
        rows = parse_values(run_ngspice(dco_deck(env, "\n".join(runs)), rundir, name), "fdco")
        return freq_rows(rows, codes, name)
    if len({c[0] for c in codes}) != 1:
        raise BenchError(f"{name}: a stepped run of codes in more than one range: {codes}")
    seg, t = [], 0.0
    for i, (rng, band, _) in enumerate(codes):
        t_read = t + (CHAR_READ_S if i == 0 else CHAR_SWITCH_S)
        t_end = t_read + (t_stop or CHAR_STOP_S[(rng, band)]) - CHAR_READ_S
        seg.append((t, t_read, t_end))
        t = t_end
    runs = code_alters(vdd, codes[0])
    runs += [f"stop when time > {seg[0][2]:.4e}", f"tran 40p {seg[-1][2]:.4e} 0 40p"]
    for i, code in enumerate(codes[1:], 1):
        runs += code_alters(vdd, code) + ["delete all"]
        if i + 1 < len(codes):
            runs.append(f"stop when time > {seg[i][2]:.4e}")
        runs.append("resume")
    for i, ((rng, band, fine), (_, t_read, _)) in enumerate(zip(codes, seg)):
        runs.append(f"meas tran ta{i} when v(dco)={vth:.4f} rise=1 td={t_read:.4e}")
        runs.append(f"meas tran tb{i} when v(dco)={vth:.4f} rise=4 td={t_read:.4e}")
        runs.append(f"let fhz{i} = 3/(tb{i}-ta{i})")
        runs.append(f"echo \"fdco i={i} r={rng} b={band} f={fine} hz=$&fhz{i} tend=$&tb{i}\"")
    rows = parse_values(run_ngspice(dco_deck(env, "\n".join(runs)), rundir, name), "fdco")
    if len(rows) != len(codes):
        raise BenchError(f"{name}: {len(rows)} of {len(codes)} frequencies measured")
    for row, (_, _, t_end) in zip(rows, seg):
        if not row["tend"] <= t_end:
            raise BenchError(f"{name}: code {row} read past its segment's end {t_end:.4g} s")
    return freq_rows(rows, codes, name)


def freq_rows(rows, codes, name):
    if len(rows) != len(codes):
        raise BenchError(f"{name}: {len(rows)} of {len(codes)} frequencies measured")
    out = {}
    for row in rows:
        if not (1e8 < row["hz"] < 5e9):
            raise BenchError(f"{name}: implausible frequency {row['hz']:.4g} Hz at code {row}")
        out[(int(row["r"]), int(row["b"]), int(row["f"]))] = row["hz"]
    return out


def char_segments(cycles, slow=None):
    """The segments of a stepped loop-condition run, one a code, each read over cycles[i] cycles: (code from, read
    from, read to) in s. The first code is in force from the operating point and read from CHAR_SETTLE_S on; each
    later one is switched in when the one before has been read and is read from CHAR_STEP_SETTLE_S after that; a
    window is slow[i] x (its cycles + 2) at 1.0 GHz (slow 1.15 by default): the reading spans rising edges 2 to
    cycles + 2 after its start, for a code up to 13 % slow (slow[i] - 1)."""
    seg, t = [], 0.0
    for i, n in enumerate(cycles):
        t_read = t + (CHAR_SETTLE_S if i == 0 else CHAR_STEP_SETTLE_S)
        t_end = t_read + (1.15 if slow is None else slow[i]) * (n + 2) / F_TARGET
        seg.append((t, t_read, t_end))
        t = t_end
    return seg


def code_alters(vdd, code):
    return [f"alter V{n} dc = {vdd * v}" for n, v in code_vector(*code).items()]


def fine_alters(vdd, var):
    """Control lines that set the fine code's bit sources from the control vector var (a whole code 0..127)."""
    out = []
    for i in range(7):
        out.append(f"let fb{i} = {vdd}*(floor({var}/{2 ** i}) - 2*floor({var}/{2 ** (i + 1)}))")
        out.append(f"alter Vf{i} dc = $&fb{i}")
    return out


def seg_reads(vth, i, cycles, t_read, code_text):
    half = cycles // 2
    return [f"meas tran tca{i} when v(dco)={vth:.4f} rise=2 td={t_read:.4e}",
            f"meas tran tcm{i} when v(dco)={vth:.4f} rise={half + 2} td={t_read:.4e}",
            f"meas tran tcb{i} when v(dco)={vth:.4f} rise={2 * half + 2} td={t_read:.4e}",
            f"let fhz{i} = {2 * half}/(tcb{i}-tca{i})",
            f"let drift{i} = 100*((tcm{i}-tca{i})/(tcb{i}-tcm{i})-1)",
            f"echo \"fdco i={i} {code_text} hz=$&fhz{i} drift=$&drift{i} tend=$&tcb{i}\""]


def dco_char_loop(env, rundir, rng, band, lo, hi, name, pair=False):
    """Frequencies (Hz) in loop conditions (R12), in one stepped run: the package and decoupling, the divider running;
    fine lo in force from the operating point, then hi, each read over CHAR_SPAN_CYCLES; with pair, then the two codes
    c0 + 1 and c0 (c0 = floor of the line's code for 1.0 GHz less 0.5, worked out in the run from lo's and hi's
    frequencies: the line lies about half an LSB high), each read over CHAR_CYCLES (windows for CHAR_PAIR_SLOW). A code is switched in by its bits'
    sources, in a stopped run, as the logic's cells switch them, when the one before has been read; each is read as
    the mean over its cycles from its settling time (char_segments), with the drift between the first and the second
    half of its cycles, in % (trap, 20 ps steps, crossings interpolated). Returns the rows (fine code, hz, drift) in
    order; with pair also the node voltages at the end of c0 + 1's and c0's segments (run_state): the blocks as each
    code left them."""
    vdd = float(env["SIGNOFF_VDD"])
    vth = vdd / 2
    cycles = [CHAR_SPAN_CYCLES, CHAR_SPAN_CYCLES] + ([CHAR_CYCLES, CHAR_CYCLES] if pair else [])
    seg = char_segments(cycles, [1.15, 1.15] + ([CHAR_PAIR_SLOW] * 2 if pair else []))
    runs = code_alters(vdd, (rng, band, lo))
    runs += [f"stop when time > {seg[1][0]:.4e}", f"tran 20p {seg[-1][2]:.4e}"]
    runs += code_alters(vdd, (rng, band, hi)) + ["delete all"]
    if pair:
        runs += [f"stop when time > {seg[2][0]:.4e}", "resume"]
        runs += seg_reads(vth, 0, cycles[0], seg[0][1], f"r={rng} b={band} f={lo}")
        runs += seg_reads(vth, 1, cycles[1], seg[1][1], f"r={rng} b={band} f={hi}")
        runs += [f"let cline = {lo} + ({F_TARGET:.6e} - fhz0)*{hi - lo}/(fhz1 - fhz0)",
                 "let cpair = floor(cline - 0.5)", "let cpair1 = cpair + 1",
                 "if cpair < 0", "  let cpair = 0", "  let cpair1 = 1", "end",
                 "if cpair > 126", "  let cpair = 126", "  let cpair1 = 127", "end"]
        runs += fine_alters(vdd, "cpair1") + ["delete all", f"stop when time > {seg[3][0]:.4e}", "resume"]
        runs += fine_alters(vdd, "cpair") + ["delete all", "resume"]
        runs += seg_reads(vth, 2, cycles[2], seg[2][1], f"r={rng} b={band} f=$&cpair1")
        runs += seg_reads(vth, 3, cycles[3], seg[3][1], f"r={rng} b={band} f=$&cpair")
        runs += ["set filetype=binary", f"write {name}.raw"]
    else:
        runs += ["resume"]
        runs += seg_reads(vth, 0, cycles[0], seg[0][1], f"r={rng} b={band} f={lo}")
        runs += seg_reads(vth, 1, cycles[1], seg[1][1], f"r={rng} b={band} f={hi}")
    rows = parse_values(run_ngspice(dco_deck(env, "\n".join(runs), True), rundir, name), "fdco")
    if len(rows) != len(cycles):
        raise BenchError(f"{name}: {len(rows)} of {len(cycles)} frequencies measured")
    for row, (_, _, t_end) in zip(rows, seg):
        if not row["tend"] <= t_end:
            raise BenchError(f"{name}: code {row} read past its segment's end {t_end:.4g} s")
        if not (1e8 < row["hz"] < 5e9):
            raise BenchError(f"{name}: implausible frequency {row['hz']:.4g} Hz at code {row}")
    if not pair:
        return rows
    return rows, [run_state(rundir / f"{name}.raw", seg[i][2]) for i in (2, 3)]


STATE_PREFIXES = ("xbias.", "xdco.", "xdeca.", "xdecd.")    # blocks whose state the transistor run starts from
STATE_TOP = ("vdda", "vddd", "vss", "vdda_p", "vddd_p", "vss_p")  # top-level nodes in both decks
STATE_NETS = ("vbn",)                 # top-level in the characterisation deck, inside yl_analog in the loop deck


def run_state(raw_path, t_at=None):
    """The node voltages at the end of a loop-condition run (or at its last point at or before t_at: the end of a
    code's segment), for the blocks that the transistor run starts from: bias, DAC and ring (their filter's 0.5 us
    would otherwise take the run), decoupling and supplies."""
    from measure import raw
    plot = raw.read_raw(raw_path)
    i_at = -1
    if t_at is not None:
        i_at = int(np.searchsorted(plot.time, t_at, side="right")) - 1
        if i_at < 0 or plot.time[-1] < t_at - 1e-9:
            raise BenchError(f"{raw_path}: no point near {t_at:.4g} s (the run spans {plot.time[0]:.4g} to "
                             f"{plot.time[-1]:.4g} s)")
    state = {}
    for name in plot.names[1:]:
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        node = node.lower()
        if "#" in node:
            continue
        if node.startswith(STATE_PREFIXES) or node in STATE_TOP or node in STATE_NETS:
            state[node] = float(plot.vector(name)[i_at])
    missing = [n for n in ("xdco.xdac.vbf", "xdco.vsn", "vbn", "vdda") if n not in state]
    if missing:
        raise BenchError(f"{raw_path}: no final voltage of {', '.join(missing)}")
    return state


def find_code(env, rundir, preset=True):
    """Range, band and fine for 1.0 GHz, and K_DCO there; the logic's band search does this in a later issue. Range
    and band from short runs (dco_char). K_DCO from a loop-condition run (dco_char_loop) stepped from f_est - CHAR_SPAN
    to f_est + CHAR_SPAN; the straight line through those two puts 1.0 GHz about half a fine LSB high, since the fine
    law curves (R17: its gain falls by about 0.6 % a code), so it only picks the two codes about 1.0 GHz. With preset
    (the loop bench), the same run goes on to those two codes, c0 + 1 then c0, the two that the sigma-delta toggles
    between: the code for 1.0 GHz with its fraction (interpolated between them, the integrator's preset), and the
    transistor run's stated start, the blocks' node voltages as the segment at the preset's whole part left them.
    Without preset (the model bench, whose model takes the law as a line), the line's estimate."""
    f1 = dco_char(env, rundir, [(r, b, 64) for r in range(4) for b in (0, 15)], "dco_char_ranges")
    # the range whose bands at mid fine bracket 1.0 GHz most centrally (geometric)
    best = None
    for r in range(4):
        hi, lo = f1[(r, 0, 64)], f1[(r, 15, 64)]
        if lo < F_TARGET < hi:
            margin = min(math.log(hi / F_TARGET), math.log(F_TARGET / lo))
            if best is None or margin > best[0]:
                best = (margin, r)
    if best is None:
        raise BenchError("no range brackets 1.0 GHz at mid fine: " + repr(f1))
    rng = best[1]
    # 1/f is near linear in the band's capacitance: estimate the band, then measure it and its neighbours
    inv0, inv15 = 1 / f1[(rng, 0, 64)], 1 / f1[(rng, 15, 64)]
    b_est = round(15 * (1 / F_TARGET - inv0) / (inv15 - inv0))
    near = sorted({min(15, max(0, b_est + d)) for d in (-1, 0, 1)})
    f2 = dco_char(env, rundir, [(rng, b, 64) for b in near] + [(rng, near[len(near) // 2], 64 + CHAR_SPAN)],
                  "dco_char_bands", CHAR_STOP_1G_S, stepped=True)
    f2.update({k: v for k, v in f1.items() if k[0] == rng})
    band = min(near, key=lambda b: abs(f2[(rng, b, 64)] - F_TARGET))
    mid = near[len(near) // 2]             # K from the middle band, scaled to the chosen one (K ~ f)
    k_est = (f2[(rng, mid, 64 + CHAR_SPAN)] - f2[(rng, mid, 64)]) / CHAR_SPAN * f2[(rng, band, 64)] / f2[(rng, mid, 64)]
    if k_est <= 0:
        raise BenchError(f"fine code does not raise the frequency: K = {k_est:.4g} Hz/LSB (short runs)")
    f_est = round(64 + (F_TARGET - f2[(rng, band, 64)]) / k_est)
    lo, hi = f_est - CHAR_SPAN, f_est + CHAR_SPAN
    if lo < 0 or hi > 127:
        raise BenchError(f"1.0 GHz needs fine near {f_est} in range {rng} band {band}: too near the end")
    res = dco_char_loop(env, rundir, rng, band, lo, hi, "dco_char_loop", pair=preset)
    rows, states = res if preset else (res, None)
    f_lo, f_hi = rows[0]["hz"], rows[1]["hz"]
    k_hz = (f_hi - f_lo) / (hi - lo)
    if k_hz <= 0:
        raise BenchError(f"fine code does not raise the frequency: K = {k_hz:.4g} Hz/LSB (loop conditions)")
    fine_line = lo + (F_TARGET - f_lo) / k_hz   # the straight line's code for 1.0 GHz (about half an LSB high)
    out = {"range": rng, "band": band, "kdco_hz": k_hz, "f_lo_hz": f_lo, "fine_lo": lo, "fine_line": fine_line,
           "short_error_pct": 100 * (f2[(rng, band, 64)] + k_hz * (lo - 64) - f_lo) / f_lo,
           "band_span_hz": (f1[(rng, 0, 64)], f1[(rng, 15, 64)]), "ranges_hz": [f1[(r, 0, 64)] for r in range(4)]}
    state = None
    fine_x = fine_line
    if preset:
        c1, c0 = int(rows[2]["f"]), int(rows[3]["f"])
        if c1 != c0 + 1 or abs(c0 - math.floor(fine_line - 0.5)) > 1 or not 8 <= c0 <= 118:
            raise BenchError(f"the loop-condition run measured fine {c1} and {c0}: not the pair below and above "
                             f"{fine_line:.3f} - 0.5, or too near the end")
        fine_x, floor_code = preset_code(c0, rows[3]["hz"], rows[2]["hz"])
        state = states[1] if floor_code == c0 else states[0]
        out.update({"f_c0_hz": rows[3]["hz"], "f_c1_hz": rows[2]["hz"], "fine_c0": c0, "state_code": floor_code})
    fine = round(fine_x)
    if not 8 <= fine <= 119:
        raise BenchError(f"1.0 GHz needs fine {fine} in range {rng} band {band}: too near the end")
    out.update({"fine": fine, "fine_x": fine_x, "state": state, "drift_pct": max(abs(r["drift"]) for r in rows)})
    return out


def preset_code(c0, f_c0, f_c1, f_target=F_TARGET):
    """The fine code for f_target with its fraction, interpolated between the two adjacent codes c0 and c0 + 1 that
    the loop-condition run measured (f_c0 and f_c1, Hz), and the code whose segment's state starts the transistor
    run: the preset's whole part, c0 + 1 when the code is at or above it, else c0 (also below c0, the nearer measured
    code). Outside the pair the local line is used up to half an LSB (the law's curvature moves that by under 0.01
    LSB); further out, or a pair that does not rise, fails."""
    step = f_c1 - f_c0
    if not step > 0:
        raise BenchError(f"fine {c0} to {c0 + 1}: the frequency does not rise ({f_c0:.6g} to {f_c1:.6g} Hz)")
    x = c0 + (f_target - f_c0) / step
    if not c0 - 0.5 <= x <= c0 + 1.5:
        raise BenchError(f"the code for {f_target:.4g} Hz is {x:.3f}, more than half an LSB outside the measured "
                         f"pair {c0}, {c0 + 1}")
    return x, (c0 + 1 if x >= c0 + 1 else c0)


TDC_CHAR = """tdc_char: yl_tdc with constant intervals near the locked one, ref through yl_refbuf from the crystal's 1 ns edges,
* div through a kit buf_2 (a stage like the divider's output flop), loaded by the logic's input cells
{header}
.include {root}/blocks/yl_tdc.spice
Vddd vddd 0 {{vdd}}
Vref refs 0 pulse(0 {{vdd}} 1n 1n 1n 9n 20n)
Rref refs ref_in 50
Xrefbuf vddd 0 ref_in ref yl_refbuf
Cw_ref ref 0 6f
Vdiv divs 0 pwl({div_pwl})
Rdiv divs divi 50
Xdivbuf divi 0 0 vddd vddd div sky130_fd_sc_hd__buf_2
Cw_div div 0 5f
Vrst rsts 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.2n 0)
Xrst rsts 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
Xtdc vddd 0 ref div rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_tdc
{loads}
* trap; steps of at most 500 ps, as the tdc bench: the solver's error control takes steps of a few ps on every edge
* and while the ring runs, and between the events only the strobe's one-shot moves (20 ps steps throughout cost 4x)
.options method=trap
.tran 0.5n {tstop} 0 500p
.control
set num_threads=1
run
{reads}
rusage all
.endc
.end
"""

TDC_OUTS = ["sign"] + [f"ph{i}" for i in range(7)] + [f"c{i}" for i in range(6)] + ["h"]
TDC_CHAR_A = 0.75e-9  # s, div source edge after the reference source's edge (1 ns edges: the reference buffer
                      # switches about 0.5 ns into it): about 0.2 ns at the TDC's inputs, near the locked 0.1-0.3 ns
TDC_CHAR_B = 1.75e-9  # s, 1 ns longer (about 20 to 28 LSB more)
TDC_CHAR_N = 4        # pulses read at each: the mean of N first-order shaped readings is within 1/N LSB


def tdc_char(env, rundir):
    """The TDC near the locked pulse length (R15), from yl_tdc at two constant intervals: N pulses at A, then N at B
    (a first reading before them is the phase they start from). The intervals are measured where the loop's reference
    shift reads them (crossings of vdd/2 at the TDC's inputs ref and div); D is the decoded pulse length (measure.tdc:
    the phase advance of the gated ring, first-order shaped, so the mean of N pulses is within 1/N LSB). Returns
    (LSB in s, the interval at which the mean D equals PHOFF: where the loop locks, e = D - PHOFF = 0, in s, figures)."""
    from measure import tdc as tdcdec
    intervals = [TDC_CHAR_A] * (TDC_CHAR_N + 1) + [TDC_CHAR_B] * TDC_CHAR_N
    vth = float(env["SIGNOFF_VDD"]) / 2
    pwl = ["0 0"]
    for k, dt in enumerate(intervals):
        t = 1e-9 + k * T_REF + dt
        pwl += [f"{t:.4e} 0", f"{t + 100e-12:.4e} {{vdd}}", f"{t + 9.9e-9:.4e} {{vdd}}", f"{t + 10e-9:.4e} 0"]
    loads = "\n".join(f"Xl{n} {n} 0 0 vddd vddd {n}_l sky130_fd_sc_hd__inv_1" for n in TDC_OUTS)
    reads = []
    for k in range(len(intervals)):
        t = 1e-9 + k * T_REF + 19e-9
        for n in TDC_OUTS:
            reads.append(f"meas tran m{k}_{n} find v({n}) at={t:.4e}")   # one name a reading: none reused
        reads.append(f"meas tran tr{k} when v(ref)={vth:.4f} rise={k + 1}")
        reads.append(f"meas tran tv{k} when v(div)={vth:.4f} rise={k + 1}")
        reads.append(f"let iv{k} = tv{k} - tr{k}")
        reads.append(f"echo \"tdcread k={k} iv=$&iv{k} " + " ".join(f"{n}=$&m{k}_{n}" for n in TDC_OUTS) + "\"")
    deck = TDC_CHAR.format(header=header(env), root=ROOT, div_pwl=" ".join(pwl), loads=loads,
                           tstop=f"{1e-9 + len(intervals) * T_REF:.4e}", reads="\n".join(reads))
    rows = parse_values(run_ngspice(deck, rundir, "tdc_char"), "tdcread")
    if len(rows) != len(intervals):
        raise BenchError(f"tdc_char: {len(rows)} readings, not {len(intervals)}")
    vdd = float(env["SIGNOFF_VDD"])
    phases = []
    for row in rows:
        b = {n: int(row[n] > vdd / 2) for n in TDC_OUTS}
        if not b["sign"]:
            raise BenchError(f"tdc_char: reading {int(row['k'])} has sign 0 with the reference first")
        try:
            phases.append(tdcdec.phase([b[f"ph{i}"] for i in range(7)], [b[f"c{i}"] for i in range(6)], b["h"]))
        except tdcdec.TdcError as exc:
            raise BenchError(f"tdc_char: reading {int(row['k'])} does not decode: {exc}") from exc
    return tdc_lock_point([row["iv"] for row in rows], tdcdec.pulse_lengths(phases), TDC_CHAR_N)


def tdc_lock_point(iv, d, n, phoff=PHOFF):
    """From 2n + 1 readings (the first the phase they start from; n at interval A, then n at B): iv[k] the interval of
    cycle k (s), d[k - 1] the decoded pulse length of cycle k (LSB). Returns (LSB in s, the interval at which the mean
    D equals phoff, figures). Intervals and lengths must both grow from A to B."""
    if len(iv) != 2 * n + 1 or len(d) != 2 * n:
        raise BenchError(f"tdc_char: {len(iv)} intervals and {len(d)} pulse lengths for n = {n}")
    t_a, t_b = float(np.mean(iv[1:n + 1])), float(np.mean(iv[n + 1:]))
    d_a, d_b = float(np.mean(d[:n])), float(np.mean(d[n:2 * n]))
    if not (t_b > t_a > 0 and d_b > d_a > 0):
        raise BenchError(f"tdc_char: intervals {t_a:.4g}, {t_b:.4g} s and pulse lengths {list(d)} out of order")
    lsb = (t_b - t_a) / (d_b - d_a)
    lock = t_a + (phoff - d_a) * lsb
    return lsb, lock, {"tdc_char_a_ps": t_a * 1e12, "tdc_char_d_a": d_a, "tdc_char_b_ps": t_b * 1e12,
                       "tdc_char_d_b": d_b}


# ------------------------------------------------------------------------------------------------------ divider
DIV_CHAR = """div_char: yl_div from a 1 GHz clock through 50 ohm, M = 10, released before the first clock edge
{header}
.include {root}/blocks/yl_div.spice
Vddd vddd 0 {{vdd}}
Vclk clks 0 pulse(0 {{vdd}} 2n 60p 60p 0.44n 1n)
Rclk clks clk 50
Xdiv vddd 0 clk m0 m1 m2 m3 rst out outl yl_div
Vm0 m0 0 0
Vm1 m1 0 {{vdd}}
Vm2 m2 0 0
Vm3 m3 0 {{vdd}}
Vrst rsts 0 pwl(0 {{vdd}} 1.4n {{vdd}} 1.5n 0)
Xrst rsts 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
Cw_out out 0 5f
Xl out 0 0 vddd vddd outk sky130_fd_sc_hd__inv_1
Xll outl 0 0 vddd vddd outlk sky130_fd_sc_hd__inv_1
.options method=trap
.tran 20p 45n
.control
set num_threads=1
run
meas tran td1 trig v(clk) val={vth} rise=19 targ v(out) val={vth} rise=1
meas tran td2 trig v(clk) val={vth} rise=39 targ v(out) val={vth} rise=2
echo "divchar td1=$&td1 td2=$&td2"
rusage all
.endc
.end
"""


def div_char(env, rundir):
    """The divider's delay (s) from the DCO edge that makes its output edge; its first edge after the restart comes
    on clock edge 2 M - 1 and the next 2 M later (blocks/yl_div.spice): both are measured and must agree."""
    vth = float(env["SIGNOFF_VDD"]) / 2
    deck = DIV_CHAR.format(header=header(env), root=ROOT, vth=f"{vth:.4f}")
    row = parse_values(run_ngspice(deck, rundir, "div_char"), "divchar")[0]
    td1, td2 = row["td1"], row["td2"]
    if not (0 < td1 < 1.5e-9 and abs(td2 - td1) < 20e-12):
        raise BenchError(f"div_char: delays {td1:.4g} s and {td2:.4g} s: the first edge is not on clock edge 19")
    return td1


# ------------------------------------------------------------------------------------------------ the logic's edge
# the logic's vectors (tb/yl_cosim.sv: the first node in a bracket is the vector's top bit)
COS_IN = ["clk", "divo", "ph6", "ph5", "ph4", "ph3", "ph2", "ph1", "ph0", "c5", "c4", "c3", "c2", "c1", "c0", "h",
          "sign"]
COS_OUT = ["r1", "r0", "b3", "b2", "b1", "b0", "f6", "f5", "f4", "f3", "f2", "f1", "f0", "m3", "m2", "m1", "m0",
           "pd", "ring_en", "tdc_rst", "div_rst", "lock", "lol", "e_valid",
           "e7", "e6", "e5", "e4", "e3", "e2", "e1", "e0"]
TO_ANALOG = COS_OUT[:21]            # inputs of the analog part, each driven by a kit inv_1 on vddd
OBSERVED = COS_OUT[21:]             # lock, lol and e: observed only (bridged to nodes named NAME_o)
FROM_ANALOG = COS_IN[1:]            # outputs of the analog part, each loaded by a kit inv_1 on vddd


def compile_logic(rundir):
    """Icarus build of the co-simulation top for d_cosim (ivlng)."""
    vvp = rundir / "yl_cosim.vvp"
    srcs = [str(ROOT / "tb" / "yl_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    proc = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "yl_cosim", "-o", str(vvp)] + srcs,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not vvp.exists():
        raise BenchError("iverilog failed: " + proc.stdout.decode(errors="replace")[-2000:])
    return vvp


def logic_edge(vdd, vvp, preset):
    """The logic in d_cosim behind XSPICE bridges, with its edge cells: the clock inverter (inv_2), an inv_1 loading
    each analog output and an inv_1 driving each analog input (the logic's own first and last gates); the digital
    side inverts once more so that the co-simulated top sees and drives the true levels."""
    lines = ["Xclk refo vss vss vddd vddd clk sky130_fd_sc_hd__inv_2",
             "Cw_clk clk vss 5f                 ; wire: 40 um to the logic's clock pin"]
    lines += [f"Xi_{n} {n} vss vss vddd vddd {n}_k sky130_fd_sc_hd__inv_1" for n in FROM_ANALOG]
    lines += [f"Xo_{n} {n}_l vss vss vddd vddd {n} sky130_fd_sc_hd__inv_1" for n in TO_ANALOG]
    # the tracking code t: the logic holds it at TRACK_START in MANUAL (it moves only in LOCKED), and the
    # co-simulation's output vector is full (32 bits), so a kit tie cell on vddd stands for those constant outputs
    assert bits(TRACK_START, 3) == [0, 0, 1]
    lines += ["Xtie1 vss vss vddd vddd t2 t1 sky130_fd_sc_hd__conb_1     ; HI: t2 = 1, LO: t1 = 0",
              "Xtie0 vss vss vddd vddd t_nc t0 sky130_fd_sc_hd__conb_1   ; LO: t0 = 0 (t = 4)",
              "Cw_t_nc t_nc vss 1f"]
    adc_in = ["clk"] + [f"{n}_k" for n in FROM_ANALOG]
    adc_out = ["d_clk"] + [f"dn_{n}" for n in FROM_ANALOG]
    lines.append(f"aadc [{' '.join(adc_in)}] [{' '.join(adc_out)}] adc_in")
    lines.append(f".model adc_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p)")
    lines += [f"ai_{n} dn_{n} d_{n} dinv" for n in FROM_ANALOG]
    lines += [f"ao_{n} d_{n} dn_{n} dinv" for n in TO_ANALOG]
    lines.append(".model dinv d_inverter(rise_delay=1p fall_delay=1p)")
    args = [str(vvp)] + [f"+{k}={v}" for k, v in preset.items()]
    lines.append(f"acos [{' '.join('d_' + n for n in COS_IN)}] [{' '.join('d_' + n for n in COS_OUT)}] logic")
    lines.append(".model logic d_cosim simulation=\"ivlng\" delay=400p sim_args=["
                 + " ".join(f'"{a}"' for a in args) + "]")
    dac_in = [f"dn_{n}" for n in TO_ANALOG] + [f"d_{n}" for n in OBSERVED]
    dac_out = [f"{n}_l" for n in TO_ANALOG] + [f"{n}_o" for n in OBSERVED]
    lines.append(f"adac [{' '.join(dac_in)}] [{' '.join(dac_out)}] dac_out")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)")
    return "\n".join(lines)


def preset_args(code, fine, frac, kp, ki, release_ps=1):
    return {"range": code["range"], "band": code["band"], "fine": fine, "frac": frac, "sdm": 0, "sdm_en": 1,
            "kp": kp, "ki": ki, "phoff": PHOFF, "m": N_DIV // 2, "boot": 1, "release": release_ps}


# --------------------------------------------------------------------------------------------------------- decks
SUPPLIES = """* supplies: ideal sources behind the package, 1 nH and 1 ohm on each pin (vdda, vddd, vss)
Vdda_s vdda_s 0 {vdd}
Lpa vdda_s vdda_p 1n
Rpa vdda_p vdda 1
Vddd_s vddd_s 0 {vdd}
Lpd vddd_s vddd_p 1n
Rpd vddd_p vddd 1
Lps 0 vss_p 1n
Rps vss_p vss 1"""

REF_STEPPED = """* reference: the crystal oscillator's CMOS clock, 50 ohm, 1 ns edges; the bench switches from ra to rb (every edge
* {step_ps} ps later) while both are low, {settle_cycles} cycles after the lock detector rises: a +{step_ps} ps step
Vra ra 0 pwl({ra})
Vrb rb 0 pwl({rb})
Vsel sel 0 0
Bref refs 0 V = v(sel) > 0.5 ? v(rb) : v(ra)
Rref refs ref_in 50"""

REF_PLAIN = """* reference: the crystal oscillator's CMOS clock, 50 ohm, 1 ns edges
Vra refs 0 pwl({ra})
Rref refs ref_in 50"""

CONTROL_TO_LOCK = """.control
set num_threads=1
set xtrtol=7
set filetype=binary
* run to lock; then {settle_cycles} cycles more to a point where both references are low; {step_text}
stop when v(lock_o) > {vth}
run
let tnow = time[length(time) - 1]
if tnow < {tstop_lock}
  echo "loop_event lock_s=$&tnow"
  let tsw = {t0} + {tref} * ceil((tnow + {settle_cycles} * {tref} - {t0} - {t_quiet}) / {tref}) + {t_quiet}
  let tend = tsw + {after_cycles} * {tref} + 0.5 * {tref}
  echo "loop_event switch_s=$&tsw end_s=$&tend"
  delete all
  stop when time > tsw
  resume
{step_lines}
.endc"""

REF_ALIGNED = """* reference: the crystal oscillator's CMOS clock, 50 ohm, 1 ns edges, every edge at t0 + k T + v(sh) ns; the bench
* sets sh while the reference is high: once before any reading acts, so that the edges after it meet the divider at
* its locked place, and once after the window, the stated phase step (see CONTROL_ALIGN)
Vsh sh 0 0
Bref refs 0 V = {vdd} * u({x}) * max(0, min(1, min(({ph}) / 1n, (11n - ({ph})) / 1n)))
Rref refs ref_in 50"""

# the transistor run: to TR_ALIGN_AT; the dividers' first edge after their release (the first rising crossing after
# 52 ns: the logic leaves reset at 5 ns, takes its start at the next clk edge near 11 ns and releases the dividers
# at the reference edge near 61 ns) and the reference edge nearest it; the reference's shift; then to the step, the
# reference TR_PHASE_ERROR_LSB TDC LSB earlier from the next edge on; then to the end
CONTROL_ALIGN = """.control
set num_threads=1
set xtrtol=7
set filetype=binary
stop when time > {t_alter}
run
meas tran t1 when v(xip.div)={vth} rise=1 td=52n
let tdr = t1 - 10n
meas tran tref1 when v(refo)={vth} rise=1 td=$&tdr
let shv = (t1 - tref1 - ({target})) * 1e9
echo "loop_event first_div_s=$&t1 ref_s=$&tref1 shift_ns=$&shv"
if abs(shv) > 2
  echo "loop_event bad_shift_ns=$&shv"
  let shv = 0
end
alter vsh dc = $&shv
delete all
stop when time > {t_step}
resume
let shstep = shv - {step_ns}
echo "loop_event step_s={t_step} step_ns={step_ns}"
alter vsh dc = $&shstep
delete all
resume
write loop.raw
rusage all
.endc"""

CONTROL_FIXED = """.control
set num_threads=1
set xtrtol=7
set filetype=binary
run
write loop.raw
.endc"""

# trap, at most {tstep} a step; KLU; the SPICE default trtol = 7 in place of the 1 that XSPICE sets by default (the
# step is bounded anyway, and edges are read from interpolated crossings)
TRAN = """.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}{uic}
.save {saves}"""

FULL_DECK = """yerlock loop: the whole PLL on transistors at N = {n_div} ({corner}), logic in d_cosim
{header}
{includes}
{supplies}
{ref}
* the IP; clk_out drives the SoC's 50 fF, on chip, so returned to the IP's vss (returned to the ideal ground, each
* 1 GHz edge's current closed through the package's 1 nH and rang: 11 % more time points, twice the rejected ones)
Xip vdda vddd vss ref_in clk_out refo divo pd ring_en r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 m0 m1 m2 m3 tdc_rst
+ div_rst sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_analog
Cload clk_out vss 50f
{edge}
{tran}
{control}
.end
"""

SETTLE_DECK = """yerlock loop, settling run ({corner}): behavioural oscillator and dividers fitted at the corner; reference buffer,
* PFD, gated ring, counter and the logic's edge cells on transistors; logic in d_cosim
{header}
.include {root}/blocks/yl_tdc.spice
.include {dcodiv}
{supplies}
* no decoupling here: vdda feeds nothing in this run (the oscillator is behavioural), and with the product's damped
* decoupling on the supplies the operating point failed at tt and ff in the CI run (docs/design-notes.md); the
* transistor run has the product's network
{ref}
Xref vddd vss ref_in refo yl_refbuf
Cw_ref refo vss 6f
Xosc vdda vss r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 ring_en div_rst div divo yl_dcodiv
Cw_div div vss 5f
Cw_divo divo vss 4f
Xtdc vddd vss refo div tdc_rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_tdc
* the bias and DAC inputs (pd, m) are driven as in the loop and load their kit cells only
Cpd pd vss 2f
Cm0 m0 vss 2f
Cm1 m1 vss 2f
Cm2 m2 vss 2f
Cm3 m3 vss 2f
{edge}
{tran}
{control}
.end
"""


def ref_pwl(vdd, n_cycles, shift_s=0.0):
    pts = ["0 0"]
    for k in range(n_cycles + 1):
        t = T_REF_START + k * T_REF + shift_s
        pts += [f"{t:.6e} 0", f"{t + 1e-9:.6e} {vdd}", f"{t + 10e-9:.6e} {vdd}", f"{t + 11e-9:.6e} 0"]
    return " ".join(pts)


def saves_for(full):
    sv = ["v(ref_in)", "v(refo)", "v(div)" if not full else "v(xip.div)", "v(clk)", "v(vdda_s)", "v(vddd_s)",
          "i(vdda_s)", "i(vddd_s)", "v(vdda)", "v(vddd)"]
    sv += ["v(xip.en)", "v(xip.st)", "v(xip.dco)", "v(clk_out)"] if full else ["v(en)", "v(st)"]
    sv += [f"v({n}_o)" for n in OBSERVED] + [f"v({n})" for n in TO_ANALOG[:13] + FROM_ANALOG] + ["v(divo_k)"]
    return " ".join(sv)


def to_lock_control(vdd, settle_cycles, after_cycles, step, n_cycles=None):
    """Run to lock and settle_cycles more; with step, switch to the stepped reference and run after_cycles more."""
    if step:
        step_text = f"+{STEP_PS} ps reference step; {after_cycles} cycles more"
        step_lines = "\n".join(["  alter vsel dc = 1", "  delete all", "  stop when time > tend", "  resume",
                                 "else", '  echo "loop_event no_lock_s=$&tnow"', "end", "write loop.raw"])
    else:
        step_text = "no step"
        step_lines = "\n".join(["else", '  echo "loop_event no_lock_s=$&tnow"', "end", "write loop.raw"])
    return CONTROL_TO_LOCK.format(
        settle_cycles=settle_cycles, after_cycles=after_cycles if step else 0, vth=f"{vdd / 2:.4f}",
        t0=f"{T_REF_START:.6e}", tref=f"{T_REF:.6e}", t_quiet="15e-9", step_text=step_text, step_lines=step_lines,
        tstop_lock=f"{T_REF_START + ((n_cycles or N_CYCLES) - settle_cycles - after_cycles - 2) * T_REF:.6e}")


def stepped_ref(vdd):
    return REF_STEPPED.format(step_ps=STEP_PS, settle_cycles=SETTLE_CYCLES, ra=ref_pwl(vdd, N_CYCLES),
                              rb=ref_pwl(vdd, N_CYCLES, STEP_PS * 1e-12))


def start_state(state, preset, vdd):
    """.ic lines of the transistor run's stated start: the bias, DAC, ring and decoupling nodes and the supplies as a
    loop-condition run at this corner left them (dco_char_loop), and the code nets at the preset code's levels.
    Every other node starts at 0 V and settles under the logic's reset (dividers, PFD, gated ring and counter held)
    long before the dividers are released."""
    lines = []
    for node, v in sorted(state.items()):
        lines.append(f".ic v({node if node in STATE_TOP else 'xip.' + node})={v:.6g}")
    code = code_vector(preset["range"], preset["band"], preset["fine"])
    for n in CODE_NAMES[:-1]:
        lines.append(f".ic v({n})={vdd * code[n]:.4g}")
    # the logic's control nets at their reset levels: bias on, ring on, TDC and dividers held, M = N / 2
    held = {"pd": 0, "ring_en": 1, "tdc_rst": 1, "div_rst": 1}
    held.update({f"m{i}": b for i, b in enumerate(bits(preset["m"], 4))})
    for n, b in held.items():
        lines.append(f".ic v({n})={vdd * b:.4g}")
    return "\n".join(lines)


def aligned_ref(vdd):
    x = f"(time - v(sh) * 1e-9 - {T_REF_START:.4e})"
    ph = f"({x} - {T_REF:.4e} * floor({x} / {T_REF:.4e}))"
    return REF_ALIGNED.format(vdd=vdd, x=x, ph=ph)


def full_deck(env, vvp, preset, n_cycles=None, state=None, target_s=None, step_s=None):
    """The whole loop on transistors: to lock and on (n_cycles None), or a fixed number of reference cycles. With a
    state (run_state), the run starts from it (uic) instead of from an operating point: the operating point of the
    whole deck does not converge at ff, -40 C (gmin and source stepping fail; docs/design-notes.md). With target_s
    (divider edge minus reference edge, s) and step_s (s), the reference is shifted once after the dividers' first
    edge so that the edges after it meet the divider at target_s, and once more at TR_STEP_AT, step_s earlier (the
    stated phase step); the run then ends with the divider edge of the STEP_CYCLES-th cycle from the step
    (CONTROL_ALIGN; n_cycles is not read)."""
    vdd = float(env["SIGNOFF_VDD"])
    vth = f"{vdd / 2:.4f}"
    includes = "\n".join(f".include {ROOT}/blocks/{lv}.spice" for lv in ("yl_dco", "yl_tdc", "yl_div", "yl_analog"))
    if target_s is None and n_cycles is None:
        ref, tstop = stepped_ref(vdd), T_REF_START + N_CYCLES * T_REF
        control = to_lock_control(vdd, SETTLE_CYCLES, AFTER_CYCLES, True)
    elif target_s is not None:
        ref = aligned_ref(vdd)
        control = CONTROL_ALIGN.format(vth=vth, target=f"{target_s:.5e}", t_alter=f"{TR_ALIGN_AT:.4e}",
                                       t_step=f"{TR_STEP_AT:.4e}", step_ns=f"{step_s * 1e9:.6f}")
        # the last compared reference edge (at most 2 ns of alignment late), its divider edge (under 1 ns after it)
        tstop = T_REF_START + (TR_STEP_CYCLE + STEP_CYCLES - 1) * T_REF + 5e-9
    else:
        ref, control = REF_PLAIN.format(ra=ref_pwl(vdd, n_cycles + 1)), CONTROL_FIXED
        tstop = T_REF_START + n_cycles * T_REF + 15e-9
    tran = TRAN.format(tstep="20p", tstop=f"{tstop:.6e}", uic=" uic" if state else "", saves=saves_for(True))
    if state:
        tran = start_state(state, preset, vdd) + "\n" + tran
    return FULL_DECK.format(
        n_div=N_DIV, corner=env["SIGNOFF_CORNER"], header=header(env), includes=includes,
        supplies=SUPPLIES.format(vdd=vdd), ref=ref, edge=logic_edge(vdd, vvp, preset), tran=tran, control=control)


def settle_deck(env, vvp, preset, dcodiv):
    vdd = float(env["SIGNOFF_VDD"])
    return SETTLE_DECK.format(
        corner=env["SIGNOFF_CORNER"], header=header(env), root=ROOT, dcodiv=dcodiv, supplies=SUPPLIES.format(vdd=vdd),
        ref=stepped_ref(vdd), edge=logic_edge(vdd, vvp, preset),
        tran=TRAN.format(tstep=SETTLE_STEP, tstop=f"{T_REF_START + N_SETTLE * T_REF:.6e}", uic="",
                         saves=saves_for(False)),
        control=to_lock_control(vdd, SETTLE_HOLD, 0, False, N_SETTLE))


def dcodiv_file(rundir, code, t_div, vdd):
    """behav/yl_dcodiv_behav.spice with its defaults set to this corner's fit: the law through the measured range
    ratios, the band span of the chosen range, and f and K_DCO at the chosen band; the divider's measured delay."""
    r, b = code["range"], code["band"]
    k = code["kdco_hz"]
    a = code["f_lo_hz"] - code["fine_lo"] * k  # f = a (1 + kf fine) in the chosen band, through the loop-condition runs
    f_b0, f_b15 = code["band_span_hz"]
    kb = (f_b0 / f_b15 - 1) / 15
    rm = [code["ranges_hz"][i] / code["ranges_hz"][0] for i in range(4)]
    fit = {"fzero": a * (1 + kb * b) / rm[r], "kb": kb, "kf": k / a, "rm1": rm[1], "rm2": rm[2], "rm3": rm[3],
           "ndiv": N_DIV, "tdiv": t_div, "vhi": vdd}
    text = (ROOT / "behav" / "yl_dcodiv_behav.spice").read_text()
    for key, val in fit.items():
        text, n = re.subn(rf"(\b{key}=)[^\s]+", rf"\g<1>{val:.6g}", text, count=1)
        if n != 1:
            raise BenchError(f"behav/yl_dcodiv_behav.spice has no parameter {key}")
    path = rundir / "yl_dcodiv_fit.spice"
    path.write_text(text)
    return path, fit


# ------------------------------------------------------------------------------------------------------- figures
def loop_events(log_text, need=None):
    """The events that a deck's control block echoed (lines 'loop_event k=v ...'): by default the lock, switch and
    end times of a run to lock; else the keys in need."""
    ev = {}
    for row in parse_values(log_text, "loop_event"):
        ev.update(row)
    if need is not None:
        if not set(need) <= ev.keys():
            raise BenchError(f"the deck's events are incomplete: {ev}")
    elif not ("no_lock_s" in ev or {"lock_s", "switch_s", "end_s"} <= ev.keys()):
        raise BenchError(f"the deck's events are incomplete: {ev}")
    return ev


def read_codes(plot, t_s, vth):
    """fine code and e at the given times (the logic's outputs, read 2 ns after its clock edge)."""
    idx = np.searchsorted(plot.time, t_s)
    fine = sum((plot.vector(f"v(f{i})")[idx] > vth).astype(int) << i for i in range(7))
    e = sum((plot.vector(f"v(e{i}_o)")[idx] > vth).astype(int) << i for i in range(8))
    valid = plot.vector("v(e_valid_o)")[idx] > vth
    return fine, np.where(e > 127, e - 256, e), valid


def to_lock_figures(plot, vdd, ev, div_name, out_name=None):
    """Lock, edge counts and (with an output) TIE, spur and power of a run that went to lock and on (to a step, or
    to the end of the settling run's window). locked = 1 when the lock detector rose, held to that point, and the
    divider (and output) counted 64 (and 1280) edges over the 64 reference cycles before it (fewer when the run
    holds fewer)."""
    from measure import edges, tie, spur, lockcount, power
    t = plot.time
    vth = vdd / 2
    res = {}
    if "no_lock_s" in ev:
        return {"locked": 0, "lock_cycle": -1}, None
    ref = edges.edge_times(t, plot.vector("v(refo)"), vth, "rising", hysteresis=0.2 * vdd)
    div = edges.edge_times(t, plot.vector(div_name), vth, "rising", hysteresis=0.2 * vdd)
    t_lock, t_sw = ev["lock_s"], ev["switch_s"]
    # the first reference edge after the step, or (a run that ends with its window) the last edge of the run
    ks = min(int(np.searchsorted(ref, t_sw)), len(ref) - 1)
    if ks < 41:
        raise BenchError(f"the window's end at {t_sw:.4g} s has {ks} reference edges before it")
    res["lock_cycle"] = int(round((t_lock - ref[0]) / T_REF))
    # cycles over which the edges are counted: up to 64, from the first of the 32 cycles that the lock detector
    # judged before it rose (not the restart's cycles, whose dividers are held)
    kc = min(64, ks - res["lock_cycle"] + 32, ks - 1)
    res["step_cycle"] = ks
    fell = edges.edge_times(t, plot.vector("v(lock_o)"), vth, "falling")
    held = not any(t_lock < f < t_sw for f in fell)
    if out_name:
        out = edges.edge_times(t, plot.vector(out_name), vth, "rising", hysteresis=0.2 * vdd)
    else:
        out = np.arange(div[0] - 0.25 * T_REF, t[-1], T_REF / N_DIV)  # no output in this run: not counted
    lc = lockcount.lock_count(ref[ks - kc:ks + 1], div, out, N_DIV, kc)
    res["div_count"] = lc.div_count
    if out_name:
        res["out_count"] = lc.out_count
        ok = lc.passed
    else:
        ok = lc.div_count == kc
    res["locked"] = int(bool(held and ok))
    if out_name:
        w0 = ref[ks - 40] - 0.5e-9
        w1 = w0 + 40 * T_REF
        win = out[(out >= w0) & (out < w1)]
        if len(win) != 40 * N_DIV:
            raise BenchError(f"{len(win)} output edges in the last 40 cycles before the step, not {40 * N_DIV}")
        res["tie_pp_ps"] = tie.tie_fit(win, 40 * N_DIV).tie_pp_s * 1e12
        res["spur_dbc"] = spur.spur_dbc(win, F_TARGET, F_REF)
        fm, level = spur.largest_spur(win, F_TARGET, 25e6)
        res["spur_max_dbc"] = level
        res["spur_max_mhz"] = fm / 1e6
        res["power_mw"] = power.power_from_raw(plot, [("v(vdda_s)", "i(vdda_s)"), ("v(vddd_s)", "i(vddd_s)")],
                                               w0, w1)
    return res, ref


def settled_codes(plot, vdd, ref, ks):
    """The fine code's mean over the SETTLE_HOLD cycles before ks, as the transistor run's preset (fine, frac)."""
    clk_t = np.array(ref[ks - SETTLE_HOLD:ks]) + 0.5 * T_REF + 2e-9
    fine, _, _ = read_codes(plot, clk_t, vdd / 2)
    mean = float(np.mean(fine))
    whole = int(np.floor(mean))
    return whole, preset_fraction(mean - whole), mean


def preset_fraction(x):
    """The integrator's preset fraction port (16 bits, x / 65536 of a fine LSB) for a fraction 0 <= x < 1."""
    return min(65535, int(round(x * 65536)))


def settled_offset(plot, vdd, ref, ks, div_name="v(div)"):
    """The locked place of the divider edge: the mean of (divider edge - reference edge) over the SETTLE_HOLD cycles
    before ks, in s (the PFD's inputs: refo and div)."""
    from measure import edges
    div = edges.edge_times(plot.time, plot.vector(div_name), vdd / 2, "rising", hysteresis=0.2 * vdd)
    off = []
    for r in ref[ks - SETTLE_HOLD:ks]:
        d = div[np.abs(div - r) < 0.5 * T_REF]
        if len(d) != 1:
            raise BenchError(f"settling run: {len(d)} divider edges within half a cycle of the reference edge at {r:.4g} s")
        off.append(d[0] - r)
    return float(np.mean(off))


def transistor_edges(plot, vdd):
    """The transistor run's reference (refo), divider and output edges; the edges of the stated start's first
    picoseconds (every node moves from its .ic value) are left out: none before the first reference edge's ramp."""
    from measure import edges
    vth = vdd / 2
    got = []
    for name in ("v(refo)", "v(xip.div)", "v(clk_out)"):
        e = np.asarray(edges.edge_times(plot.time, plot.vector(name), vth, "rising", hysteresis=0.2 * vdd), float)
        got.append(e[e > T_REF_START / 2])
    return got


def tr_cycles(ref, t_window, t_step, n_meas):
    """The window's first reference edge (the first after t_window, where the alignment's shift is applied) and the
    step's first shifted edge (the first after t_step), as indices into ref; the step must come n_meas cycles after
    the window's start, and the run must hold STEP_CYCLES cycles from it."""
    k_w = int(np.searchsorted(ref, t_window, side="right"))
    k_s = int(np.searchsorted(ref, t_step, side="right"))
    if k_s != k_w + n_meas or k_s + STEP_CYCLES > len(ref):
        raise BenchError(f"transistor run: window from reference edge {k_w}, step at {k_s}, {len(ref)} edges: not "
                         f"{n_meas} cycles of window and {STEP_CYCLES} after the step")
    return k_w, k_s


def transistor_figures(plot, vdd, n_meas, t_window, t_step):
    """The transistor run, started in lock (the preset codes, the divider at its locked place after the reference's
    alignment at t_window): counts, lock, TIE, spur and power over the window of n_meas cycles from the first
    reference edge after t_window; then the stated phase step (the reference TR_PHASE_ERROR_LSB TDC LSB earlier from
    the first edge after t_step): the correction. tr_correction_ok when one of the first STEP_SEEN valid readings
    after the step shows |e| >= MOVES_E, the fine code then moves with its sign (the mean of the four codes from the
    edge after that reading, against the window's mean code), and |e| shrinks (the last 8 readings' mean |e| below
    that of the 3 from the step's reading, or at most LOCK_E). (tr_ref_shift_ns, the alignment, is the shift the deck
    echoed: the first divider edge in the raw file can be a glitch of the stated start, so no figure is taken from
    it.)"""
    from measure import edges, tie, spur, lockcount, power
    t = plot.time
    vth = vdd / 2
    ref, div, out = transistor_edges(plot, vdd)
    if len(div) < 2:
        raise BenchError(f"transistor run: {len(ref)} reference and {len(div)} divider edges")
    k_w, k_s = tr_cycles(ref, t_window, t_step, n_meas)
    res = {}
    lc = lockcount.lock_count(ref[k_w:k_s + 1], div, out, N_DIV, n_meas)
    res["tr_div_count"] = lc.div_count
    res["tr_out_count"] = lc.out_count
    res["tr_count_ok"] = int(bool(lc.passed))
    res.update(div_i_figures(plot, vdd, ref[k_w:k_s], div))
    # the logic's fine code and e, read 2 ns after each clk edge (the reference's falling edge)
    clk_t = ref[:-1] + 0.5 * T_REF + 2e-9
    fine, e, valid = read_codes(plot, clk_t, vth)
    if not np.any(valid):
        raise BenchError("transistor run: no valid reading")
    res["tr_e_first"] = int(e[np.argmax(valid)])
    # in lock over the window: every valid reading in its cycles within the lock detector's |e| <= 4
    in_win = valid & (clk_t > ref[k_w]) & (clk_t < ref[k_s])
    if np.sum(in_win) < n_meas // 2:
        raise BenchError(f"transistor run: {int(np.sum(in_win))} valid readings in the window's {n_meas} cycles")
    res["tr_e_window_max_abs"] = int(np.max(np.abs(e[in_win])))
    res["tr_in_lock"] = int(res["tr_e_window_max_abs"] <= LOCK_E)
    locked_x = float(np.mean(fine[in_win]))
    res["tr_window_fine_mean"] = locked_x
    # the correction of the stated step: a reading that shows it, the code's first move with its sign, the shrinking
    after = np.flatnonzero(valid & (clk_t > ref[k_s]))
    if len(after) < 12 or np.any(np.diff(after[:8]) != 1):
        raise BenchError(f"transistor run: {len(after)} valid readings after the step, or not one a cycle")
    seen = [j for j in after[:STEP_SEEN] if abs(e[j]) >= MOVES_E]
    j = seen[0] if seen else after[int(np.argmax(np.abs(e[after[:STEP_SEEN]])))]
    res["tr_e_step"] = int(e[j])
    moves = bool(seen) and np.sign(float(np.mean(fine[j + 1:j + 5])) - locked_x) == np.sign(e[j])
    first, last = float(np.mean(np.abs(e[j:j + 3]))), float(np.mean(np.abs(e[after[-8:]])))
    res["tr_e_last_mean_abs"] = last
    res["tr_correction_ok"] = int(bool(moves and (last < first or last <= LOCK_E)))
    # the lock detector: high at the end and holding since it rose (R8: armed in lock only)
    lock_v = plot.vector("v(lock_o)")
    rose = edges.edge_times(t, lock_v, vth, "rising")
    fell = edges.edge_times(t, lock_v, vth, "falling")
    res["tr_lock_detector"] = int(bool(lock_v[-1] > vth and len(rose) > 0 and not np.any(fell > rose[0])))
    if not lc.passed:                           # not locked: a measured result (locked = 0), with no TIE, spur, power
        return res
    w0 = ref[k_w] - 0.5e-9
    w1 = w0 + n_meas * T_REF
    win = out[(out >= w0) & (out < w1)]
    if len(win) != n_meas * N_DIV:
        raise BenchError(f"transistor run: {len(win)} output edges in its window's {n_meas} cycles")
    res["tie_pp_ps"] = tie.tie_fit(win, n_meas * N_DIV).tie_pp_s * 1e12
    res["spur_dbc"] = spur.spur_dbc(win, F_TARGET, F_REF)
    fm, level = spur.largest_spur(win, F_TARGET, 25e6)
    res["spur_max_dbc"] = level
    res["spur_max_mhz"] = fm / 1e6
    res["power_mw"] = power.power_from_raw(plot, [("v(vdda_s)", "i(vdda_s)"), ("v(vddd_s)", "i(vddd_s)")], w0, w1)
    return res


def edges_per_cycle(ref, edges_s):
    """How many of edges_s lie within half a reference period of each reference edge in ref."""
    e = np.asarray(edges_s, float)
    return np.array([int(np.sum((e >= r - 0.5 * T_REF) & (e < r + 0.5 * T_REF))) for r in ref])


def div_i_figures(plot, vdd, ref, div):
    """The divided clock at the logic's div_i pin over the window's reference edges ref: the pin rises as the kit
    input cell's output divo_k falls (docs/blocks.md, section 8). tr_div_i_ok when each cycle holds one such edge;
    tr_div_i_lag_ps, the mean lag of those edges behind the PFD's divider edge nearest each (div, s)."""
    from measure import edges
    pin = edges.edge_times(plot.time, plot.vector("v(divo_k)"), vdd / 2, "falling", hysteresis=0.2 * vdd)
    pin = np.asarray(pin, float)
    pin = pin[pin > T_REF_START / 2]
    per = edges_per_cycle(ref, pin)
    res = {"tr_div_i_count": int(np.sum(per)), "tr_div_i_ok": int(bool(len(ref) > 0 and np.all(per == 1)))}
    if res["tr_div_i_ok"]:
        div = np.asarray(div, float)
        win = pin[(pin >= ref[0] - 0.5 * T_REF) & (pin < ref[-1] + 0.5 * T_REF)]
        res["tr_div_i_lag_ps"] = float(np.mean([p - div[np.argmin(np.abs(div - p))] for p in win])) * 1e12
    return res


def transistor_errors(plot, vdd, offset_s, t_window, t_step, n_meas):
    """The transistor run's divider-edge errors (from offset_s, the TDC's locked interval) over the window's n_meas
    cycles, and over the STEP_CYCLES cycles from the step's first shifted edge less the window's mean (the
    run's own locked place, as the model takes its own: the mean over the 40 cycles before its step)."""
    ref, div, _ = transistor_edges(plot, vdd)
    k_w, k_s = tr_cycles(ref, t_window, t_step, n_meas)
    err = divider_errors(ref, div, k_w, n_meas + STEP_CYCLES, offset_s)
    win = err[:n_meas]
    return win, err[n_meas:] - float(np.mean(win))


# ---------------------------------------------------------------------------------------------------------- main
def characterise(env, rundir, preset=True):
    """Steps of the characterisation, one ngspice process at a time (one thread each: CI runs benches side by side, so
    a bench gains no CPU time from running its own side by side); preset: the loop bench's code for 1.0 GHz from the
    two codes about it (find_code)."""
    lsb, lock_s, tdc_fig = tdc_char(env, rundir)
    t_div = div_char(env, rundir)
    code = find_code(env, rundir, preset)
    code["tdc_lock_s"] = lock_s
    code["tdc_fig"] = tdc_fig
    g = T_REF * (code["kdco_hz"] / F_TARGET) / lsb           # TDC LSB per cycle per fine LSB
    kp = round(ALPHA / g * 256)
    ki = round(RHO / g * 65536)
    print(f"# code for 1.0 GHz: range {code['range']} band {code['band']} fine {code['fine']}, "
          f"K_DCO {code['kdco_hz'] / 1e6:.3f} MHz/LSB, TDC LSB {lsb * 1e12:.1f} ps, G {g:.3f}, "
          f"Kp {kp}/256, Ki {ki}/65536", flush=True)
    return code, lsb, g, kp, ki, t_div


# --------------------------------------------------------------------------------------------------- model bench
MODEL_DAC_SETTLE_NS = 200   # the DAC's settling after a range or band step that the model's table lags by: the bound
                            # that the idac bench's own_idac_range_settle and own_idac_band_settle rows hold (within
                            # 0.1 % by the sequencer's 200 ns wait); not measured in this bench
MODEL_ST_DELAY_NS = 2.75    # en falling to st in the model: the plan's 2.5 to 3 ns (architecture.md), not measured here
MODEL_REF_JITTER_PS = 1.0   # the reference's edge jitter (crystal and yl_refbuf): the plan's budget, not measured
MODEL_FIGURES = ("bw_mhz", "peaking_db", "lock_us", "jitter_ps")


def model_params(code, lsb, t_div, corner, noise=True):
    """The model's parameter file (model/src/params.cpp's keys) from this run's characterisation, each with its source.
    noise=False writes a noiseless set (noise = 0; the reference jitter and seed left out): the step comparison."""
    lines = [
        f"# yerlock model parameters, corner {corner}: written by benches/loop.py from this run's characterisation (the",
        "# gated ring extracted, the rest schematic, at the corner's models, supply and temperature); each figure's source",
        f"f_ref_mhz = {F_REF / 1e6:g}            # the crystal (specification)",
        f"dco_range = {code['range']}             # dco_char: the range for 1.0 GHz",
        f"dco_band = {code['band']}              # dco_char: the band for 1.0 GHz",
        f"dco_fine0 = {code['fine_x']:.4f}       # dco_char_loop: the fine code for 1.0 GHz with its fraction, "
        + ("between the two codes about it" if "fine_c0" in code else
           "on the line through f_est -+ 12 (about half an LSB high; the model's law is that line)"),
        f"dco_f0_mhz = {F_TARGET / 1e6:g}        # the target at which fine0 was measured (N = 20)",
        f"kdco_mhz = {code['kdco_hz'] / 1e6:.5f}        # dco_char_loop: K_DCO there, MHz per fine LSB",
        f"dac_settle_ns = {MODEL_DAC_SETTLE_NS:g}      # the idac bench's rows' bound (not measured here)",
        f"div_delay_ns = {t_div * 1e9:.4f}     # div_char: DCO edge to divider edge",
        f"tdc_lsb_ps = {lsb * 1e12:.3f}        # tdc_char: the LSB near the locked interval",
        f"lock_offset_ps = {code['tdc_lock_s'] * 1e12:.2f}   # tdc_char: the interval at which the mean reading equals PHOFF",
        f"phoff = {PHOFF}                  # PHOFF (benches/loop.py)",
        f"st_delay_ns = {MODEL_ST_DELAY_NS:g}          # the plan's 2.5 to 3 ns (not measured here)"]
    if noise:
        lines += [f"ref_jitter_ps = {MODEL_REF_JITTER_PS:g}        # the plan's budget for the crystal and yl_refbuf (not measured)",
                  "noise_seed = 1                 # the model's noise generators"]
    else:
        lines += ["noise = 0                      # noiseless: the step comparison"]
    return "\n".join(lines) + "\n"


def build_model():
    """The model's program (model/, built into build/model once at a time: the logic and bring-up benches build there
    too); returns its path."""
    out = ROOT / "build" / "model"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".build.lock", "w") as lock:
        import fcntl
        fcntl.flock(lock, fcntl.LOCK_EX)
        proc = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), f"OUT={out}", "all"],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise BenchError("the model does not build: " + proc.stdout.decode(errors="replace")[-2000:])
    return out / "yl_model"


def run_model(program, args, rundir, name):
    """Run the model; return its `model.NAME = value` figures (a failed run or no figure fails the bench)."""
    proc = subprocess.run([str(program)] + args, cwd=rundir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = proc.stdout.decode(errors="replace")
    (rundir / f"{name}.log").write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"{name}: the model exited {proc.returncode}: {text.strip().splitlines()[-1:] or ['']}")
    figs = {}
    for ln in text.splitlines():
        m = re.match(r"^model\.([a-z0-9_]+) = (\S+)$", ln.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise BenchError(f"{name}: unparsed figure line: {ln!r}") from exc
    if not figs:
        raise BenchError(f"{name}: the model printed no figure")
    return figs


def model_bench(env, rundir, out):
    """The `model` bench: the blocks characterised at this corner (the same runs as the loop bench's), the ring's noise
    inputs (benches/ring_pn.py: ISF and .noise, estimates), the model's parameters written in the run folder, and the
    model run on them: bw_mhz, peaking_db (the closed-loop response to a swept phase modulation of the reference),
    lock_us (a cold start through the whole sequencer) and jitter_ps (10 kHz to 25 MHz, an estimate)."""
    code, lsb, g, kp, ki, t_div = characterise(env, rundir, preset=False)
    out.update({"kdco_mhz": code["kdco_hz"] / 1e6, "tdc_lsb_ps": lsb * 1e12, "loop_gain": g,
                "char_fine": code["fine_x"], "tdc_lock_offset_ps": code["tdc_lock_s"] * 1e12,
                "div_delay_ns": t_div * 1e9})
    params = rundir / "model_params.txt"
    params.write_text(model_params(code, lsb, t_div, env["SIGNOFF_CORNER"]))
    # the ring's noise at the code for 1.0 GHz: the model's two noise keys
    keys = rundir / "noise_keys.txt"
    t1 = time.time()
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_pn.py"), "--corner", env["SIGNOFF_CORNER"],
                           "--params", str(params), "--rundir", str(rundir), "--keys-out", str(keys)],
                          cwd=rundir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (rundir / "ring_pn.out").write_text(proc.stdout.decode(errors="replace"))
    if proc.returncode != 0 or not keys.exists():
        raise BenchError(f"ring_pn.py failed (exit {proc.returncode}); see {rundir / 'ring_pn.out'}")
    print(f"# ring_pn: {time.time() - t1:.0f} s", flush=True)
    with open(params, "a") as f:
        f.write("# the ring's noise (benches/ring_pn.py in this run folder; estimates)\n" + keys.read_text())
    program = build_model()
    figs = run_model(program, ["sim", "--params", str(params), "--n", str(N_DIV)] + gain_args(), rundir, "model_sim")
    figs.update(run_model(program, ["jitter", "--params", str(params), "--n", str(N_DIV)] + gain_args(), rundir,
                          "model_jitter"))
    missing = [k for k in MODEL_FIGURES if k not in figs]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    out.update(figs)



def divider_errors(ref, div, k1, n, offset_s):
    """Divider-edge error of cycles k1 .. k1 + n - 1: the divider edge nearest each reference edge, less the
    reference edge and the locked interval offset_s (s). Fails when a cycle has no divider edge within a quarter of
    the reference period."""
    ref, div = np.asarray(ref, float), np.asarray(div, float)
    if k1 < 0 or k1 + n > len(ref) or len(div) == 0:
        raise BenchError(f"step comparison: cycles {k1} to {k1 + n - 1} of {len(ref)} reference edges")
    err = []
    for k in range(k1, k1 + n):
        j = int(np.argmin(np.abs(div - ref[k])))
        if abs(div[j] - ref[k]) > T_REF / 4:
            raise BenchError(f"step comparison: no divider edge near reference edge {k}")
        err.append(div[j] - ref[k] - offset_s)
    return np.array(err)


def step_error_pct(transistor_s, model_s):
    """Model agreement on a phase step (architecture.md): the rms of transistor minus model divider-edge error over
    the compared cycles, over the rms of the model's, in %."""
    a, b = np.asarray(transistor_s, float), np.asarray(model_s, float)
    if a.shape != b.shape or a.size == 0 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise BenchError(f"step comparison: {a.size} transistor and {b.size} model errors")
    ref = float(np.sqrt(np.mean(b ** 2)))
    if ref <= 0:
        raise BenchError("step comparison: the model's response is zero")
    return 100 * float(np.sqrt(np.mean((a - b) ** 2))) / ref


def model_step(code, lsb, t_div, corner, step_s, rundir, name="model_step"):
    """The model's response to the transistor run's stated step, from lock: a reference phase step of step_s (s,
    negative: the reference earlier, so the divider lies late by -step_s, as the transistor run's step puts it; 0:
    the model locked, its own wander), with the transistor run's gains (Kp = alpha/G, Ki = rho/G: --no-cold);
    noiseless (noise = 0). Returns the divider-edge errors of the cycles it prints from the step on (s; at least
    STEP_CYCLES) and the model's Kp, Ki."""
    params = rundir / "model_params_step.txt"
    params.write_text(model_params(code, lsb, t_div, corner, noise=False))
    program = build_model()
    figs = run_model(program, ["sim", "--params", str(params), "--n", str(N_DIV), "--phase-step", f"{step_s:.6e}",
                               "--no-bw", "--no-cold"] + gain_args(), rundir, name)
    text = (rundir / f"{name}.log").read_text()
    err = [float(v) * 1e-12 for v in re.findall(r"^step k=\d+ err_ps=(\S+)", text, re.M)]
    if len(err) < STEP_CYCLES:
        raise BenchError(f"model_step: {len(err)} step lines, fewer than {STEP_CYCLES}")
    return np.array(err), int(figs["kp"]), int(figs["ki"])


def gain_args():
    """The model's normalised gains, the bench's own (Kp = ALPHA/G, Ki = RHO/G where the model sets them from G)."""
    return ["--alpha", f"{ALPHA:.8g}", "--rho", f"{RHO:.8g}"]


def window_drift(err_s):
    """The divider-edge errors over a window of cycles (s): their drift per cycle (the slope of a least-squares line,
    s a cycle), their mean and their peak to peak (s). Fewer than 8 cycles or a value that is not finite fails."""
    e = np.asarray(err_s, float)
    if e.size < 8 or not np.all(np.isfinite(e)):
        raise BenchError(f"window drift: {e.size} errors, or one not finite")
    slope = float(np.polyfit(np.arange(e.size, dtype=float), e, 1)[0])
    return slope, float(np.mean(e)), float(np.ptp(e))


def model_window_tail(err_model_s, k_from, n):
    """The model's largest |divider-edge error| (s) over the n cycles of the window from cycle k_from of its step
    response (k = 0 the first reading that acts), or the part of them that the response holds, and how many cycles
    that is; none fails."""
    e = np.asarray(err_model_s, float)
    if k_from < 0 or k_from >= e.size or n < 1:
        raise BenchError(f"model window: cycle {k_from} is outside the model's {e.size} cycles of step response")
    w = e[k_from:k_from + n]
    return float(np.max(np.abs(w))), int(w.size)


def print_figures(res):
    c = os.times()
    res["bench_cpu_minutes"] = (c.user + c.system + c.children_user + c.children_system) / 60   # this script and its runs
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--full", action="store_true",
                    help="the whole loop on transistors to lock, 80 cycles and a step (make loop-full)")
    ap.add_argument("--model", action="store_true",
                    help="the model bench: characterisation, the ring's noise, the model's parameters and the model")
    ap.add_argument("--settle", action="store_true",
                    help="before the transistor run, a settling run with the behavioural oscillator and dividers, "
                         "whose settled codes and place start it (make loop-settle)")
    args = ap.parse_args()
    t0 = time.time()
    out = {}
    try:
        from measure import raw
        env = corner_env()
        rundir = pathlib.Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        if args.model:
            model_bench(env, rundir, out)
            out["bench_minutes"] = (time.time() - t0) / 60
            print_figures(out)
            return 0
        code, lsb, g, kp, ki, t_div = characterise(env, rundir)
        out.update({"kdco_mhz": code["kdco_hz"] / 1e6, "tdc_lsb_ps": lsb * 1e12, "loop_gain": g,
                    "char_short_error_pct": code["short_error_pct"], "char_drift_pct": code["drift_pct"],
                    "char_fine": code["fine_x"], "char_fine_line": code["fine_line"],
                    "char_f_c0_mhz": code["f_c0_hz"] / 1e6, "char_f_c1_mhz": code["f_c1_hz"] / 1e6,
                    "char_c0": code["fine_c0"], "char_state_code": code["state_code"],
                    "tdc_lock_offset_ps": code["tdc_lock_s"] * 1e12})
        out.update(code["tdc_fig"])
        vvp = compile_logic(rundir)
        if args.full:
            t1 = time.time()
            log = run_ngspice(full_deck(env, vvp, preset_args(code, code["fine"] + FINE_ERROR, 0, kp, ki)),
                              rundir, "loop")
            res, _ = to_lock_figures(raw.read_raw(rundir / "loop.raw"), vdd, loop_events(log), "v(xip.div)",
                                     "v(clk_out)")
            out.update(res)
            out["loop_minutes"] = (time.time() - t1) / 60
        else:
            if args.settle:
                settled = settle(env, rundir, vvp, code, kp, ki, t_div, out)
                if settled is None:
                    out["locked"] = 0                 # measured, not a failure to run: printed as the figure
                    out["bench_minutes"] = (time.time() - t0) / 60
                    print_figures(out)
                    return 0
                fine, frac, offset = settled
            else:
                # the characterisation's code for 1.0 GHz with its fraction, and the TDC's locked interval
                fine = int(math.floor(code["fine_x"]))
                frac = preset_fraction(code["fine_x"] - fine)
                offset = code["tdc_lock_s"]
            # the whole loop on transistors, started in lock from those codes and that place; the stated phase step
            # after the window
            t2 = time.time()
            step_ns = round(TR_PHASE_ERROR_LSB * lsb * 1e9, 6)        # the shift as the deck applies it
            log = run_ngspice(full_deck(env, vvp, preset_args(code, fine, frac, kp, ki, TR_RELEASE_PS), None,
                                        code["state"], offset, step_ns * 1e-9), rundir, "loop")
            ev = loop_events(log, ("first_div_s", "ref_s", "shift_ns", "step_s", "step_ns"))
            if "bad_shift_ns" in ev:
                raise BenchError(f"transistor run: the dividers' first edge asked a shift of {ev['bad_shift_ns']:.3g} ns")
            out["tr_ref_shift_ns"] = ev["shift_ns"]
            out["tr_step_ps"] = ev["step_ns"] * 1e3
            plot = raw.read_raw(rundir / "loop.raw")
            tres = transistor_figures(plot, vdd, TR_MEAS, TR_ALIGN_AT, ev["step_s"])
            out["tr_minutes"] = (time.time() - t2) / 60
            out.update(tres)
            # the window's drift: the divider-edge errors over its TR_MEAS cycles (from the TDC's locked interval),
            # their slope a cycle; the step's errors from the window's mean (the run's own locked place)
            err_win, err_tr = transistor_errors(plot, vdd, code["tdc_lock_s"], TR_ALIGN_AT, ev["step_s"], TR_MEAS)
            drift, mean, pp = window_drift(err_win)
            out.update({"tr_drift_ps_per_cycle": drift * 1e12, "tr_window_err_mean_ps": mean * 1e12,
                        "tr_window_err_pp_ps": pp * 1e12})
            if not args.settle:
                # model agreement: the model (this run's characterisation, noiseless, the same gains) takes the same
                # step from lock; the divider-edge errors over the STEP_CYCLES cycles from the first shifted edge
                err_all, kp_m, ki_m = model_step(code, lsb, t_div, env["SIGNOFF_CORNER"], -step_ns * 1e-9, rundir)
                err_m = err_all[:STEP_CYCLES]
                if (kp_m, ki_m) != (kp, ki):
                    raise BenchError(f"model_step: the model's gains {kp_m}, {ki_m} differ from the run's {kp}, {ki}")
                # the model locked (no step) over a window as long: its own wander, how settled a window can be
                err_lock, _, _ = model_step(code, lsb, t_div, env["SIGNOFF_CORNER"], 0.0, rundir, "model_lock")
                tail, n_cov = model_window_tail(err_lock, 0, TR_MEAS)
                out.update({"model_window_tail_ps": tail * 1e12, "model_window_cycles": n_cov})
                out["step_error_pct"] = step_error_pct(err_tr, err_m)
                out["step_tr_first_ps"] = err_tr[0] * 1e12
                out["step_model_first_ps"] = err_m[0] * 1e12
                print("# step comparison (ps), cycle: transistor, model: " + ", ".join(
                    f"{k}: {a * 1e12:.1f} {b * 1e12:.1f}" for k, (a, b) in enumerate(zip(err_tr, err_m))), flush=True)
            # (with --settle the run only comes here when the settling run locked)
            out["locked"] = int(bool(tres["tr_count_ok"] and tres["tr_correction_ok"] and tres["tr_in_lock"]
                                     and tres["tr_lock_detector"]))
    except BenchError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print_figures({k: v for k, v in out.items() if k == "locked" or k.endswith("_minutes")})
        return 1
    out["bench_minutes"] = (time.time() - t0) / 60
    print_figures(out)
    return 0


def settle(env, rundir, vvp, code, kp, ki, t_div, out):
    """make loop-settle: the settling run (behavioural oscillator and dividers fitted at this corner) from a fine-code
    error of FINE_ERROR LSB to lock and SETTLE_HOLD cycles more; returns its settled (fine, frac, offset), or None
    when it does not lock (its figures go into out)."""
    from measure import raw
    vdd = float(env["SIGNOFF_VDD"])
    dcodiv, _ = dcodiv_file(rundir, code, t_div, vdd)
    out["div_delay_ns"] = t_div * 1e9
    t1 = time.time()
    log = run_ngspice(settle_deck(env, vvp, preset_args(code, code["fine"] + FINE_ERROR, 0, kp, ki),
                                  dcodiv), rundir, "settle")
    (rundir / "loop.raw").rename(rundir / "settle.raw")
    splot = raw.read_raw(rundir / "settle.raw")
    sres, sref = to_lock_figures(splot, vdd, loop_events(log), "v(div)")
    out["settle_minutes"] = (time.time() - t1) / 60
    out.update({"settle_" + k: v for k, v in sres.items()})
    if not sres["locked"]:
        return None
    fine, frac, mean = settled_codes(splot, vdd, sref, sres["step_cycle"])
    offset = settled_offset(splot, vdd, sref, sres["step_cycle"])
    out["settle_fine_mean"] = mean
    out["settle_offset_ps"] = offset * 1e12
    return fine, frac, offset


if __name__ == "__main__":
    sys.exit(main())
