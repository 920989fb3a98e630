# yerlock datasheet

## 1. Overview

yerlock is an all-digital phase-locked loop on SKY130 (sky130A) that clocks a low-cost system-on-chip. It takes a
50 MHz crystal clock and gives 600 MHz to 1.0 GHz in 100 MHz steps, with an even divider ratio N from 12 to 20. It
runs from 1.8 V ±5 % over −40 to 125 °C.

A phase-frequency detector gates a gated-ring-oscillator TDC. The gated ring holds its phase between pulses, so its
quantisation error is shaped to first order. A PI filter with a first-order sigma-delta on the fine code drives a
three-stage current-starved ring DCO. The DCO has a 4-bit MIM band bank and a 7-bit current DAC with a 2-bit coarse
range and a 3-bit tracking current. A sequencer calibrates the loop from a cold start and relocks it after a loss of
lock, and an APB-style register block controls it. The analog blocks are hand-written SPICE on the kit's devices, the
gated ring yl_gro is drawn, and the logic is synthesisable SystemVerilog clocked at 50 MHz.

Every figure in this datasheet names the run that made it and says whether it comes from the model, the schematic
or an extracted layout. Random jitter and phase noise are estimates from the ring's impulse sensitivity and device
noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## 2. Pins

The IP's pins are listed in the table below. The logic sits on the SoC's digital supply, and its outputs reach the
analog blocks through kit cells on vddd.

| pin | direction | function |
|---|---|---|
| vdda | supply | 1.8 V ±5 % for the bias, the DAC and the ring, with 80 pF of on-chip MIM decoupling, three quarters damped |
| vddd | supply | 1.8 V ±5 % for the other analog blocks and the kit cells at the logic's edge, with 80 pF decoupling as on vdda |
| vss | supply | the one ground |
| ref_in | in | 50 MHz CMOS clock from the crystal oscillator |
| clk_out | out | 600 MHz to 1.0 GHz into 50 fF |
| rst_n | in | asynchronous reset of the logic, released synchronously inside by two flip-flops |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB-style bus, synchronous to clk50 |
| prdata[31:0], pready, pslverr | out | bus response, valid in the access phase, with pready always 1 |
| clk50 | out | the logic's 50 MHz clock, for the SoC's bus bridge |
| lock | out | the loop is locked |
| lol | out | loss of lock, sticky until STATUS.lol is cleared |

The supplies' decoupling holds every resonance with the package's 1 nH and 1 Ω outside 0.5 to 1.2 GHz, with a Q of
at most 2. The ports of each block inside the IP are listed in docs/blocks.md.

## 3. Operation

### 3.1 Start-up and calibration

After reset the IP is disabled and the bias is powered down. Software writes DIVN with N and PHOFF with the locked
offset, and the SETTLE, TRKSTEP and CALCFG registers if their reset values do not suit. It then writes CTRL with
enable and start set. A start is taken only in the IDLE state, so a second start needs enable cleared first.

The sequencer then runs the calibration. It powers the bias up and waits 1 µs. It counts the divided clock against
the reference in each coarse range at band 8 and fine code 64, and keeps the range that brackets the target most
nearly. A binary search over the four band bits follows, in which the two bands that bracket the target are both
counted and the nearer one is kept. After each range or band step the sequencer waits for the DAC to settle (SETTLE,
200 ns by default).

A frequency-locked loop then centres the fine code from the TDC's phase drift with the loop open. A fine code that
ends below 16 or above 111 counts as saturated, and the sequencer moves one band and repeats the FLL. The gain trim
steps the fine code by +16 and −16 with the loop open and measures the loop gain G in TDC LSB of drift a cycle a fine
LSB. The gains Kp = α/G and Ki = ρ/G follow, with α = 0.16 and ρ = α²/4, so that the bandwidth does not depend on
the DCO's gain, the TDC's step or N. Every FLL and gain window starts with the PFD, the gated ring and the dividers
restarted from a reference edge, so that no window crosses the PFD's range.

### 3.2 Lock and tracking

The loop closes in TRACK. The lock detector raises STATUS.locked and the lock pin when the phase error stays within
4 TDC LSB for 32 cycles, and STATUS.cal_done is set with it. In lock the PFD's pulse is about 4 TDC LSB long and of
one sign, so the ring turns in every cycle and the quantisation stays shaped.

In lock only the fine code moves, while the 1 GHz code drifts by 40 fine codes at tt and 60 at ss from −40 to
125 °C (dco bench, commit 81a3fcf, schematic). When the
fine code passes 32 or 95 the sequencer moves the tracking current one step toward the drift, and the integrator
gives back TRKSTEP at the same edge. One tracking step moves the DCO by 11.4 to 11.9 fine codes at the 1 GHz code
(dco bench, CI run of 6254e68, schematic), and TRKSTEP resets to that measured step, 11.0 fine LSB. The tracking
reach covers the drift from −40 to 125 °C with 13.6 codes to spare at the worst point (ss, 125 °C).

### 3.3 Manual mode

With CTRL.manual set, the codes, the integrator, the sigma-delta state, the gains and PHOFF come from the registers.
Software writes CTRL.manual while the IP is disabled, then CODES, INTEG, GAIN, PHOFF and DIVN, then CTRL with enable,
and then start. The preset codes are in force from reset while the IP is idle in manual mode, so that no code
changes when the loop starts. The transistor loop bench starts in this mode.

### 3.4 Loss of lock and relock

The loss-of-lock detector is armed only in LOCKED. It sets lol when the phase error exceeds 16 LSB for 4 cycles, or
when the divided clock's count over 64 reference cycles slips. The lol bit and pin stay set until software writes 1
to STATUS.lol. With CTRL.auto_relock set, the sequencer counts the divided clock once at the last codes. Within 3
counts of the target it relocks through the FLL and gain trim in the same band, and otherwise it repeats the range
and band search. An FLL that saturates on this path also falls back to the range search. With auto_relock clear the
sequencer returns to TRACK at the codes it had.

### 3.5 Calibration failure

When neither the band nearest the target nor its neighbour can be brought to the target, the sequencer stops in FAIL
and sets STATUS.cal_fail. The same happens when an end band lies more than 3 counts beyond the target, and when the
loop does not lock in TRACK after one relock through the FLL. The bring-up code in sw/ reads cal_fail and reports the
failure.

## 4. Registers

The registers are 32 bits wide at byte addresses, and pready is always 1. The table gives each field with its reset
value in brackets.

| address | name | fields (reset) |
|---|---|---|
| 0x00 | CTRL | [0] enable (0), [1] start (write 1, taken in IDLE, reads 0), [2] manual (0), [3] sdm_en (1), [4] auto_relock (1) |
| 0x04 | DIVN | [4:0] N (20), even from 12 to 20; M = N / 2 reaches the divider at the start |
| 0x08 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] lol (write 1 to clear), [4] trk_limit, [11:8] state. All but lol are read-only |
| 0x0C | CODES | [6:0] fine (64), [11:8] band (8), [13:12] range (0), [18:16] tracking code (4). Reads the codes in force and writes the manual presets |
| 0x10 | GAIN | [11:0] Kp in 1/256 fine LSB per TDC LSB (0), [31:16] Ki in 1/65536 (0). Reads the gains in force and writes the manual presets |
| 0x14 | PHOFF | [5:0] locked offset in TDC LSB (10), taken at the start |
| 0x18 | LOCKCFG | [3:0] lock tolerance (4), [14:8] lock cycles (32), [21:16] lol tolerance (40), [27:24] lol cycles (4) |
| 0x1C | ID | 0x594C0100, "YL" version 1.0 |
| 0x20 | INTEG | [15:0] integrator fraction below CODES.fine (0), [23:16] sigma-delta accumulator (0), both manual presets |
| 0x24 | SETTLE | [7:0] the DAC's settling after a range or band step in reference cycles (10, which is 200 ns) |
| 0x28 | TRKSTEP | [15:0] the fine LSB, with 8 fraction bits, that one tracking step adds and the integrator gives back (0x0B00, which is 11.0, the DAC's measured step) |
| 0x2C | CALCFG | [7:0] FLLK = 16 / G0 with 4 fraction bits (32, for G0 = 0.5) |
| 0x30 | GMEAS | [11:0] G measured by the gain trim with 8 fraction bits (read-only) |
| 0x34 | OBS | [7:0] phase error of the last edge in two's complement, [8] valid (read-only) |
| 0x38 | INTEG_RD | [22:0] the integrator, fine code with 16 fraction bits (read-only) |

STATUS.state reads 0 for IDLE, 1 RESTART, 2 manual tracking, 3 BIAS, 4 RANGE, 5 BAND, 6 FLL, 7 GAIN, 8 CALC,
9 TRACK, 10 LOCKED, 11 LOST, 12 FAIL and 13 CHECK.

A refused write answers pslverr and changes nothing. A write is refused at an unknown address, to a wholly read-only
register, or with a 1 in a read-only or reserved bit. It is also refused for DIVN when N is odd, outside 12 to 20,
or written while the IP is enabled, and for CODES, GAIN and INTEG while CTRL.manual is clear. A change of CTRL.manual
while enabled, a LOCKCFG count of 0 and an FLLK of 0 are refused as well. A read of an unknown address answers
pslverr and 0. The C header sw/yl_regs.h matches rtl/yl_regs.sv, which tests/test_bringup.py checks, and
sw/yl_bringup.c holds the bring-up sequence.

## 5. Electrical characteristics

### 5.1 Operating conditions

The IP is specified over the conditions in the table below. The process corners are the kit's tt, ss and ff, with
the project's resistor and capacitor corners moving with them.

| condition | value |
|---|---|
| supply vdda, vddd | 1.8 V ±5 % (ss at 1.71 V, ff at 1.89 V) |
| temperature | −40 to 125 °C (tt at 27 °C, ss at 125 °C, ff at −40 °C, and the DCO at all three at each corner) |
| reference | 50 MHz CMOS, driven from 50 Ω with 1 ns edges |
| output load | 50 fF |
| divider ratio N | even, 12 to 20 |

### 5.2 Results

The table gives each figure of the specification with its limit, its value, the run that made it and its source. "CI
run of 948c7da" is `.ci/run` on a clean clone of commit 948c7da. The transistor figures come from the schematic with
estimated wire loads, except that the gated ring yl_gro is read from Magic's extraction of its layout wherever it
takes part. Values are listed as tt / ss / ff where three are given.

| figure | limit | value | corner | run | source |
|---|---|---|---|---|---|
| output range | 600 MHz to 1.0 GHz | the lowest top is 1037.8 MHz (ss, −40 °C) and the highest bottom 466.1 MHz (ff, 27 °C) | every corner at −40, 27 and 125 °C, and 8 mismatch samples | dco bench, CI run of 948c7da | schematic |
| adjacent band overlap | at least 3 % | 6.65 % at worst | ss, 125 °C | dco bench, CI run of 948c7da | schematic |
| reference spur at 50 MHz offset | at most −32 dBc | −52.5 / −54.7 / −65.7 dBc | tt / ss / ff | loop bench transistor run, CI run of 948c7da | schematic, extracted yl_gro |
| deterministic jitter (TIE, peak to peak) | at most 50 ps | 29.6 / 25.0 / 92.4 ps, not met at ff | tt / ss / ff | loop bench transistor run, CI run of 948c7da | schematic, extracted yl_gro |
| TDC error of the 16-cycle mean, 8 points across one step | at most 12 ps rms at ss after extraction | 7.85 ps (7.85 ps in the drawn ring's own configuration), 1.82 to 3.22 ps over 8 mismatch samples | ss, and tt for the samples | tdc bench, CI run of 948c7da | extracted yl_gro |
| bandwidth after gain trim | 1.5 to 2.5 MHz | 1.98 / 2.08 / 1.98 MHz | tt / ss / ff, N = 20 | model bench (cold start through the sequencer and its own gain trim), CI run of 948c7da | model |
| peaking | at most 2 dB | 1.58 / 1.50 / 1.52 dB | tt / ss / ff | model bench, CI run of 948c7da | model |
| lock from cold start | within 20 µs | 14.4 / 14.8 / 13.6 µs with the DCO settled at the start; from power-down the range search counts before the DAC has settled and the calibration can end in FAIL (N = 12 at tt, N = 12 and 16 at ff) | tt / ss / ff, N = 20 | model bench, CI run of 948c7da | model |
| integrated jitter, 10 kHz to 25 MHz | at most 15 ps rms | 9.5 / 8.4 / 29.3 ps, not met at ff | tt / ss / ff, N = 20 | model bench, CI run of 948c7da | model (estimate) |
| power at 1.0 GHz | at most 22 mW at tt | 4.15 / 3.60 / 3.68 mW, the logic's own supply not included | tt / ss / ff | loop bench transistor run, CI run of 948c7da | schematic, extracted yl_gro |
| lock on transistors | locked | locked at tt, ss and ff | tt / ss / ff, started in lock, 40 cycles in lock, then a stated 4 LSB phase step | loop bench transistor run, CI run of 948c7da | schematic, extracted yl_gro |
| model against transistors on a phase step | within 20 % | 11.5 / 3.6 / 25.5 %, not met at ff | tt / ss / ff | loop bench, CI run of 948c7da | model and transistors |
| the logic's bench and reset test | no failure in at least 8 cases, no unknown output after reset | 0 failures in 99 cases over the tt, ss and ff plant sets (1 listed miss, the temperature ramp at ss), 0 unknowns | rows at tt | logic bench, CI run of 948c7da | the RTL in the model, and Icarus |
| bring-up code | no failure in at least 5 cases | 0 failures in 13 cases (N = 12, 16 and 20, loss of lock, no band, the register defaults) | rows at tt | bring-up bench, CI run of 948c7da | sw/ against the model |
| the logic through the stock flow | no negative slack at the slow and fast corners, routed with no violation, 5 % derate | setup +0.160 / +2.930 ns, hold +0.291 / +0.098 ns at the slow / fast corner, no violation, 5 % | sky130hd ss_100C_1v60 and ff_n40C_1v95 | flow bench, CI run of 948c7da | routed and extracted logic |

The stretch limits print and gate nothing. The reference spur meets its stretch of −35 dBc at every corner, and the
integrated jitter meets its stretch of 12 ps at tt and ss but not at ff.

The DCO's own figures are in the next table. They are the project's budgets for the fine DAC and the tracking
current, read at the nine process and temperature points by the dco bench in the CI run of 948c7da, on the schematic.
The fine span and the band step also cover the 8 mismatch samples.

| figure | budget | value | worst point |
|---|---|---|---|
| largest fine step | at most 0.1 % of f | 0.164 to 0.250 %, not met | ff, −40 °C |
| smallest fine span | at least 12.5 % of f | 12.60 % at worst | ss, 125 °C |
| smallest band step | at least 1 % | 2.21 % at worst | ff, 125 °C |
| fine gain 16 codes below the 1 GHz code | within ±10 % | +5.5 to +16.0 %, not met | ss, 27 °C |
| fine gain 16 codes above the 1 GHz code | within ±10 % | −14.5 to −1.8 %, not met | ss, 27 °C |
| tracking reach against the drift from −40 to 125 °C | at least 0 codes | +13.7 codes at worst | ss, 125 °C |
| one tracking step | 1 to 32 fine codes | 11.3 to 11.9 codes | ss, 125 °C |
| coarse ranges' overlap | at least 0 % | 53.5 % at worst | ff |

The fine step's budget of 0.1 % of f is out of reach as it is stated. Its best figure is 0.250 % at the worst of the
nine points, and 0.164 % at the best. A 7-bit DAC whose step is 0.1 % spans at most 127 × 0.1 % = 12.7 %. That
leaves 0.2 % for a span that must reach 12.5 % at the most compressed point, where the CI run reads 12.60 % at ss,
125 °C. The ring's f(I) also bends, so the steepest step is about 1.4 times the mean step. The three attempts on the
DAC's span and settling are recorded in docs/design-notes.md, in the entry "yl_idac: slow fine steps and compressed
top bits (R14)".

### 5.3 Figures not met

The rows that are not met stand in signoff/pending with their reasons and best figures. The deterministic jitter
and the model's agreement miss at ff, where the transistor run's stated start runs the ring 0.3 to 0.5 % off
frequency for its first 100 ns and the window holds the pull-in. At ff the integrated jitter misses because the
1.0 GHz code sits in range 1, where the DAC's noise reaches the ring most strongly. Lock from a cold start is not
met from power-down. The start write also powers the bias up, and RANGE then counts before the DAC has settled, so
the calibration can end in FAIL (N = 12 at tt, N = 12 and 16 at ff). The figures of section 5.2 hold with the DCO
settled at the start. The fine DAC's step and linearity budgets miss as section 5.2 states, and the DAC's
full-scale fine step settles in 2.38 ns at ss against its 2 ns budget. The tracking current's upward span falls
short for a part locked at 125 °C at ss and cooled to −40 °C (the logic bench's listed temperature-ramp case). One
of the four planted faults is not built yet, and CI's CPU time, 364.1 minutes, is over its budget of 200.

## 6. Plots

The plots below are committed in docs/plots/ as small PNG files. The lock transients on transistors show the fine
code, the phase error e, the decoded pulse length D and the gated ring's held state s for each reference cycle. They
come from loop bench runs of commit 04b353d at tt, ss and ff, on the schematic before the ring was drawn, started in
lock with a stated 4 LSB phase error. The held state walks through every state, which is the first-order shaping.

- [Lock transient on transistors, tt](plots/lock_transistor_tt.png), [ss](plots/lock_transistor_ss.png) and
  [ff](plots/lock_transistor_ff.png).
- [Settling run with the behavioural oscillator and dividers, tt](plots/lock_settle_tt.png),
  [ss](plots/lock_settle_ss.png) and [ff](plots/lock_settle_ff.png), from the loop bench's settling runs as
  committed with 6b15e2b (schematic).
- [Phase noise of the free-running DCO by source, tt](plots/phase_noise_tt.png), [ss](plots/phase_noise_ss.png)
  and [ff](plots/phase_noise_ff.png). These are estimates from the runs of benches/ring_pn.py made for commit
  eb0474c (the ring's impulse sensitivity and .noise, schematic).
- [The drawn gated ring yl_gro](plots/yl_gro_layout.png), from layout/yl_gro.py.

- [The DCO's tuning curves](plots/dco_tuning.png): every range and band at fine codes 0 and 127 and the fine curve
  about the 1 GHz code at tt 27 °C, ss 125 °C and ff −40 °C, from dco bench runs of f908047 with the cut bench
  (schematic, before yl_idac's 8x segments, which keep the DAC's currents), drawn by `make plots-dco`.

## 7. Verification

docs/verification.md describes how the IP is verified, with the loop bench's method, the run times of the CI run
and the runs made outside CI. doc/design_review.rst lists each finding of the design reviews with its severity, its
fix and the test or run that guards it.
