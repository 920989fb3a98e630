# yerlock model

An event-driven C++17 model of the loop around the Verilated logic (rtl/yl_ctrl.sv with its sub-blocks, as the
flow synthesises them). It computes edges only (Brandonisio and Kennedy, ch. 6) and accumulates the DCO's phase between
them. Build output goes to build/model/ (`make model`, two parallel jobs); `make sim` runs it.

| file | what |
|---|---|
| src/params.{h,cpp} | a corner's parameters (`key = value`) and its measured tables (below), and their interpolation; a missing, unknown, repeated or garbled key or row fails |
| src/blocks.{h,cpp} | one struct a block: Dco, Divider, Pfd, Tdc (gated ring and counter), and Noise (the random sources) |
| src/loop.{h,cpp} | the event loop: reference, clk, DCO edges, divider edges, the PFD's reset, st |
| src/main.cpp | `yl_model sim`, `bw`, `dco`, `jitter`, `pn` and `table`; the jitter measurement (Welch PSD of the divider edges' time error) |
| src/bw.{h,cpp} | the bandwidth and peaking from a swept phase modulation of the reference (`sim`, `bw`, and the logic bench's tdc_step cases) |
| src/tdc_check.cpp | `yl_tdc_check`: the model's PFD and ring read through the Verilated yl_tdc_decode, sampled at clk rising |
| params/{tt,ss,ff}.txt | figures from the loop bench's schematic runs at each corner, each with its source; the noise keys from benches/ring_pn.py; st_delay_ns from the tdc bench at ss and ff; no measured table (the nominal plant) |

## Equations

- Reference: t_k = t0 + k T + phi(k) (phi: the phase step or the swept modulation). clk falls at t_k and rises at
  t_k + T/2, where the logic samples the TDC's pins and its codes take effect. The logic registers a reading, then
  its e, then the code: the code of reference edge k acts from t_k + 2.5 T (2.5 cycles of latency).
- DCO: the measured table where the parameters hold one (below), else f = f0 + K (fine - fine0) in the locked band
  (the first cut). theta(t) = theta0 + f_code (t - t0) + d0 tau (1 - exp(-(t - t0)/tau)): fine acts at once, a range or band
  step leaves a lag d that decays with tau = dac_settle / ln 1000 (tested with a stated lag through `yl_model dco
  --lag-hz`; a MANUAL run never steps range or band, and the first cut's table holds one band).
- Divider: N = 2M; the first output edge on the (2M - 1)-th DCO edge after div_rst falls, then every 2M; plus
  div_delay.
- PFD: en from the first edge to the second plus the stretch; stretch = PHOFF x LSB - lock offset (so that the mean
  reading D is PHOFF at the locked interval); sign = reference first.
- TDC: X += (|t_div - t_ref| + stretch) / LSB while en is high, or X += D(|t_div - t_ref|) with the measured transfer
  (below), the fraction carried (first-order shaping); st, st_delay after en falls, latches s, c and h of floor(X)
  (docs/blocks.md): the logic decodes them as the transistors' would be. The logic reads the pins at clk rising, so
  a strobe that comes later is read a cycle late (`sim` prints how many readings were).
- Noise (estimates; Brandonisio and Kennedy, ch. 7; silent in `sim` and `bw`, on in `jitter` and `pn`; seeded by
  noise_seed, so a run repeats exactly):
  - DCO: free-running L(f) = L_w (1 MHz / f)^2 (1 + f_c / f) with L_w = dco_pn_white_dbc_1mhz and f_c =
    dco_pn_flicker_corner_hz, both from benches/ring_pn.py (the ring's ISF from 24 charge kicks, its devices' noise from
    .noise at 12 bias points of the cycle, the first 4 held and the rest the ring turned by a stage, combined with
    Hajimiri's model). At each DCO edge that makes a divider edge (dt apart) the phase takes theta += sqrt(L_w f_m^2 dt)
    g (white FM: a random walk, f_m = 1 MHz, g ~ N(0, 1)) plus the integral over dt of a flicker FM y(t) = sum of
    first-order processes with poles two a decade from 1 kHz to min(max(10 f_c, 1 MHz), 5 MHz), weighted so that their
    sum has the PSD 2 L_w f_m^2 f_c / f.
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

## Measured tables

A parameter file may hold, after its keys, the plant's measured tables, each a block that names its columns, one row
of numbers a line, and `end`:

```
table dco_coarse range band fine f_mhz     # fine 0 and 127: every range at bands 0 and 15, range dco_range at all 16
  0  0   0  <f_mhz>
  0  0 127  <f_mhz>
  ...
end
table dco_fine fine f_mhz                  # band dco_band of range dco_range about the code for dco_f0_mhz
  <fine>  <f_mhz>
  ...
end
table dco_track trk f_mhz                  # optional: the tracking codes (4 among them) in the locked band
  4  <f_mhz>
  5  <f_mhz>
end
table tdc_transfer interval_ns d_lsb       # the mean reading D against |t_div - t_ref|, from lock_offset_ps or
  <interval_ns>  <d_lsb>                   # below up to 4.5 ns or beyond
  ...
end
```

A row with the wrong count of numbers, a code out of range, a repeated row, an unknown table or column list, a
table given twice or without its end fails, and so does a set that lacks what the cold start reads: a range's band 0
or 15, a band of the locked range, a fine curve that does not bracket dco_f0_mhz, a tracking table without code 4,
a TDC table that does not reach down to lock_offset_ps and up to 4.5 ns (the sequencer's windows start 0.6 to 3.1 ns
from the divider's restart; GAIN measures on 0.1 to 1.3 ns)
or whose D does not rise with the interval. The DCO's rows are at tracking code 4.

The model reads them so:

- Locked band (dco_range, dco_band): L(fine), linear in the fine code between its measured codes (0, the fine curve's
  codes, 127). Any other band: f(r, b, 0) + (f(r, b, 127) - f(r, b, 0)) S(fine), with S = (L - L(0)) / (L(127) -
  L(0)) the locked band's fine shape, scaled. A band that the table does not hold (other ranges' bands 1 to 14,
  where RANGE counts band 8): 1/f linear in the locked range's 1/f between the measured bands that bracket it (1/f is
  near linear in the band's capacitance). Tracking code t: times F(t) / F(4), F linear between the measured codes and
  on the end segments' lines beyond them; without dco_track, (1 + kt (t - 4)) with the nominal kt.
- The measured table serves MANUAL and the cold start alike. `sim` runs the cold start first and presets the MANUAL
  loop in the range, band and tracking code that the calibration chose, at the table's fine code for N f_ref, so the
  step and the bandwidth are measured in the calibrated band with the gains trimmed there. `jitter` and `--no-cold`
  preset the parameters' band (or, when it does not hold the target at fine 8 to 119, the band whose code lies
  nearest 64). Kp = alpha/G with --no-cold uses the parameters' G (kdco_mhz, tdc_lsb_ps), as the loop bench's
  transistor run does; `model.cold_g_table` is the table's own G at the calibrated code over the TDC's step at the
  locked interval.
- TDC: D(|interval|), linear between the measured intervals and on the end segments' lines beyond them (both signs
  share it: the ring sees the pulse alone). The PFD's stretch (phoff x LSB - lock offset) still times en's fall and
  st. A TDC whose step grows 20 % beyond 1.2 ns is three rows, s the stretch: (0, s / LSB), (1.2, (1.2 ns + s) /
  LSB) and (4.5, D(1.2) + 3.3 ns / (1.2 LSB)).
- `yl_model table --params FILE [--trk T]` prints the DCO at every range, band and fine code and the TDC's D every
  picosecond to 6 ns as the model interpolates them (tests/test_model_tables.py reads them back).

Without tables (model/params/*.txt today, and what the model bench writes today) the model runs the nominal plant,
as before: the cold start's other ranges, bands and tracking codes come from the plan's ratios (1, 1.5, 2.25, 3.4 a
range, 6 % a band, 3 % a tracking code) about the locked band's linear law, and the TDC has one step, tdc_lsb_ps, for
every pulse length. Then `model.lock_us`, `model.cold_g`, `model.cold_g_table` and `model.cold_band` are the
nominal plant's, and `model.bw_mhz` and `model.peaking_db` are measured with gains that GAIN trimmed on it (in the
parameters' band, which at ff is not the band that the nominal search chose); `model.jitter_ps` is the parameters'
band's, with the uniform TDC.

## Figures

`model.bw_mhz` and `model.peaking_db` come from a swept sinusoidal phase modulation of the reference (one TDC LSB,
0.1 to 7 MHz, a DFT over 2000 cycles at each point; the peak and the -3 dB point from parabolas fitted near them):
divider phase over reference phase. The run is void (an error) if the PFD's interval changes sign under the
modulation. Deterministic quantisation patterns scatter the figure by about ±2 % with the start phase. `sim` and
`bw` are noiseless and print no jitter figure; `model.jitter_ps` comes from `yl_model jitter` (an estimate: the DCO's
noise is ring_pn.py's estimate, the reference's the plan's budget). `model.lock_us` is the cold start's, from the
start write through the sequencer to the lock pin; `model.lock_cycle` is the MANUAL start's.

The model's figures at N = 20 on model/params/*.txt (no tables: the nominal plant), `yl_model sim` and `yl_model
jitter` on f908047 plus the working tree; the same to the last digit as before the tables were added, and with
st_delay_ns 5.24 at ss and 2.55 at ff as with 2.75 (no strobe comes after clk rising at either):

| corner | model.lock_us | model.cold_g (table) | model.bw_mhz | model.peaking_db | model.jitter_ps |
|---|---|---|---|---|---|
| tt | 12.08 | 0.4883 (0.4811) | 1.8358 | 1.5371 | 10.58 |
| ss | 14.02 | 0.2891 (0.2884) | 1.8351 | 1.4983 | 8.49 |
| ff | 12.76 | 0.7539 (0.7422) | 1.7872 | 1.6115 | 35.93 |

The nominal plant written as tables (every range and band at fine 0 and 127, the law's fine curve, tracking 3, 4
and 5) runs the cold start to the same cycle, codes, G and gains at every corner; at ff the MANUAL loop then runs in
band 5, where the calibration locked, and reads model.bw_mhz 1.8540 and model.peaking_db 1.5154, against 1.7872 and
1.6115 in the parameters' band 6 (tests/test_model_tables.py).

A TDC whose step grows or shrinks by 20 % beyond 1.2 ns (table tdc_transfer from each corner's tdc_lsb_ps and lock
offset; the DCO nominal; `yl_model sim --n N`): GAIN as it was (e854ac6, ±16-code windows on pulses of up to 4 ns)
against GAIN walking the phase on the reference-first side near the locked interval (rtl/yl_seq.sv, R20). G against
the table's G at the locked step (tt 0.4811, ss 0.2884, ff 0.7422):

| corner | step beyond 1.2 ns | N | before: G, bw MHz, peaking dB | after: G, bw MHz, peaking dB | lock us before, after |
|---|---|---|---|---|---|
| tt | 1.2x | 20 | -10.7 %, 2.400, 1.42 | -0.1 %, 2.049, 1.51 | 12.36, 14.70 |
| tt | 1.2x | 12 | -9.1 %, 2.311, 1.47 | -0.1 %, 2.042, 1.50 | 12.88, 15.40 |
| tt | 0.8x | 20 | +19.4 %, 1.591, 1.69 | +0.7 %, 1.999, 1.54 | 12.42, 14.34 |
| tt | 0.8x | 12 | +17.7 %, 1.606, 1.69 | -0.9 %, 2.034, 1.52 | 13.10, 15.34 |
| ss | 1.2x | 20 | -6.6 %, 2.221, 1.41 | +0.2 %, 2.019, 1.56 | 14.10, 16.00 |
| ss | 1.2x | 12 | -6.6 %, 2.201, 1.43 | +1.6 %, 1.973, 1.61 | 13.56, 15.66 |
| ss | 0.8x | 20 | +11.1 %, 1.695, 1.60 | +0.2 %, 2.019, 1.56 | 14.14, 16.06 |
| ss | 0.8x | 12 | +16.5 %, 1.625, 1.68 | +1.6 %, 1.979, 1.62 | 13.32, 14.86 |
| ff | 1.2x | 20 | -11.0 %, 2.203, 1.41 | -0.5 %, 1.890, 1.51 | 12.26, 14.32 |
| ff | 1.2x | 12 | -9.5 %, 2.172, 1.45 | 0.0 %, 1.867, 1.50 | 12.86, 14.50 |
| ff | 0.8x | 20 | +20.0 %, 1.445, 1.72 | -0.5 %, 1.890, 1.51 | 14.00, 14.54 |
| ff | 0.8x | 12 | +16.8 %, 1.490, 1.67 | +0.5 %, 1.771, 1.65 | 14.52, 15.14 |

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
