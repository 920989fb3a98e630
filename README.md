# yerlock

yerlock is an all-digital PLL for a low-cost SoC on SKY130 (sky130A): a 50 MHz crystal in, 600 MHz to 1.0 GHz out
(even N from 12 to 20, in 100 MHz steps), at 1.8 V ±5% and −40 to 125 °C. A phase-frequency detector gates a
gated-ring-oscillator TDC whose held phase shapes its quantisation error to first order; a PI filter with a
first-order ΣΔ on the fine code drives a three-stage current-starved ring DCO with a 4-bit MIM band bank and a
7-bit current DAC with a 2-bit coarse range. Circuits are hand-written SPICE on the kit's devices; the logic is
synthesisable SystemVerilog, run in ngspice's d_cosim (Icarus) in the loop bench.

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
layout. "CI run" is `.ci/run` on a clean clone of commit 07750e2 on 2026-12-20 (11:06 to 11:49 UTC, 43 minutes on
8 cores); "session runs" are `signoff sim` runs of the named bench at one corner during the same session.

| figure (row) | limit | value | where | run | state |
|---|---|---|---|---|---|
| lowest frequency any code reaches (dco_range_low) | ≤ 600 MHz | 518.5 MHz | ff, 27 °C (worst of 9 points) | dco bench, CI run | met |
| highest frequency any code reaches (dco_range_high) | ≥ 1000 MHz | 1034.1 MHz | ss, −40 °C | dco bench, CI run | met |
| adjacent band overlap (dco_band_overlap) | ≥ 3 % | 3.16 % | ss, 125 °C | dco bench, CI run | met |
| band overlap, 8 mismatch samples (dco_band_overlap_mismatch) | ≥ 3 % | 4.82 % | tt, sample 7 | dco bench, CI run | met |
| TDC 16-cycle mean error (tdc_mean16_error) | ≤ 12 ps at ss after extraction | 3.23 ps (LSB 66 ps from long pulses; fitted step 82.8 ps over the 63 ps sweep) | ss, schematic (not extracted: the gated ring is not drawn yet) | tdc bench, session run after the CI run (commit 7ee0af3) | met on the schematic; the extracted figure waits for the layout (pending) |
| TDC mean error, 8 mismatch samples (tdc_mean16_error_mismatch) | ≤ 12 ps | samples 1, 2, 5, 7, 8: 2.28, 2.39, 2.32, 3.17, 1.55 ps; samples 3 and 6: a latched phase with a bubble (no figure); sample 4: 18.3 ps, 112 torn readings; nominal 2.83 ps | tt | tdc bench, session run (commit 7ee0af3) | not met, pending |
| closed loop locks at tt (lock_typical) | locked = 1 | 0 | tt | loop bench (settling run locks at cycle 51; transistor run counts 158 of 160 output edges) | not met, pending |
| closed loop locks at every corner (lock_corners) | locked = 1 | 0 at tt; ff and ss below | tt, ss, ff | loop bench | not met, pending |
| reference spur, deterministic jitter, power (reference_spur, deterministic_jitter, power) | ≤ −32 dBc, ≤ 50 ps, ≤ 22 mW | no figure: the transistor run gives none when its count is wrong | tt | loop bench | pending |
| bandwidth, peaking, cold lock, integrated jitter, model agreement | spec | not built (model) | | | pending |
| logic bench, reset unknowns, bring-up, flow rows | spec | not built | | | pending |
| coarse ranges overlap (own_dco_range_gap) | ≥ 0 % | 47.3 % | ff, 27 °C | dco bench, CI run | met |
| divider at 1.2 × the DCO's top (own_div_fmax, _count, _first_edge) | 1 | 1, 1, 1 | tt 2.0 GHz, ss 1.7 GHz, ff 2.6 GHz | div bench, CI run | met |
| clk_out duty into 50 fF (own_obuf_duty) | 45 to 55 % | 46.3 to 49.8 % | 9 points | obuf bench, CI run | met |
| bias start after a 10 µs ramp (own_bias_start) | ≤ 1 µs | 0.43 µs | ss, −40 °C | bias bench, CI run | met |
| DAC settling (own_idac_settle) | ≤ 2 ns | 2.3 to 6.4 ns | tt, ss, ff | idac bench, CI run | not met, pending |
| largest fine step (own_dco_fine_lsb) | ≤ 0.1 % | 0.133 to 0.184 % | 9 points | dco bench, CI run | not met, pending |
| smallest fine span (own_dco_fine_span) | ≥ 12.5 % | 9.05 to 14.15 % | 9 points | dco bench, CI run | not met, pending |
| TDC torn readings, reset errors, st after en (own_tdc_*) | 0, 0, ≥ 2.5 ns | 0, 0, 4.87 ns | ss | tdc bench, session run (commit 7ee0af3) | met |

Loop bench runs (CI run and session runs, schematic): at tt the characterisation found range 2, band 5, fine 79 for
1.0 GHz, K_DCO 0.982 MHz a fine LSB, TDC LSB 46.7 ps, loop gain G = 0.421 (Kp 97/256, Ki 997/65536); the settling
run locked at cycle 51 and took 787 s; the transistor run of 22 cycles took 437 s (session run, continued from the
CI run's settling run, because the CI run's bench stopped on a fault since fixed: docs/design-notes.md). At ff:
range 1, band 7, fine 54, K_DCO 1.219 MHz, LSB 35.4 ps, G = 0.689; the settling run locked at cycle 77 in 952 s.
Its transistor run did not finish within the session. At ss the CI run stopped in the DCO characterisation (fixed since; not run again to the end in this session).
The whole loop on transistors (`make loop-full`) was not run to the end: a 240 ns piece of it took 7.5 minutes.

Lock transient at tt (schematic, made by `benches/plot_loop.py` from the session runs above): the settling run, whose
PFD, gated ring and counter are transistors, shows the ring's held state stepping about 10 states a cycle and the
decoded pulse length D settling at PHOFF = 10 (first-order shaped: the held phase walks through every state):
`docs/plots/lock_settle_tt.png`; the transistor run: `docs/plots/lock_transistor_tt.png`.

How the loop is judged. The whole loop on transistors, run until lock, 80 cycles and a step, takes one to two hours
a corner on this machine (about 600 MOSFETs at 50 time points a DCO cycle; docs/design-notes.md), so, as the
specification allows where that run would take over 30 minutes, the `loop` bench makes two runs in its place and
each figure names its run: a **settling run** (`settle_*`) with the oscillator and dividers behavioural
(behav/yl_dcodiv_behav.spice, fitted at the corner to the transistor DCO and divider) and the reference buffer, PFD,
gated ring, counter and the logic's edge cells on transistors; then a **transistor run** (`tr_*`) of every analog
block on transistors, started from the settled codes, whose logic restarts the TDC and dividers and which shows the
counts and a correction of the right sign over 22 reference cycles. TIE, spur and power come from the transistor
run's last 8 cycles, which may still hold the end of the restart's correction: they are pessimistic. The whole run
stays as `make loop-full` (not in CI). Random jitter and phase noise are not given here: ngspice's devices are silent
in transient, and the estimate from the ring's impulse sensitivity and .noise comes with the model (next issue).

## Using it

Tools the project needs: ngspice 45 (with XSPICE and d_cosim's Icarus shim), Icarus Verilog, Verilator, Yosys,
Python 3 with numpy and pytest, GNU make, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off command (`signoff help`). `signoff run signoff/yerlock.toml` judges the whole configuration; its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the pending list
`signoff/pending`, which CI prints.

| command | what it runs |
|---|---|
| `make test` | the project's tests: measurement code (pytest), the logic's unit benches in Icarus, Verilator lint, Yosys synthesis (the test command CI runs) |
| `make loop CORNER=tt` | the loop bench at 1.0 GHz (N = 20), logic in d_cosim: characterisation, settling run and transistor run (`signoff sim ... loop`; 25 to 45 minutes) |
| `make loop-full CORNER=tt` | the whole loop on transistors to lock, 80 cycles and a +300 ps step (one to two hours a corner; not in CI) |
| `make plots RUN=<loop run folder>` | the lock-transient PNGs of docs/plots from a loop run (installs matplotlib) |
| `make dco-bench CORNER=ff` | the DCO bench: every range and band at fine 0 and 127, fine curves |
| `make tdc-bench CORNER=tt` | the TDC bench: mean-of-16 error, LSB, torn and reset readings |
| `make div-bench`, `make obuf-bench`, `make bias-bench`, `make idac-bench` | the other block benches |
| `make tables` | the gm/ID and delay tables the circuits are sized from (benches/tables/) |
| `make signoff` | `signoff run signoff/yerlock.toml`, whole (minutes; CI runs it) |

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending` and runs `signoff run` whole on
each configuration in `signoff/`.

## Files

blocks/ (one leaf a file, and the levels yl_dco, yl_tdc, yl_div, yl_analog that only connect them), behav/ (the
behavioural stand-ins of the fallback run, never the product), benches/ (decks, the loop script, tables/), rtl/,
tb/ (unit benches, the co-simulation top), measure/ (edges, TIE, spur, lock count, power, TDC decode) with tests in
tests/ (cases/ holds inputs the project wrote), docs/ (blocks.md: the ports and the TDC code; design-notes.md;
review.md, the review table; plots/), doc/design_review.rst (the second review's cases), signoff/ (the configuration,
the locked limits copied unchanged, and pending).
