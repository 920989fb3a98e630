# yerlock model (first cut)

An event-driven C++17 model of the loop around the Verilated logic (rtl/yl_ctrl.sv with its sub-blocks, MANUAL
mode, TDC_PIPE = 0). It computes edges only (Brandonisio and Kennedy, ch. 6) and accumulates the DCO's phase between
them. Build output goes to build/model/ (`make model`, two parallel jobs); `make sim` runs it.

| file | what |
|---|---|
| src/params.{h,cpp} | a corner's parameters (`key = value`); a missing, unknown, repeated or garbled key fails |
| src/blocks.{h,cpp} | one struct a block: Dco, Divider, Pfd, Tdc (gated ring and counter), and the Noise hooks |
| src/loop.{h,cpp} | the event loop: reference, clk, DCO edges, divider edges, the PFD's reset, st |
| src/main.cpp | `yl_model sim`, `bw` and `dco` |
| src/tdc_check.cpp | `yl_tdc_check`: the model's PFD and ring read through the Verilated yl_tdc_decode |
| params/{tt,ss,ff}.txt | figures from the loop bench's schematic runs at each corner, each with its source |

## Equations

- Reference: t_k = t0 + k T + phi(k) (phi: the phase step or the swept modulation). clk falls at t_k and rises at
  t_k + T/2, where the logic reads the TDC's pins and its codes take effect (half a cycle of latency).
- DCO: f = f0 + K (fine - fine0) in the locked band (first cut; the full range and band table comes from the dco
  bench). theta(t) = theta0 + f_code (t - t0) + d0 tau (1 - exp(-(t - t0)/tau)): fine acts at once, a range or band
  step leaves a lag d that decays with tau = dac_settle / ln 1000 (tested with a stated lag through `yl_model dco
  --lag-hz`; a MANUAL run never steps range or band, and the first cut's table holds one band).
- Divider: N = 2M; the first output edge on the (2M - 1)-th DCO edge after div_rst falls, then every 2M; plus
  div_delay.
- PFD: en from the first edge to the second plus the stretch; stretch = PHOFF x LSB - lock offset (so that the mean
  reading D is PHOFF at the locked interval); sign = reference first.
- TDC: X += (|t_div - t_ref| + stretch) / LSB while en is high, the fraction carried (first-order shaping); st
  latches s, c and h of floor(X) (docs/blocks.md): the logic decodes them as the transistors' would be.
- Noise: none yet. `Noise` in src/blocks.h holds one hook for each source (DCO phase, reference edge, TDC pulse); each
  returns 0.

## Figures

`model.bw_mhz` and `model.peaking_db` come from a swept sinusoidal phase modulation of the reference (one TDC LSB,
0.1 to 7 MHz, a DFT over 2000 cycles at each point; the peak and the -3 dB point from parabolas fitted near them):
divider phase over reference phase. The run is void (an error) if the PFD's interval changes sign under the
modulation. Deterministic quantisation patterns scatter the figure by about ±2 % with the start phase. No jitter
figure is printed (the model is noiseless) and no `model.lock_us` (cold lock needs the sequencer, not yet in the
logic); `model.lock_cycle` is the MANUAL start's.
