# yerlock

yerlock is an all-digital PLL for a low-cost SoC on SKY130 (sky130A): a 50 MHz crystal in, 600 MHz to 1.0 GHz out
(even N from 12 to 20, in 100 MHz steps), at 1.8 V ±5% and −40 to 125 °C. A phase-frequency detector gates a
gated-ring-oscillator TDC whose held phase shapes its quantisation error to first order; a PI filter with a
first-order ΣΔ on the fine code drives a three-stage current-starved ring DCO with a 4-bit MIM band bank and a
7-bit current DAC with a 2-bit coarse range. Circuits are hand-written SPICE on the kit's devices; the logic is
synthesisable SystemVerilog, run in ngspice's d_cosim (Icarus) in the loop bench and Verilated inside the
event-driven C++ model of the loop (model/).

```
 ref_in ─[yl_refbuf]─ ref ──┬──────────────────────────────► clk = ref inverted: the logic's 50 MHz clock
 (50 MHz, 50 Ω, 1 ns edges) ▼
                       ┌─────────┐ en, st ┌──────────────────┐ ph[6:0]  ┌───────────────────────────────┐
          div ────────►│ yl_pfd  │───────►│ yl_gro           │─────────►│ yl_ctrl (rtl/, SystemVerilog) │
           ▲           │ + sign  │        │ ring + 7 latches │          │ TDC decode → PI → ΣΔ          │
           │           └────┬────┘        └────────┬─────────┘          │ lock detect, MANUAL presets   │
           │                │ sign           tap, tapb                  │                               │
           │                │                      ▼                    │                               │
           │                │                 [yl_gcnt] ── c[5:0], h ──►│                               │
           │                └──────────────────────────────────────────►└──┬──────┬────────────┬───────┘
           │                                                               │ band │ range, fine│ M, div_rst
    ┌──────┴──────┐   ┌──────────┐   dco   ┌───────────────────┐           │      │            │
    │ yl_divn ÷M  │◄──│ yl_div2  │◄────────│ yl_ring, 3 stages │◄──────────┘      ▼
    │ M = N/2     │   │ TSPC ÷2  │    │    │ + 4-bit MIM bank  │◄── vsn, vsp ── [yl_idac] ◄── vbn ── [yl_bias]
    └─────────────┘   └──────────┘    │    └───────────────────┘
                                   [yl_obuf] ── clk_out (drives 50 fF)
```

## Results

Every figure below comes from the schematic (no block is drawn yet) unless it says model; none from an extracted
layout. "CI run" is `.ci/run` on a clean clone of commit 864c21d with an empty HOME on 2026-12-20 (17:55 to
18:53 UTC on 8 cores; 395 minutes of CPU time, user + sys, as .ci/run prints it); "session runs" are runs of the named
bench at one corner in the same session (`signoff sim`, or the bench's script with the corner's models and
signoff's start-up file); the loop's session runs came after the CI run, on the final commit's leaves and bench.

| figure (row) | limit | value | where | run | state |
|---|---|---|---|---|---|
| lowest frequency any code reaches (dco_range_low) | ≤ 600 MHz | 470.5 MHz | ff, 27 °C (worst of 9 points) | dco bench, CI run | met |
| highest frequency any code reaches (dco_range_high) | ≥ 1000 MHz | 1034.8 MHz | ss, −40 °C | dco bench, CI run | met |
| adjacent band overlap (dco_band_overlap) | ≥ 3 % | 6.40 % | ss, 125 °C | dco bench, CI run | met |
| band overlap, 8 mismatch samples (dco_band_overlap_mismatch) | ≥ 3 % | 6.48 % (sample 5; samples 6.48 to 13.7 %) | tt | dco bench, CI run | met |
| TDC 16-cycle mean error, trimmed from two intervals outside the sweep (tdc_mean16_error) | ≤ 12 ps at ss after extraction | 10.30 ps (the local fit on the sweep's own points: 6.86 ps; step near the lock pulse 66.0 ps) | ss, schematic (not extracted: the gated ring is not drawn yet) | tdc bench, CI run | met on the schematic; the extracted figure waits for the layout (pending) |
| TDC mean error, 8 mismatch samples (tdc_mean16_error_mismatch) | ≤ 12 ps | 3.57 to 7.38 ps (worst sample 3; the local fit 1.45 to 3.42 ps), no torn reading, no reset error | tt | tdc bench, CI run | met |
| closed loop locks at tt (lock_typical) | locked = 1 | 1: settling run locks at cycle 44; transistor run 40 and 800 edges in its last 40 cycles, every reading within 2 LSB, the lock detector high, correction of the right sign | tt | loop bench, session run of the final commit's bench (the CI run's settling run failed its operating point at tt, fixed since) | met |
| closed loop locks at every corner (lock_corners) | locked = 1 | tt 1, ss 1 (settling run locks at cycle 45; transistor run in lock, within 2 LSB), ff 0 (settling run locks at cycle 81; the transistor run counts right with a correction of the right sign, but reads |e| up to 8 LSB in its last 40 cycles) | tt, ss, ff | loop bench, session runs | not met at ff, pending |
| reference spur at 50 MHz (reference_spur) | ≤ −32 dBc | −49.7 dBc tt, −46.5 dBc ss, −53.2 dBc ff | 40 cycles in lock | loop bench, transistor run, session runs | met |
| peak-to-peak TIE in lock (deterministic_jitter) | ≤ 50 ps | 94.6 ps tt, 214.7 ps ss, 82.4 ps ff (within each reference cycle 5 to 10 ps at ss: the window still holds the correction of the stated 5 LSB start and its integral tail) | 40 cycles in lock | loop bench, transistor run, session runs | not met, pending |
| power at 1.0 GHz (power) | ≤ 22 mW | 3.10 mW (ss 2.68 mW) | tt, 40 cycles in lock | loop bench, transistor run, session run (the logic's own supply not included) | met |
| bandwidth, peaking, cold lock, integrated jitter, model agreement | spec | not built (model) | | | pending |
| logic bench, reset unknowns, bring-up, flow rows | spec | not built | | | pending |
| coarse ranges overlap (own_dco_range_gap) | ≥ 0 % | 50.9 % | ff, 27 °C | dco bench, CI run | met |
| largest fine step (own_dco_fine_lsb) | ≤ 0.1 % | 0.16 to 0.25 % | 9 points | dco bench, CI run | not met, pending (out of reach as written: docs/design-notes.md) |
| smallest fine span (own_dco_fine_span) | ≥ 12.5 % | 12.38 % at ss, 125 °C; 13.3 to 15.1 % elsewhere | 9 points | dco bench, CI run | not met, pending |
| DAC settling after a fine step (own_idac_settle) | ≤ 2 ns | 1.37 ns tt, 2.36 ns ss, 1.12 ns ff | tt, ss, ff | idac bench, CI run | not met at ss, pending |
| DCO within 0.1 % after a range step (own_idac_range_settle) | ≤ 200 ns | 44.1 ns tt, 48.2 ns ss, no figure at ff | tt, ss, ff | idac bench, CI run | not met at ff (no figure), pending |
| DCO within 0.1 % after a band step (own_idac_band_settle) | ≤ 200 ns | 9.1 ns tt, 12.7 ns ss, no figure at ff (the bench stops after the range step) | tt, ss, ff | idac bench, CI run | no figure at ff, pending |
| TDC torn readings, reset errors (own_tdc_torn, own_tdc_reset_errors) | 0, 0 | 0, 0 at ss and ff | ss, ff | tdc bench, CI run | met |
| TDC torn readings over the mismatch samples (own_tdc_torn_mismatch) | 0 | 0 in every sample | tt, 8 samples | tdc bench, CI run | met |
| st after en (own_tdc_st_delay) | ≥ 2.5 ns | 4.84 ns | ss | tdc bench, CI run | met (at ff 2.38 to 2.41 ns in a session run: pending, tdc-st-ff) |
| divider at 1.2 × the DCO's top (own_div_fmax, _count, _first_edge) | 1 | 1, 1, 1 at each corner | tt, ss, ff | div bench, CI run | met |
| clk_out duty into 50 fF (own_obuf_duty) | 45 to 55 % | 50.8 to 52.9 % | 9 points | obuf bench, CI run | met (from the ring itself: 46.1 to 46.9 % at tt, pending obuf-from-ring) |
| bias start after a 10 µs ramp (own_bias_start) | ≤ 1 µs | 0.41 µs worst (ss, −40 °C) | 9 points | bias bench, CI run | met |
| supply resonance Q in 0.5 to 1.2 GHz (own_supply_q); on-chip C (own_supply_c_vdda, _vddd) | ≤ 2; ≥ 10 pF, ≥ 5 pF | Q 0.67 tt, 0.52 ss, 0.85 ff (resonance 331 to 349 MHz); 73.8 to 92.6 pF on vdda, 72.1 to 90.3 pF on vddd | tt, ss, ff | supply bench, CI run | met |

Loop bench runs (schematic; session runs of this commit's benches/loop.py at each corner with signoff's headers and
start-up file; at tt and ff tdc_char still read its two intervals at 1.37 and 2.37 ns at the TDC's inputs, since
moved to about 0.2 and 1.2 ns, as the ss run has them): code for 1.0 GHz, K_DCO, the TDC LSB and loop gain G, the
preset fine code (the loop-condition runs' code for 1.0 GHz with its fraction) and the TDC's locked interval; the
transistor run's reference shift after the dividers' first edge and its figures over the last 40 of 56 cycles; wall
minutes of the transistor run and of the whole bench.

| corner | code | K_DCO | TDC LSB | G | preset fine, locked interval | shift | transistor run (last 40 cycles) | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | range 3, band 8 | 1.145 MHz | 47.6 ps | 0.481 | 61.31, 145.3 ps | −0.64 ns | e first +2, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 70.0 ps; spur −49.4 dBc (largest below 25 MHz at 1.25 MHz, −28.6 dBc); 3.10 mW | 26.9, 30.8 |
| ss | range 3, band 1 | 0.861 MHz | 59.7 ps | 0.288 | 71.77, 224.1 ps | −0.74 ns | e first +3, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 89.3 ps; spur −50.3 dBc (1.25 MHz: −21.9 dBc); 2.68 mW | 22.6, 26.1 |
| ff | range 1, band 6 | 1.277 MHz | 36.0 ps | 0.709 | 86.23, 95.9 ps | −0.44 ns | e first +5, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 48.7 ps; spur −53.4 dBc (1.25 MHz: −28.3 dBc); 2.48 mW | 28.9, 33.9 |

The TIE misses its row at tt and ss: the 40-cycle window still holds the end of the correction of the stated start
and the integrator taking up the preset's error (the transistor run needs about 0.4 to 0.5 fine LSB more or less
than the loop-condition runs put at 1.0 GHz: tt −0.5, ff +0.4; the divider's place wanders by 60 ps at tt over the
window while every reading stays within 2 LSB); this also puts the largest spur below 25 MHz on the window's first
bin (1.25 MHz). The plots of the settling run (`make loop-settle`, not in CI) are from session runs of the earlier
bench (commit 4be34f6).

The TDC's second set of 8 fixed seeds (`make tdc-seeds2`, seeds 20001 to 20008 at tt, not in CI; session run of
the final leaves): the row's figure (trimmed from the outer intervals) 3.78 to 6.96 ps, the local fit 1.39 to 3.12
ps; no torn reading and no reset error in any sample; no miss.

How the loop is judged. The whole loop on transistors, run until lock, 80 cycles and a step, takes one to two hours
a corner on this machine (about 700 MOSFETs at 50 time points a DCO cycle; docs/design-notes.md), so, as the
specification allows where that run would take over 30 minutes, the `loop` bench makes a characterisation and a
transistor run started in lock in its place, and each figure names its run (benches/loop.py). The DCO's code for
1.0 GHz (with its fraction) and its gain come from runs in loop conditions (the package, the product's decoupling,
the divider running, read after the code has settled: R12); the TDC's LSB and the interval at which its mean
reading equals PHOFF (where the loop locks) from yl_tdc at two intervals near the locked one (R15). A **transistor
run** (`tr_*`) of every analog block then starts in lock: that code is the logic's MANUAL preset, in force from the
start (R9); it starts from stated initial conditions (the whole deck's operating point does not converge at ff,
−40 °C: docs/design-notes.md); the logic releases the dividers and the TDC from reset, and once the dividers' first
edge has come the bench shifts the reference once, while it is high and before any reading acts, so that the
divider starts 4 TDC LSB late of the locked interval: the stated phase error. It runs 56 reference cycles and reads
its counts, TIE, spur and power over the last 40, which must all be in lock (every reading within the lock
detector's 4 LSB, and the detector high and holding: R16). `make loop-settle` (not in CI) puts a settling run
with the oscillator and dividers behavioural (behav/yl_dcodiv_behav.spice) before it, from a 2 LSB fine error to
lock; the whole run stays as `make loop-full` (not in CI, not run to the end). Random jitter and phase noise are not
given here: ngspice's devices are silent in transient, and the estimate from the ring's impulse sensitivity and
.noise comes with the model.

Lock transients (schematic, made by `make plots` from the session runs above; `make plots-settle` from the earlier
settling runs): `docs/plots/lock_transistor_CORNER.png` and `docs/plots/lock_settle_CORNER.png` for tt, ss and ff: fine code, e, the decoded pulse length D and the
gated ring's held state s a reference cycle (the held phase walks through every state: first-order shaping).

Bench run times in the CI run (wall time a run, from its files; every run single-threaded, 8 at a time on 8 cores):
dco 11.5 to 15.6 minutes a run (17 runs: 223 run-minutes); tdc 6.9 to 12.4 (10 runs: 86); div 7.3 to 7.6 (3: 22);
obuf 1.2 to 1.9 (9: 12); idac 2.7 to 3.7 (3: 9); supply 0.3 to 1.5 (3: 3); bias 0.2 to 0.3 (9: 2); loop: see above
(the CI run's loop bench stopped in its settling run at tt and ff, so its minutes there are not a whole bench). The
whole CI run took 58 minutes of wall time and 395 CPU-minutes (user + sys, /usr/bin/time), of which make test about
3.
CI's CPU time, 395 minutes, is over the 200 minutes that keep a 2-core machine within 120 minutes: the dco bench alone
takes about 210 CPU-minutes (signoff/pending: ci-cpu-budget).

## Using it

Tools the project needs: ngspice 45 (with XSPICE and d_cosim's Icarus shim), Icarus Verilog, Verilator, Yosys,
Python 3 with numpy and pytest, a C++17 compiler, GNU make, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off command (`signoff help`). `signoff run signoff/yerlock.toml` judges the whole configuration; its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the pending list
`signoff/pending`, which CI prints.

| command | what it runs |
|---|---|
| `make test` | the project's tests: measurement code (pytest), the logic's unit benches in Icarus, Verilator lint, Yosys synthesis (the test command CI runs) |
| `make loop CORNER=tt` | the loop bench at 1.0 GHz (N = 20), logic in d_cosim: characterisation and the transistor run started in lock (`signoff sim ... loop`; 26 to 34 minutes) |
| `make loop-settle CORNER=tt` | the same with a settling run (behavioural oscillator and dividers, from a fine-code error to lock) before the transistor run (not in CI) |
| `make loop-full CORNER=tt` | the whole loop on transistors to lock, 80 cycles and a +300 ps step (one to two hours a corner; not in CI) |
| `make plots RUN=<loop run folder>` | the lock-transient PNGs of docs/plots from a loop run (installs matplotlib); `make plots-settle` from a loop-settle run |
| `make sim CORNER=ss N=14 PHASE_STEP=200p` | the event-driven model (model/, first cut, noiseless): MANUAL start to lock, a reference phase step and its response, the closed-loop bandwidth and peaking from a swept phase modulation (`make model` builds it; its known-answer tests run in `make test`) |
| `make dco-bench CORNER=ff` | the DCO bench: every range and band at fine 0 and 127, fine curves |
| `make tdc-bench CORNER=tt` | the TDC bench: mean-of-16 error, LSB, torn and reset readings |
| `make div-bench`, `make obuf-bench`, `make bias-bench`, `make idac-bench`, `make supply-bench` | the other block benches (supply: the supplies' impedance with the package, R13) |
| `make tdc-seeds2` | the TDC bench on a second set of 8 fixed seeds at tt (recorded above, not in CI) |
| `make tables` | the gm/ID and delay tables the circuits are sized from (benches/tables/) |
| `make signoff` | `signoff run signoff/yerlock.toml`, whole (minutes; CI runs it) |

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending`, runs `signoff run` whole on each
configuration in `signoff/` and prints its own CPU time (user + sys).

## Files

model/ (the event-driven C++ model around the Verilated logic; params/ holds each corner's parameters with their
sources), blocks/ (one leaf a file, and the levels yl_dco, yl_tdc, yl_div, yl_analog that only connect them), behav/ (the
behavioural stand-ins of the fallback run, never the product), benches/ (decks, the loop script, tables/), rtl/,
tb/ (unit benches, the co-simulation top), measure/ (edges, TIE, spur, lock count, power, TDC decode) with tests in
tests/ (cases/ holds inputs the project wrote), docs/ (blocks.md: the ports and the TDC code; design-notes.md;
review.md, the review table; plots/), doc/design_review.rst (the second review's cases), signoff/ (the configuration,
the locked limits copied unchanged, and pending).
