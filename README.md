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

## Using it

Tools the project needs: ngspice 45 (with XSPICE and d_cosim's Icarus shim), Icarus Verilog, Verilator, Yosys,
Python 3 with numpy and pytest, GNU make, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off command (`signoff help`). `signoff run signoff/yerlock.toml` judges the whole configuration; its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the pending list
`signoff/pending`, which CI prints.

| command | what it runs |
|---|---|
| `make test` | the project's tests: measurement code (pytest), the logic's unit benches in Icarus, Verilator lint, Yosys synthesis (the test command CI runs) |
| `make loop CORNER=tt` | the whole loop on transistors at 1.0 GHz (N = 20), logic in d_cosim (`signoff sim ... loop`) |
| `make loop-behav CORNER=tt` | the same loop with the behavioural DCO, TDC and divider of behav/ fitted at that corner |
| `make dco-bench CORNER=ff` | the DCO bench: every range and band at fine 0 and 127, fine curves |
| `make tdc-bench CORNER=tt` | the TDC bench: mean-of-16 error, LSB, torn and reset readings |
| `make div-bench`, `make obuf-bench`, `make bias-bench`, `make idac-bench` | the other block benches |
| `make tables` | the gm/ID and delay tables the circuits are sized from |
| `make signoff` | `signoff run signoff/yerlock.toml`, whole (minutes; CI runs it) |

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending` and runs `signoff run` whole on
each configuration in `signoff/`.

## Files

blocks/ (one leaf a file, and the levels yl_dco, yl_tdc, yl_div, yl_analog that only connect them), behav/ (the
behavioural stand-ins of the fallback run, never the product), benches/ (decks, the loop script, tables/), rtl/,
tb/ (unit benches, the co-simulation top), measure/ (edges, TIE, spur, lock count, power, TDC decode) with tests in
tests/, docs/ (blocks.md: the ports and the TDC code; design-notes.md; review.md; plots), signoff/.
