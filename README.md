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

RESULTS_TABLE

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
