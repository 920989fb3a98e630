# yerlock datasheet (first cut)

yerlock is an all-digital PLL on SKY130 (sky130A) that clocks a low-cost SoC: a 50 MHz crystal clock in, 600 MHz to
1.0 GHz out in 100 MHz steps (N even, 12 to 20), at 1.8 V ±5 % and −40 to 125 °C. A phase-frequency detector gates a
gated-ring-oscillator TDC whose held phase shapes its quantisation error to first order; a PI filter with a
first-order ΣΔ on the fine code drives a three-stage current-starved ring DCO (4-bit MIM band bank, 7-bit current DAC
with a 2-bit coarse range and a 3-bit tracking current). A sequencer calibrates it from cold (range, band search,
FLL, gain trim) and relocks it; an APB-style register block controls it.

This is a first cut: every figure names its run and whether it comes from the model, the schematic or an extracted
layout; the rows not met are listed at the end and in signoff/pending. Random jitter and phase noise are estimates
from the ring's impulse sensitivity and device noise (ngspice has no periodic noise analysis).

## Pins

| pin | dir | meaning |
|---|---|---|
| vdda, vddd, vss | supply | 1.8 V ±5 %: vdda feeds bias, DAC and ring; vddd the rest; one ground. Each supply carries 80 pF of on-chip MIM decoupling, three quarters damped (no resonance with Q > 2 in 0.5 to 1.2 GHz with the package's 1 nH + 1 Ω) |
| ref_in | in | 50 MHz CMOS clock from the crystal oscillator |
| clk_out | out | 600 MHz to 1.0 GHz into 50 fF |
| rst_n | in | asynchronous reset of the logic, released synchronously |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB-style bus, synchronous to clk50 |
| prdata[31:0], pready, pslverr | out | pready always 1 |
| clk50, lock, lol | out | the logic's clock for the SoC's bus bridge; locked; loss of lock (sticky) |

The logic sits on the SoC's digital supply; its outputs reach the analog blocks through kit cells on vddd.

## Modes

- **Calibration from cold** (CTRL.enable, CTRL.start, manual = 0): bias up (1 µs), coarse range, binary band search
  (the nearer of the two bracketing bands kept), FLL, gain trim (G measured over ±16 fine codes; Kp = α/G,
  Ki = ρ/G), tracking, LOCKED. STATUS.cal_fail when no band reaches the target (the neighbour band tried too).
- **Relock** (CTRL.auto_relock): on loss of lock (|e| > 16 LSB for 4 cycles, or a count slip), one count decides
  between the FLL and a new range search; lol is sticky, write 1 to clear.
- **MANUAL** (CTRL.manual): codes, integrator, ΣΔ state, gains and PHOFF from the registers, in force from reset; the
  transistor loop bench starts here.
- **Tracking** (LOCKED): when the fine code passes 32 or 95 the tracking code steps and the integrator gives back
  TRKSTEP at the same edge: 12 fine units of the DAC's base current a step, 9.9 to 12.1 fine codes at the 1 GHz
  code (dco bench, CI run of eb0474c); its reach falls 2.5 codes short of the drift from −40 to 125 °C at ss.

## Registers (32-bit, byte addresses)

| addr | name | fields (reset) |
|---|---|---|
| 0x00 | CTRL | [0] enable (0), [1] start (write 1), [2] manual (0), [3] sdm_en (1), [4] auto_relock (1) |
| 0x04 | DIVN | [4:0] N (20): even, 12..20; refused (pslverr, unchanged) when odd, outside, or written while enabled |
| 0x08 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] lol (write 1 to clear), [4] trk_limit, [11:8] state |
| 0x0C | CODES | [6:0] fine, [11:8] band, [13:12] range, [18:16] tracking; writable in MANUAL only |
| 0x10 | GAIN | [11:0] Kp (1/256), [31:16] Ki (1/65536); override in MANUAL |
| 0x14 | PHOFF | [5:0] locked offset, TDC LSB (10) |
| 0x18 | LOCKCFG | lock tolerance (4), lock cycles (32), lol tolerance (16), lol cycles (4) |
| 0x1C | ID | 0x594C0100 |
| 0x20..0x38 | INTEG, SETTLE, TRKSTEP, CALCFG, GMEAS, OBS, INTEG_RD | docs/blocks.md (TRKSTEP's reset value is a placeholder until the tracking step is trimmed: 9.9 to 12.1 fine LSB measured) |

An unknown address or a write to a read-only field answers pslverr and changes nothing. The C header is
sw/yl_regs.h (checked against rtl/yl_regs.sv by tests/test_bringup.py); sw/yl_bringup.c is the bring-up sequence.

## Figures

The specification's figures with their limits. "CI run" is the README's (`.ci/run` on a clean clone); "session run"
a run of the named bench at one corner. All transistor figures are from the schematic except where "extracted" is
written (the gated ring yl_gro is drawn: signoff/gro.toml).

| figure | limit | value | corner | run | source |
|---|---|---|---|---|---|
| output range | 600 MHz to 1.0 GHz | every code 206.9 to 2125.7 MHz; the lowest top 1029.7 MHz (ss, −40 °C), the highest bottom 468.1 MHz (ff, 27 °C) | every corner, −40 to 125 °C, 8 mismatch samples | dco bench, CI run of eb0474c | schematic |
| adjacent band overlap | ≥ 3 % | 6.63 % (worst) | ss, 125 °C | dco bench, CI run of eb0474c | schematic |
| reference spur at 1.0 GHz | ≤ −32 dBc | −50.5 / −50.2 / −52.4 dBc | tt / ss / ff | loop bench, transistor run, CI run of eb0474c | schematic, extracted yl_gro |
| deterministic jitter (TIE p-p) | ≤ 50 ps | 56.7 / 87.2 / 55.7 ps: not met | tt / ss / ff | loop bench, CI run of eb0474c | schematic, extracted yl_gro |
| TDC 16-cycle mean error | ≤ 12 ps at ss after extraction | 5.68 ps (6.30 ps on the drawn ring's own configuration); 1.27 to 3.12 ps over 8 mismatch samples | ss; tt samples | tdc bench, CI run of eb0474c | extracted yl_gro |
| bandwidth after gain trim | 2 MHz ±25 % | 1.83 / 1.87 / 1.76 MHz | tt / ss / ff | model bench, CI run of eb0474c (cold start through the sequencer, its own gain trim) | model |
| peaking | ≤ 2 dB | 1.55 / 1.49 / 1.46 dB | tt / ss / ff | model bench, CI run of eb0474c | model |
| lock from cold | ≤ 20 µs | 11.9 / 14.0 / 11.9 µs | tt / ss / ff | model bench, CI run of eb0474c | model |
| integrated jitter 10 kHz to 25 MHz | ≤ 15 ps rms | 11.7 / 9.5 / 37.7 ps (estimate): not met at ff | tt / ss / ff | model bench, CI run of eb0474c | model (estimate) |
| power at 1.0 GHz | ≤ 22 mW | 3.12 / 2.70 / 2.45 mW (the logic's own supply not included) | tt / ss / ff | loop bench, CI run of eb0474c | schematic, extracted yl_gro |
| model agreement on a phase step | ≤ 20 % | 49.1 / 16.8 / 27.8 %: not met at tt and ff | tt / ss / ff | loop bench, CI run of eb0474c | model and transistors |
| the logic through the stock flow | setup and hold ≥ 0 at slow and fast corners, routed with no violation, 5 % derate | today's RTL: setup −29.76 / −6.88 ns (not met); hold, routing and derate met | ss_100C_1v60 / ff_n40C_1v95 | flow/run.sh, session run (not in CI yet) | flow |

The README's table of results holds every row of the specification and the project's own rows with their runs.

## Plots

- Lock transient on transistors (started in lock with a stated 4 LSB phase error): docs/plots/lock_transistor_tt.png,
  _ss, _ff.
- Phase noise of the free-running DCO by source (estimate): docs/plots/phase_noise_tt.png, _ss, _ff.
- The drawn gated ring: docs/plots/yl_gro_layout.png.
- Tuning curves: not made yet (the dco bench prints every range and band at fine 0 and 127; no plot is committed).

## Not met or not built

signoff/pending lists each with its reason and best figure: the deterministic jitter (TIE over the transistor run's
window), the integrated jitter at ff (the DAC's noise in range 1), the fine DAC's linearity rows, the tracking current
short at ss (C2), the logic's timing at the flow's slow and fast corners (its fix is in hand), the model's agreement
on a phase step at tt and ff, the DAC bench's settling figures at tt and ff (a regression), two circuit faults, and CI's CPU budget.
