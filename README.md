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
layout. "CI run" is `.ci/run` on a clean clone of commit 04b353d with an empty HOME on 2026-12-20/21 (23:17 to 00:26
UTC on 8 cores, with other simulations beside it; 297.2 minutes of CPU time, user + sys, as .ci/run prints it;
SIGNOFF OPEN: every failure on the pending list); "final CI run" is the same on commit 81a3fcf (00:29 to 01:27 UTC,
320.3 CPU-minutes, 57.6 minutes of wall time, SIGNOFF OPEN), which has the yl_pfd change below and gives the loop's
figures; "session runs" are runs of the named bench at one corner in the
same session (`signoff sim`, or the bench's script with the corner's models and signoff's start-up file). yl_pfd
changed after that CI run (its en stretch no longer depends on the interval: docs/design-notes.md), so the TDC rows
give the session runs after the change beside the CI run's figure.

| figure (row) | limit | value | where | run | state |
|---|---|---|---|---|---|
| lowest frequency any code reaches (dco_range_low) | ≤ 600 MHz | 470.9 MHz | ff, 27 °C (worst of 9 points) | dco bench, CI run | met |
| highest frequency any code reaches (dco_range_high) | ≥ 1000 MHz | 1032.5 MHz | ss, −40 °C | dco bench, CI run | met |
| adjacent band overlap (dco_band_overlap) | ≥ 3 % | 6.48 % | ss, 125 °C | dco bench, CI run | met |
| band overlap, 8 mismatch samples (dco_band_overlap_mismatch) | ≥ 3 % | 6.25 % (sample 1; samples 6.25 to 9.68 %) | tt | dco bench, CI run (new draws: the bench's code drivers changed, and signoff draws mismatch in netlist order) | met |
| TDC 16-cycle mean error, trimmed from two intervals outside the sweep (tdc_mean16_error) | ≤ 12 ps at ss after extraction | 5.84 ps (local fit 3.61 ps) after the yl_pfd change; 19.66 ps before it (CI run; local fit 1.92 ps) | ss, schematic (the gated ring is not drawn yet) | tdc bench at trtol = 1, session run (signoff sim, ss) | met on the schematic; the extracted figure waits for the layout (pending) |
| TDC mean error, 8 mismatch samples (tdc_mean16_error_mismatch) | ≤ 12 ps | 1.39 to 9.07 ps (worst sample 7) after the yl_pfd change; 2.26 to 5.56 ps before it (CI run); no torn reading, no reset error | tt | tdc bench, session run (signoff sim, tt, 8 samples) | met |
| closed loop locks at tt (lock_typical) | locked = 1 | 1: first reading +3 (stated 4), then every reading within 2 LSB over the last 40 of 56 cycles; 40 and 800 edges; the lock detector high and holding | tt | loop bench, final CI run | met |
| closed loop locks at every corner (lock_corners) | locked = 1 | 1 at tt, ss and ff (first readings +3, +4, +4; within 2 LSB over the window) | tt, ss, ff | loop bench, final CI run | met |
| reference spur at 50 MHz (reference_spur) | ≤ −32 dBc | −49.4 dBc tt, −51.9 dBc ss, −53.8 dBc ff | 40 cycles in lock | loop bench, transistor run, final CI run | met |
| peak-to-peak TIE in lock (deterministic_jitter) | ≤ 50 ps | 57.5 ps tt, 68.0 ps ss, 65.9 ps ff (the window holds the end of the stated start's correction and the integrator taking up the preset's error) | 40 cycles in lock | loop bench, transistor run, final CI run | not met, pending |
| power at 1.0 GHz (power) | ≤ 22 mW | 3.10 mW (ss 2.68, ff 2.48 mW) | tt, 40 cycles in lock | loop bench, transistor run, final CI run (the logic's own supply not included) | met |
| closed-loop bandwidth, peaking (loop_bandwidth, loop_peaking) | 1.5 to 2.5 MHz, ≤ 2 dB | 1.894 / 1.848 / 1.876 MHz and 1.50 / 1.49 / 1.50 dB at tt / ss / ff (model, first cut, noiseless, parameters typed in from the loop bench's session runs) | N = 20 | `make sim` (model); no bench judges the rows yet | pending |
| cold lock, integrated jitter, model agreement | spec | not built (the sequencer, the model's noise, the model and loop script) | | | pending |
| logic bench, reset unknowns, bring-up, flow rows | spec | not built | | | pending |
| coarse ranges overlap (own_dco_range_gap) | ≥ 0 % | 53.6 % | ff, 27 °C | dco bench, CI run | met |
| largest fine step (own_dco_fine_lsb) | ≤ 0.1 % | 0.159 to 0.250 % (the same in the final CI run) | 9 points | dco bench, CI run | not met, pending (out of reach as written: docs/design-notes.md) |
| smallest fine span (own_dco_fine_span) | ≥ 12.5 % | 12.42 % at ss, 125 °C; 13.3 to 15.8 % elsewhere | 9 points | dco bench, CI run | not met, pending |
| fine gain 16 codes below / above the 1 GHz code (own_dco_kdco_below, _above) | within ±10 % | −14.6 to +24.7 % / −38.8 to +5.8 % | 9 points | dco bench, CI run (the rows came after it) | not met, pending |
| 1 GHz code's drift to −40 / 125 °C (no row; case C2) | | −25.6 / +14.4 fine codes tt, −32.3 / +28.3 ss, −10.1 / −5.4 ff (from 27 °C) | 27 °C runs | dco bench, session runs | for the tracking current (not built) |
| DAC settling after a fine step (own_idac_settle) | ≤ 2 ns | 1.38 ns tt, 1.32 ns ss, 1.42 ns ff | tt, ss, ff | idac bench, CI run | met |
| DCO within 0.1 % after a range step (own_idac_range_settle) | ≤ 200 ns | 44.0 ns tt, 48.2 ns ss, 49.0 ns ff | tt, ss, ff | idac bench, CI run | met |
| DCO within 0.1 % after a band step (own_idac_band_settle) | ≤ 200 ns | 9.1 ns tt, 12.7 ns ss, 6.7 ns ff | tt, ss, ff | idac bench, CI run | met |
| TDC torn readings, reset errors (own_tdc_torn, own_tdc_reset_errors) | 0, 0 | 0, 0 at ss and ff (CI run; the same after the yl_pfd change, session runs) | ss, ff | tdc bench | met |
| TDC torn readings over the mismatch samples (own_tdc_torn_mismatch) | 0 | 0 in every sample (CI run and after the yl_pfd change) | tt, 8 samples | tdc bench | met |
| st after en (own_tdc_st_delay) | ≥ 2.5 ns | 5.26 ns ss, 2.56 ns ff (−40 °C) after the yl_pfd change (one-shot resistor 64 to 70 µm); 4.86 ns ss before it (CI run; ff was 2.37 and not judged) | ss, ff | tdc bench, session runs | met (the row now judges ff too) |
| divider at 1.2 × the DCO's top (own_div_fmax, _count, _first_edge) | 1 | 1, 1, 1 at each corner | tt, ss, ff | div bench, CI run | met |
| clk_out duty into 50 fF (own_obuf_duty) | 45 to 55 % | 50.8 to 52.8 % | 9 points | obuf bench, CI run | met (from the ring itself: 46.1 to 46.9 % at tt, pending obuf-from-ring) |
| bias start after a 10 µs ramp (own_bias_start) | ≤ 1 µs | 0.41 µs worst (ss, −40 °C) | 9 points | bias bench, CI run | met |
| supply resonance Q in 0.5 to 1.2 GHz (own_supply_q); on-chip C (own_supply_c_vdda, _vddd) | ≤ 2; ≥ 10 pF, ≥ 5 pF | Q 0.52 to 0.85; 73.8 to 92.6 pF on vdda, 72.1 to 90.3 pF on vddd | tt, ss, ff | supply bench, CI run | met |

Loop bench runs (schematic; the final CI run): code for 1.0 GHz, K_DCO, the TDC LSB and loop gain G, the preset fine
code (the loop-condition runs' code for 1.0 GHz with its fraction) and the TDC's locked interval (tdc_char: two
intervals near it, about 0.2 and 1.2 ns at the TDC's inputs); the transistor run's reference shift after the
dividers' first edge and its figures over the last 40 of 56 cycles; minutes of the transistor run and of the whole
bench (wall time in the CI run, 8 runs at a time). The CI run of 04b353d (before the yl_pfd change) read TIE 65.5,
89.3 and 63.0 ps, spur −48.8, −50.3 and −53.4 dBc, and locked at every corner.

| corner | code | K_DCO | TDC LSB | G | preset fine, locked interval | shift | transistor run (last 40 cycles) | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | range 3, band 8 | 1.145 MHz | 47.6 ps | 0.481 | 61.31, 162.0 ps | −0.66 ns | e first +3, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 57.5 ps; spur −49.4 dBc (largest below 25 MHz at 1.25 MHz, −28.2 dBc); 3.10 mW | 29.8, 37.1 |
| ss | range 3, band 1 | 0.861 MHz | 62.5 ps | 0.275 | 71.77, 209.9 ps | −0.75 ns | e first +4, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 68.0 ps; spur −51.9 dBc (1.25 MHz: −23.7 dBc); 2.68 mW | 26.7, 33.7 |
| ff | range 1, band 6 | 1.277 MHz | 36.0 ps | 0.709 | 86.23, 108.2 ps | −0.46 ns | e first +4, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 65.9 ps; spur −53.8 dBc (1.25 MHz: −24.6 dBc); 2.48 mW | 32.0, 40.2 |

Session runs of the same bench on an otherwise quiet machine took 23 to 29 minutes for the transistor run and 26 to
34 for the bench (tdc_char then read 1.37 and 2.37 ns at tt and ff: TIE 70.0, 89.3 and 48.7 ps at tt, ss and ff).
The TIE misses its row: the 40-cycle window still holds the end of the correction of the stated start and the
integrator taking up the preset's error (the transistor run needs about 0.4 to 0.5 fine LSB more or less than the
loop-condition runs put at 1.0 GHz: tt −0.5, ff +0.4; the divider's place wanders by about 60 ps at tt over the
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

Lock transients (schematic, made by `make plots` from the session runs named above, of 04b353d's bench before the
yl_pfd change; `make plots-settle` from the earlier settling runs): `docs/plots/lock_transistor_CORNER.png` and `docs/plots/lock_settle_CORNER.png` for tt, ss and ff: fine code, e, the decoded pulse length D and the
gated ring's held state s a reference cycle (the held phase walks through every state: first-order shaping).

Bench run times in the CI run (wall time a run, from its files; every run single-threaded, 8 at a time on 8 cores
with other simulations beside them, so each reads about a third above its CPU time): dco 2.5 to 6.0 minutes a run
(17 runs: 71.5 run-minutes); tdc 7.1 to 18.2 (10: 103.7); loop 42.4 to 50.8 (3: 141.0); idac 7.2 to 12.1 (3: 28.4);
obuf 1.9 to 3.9 (9: 21.8); div 4.3 to 6.0 (3: 15.1); supply 0.4 to 2.5 (3: 5.1); bias 0.3 to 0.4 (9: 3.1). The whole
CI run took 68 minutes of wall time and 297.2 CPU-minutes (user + sys); the final CI run 57.6 minutes and 320.3
CPU-minutes (the model's build in make test and the dco bench's drift jobs came after 04b353d; CPU time on this
shared machine moves by about 15 % with its load), over the 200 minutes that keep a 2-core machine
within 120 minutes (signoff/pending: ci-cpu-budget); the earlier CI run of 864c21d took 395.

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
