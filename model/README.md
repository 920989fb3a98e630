# yerlock model

An event-driven C++17 model of the loop around the Verilated logic (rtl/yl_ctrl.sv with its sub-blocks, as the
flow synthesises them). It computes edges only (Brandonisio and Kennedy, ch. 6) and accumulates the DCO's phase between
them. Build output goes to build/model/ (`make model`, two parallel jobs); `make sim` runs it.

| file | what |
|---|---|
| src/params.{h,cpp} | a corner's parameters (`key = value`); a missing, unknown, repeated or garbled key fails |
| src/blocks.{h,cpp} | one struct a block: Dco, Divider, Pfd, Tdc (gated ring and counter), and Noise (the random sources) |
| src/loop.{h,cpp} | the event loop: reference, clk, DCO edges, divider edges, the PFD's reset, st |
| src/main.cpp | `yl_model sim`, `bw`, `dco`, `jitter` and `pn`; the jitter measurement (Welch PSD of the divider edges' time error) |
| src/tdc_check.cpp | `yl_tdc_check`: the model's PFD and ring read through the Verilated yl_tdc_decode |
| params/{tt,ss,ff}.txt | figures from the loop bench's schematic runs at each corner, each with its source; the noise keys from benches/ring_pn.py |

## Equations

- Reference: t_k = t0 + k T + phi(k) (phi: the phase step or the swept modulation). clk falls at t_k and rises at
  t_k + T/2, where the logic samples the TDC's pins and its codes take effect. The logic registers a reading, then
  its e, then the code: the code of reference edge k acts from t_k + 2.5 T (2.5 cycles of latency).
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
- Noise (estimates; Brandonisio and Kennedy, ch. 7; silent in `sim` and `bw`, on in `jitter` and `pn`; seeded by
  noise_seed, so a run repeats exactly):
  - DCO: free-running L(f) = L_w (1 MHz / f)^2 (1 + f_c / f) with L_w = dco_pn_white_dbc_1mhz and f_c =
    dco_pn_flicker_corner_hz, both from benches/ring_pn.py (the ring's ISF from 24 charge kicks, its devices' noise
    from .noise at 12 bias points of the cycle, combined with Hajimiri's model). At each DCO edge that makes a
    divider edge (dt apart) the phase takes theta += sqrt(L_w f_m^2 dt) g (white FM: a random walk, f_m = 1 MHz,
    g ~ N(0, 1)) plus the integral over dt of a flicker FM y(t) = sum of first-order processes with poles two a
    decade from 1 kHz to min(max(10 f_c, 1 MHz), 5 MHz), weighted so that their sum has the PSD 2 L_w f_m^2 f_c / f.
  - Reference: edge k moves by ref_jitter_ps x g_k, g_k a function of (noise_seed, k) alone (white; ref_jitter_ps is
    the plan's budget for the crystal and yl_refbuf, 1 ps rms, not a measured figure).
  - TDC: its quantisation is the event model's own (above); no gating noise is added (the hook returns 0).
- Jitter (`yl_model jitter`): the MANUAL start with the noise on, to lock, 1000 cycles, then 262144 locked cycles
  (5.2 ms). x_k = t_div,k - (t0 + k T), the divider edge against an ideal reference grid; its PSD by Welch's method
  (Hann, 65536-sample segments, half overlap) on the first difference, S_x = S_dx / (4 sin^2(pi f / f_ref));
  model.jitter_ps = sqrt of its integral from 10 kHz to 25 MHz (log-log trapezoid between bins). Sampling at 50 MHz
  folds the DCO's noise above 25 MHz into the band: about 4 % high for a 2 MHz loop (pessimistic). About 1 s a run.
  `yl_model pn` runs the DCO and divider alone, free-running at fine0, through the same measurement: the known-answer
  check (tests/test_model_noise.py).

## Figures

`model.bw_mhz` and `model.peaking_db` come from a swept sinusoidal phase modulation of the reference (one TDC LSB,
0.1 to 7 MHz, a DFT over 2000 cycles at each point; the peak and the -3 dB point from parabolas fitted near them):
divider phase over reference phase. The run is void (an error) if the PFD's interval changes sign under the
modulation. Deterministic quantisation patterns scatter the figure by about ±2 % with the start phase. `sim` and
`bw` are noiseless and print no jitter figure; `model.jitter_ps` comes from `yl_model jitter` (an estimate: the DCO's
noise is ring_pn.py's estimate, the reference's the plan's budget). No `model.lock_us` (cold lock needs the sequencer,
not yet in the logic); `model.lock_cycle` is the MANUAL start's.

Jitter and phase noise at 1.0 GHz (estimates; the DCO's noise from benches/ring_pn.py's scratch runs on the schematic,
24 kicks and 12 bias points, on the leaves of 843a028 (yl_idac before its tracking current; the 48-kick, 24-point
runs read within 0.2 dB and 1 % of the corner); `yl_model jitter` with noise_seed 1; seeds 2 and 3 move it by
under 2 %):

| corner | DCO L(1 MHz), all sources (ring_pn) | fit: white L(1 MHz), 1/f^3 corner | model.jitter_ps | the same run noiseless: TDC and sigma-delta quantisation (deterministic, not random jitter) |
|---|---|---|---|---|
| tt | -89.00 dBc/Hz | -91.59 dBc/Hz, 814 kHz | 10.58 ps | 4.10 ps |
| ss | -91.15 dBc/Hz | -92.97 dBc/Hz, 519 kHz | 8.49 ps | 3.32 ps |
| ff | -77.14 dBc/Hz | -80.33 dBc/Hz, 1082 kHz | 35.93 ps | 5.30 ps |

ff misses the 15 ps row: its 1.0 GHz code sits in range 1, where the DAC's current noise and the ring's sensitivity to
vsn (3.3 GHz/V against 0.54 at tt) are highest (docs/design-notes.md). With ff's corner kept, a white L(1 MHz) of
-90 dBc/Hz would give 13.3 ps.
