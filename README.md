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

"CI run" is `.ci/run` on a clean clone of commit eb0474c with an empty HOME on 2026-12-21 (05:59 to 07:21 UTC on 8
cores; 489.1 minutes of CPU time, user + sys, as .ci/run prints it; `signoff run signoff/gro.toml`: SIGNOFF PASS;
`signoff run signoff/yerlock.toml`: SIGNOFF FAIL on three idac rows missing from signoff/pending (own_idac_settle, own_idac_track_settle, own_idac_track_vbf: no figure at tt and ff), every other failure on the list; the list now holds them). "Session run" is a run of the named bench at one corner in the
session that wrote this (`signoff sim`, or the bench's script with the corner's models and signoff's start-up file),
on the same commit's circuits unless it says otherwise. The gated ring yl_gro is drawn (layout/yl_gro.py): every
figure that involves it (the TDC rows, the loop and model benches) comes from Magic's extraction of its layout
(capacitance only), the rest of the IP from the schematic with estimated wire loads; model figures say model.
Random jitter and phase noise are estimates from the ring's impulse sensitivity and .noise (benches/ring_pn.py).

| figure (row) | limit | value | where | run | state |
|---|---|---|---|---|---|
| lowest frequency any code reaches (dco_range_low) | ≤ 600 MHz | 468.1 MHz (ff 27; 17 values from 206.9 to 468.1) | 9 points and 8 mismatch samples | dco bench, CI run | met |
| highest frequency any code reaches (dco_range_high) | ≥ 1000 MHz | 1029.7 MHz (ss -40; 17 values from 1029.7 to 2125.7) | 9 points and 8 samples | dco bench, CI run | met |
| adjacent band overlap (dco_band_overlap, _mismatch) | ≥ 3 % | 6.63 % (ss 125; 17 values from 6.63 to 11.02) | 9 points and 8 samples | dco bench, CI run | met |
| TDC 16-cycle mean error, trimmed from two intervals outside the sweep (tdc_mean16_error) | ≤ 12 ps at ss after extraction | 5.68 ps (ss) | ss, extracted yl_gro | tdc bench (trtol 1), CI run; signoff/gro.toml reads 6.30 ps on the same deck | met |
| TDC mean error, 8 mismatch samples (tdc_mean16_error_mismatch) | ≤ 12 ps | 3.12 ps (tt_sample_2; 8 values from 1.28 to 3.12) | tt, 8 samples, extracted yl_gro | tdc bench, CI run | met |
| TDC error on the drawn ring alone (tdc_mean16_error_extracted; signoff/gro.toml) | ≤ 12 ps at ss | 6.30 ps (ss) | ss | gro configuration, CI run | met |
| the same over 8 mismatch samples (tdc_mean16_error_extracted_mismatch) | ≤ 12 ps | 3.12 ps (tt_sample_2; 8 values from 1.27 to 3.12) | tt, 8 samples | gro configuration, CI run | met |
| closed loop locks at tt and every corner (lock_typical, lock_corners) | locked = 1 | 1 ff, 1 ss, 1 tt | tt, ss, ff; started in lock with a stated 4 LSB phase error | loop bench, transistor run, CI run | met |
| reference spur at 50 MHz (reference_spur) | ≤ −32 dBc | -52.4 ff, -50.2 ss, -50.5 tt | 40 cycles in lock | loop bench, transistor run, CI run | met |
| peak-to-peak TIE in lock (deterministic_jitter) | ≤ 50 ps | 55.7 ff, 87.2 ss, 56.7 tt | the last 40 of 56 cycles | loop bench, transistor run, CI run | not met, pending |
| power at 1.0 GHz (power; the row at tt) | ≤ 22 mW | 2.45 ff, 2.70 ss, 3.12 tt | 40 cycles in lock; the logic's own supply not included | loop bench, transistor run, CI run | met |
| model against transistors on a phase step (model_agreement) | ≤ 20 % | 27.8 ff, 16.8 ss, 49.1 tt | 16 cycles from the first reading that acts | loop bench: transistor run and the model on the same characterisation, CI run | not met, pending |
| closed-loop bandwidth after the logic's gain trim (loop_bandwidth) | 1.5 to 2.5 MHz | 1.76 ff, 1.87 ss, 1.83 tt | N = 20 | model bench (model), CI run | met |
| peaking (loop_peaking) | ≤ 2 dB | 1.46 ff, 1.49 ss, 1.55 tt | N = 20 | model bench (model), CI run | met |
| lock from cold start through the sequencer (cold_lock_time) | ≤ 20 µs | 11.9 ff, 14.0 ss, 11.9 tt | N = 20 | model bench (model; its cold-start DCO table extends the measured locked band by the plan's nominal ratios), CI run | met |
| integrated jitter 10 kHz to 25 MHz (integrated_jitter; stretch 12 ps) | ≤ 15 ps | 37.7 ff, 9.5 ss, 11.7 tt | N = 20, an estimate | model bench: ring_pn.py's ISF and .noise, the model's noise, CI run | not met, pending |
| logic bench failures (logic_bench); cases (logic_cases) | 0; ≥ 8 | 0 tt | 51 cases over the tt, ss and ff plant sets | logic bench (around the model), CI run | met |
| unknown outputs after reset (logic_reset_unknowns) | 0 | 0 tt | Icarus | logic bench, CI run | met |
| bring-up failures (bringup); cases (bringup_cases) | 0; ≥ 5 | 0 tt | 10 cases: N = 12, 16, 20, loss of lock, no band | bring-up bench (sw/ against the model), CI run | met |
| setup and hold slack at the flow's slow and fast corners, route violations, derate (flow_*) | ≥ 0 ns; 0; ≥ 5 % | setup −29.76 / −6.88 ns, hold 0.63 / 0.16 ns, 0 violations, 5 % on today's RTL; with the logic's timing fix (not in the product yet): setup +0.32 / +3.00 ns, hold 0.26 / 0.09 ns | ss_100C_1v60 / ff_n40C_1v95 | flow/run.sh, session runs (not in CI: signoff/pending) | not met, pending |
| coarse ranges overlap (own_dco_range_gap) | ≥ 0 % | 53.6 % (ff 27; 17 values from 53.6 to 84.4) | 9 points | dco bench, CI run | met |
| largest fine step (own_dco_fine_lsb) | ≤ 0.1 % | 0.252 % (ff -40; 9 values from 0.162 to 0.252) | 9 points | dco bench, CI run | not met, pending |
| smallest fine span (own_dco_fine_span) | ≥ 12.5 % | 12.58 % (ss 125; 17 values from 12.58 to 16.21) | 9 points and 8 samples | dco bench, CI run | met |
| fine gain 16 codes below the 1 GHz code (own_dco_kdco_below) | within ±10 % | +13.7 % (ff 125; 9 values from +6.0 to +13.7) | 9 points | dco bench (stepped fine curves), CI run | not met, pending |
| fine gain 16 codes above (own_dco_kdco_above) | within ±10 % | -11.8 % (ss -40; 9 values from -11.8 to -1.1) | 9 points | dco bench, CI run | not met, pending |
| tracking span against the 1 GHz code's drift, −40 to 125 °C (own_dco_track_cover) | ≥ 0 codes | -2.5 codes (ss 125; 9 values from -2.5 to +76.5) | 9 points | dco bench, CI run | not met, pending |
| one tracking step (own_dco_track_step) | 1 to 32 fine codes | 9.9 codes (ss -40; 9 values from 9.9 to 12.1) | 9 points | dco bench, CI run | met |
| DAC settling after a fine step (own_idac_settle) | ≤ 2 ns | 1.32 ss | tt, ss, ff | idac bench, CI run | no figure at tt and ff (the bench did not settle within its run there), pending |
| DCO within 0.1 % after a range step (own_idac_range_settle) | ≤ 200 ns | 49.2 ff, 49.2 ss, 45.0 tt | tt, ss, ff | idac bench, CI run | met |
| DCO within 0.1 % after a band step (own_idac_band_settle) | ≤ 200 ns | 6.7 ff, 12.7 ss, 9.1 tt | tt, ss, ff | idac bench, CI run | met |
| DCO settled after a tracking step (own_idac_track_settle) | ≤ 20 ns | 11.3 ss | tt, ss, ff | idac bench, CI run | no figure at tt and ff (the bench did not settle within its run there), pending |
| a tracking step's kick on the DAC's filtered bias (own_idac_track_vbf) | within ±100 µV | -2.5 ss | tt, ss, ff | idac bench, CI run | no figure at tt and ff (the bench did not settle within its run there), pending |
| TDC torn readings (own_tdc_torn, _mismatch) | 0 | 0 (ff; 10 values from 0 to 0) | ss, ff and 8 samples, extracted yl_gro | tdc bench, CI run | met |
| TDC reset errors (own_tdc_reset_errors) | 0 | 0 (ff; 2 values from 0 to 0) | ss, ff | tdc bench, CI run | met |
| st after en (own_tdc_st_delay) | ≥ 2.5 ns | 2.55 ff, 5.24 ss | ss, ff | tdc bench, CI run | met |
| divider at 1.2 × the DCO's top, count, first edge (own_div_*) | 1 | 1 ff, 1 ss, 1 tt | tt, ss, ff | div bench, CI run | met |
| clk_out duty into 50 fF (own_obuf_duty) | 45 to 55 % | 52.8 % (ff -40; 9 values from 50.6 to 52.8) | 9 points | obuf bench (26 ns run), CI run | met |
| bias start after a 10 µs ramp (own_bias_start) | ≤ 1 µs | 0.41 µs (ss -40; 9 values from 0.00 to 0.41) | 9 points | bias bench, CI run | met |
| supply resonance Q in 0.5 to 1.2 GHz (own_supply_q) | ≤ 2 | 0.85 ff, 0.52 ss, 0.67 tt | tt, ss, ff | supply bench, CI run | met |

The stretch rows print and gate nothing: reference spur ≤ −35 dBc (met at every corner), integrated jitter ≤ 12 ps
(met at tt and ss, not at ff).

Loop bench runs (CI run; the gated ring extracted, the rest schematic): code for 1.0 GHz, K_DCO, the TDC LSB and loop
gain G, the preset fine code (the loop-condition runs' code for 1.0 GHz with its fraction) and the TDC's locked
interval (tdc_char: two intervals near it); the transistor run's reference shift after the dividers' first edge and
its figures over the last 40 of 56 cycles; the model's agreement on the run's start as a phase step; minutes of the
transistor run and of the whole bench (wall time in the CI run).

| corner | code | K_DCO | TDC LSB | G | preset fine, locked interval | shift | transistor run (last 40 of 56 cycles) | step error | minutes (run, bench) |
|---|---|---|---|---|---|---|---|---|---|
| tt | range 3, band 8 | 1.143 MHz | 59.1 ps | 0.387 | 63.20, 228.0 ps | -0.90 ns | e first +3, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 56.7 ps; spur -50.5 dBc (largest below 25 MHz at 1.25 MHz, -26.0 dBc); 3.12 mW | 49.1 % | 33.1, 38.7 |
| ss | range 3, band 1 | 0.875 MHz | 76.3 ps | 0.229 | 72.89, 327.8 ps | -0.96 ns | e first +4, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 87.2 ps; spur -50.2 dBc (largest below 25 MHz at 1.25 MHz, -22.4 dBc); 2.70 mW | 16.8 % | 28.3, 33.9 |
| ff | range 1, band 6 | 1.256 MHz | 47.1 ps | 0.533 | 88.05, 162.8 ps | -0.58 ns | e first +4, then within 1 LSB; 40 / 800 edges; lock detector high; TIE 55.7 ps; spur -52.4 dBc (largest below 25 MHz at 1.25 MHz, -27.5 dBc); 2.45 mW | 27.8 % | 36.3, 43.5 |

The TIE misses its row, and the model's agreement misses at tt: over the compared cycles the transistor run's divider
drifts by about −4 ps a cycle from its seventh cycle on (to −66 ps at the sixteenth at tt), the integrator taking up
the preset's error of about 0.4 fine LSB against the code that the loop-condition runs put at 1.0 GHz; the model,
started in lock, does not carry it (signoff/pending: deterministic_jitter, model_agreement). The drawn ring's larger
LSB (59 ps at tt, 76 ps at ss, against 49 and 65 ps on the schematic with its estimated loads) makes the stated
4 LSB start larger, and the TIE at ss grew from 70.6 ps (session run on the schematic ring) to 87.2 ps.

The TDC's second set of 8 fixed seeds (`make tdc-seeds2`, seeds 20001 to 20008 at tt, not in CI; a session run of the
earlier session's schematic leaves, before the ring was drawn): the row's figure 3.78 to 6.96 ps, the local fit 1.39
to 3.12 ps; no torn reading and no reset error in any sample; no miss. The tdc bench's figure depends on ngspice's
time-step tolerance (trtol 7, 3, 1 and 0.3 read 4.70, 4.05, 5.84 and 8.74 ps at ss on the schematic ring; the bench
uses 1): docs/design-notes.md.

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
detector's 4 LSB, and the detector high and holding: R16). That start is also a phase step from lock: the model,
built from the same characterisation (noiseless, the same gains), takes the run's own first error as its step, and
`step_error_pct` compares the divider-edge errors over 16 cycles (model_agreement). `make loop-settle` (not in CI) puts a settling run
with the oscillator and dividers behavioural (behav/yl_dcodiv_behav.spice) before it, from a 2 LSB fine error to
lock; the whole run stays as `make loop-full` (not in CI, not run to the end). Random jitter and phase noise are not
given by the transistor run: ngspice's devices are silent in transient; the model bench's estimate comes from the
ring's impulse sensitivity and .noise (benches/ring_pn.py).

Lock transients (schematic, made by `make plots` from session runs of the earlier commit 04b353d's bench; `make
plots-settle` from the earlier settling runs): `docs/plots/lock_transistor_CORNER.png` and
`docs/plots/lock_settle_CORNER.png` for tt, ss and ff: fine code, e, the decoded pulse length D and the gated ring's
held state s a reference cycle (the held phase walks through every state: first-order shaping). Phase noise of the
free-running DCO by source (estimates, benches/ring_pn.py, session runs): `docs/plots/phase_noise_CORNER.png`. The
drawn ring: `docs/plots/yl_gro_layout.png`.

Bench run times in the CI run (wall time a run from its files; every run single-threaded, the two configurations side
by side on 8 cores, so a run reads up to twice its CPU time): dco 3.4 to 17.9 minutes a run (17 runs: 188 run-minutes);
gro's tdc 11.3 to 21.6 (9: 180); loop 33.9 to 43.5 (3: 116, the transistor runs 28 to 37); tdc 8.6 to 10.2 (10: 97);
model 14.6 to 17.8 (3: 48); idac 5.5 to 10.4 (3: 25); div 1.7 to 1.9 (3: 5.3); obuf 0.3 to 0.4 (9: 3.5); supply 0.5
to 1.7 (3: 3.0); bias 0.2 (9: 2.0); logic and bring-up under a minute. The whole CI run took 82 minutes of wall time
and 489.1 CPU-minutes (user + sys), far over the 200 that keep a 2-core machine within 120 minutes
(signoff/pending: ci-cpu-budget).

## Using it

Tools the project needs: ngspice 45 (with XSPICE and d_cosim's Icarus shim), Icarus Verilog, Verilator, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the flow), Magic, netgen and KLayout (the drawn ring's
checks), Python 3 with numpy, pytest and gdstk, a C++17 and a C99 compiler, GNU make, the sky130A kit under
`$PDK_ROOT`, and **`signoff`**, the project's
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
| `make sim CORNER=ss N=14 PHASE_STEP=200p` | the event-driven model (model/, on model/params/CORNER.txt): a cold start through the whole sequencer (lock time; its gain trim sets the gains), a MANUAL start to lock, a reference phase step and its response, the closed-loop bandwidth and peaking from a swept phase modulation, noiseless (`make model` builds it; its known-answer tests run in `make test`; `build/model/yl_model jitter --params ...` gives the jitter estimate) |
| `make model-bench CORNER=tt` | the model bench: the blocks characterised at the corner, the ring's ISF and .noise (benches/ring_pn.py, estimates), the model's parameters written in the run folder and the model run on them (bandwidth, peaking, cold lock, jitter) |
| `make logic` | the logic's bench around the model (plant sets in tests/cases/logic_*.txt, a case that cannot calibrate among them) and the reset test in Icarus |
| `make bringup` | the C bring-up code (sw/) against the model through its APB port: N = 12, 16, 20, forced loss of lock, no band found |
| `make gro-layout` | draws the gated ring (layout/yl_gro.py, gdstk) into build/layout/ and runs `signoff run signoff/gro.toml` (Magic and KLayout DRC, netgen LVS, extraction, the TDC rows on the extraction, the layout fault); `make gro-plot` draws docs/plots/yl_gro_layout.png |
| `make flow` | the logic through the kit's stock OpenROAD flow (flow/run.sh; not in CI yet: signoff/pending) |
| `make dco-bench CORNER=ff` | the DCO bench: every range and band at fine 0 and 127, fine curves |
| `make tdc-bench CORNER=tt` | the TDC bench: mean-of-16 error, LSB, torn and reset readings |
| `make div-bench`, `make obuf-bench`, `make bias-bench`, `make idac-bench`, `make supply-bench` | the other block benches (supply: the supplies' impedance with the package, R13) |
| `make tdc-seeds2` | the TDC bench on a second set of 8 fixed seeds at tt (recorded above, not in CI) |
| `make tables` | the gm/ID and delay tables the circuits are sized from (benches/tables/) |
| `make signoff` | `signoff run signoff/yerlock.toml`, whole (minutes; CI runs it) |

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending`, runs `signoff run` whole on each
configuration in `signoff/` and prints its own CPU time (user + sys).

## Files

docs/datasheet.md (the IP's datasheet), model/ (the event-driven C++ model around the Verilated logic; params/ holds
each corner's parameters with their sources; src/apb_c.* the C port the bring-up code links against), sw/ (the C
bring-up code and its register header), layout/ (the gated ring's drawing script and its plot), flow/ (the OpenROAD
flow script, configuration and constraints), blocks/ (one leaf a file, and the levels yl_dco, yl_tdc, yl_div, yl_analog that only connect them), behav/ (the
behavioural stand-ins of the fallback run, never the product), benches/ (decks, the loop script, tables/), rtl/,
tb/ (unit benches, the co-simulation top), measure/ (edges, TIE, spur, lock count, power, TDC decode) with tests in
tests/ (cases/ holds inputs the project wrote; faults/ the planted faults, each a patch applied to a copy), docs/ (blocks.md: the ports and the TDC code; design-notes.md;
review.md, the review table; plots/), doc/design_review.rst (the second review's cases), signoff/ (the configuration,
the locked limits copied unchanged, and pending).
