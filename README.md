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

## 1. Results

Each figure below names its run. "CI run" is `.ci/run` on a clean clone of commit 948c7da with an empty HOME on
2026-12-21, from 19:02 to 20:15 UTC on this machine's 8 cores, with nothing else running: 364.1 CPU-minutes (user +
sys, as .ci/run prints it) and 73 minutes of wall time. `signoff run signoff/gro.toml` ended in SIGNOFF PASS and
`signoff run signoff/yerlock.toml` in SIGNOFF OPEN: every failure stands on signoff/pending. The commits after
948c7da change only comments, documents and pending. The gated ring yl_gro is drawn (layout/yl_gro.py), so every
figure that involves it (the TDC rows, the loop and model benches) comes from Magic's extraction of its layout with
capacitance only; the rest of the IP is simulated from its schematic with junction areas and estimated wire loads
("schematic + extracted ring"). Model figures come from the event-driven model on that corner's characterisation.
Random jitter and phase noise are estimates from the ring's impulse sensitivity and .noise (benches/ring_pn.py), not
measurements.

| figure (row) | limit | value | corner | run | source | state |
|---|---|---|---|---|---|---|
| lowest frequency any code reaches (dco_range_low) | ≤ 600 MHz | 466.1 MHz (ff 27 °C; 17 values from 207.3) | 9 points, 8 samples | dco bench, CI run | schematic | met |
| highest frequency any code reaches (dco_range_high) | ≥ 1000 MHz | 1037.8 MHz (ss −40 °C; 17 values to 2142.5) | 9 points, 8 samples | dco bench, CI run | schematic | met |
| adjacent band overlap (dco_band_overlap, _mismatch) | ≥ 3 % | 6.65 % (ss 125 °C) | 9 points, 8 samples | dco bench, CI run | schematic | met |
| TDC 16-cycle mean error over 8 points across one step (tdc_mean16_error) | ≤ 12 ps at ss | 7.85 ps | ss | tdc bench, CI run | extracted ring | met |
| the same over 8 mismatch samples (tdc_mean16_error_mismatch) | ≤ 12 ps | 3.22 ps (sample 2; 1.82 to 3.22) | tt, 8 samples | tdc bench, CI run | extracted ring | met |
| the same on the drawn ring alone (gro.toml: tdc_mean16_error_extracted) | ≤ 12 ps at ss | 7.85 ps | ss | gro configuration, CI run | extracted ring | met |
| closed loop locks (lock_typical, lock_corners) | locked = 1 | 1 tt, 1 ss, 1 ff | 40 cycles in lock, then a 4 LSB step and 16 cycles | loop bench, transistor run, CI run | schematic + extracted ring | met |
| reference spur at 50 MHz (reference_spur; stretch −35) | ≤ −32 dBc | −52.5 tt, −54.7 ss, −65.7 ff | the 40 cycles in lock | loop bench, transistor run, CI run | schematic + extracted ring | met |
| peak-to-peak TIE in lock (deterministic_jitter) | ≤ 50 ps | 29.6 tt, 25.0 ss, 92.4 ff | the 40 cycles in lock | loop bench, transistor run, CI run | schematic + extracted ring | not met at ff, pending |
| power at 1.0 GHz (power) | ≤ 22 mW at tt | 4.15 tt (3.60 ss, 3.68 ff) | the 40 cycles in lock, the logic's own supply not included | loop bench, transistor run, CI run | schematic + extracted ring | met |
| model against transistors on a phase step (model_agreement) | ≤ 20 % | 11.5 tt, 3.6 ss, 25.5 ff | 16 cycles after a 4 LSB step from lock | loop bench, CI run | model and transistor run | not met at ff, pending |
| closed-loop bandwidth after the gain trim (loop_bandwidth) | 1.5 to 2.5 MHz | 1.98 tt, 2.08 ss, 1.98 ff | N = 20, after a cold start | model bench, CI run | model | met |
| peaking (loop_peaking) | ≤ 2 dB | 1.58 tt, 1.50 ss, 1.52 ff | N = 20 | model bench, CI run | model | met |
| lock from cold start through the sequencer (cold_lock_time) | ≤ 20 µs | 14.4 tt, 14.8 ss, 13.6 ff | N = 20, nominal DCO table | model bench, CI run | model | met |
| integrated jitter 10 kHz to 25 MHz (integrated_jitter; stretch 12) | ≤ 15 ps | 9.5 tt, 8.4 ss, 29.3 ff | N = 20 | model bench, CI run | model, an estimate | not met at ff, pending |
| logic bench failures and cases (logic_bench, logic_cases) | 0; ≥ 8 | 0 of 99 (1 listed miss: ss.ramp_dn_125, the tracking span) | the tt, ss and ff plant sets | logic bench, CI run | the RTL in the model | met |
| unknown outputs after reset (logic_reset_unknowns) | 0 | 0 | Icarus | logic bench, CI run | RTL | met |
| bring-up failures and cases (bringup, bringup_cases) | 0; ≥ 5 | 0 of 13 | N = 12, 16, 20, loss of lock, no band, register defaults | bring-up bench, CI run | sw/ against the model | met |
| setup slack, slow / fast corner (flow_setup_slow, _fast) | ≥ 0 ns | +0.160 / +2.930 ns | ss_100C_1v60 / ff_n40C_1v95, 5 % derate | flow bench, CI run | routed and extracted logic | met |
| hold slack, slow / fast corner (flow_hold_slow, _fast) | ≥ 0 ns | +0.291 / +0.098 ns | the same | flow bench, CI run | routed and extracted logic | met |
| route violations, derate (flow_route_violations, flow_derate) | 0; ≥ 5 % | 0; 5 % | | flow bench, CI run | routed logic | met |
| smallest band step (own_dco_band_step) | ≥ 1 % | 2.21 % (ff 125 °C) | 9 points, 8 samples | dco bench, CI run | schematic | met |
| coarse ranges overlap (own_dco_range_gap) | ≥ 0 % | 53.5 % (the least of 9 points) | 9 points | dco bench, CI run | schematic | met |
| largest fine step (own_dco_fine_lsb) | ≤ 0.1 % | 0.250 % (ff −40 °C; 0.164 at best) | 9 points | dco bench, CI run | schematic | out of reach as budgeted, pending |
| smallest fine span (own_dco_fine_span) | ≥ 12.5 % | 12.60 % (ss 125 °C) | 9 points, 8 samples | dco bench, CI run | schematic | met |
| fine gain 16 codes below / above the 1 GHz code (own_dco_kdco_below, _above) | within ±10 % | +16.0 / −14.5 % (ss 27 °C) | 9 points | dco bench, CI run | schematic | not met, pending |
| tracking span against the 1 GHz code's drift, −40 to 125 °C (own_dco_track_cover) | ≥ 0 codes | +13.7 codes (ss 125 °C) | 9 points | dco bench, CI run | schematic | met |
| one tracking step (own_dco_track_step) | 1 to 32 codes | 11.3 to 11.9 codes | 9 points | dco bench, CI run | schematic | met |
| DAC settling after a full-scale fine step (own_idac_settle) | ≤ 2 ns | 1.39 tt, 2.38 ss, 1.43 ff | | idac bench, CI run | schematic | not met at ss, pending |
| DCO within 0.1 % after a range / band step (own_idac_range_settle, _band_settle) | ≤ 200 ns | 53.6 / 12.7 ns worst | tt, ss, ff | idac bench, CI run | schematic | met |
| DCO settled after a tracking step; its kick on vbf (own_idac_track_settle, _vbf) | ≤ 20 ns; ±100 µV | 1.50 ns; 2.9 µV worst | tt, ss, ff | idac bench, CI run | schematic | met |
| TDC torn readings, reset errors, strobe delay (own_tdc_torn, _mismatch, _reset_errors, _st_delay) | 0; 0; ≥ 2.5 ns | 0; 0; 2.55 ns (ff) | ss, ff, 8 samples | tdc bench, CI run | extracted ring | met |
| divider at 1.2 × the DCO's top, count, first edge (own_div_*) | 1 | 1 at tt, ss, ff | | div bench, CI run | schematic | met |
| clk_out duty into 50 fF (own_obuf_duty) | 45 to 55 % | 50.6 to 52.8 % | 9 points | obuf bench, CI run | schematic | met |
| bias start after a 10 µs ramp (own_bias_start) | ≤ 1 µs | 0.65 µs (ss −40 °C) | 9 points | bias bench, CI run | schematic | met |
| supply resonance Q in 0.5 to 1.2 GHz; on-chip C (own_supply_*) | ≤ 2; ≥ 10 / 5 pF | 0.83 ff; 76.9 / 71.9 pF | tt, ss, ff | supply bench, CI run | schematic | met |

The transistor run starts in lock and reads its TIE, spur and power over 40 cycles in lock, then takes a stated
4 LSB phase step that the model takes too (docs/verification.md, section 2). At ff the TIE and the step's agreement
miss, because the stated start runs the ring 0.3 to 0.5 % off frequency for its first 100 ns and the window holds
the pull-in (signoff/pending, docs/design-notes.md). The model's own tail over a window in lock is 20.2, 15.7 and
14.0 ps at tt, ss and ff, and the transistor run drifts +0.80, −0.19 and −0.15 ps a cycle over its window.

The loop bench's characterisation and transistor runs are listed next (CI run).

| corner | preset fine code | K_DCO | TDC LSB | loop gain G | largest \|e\| in the window; first e after the step | largest spur below 25 MHz | transistor run |
|---|---|---|---|---|---|---|---|
| tt | 55.99 | 1.204 MHz | 59.1 ps | 0.408 | 1; +4 | −32.9 dBc at 3.75 MHz | 24.1 minutes |
| ss | 65.82 | 0.867 MHz | 76.3 ps | 0.227 | 1; +4 | −40.1 dBc at 5 MHz | 23.1 minutes |
| ff | 57.78 | 1.333 MHz | 47.1 ps | 0.566 | 2; +6 | −21.4 dBc at 1.25 MHz | 26.0 minutes |

Plots: the DCO's tuning curves (docs/plots/dco_tuning.png, from dco bench runs of f908047 with the cut bench at tt
27 °C, ss 125 °C and ff −40 °C, schematic, before yl_idac's 8x segments, which leave the DAC's currents as they
were), the lock transients (docs/plots/lock_transistor_CORNER.png, from loop bench runs of 04b353d), the phase
noise by source (docs/plots/phase_noise_CORNER.png, estimates from benches/ring_pn.py runs of 843a028) and the drawn
ring (docs/plots/yl_gro_layout.png).

## 2. CI's cost

The CI run cost 364.1 CPU-minutes and 73 minutes of wall time, against the 200 that keep a 2-core machine within 120
minutes and the 155 planned with the band-switch fault in (signoff/pending: ci-cpu-budget); the CI run of 6254e68
cost 437.9. The table gives each bench's runs and minutes, read from its run folders (wall time a run; with up to 8
runs side by side on 8 cores a run's wall time is close to its CPU time, and the loop bench prints its own CPU:
26.2 to 30.0 minutes).

| bench | runs | minutes a run | run-minutes | in the CI run of 6254e68 |
|---|---|---|---|---|
| tdc (yerlock) | 10 | 8.3 to 10.4 | 98.1 | 114.7 |
| loop | 3 | 26.3 to 30.1 | 84.0 | 90.5 |
| dco | 17 | 2.5 to 5.9 | 68.0 | 70.3 |
| flow | 1 | 39.0 | 39.0 | 51.0 |
| band-switch fault (dco) | 9 | 3.3 to 4.1 | 32.3 | 42.1 |
| idac | 3 | 4.0 to 6.7 | 15.7 | 19.1 |
| model | 3 | 4.0 to 5.4 | 13.7 | 37.9 |
| tdc (gro) | 1 | 11.7 | 11.7 | 12.3 |
| div, obuf, bias, supply | 24 | 0.1 to 1.5 | 9.3 | 11.2 |
| logic, bring-up, the integrator-sign fault | 3 | under 0.2 | 0.3 | 0.5 |

The tdc bench now runs at a finer step tolerance (trtol 0.3, for a torn reading at ff that followed the step) at
about its old cost, with KLU, a looser vntol and its sources at the pins; the model bench's noise runs were cut to a
quarter; the flow holds more of met1 back in global routing. docs/design-notes.md records each cut and the ones
that were tried and not kept.

## 3. Using it

yerlock needs ngspice 45 (with XSPICE and d_cosim's Icarus shim), Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout, Python 3 with the venv module, a C++17 and a C99
compiler, GNU make, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command (`signoff
help`). `signoff run signoff/yerlock.toml` judges the whole configuration and `signoff run signoff/gro.toml` the
drawn gated ring. The last line of each is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that every failure stands on the pending list `signoff/pending`, which CI prints.

A newcomer needs two commands. `make test` makes (or reuses) one venv under build/venv with the packages that the
project imports (numpy, pytest, gdstk) and runs the tests; `make loop CORNER=tt` runs the main job, the loop bench at
1.0 GHz. Every make target that runs Python uses that venv. `make test` was run in a fresh clone of commit bc7a471
with an empty HOME and the machine's plain PATH (/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin), with
no other set-up step: 359 tests passed, then every unit bench, lint and synthesis; in the CI run, which starts the
same way, `make test` passed 450 tests.

The make targets are listed below.

| command | what it runs |
|---|---|
| `make test` | the measurement code's and the model's tests (pytest), the logic's unit benches in Icarus, Verilator lint, Yosys synthesis (the test command CI runs) |
| `make loop CORNER=tt` | the loop bench at 1.0 GHz (N = 20), logic in d_cosim: the characterisation and the transistor run started in lock (about 30 CPU-minutes) |
| `make loop-settle CORNER=tt`, `make loop-full CORNER=tt` | the loop bench with a settling run (behavioural oscillator and dividers) before the transistor run; the whole loop on transistors to lock and a step (hours; neither in CI) |
| `make model-bench CORNER=tt` | the model bench: the blocks characterised at the corner, the ring's ISF and .noise, the model run on them |
| `make sim CORNER=ss N=14 PHASE_STEP=200p` | the event-driven model on model/params/CORNER.txt: cold start, MANUAL lock, a phase step, bandwidth and peaking |
| `make logic`, `make bringup` | the logic's bench around the model with the Icarus reset test; the C bring-up code against the model |
| `make dco-bench CORNER=ff`, `make tdc-bench CORNER=tt` | the DCO and TDC benches; `make div-bench`, `obuf-bench`, `bias-bench`, `idac-bench`, `supply-bench` the other block benches |
| `make gro-layout`, `make gro-plot` | the gated ring drawn (layout/yl_gro.py) and judged by `signoff run signoff/gro.toml`; its plot |
| `make flow` | the logic through the kit's stock OpenROAD flow (flow/run.sh, one thread; also the `flow` bench in CI) |
| `make plots RUN=<loop run folder>`, `make plots-dco` | the lock-transient plots and the DCO's tuning curves in docs/plots |
| `make crossings` | the block benches at the crossings of the supply, temperature and process ranges (benches/crossings.toml; not in CI) |
| `make tdc-seeds2`, `make tables` | the TDC bench on a second set of 8 seeds; the gm/ID and delay tables the circuits are sized from |
| `make signoff` | `signoff run signoff/yerlock.toml`, whole |

CI (`.ci/run`) installs Debian's python3-venv and g++ where missing, makes the venv, runs `make test`, prints
`signoff/pending`, runs `signoff run` whole on each configuration in `signoff/` and prints its own CPU time (user +
sys). How the loop is judged, the benches' methods and the earlier runs are in docs/verification.md.

## 4. Files

| folder | what it holds |
|---|---|
| blocks/ | one leaf a file, and the levels yl_dco, yl_tdc, yl_div and yl_analog that only connect them |
| benches/ | the decks, the loop and model bench's script (loop.py), the ring's noise script (ring_pn.py), the sizing tables |
| behav/ | the behavioural oscillator and dividers of the settling run (never the product) |
| rtl/, tb/ | the logic (top yl_ctrl) and its unit benches, the logic bench and the co-simulation top |
| model/ | the event-driven C++ model around the Verilated logic; params/ holds each corner's parameters with their sources |
| sw/ | the C bring-up code and its register header |
| layout/, flow/ | the gated ring's drawing script and plot; the OpenROAD flow script, configuration and constraints |
| measure/, tests/ | edges, TIE, spur, lock count, power, TDC decode and flow reports, with their tests; tests/cases/ holds the inputs the project wrote and tests/faults/ the planted faults, each a patch applied to a copy |
| docs/ | datasheet.md, blocks.md (ports, registers, the TDC code, each block and bench), design-notes.md, verification.md, plots/ |
| doc/ | design_review.rst: every review finding with its severity, fix and guard |
| signoff/ | the configurations, the locked limits copied unchanged, and pending |
