# yerlock blocks: ports, levels and conventions

This file fixes the ports, levels and conventions that the leaves, the levels above them, the logic and the benches
share. A change here is a change to every block that uses it.

## 1. Supplies, levels, loads
- vdda: bias, DAC and ring. vddd: every other analog block and the kit cells at the logic's edge. One ground, vss.
- Every signal between blocks swings rail to rail (0 V to its supply). Digital inputs of analog blocks are driven
  by kit cells on vddd, the logic's own output gates (`sky130_fd_sc_hd__inv_1` in the loop deck, `buf_2` in the
  block benches); analog outputs read by the logic are loaded by a kit input cell (`inv_1` in the loop, `buf_1` in
  the benches) and then an XSPICE adc_bridge at vddd/2. The loop deck uses inverters because its run time grows
  with every MOSFET (docs/design-notes.md); the logic's side of the bridge inverts once more.
- Every MOSFET carries ad, as, pd, ps (diffusion 0.29 um long each side of a finger); every net carries an estimated
  wire load: at least 2 fF, ring and GRO nodes at least 5 fF, written as a capacitor beside the net with its length.
- Device models: the kit's (`sky130_fd_pr__...`), resistors `sky130_fd_pr__res_high_po_*`, capacitors
  `sky130_fd_pr__cap_mim_m3_1`. No ideal source, switch, delay or amplifier inside or between the blocks.

## 2. Leaves (blocks/NAME.spice, one .subckt each, ports in this order)

Each leaf is one subcircuit, and the table gives its ports in order. Section 9 gives where each port connects.

| cell | ports (in order) | notes |
|---|---|---|
| yl_refbuf | vddd vss in out | in: 50 MHz, 1 ns edges, from 50 ohm; out: square reference, non-inverting |
| yl_bias | vdda vss pd vbn | pd = 1 powers down (vbn to 0 V); vbn: nfet gate of a 20 uA diode reference |
| yl_idac | vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 vsn vsp | r: coarse range (x1, x1.5, x2.25, x3.4 for r = 0..3); f: fine, f0 the LSB, higher code = more current = higher frequency; t: tracking current, t0 the LSB, 12 fine LSB a step, 4 at the start; vsn/vsp: gates of the ring's starving nfets and pfets |
| yl_ring | vdda vss vsn vsp b0 b1 b2 b3 en out | b: band, binary, b0 the LSB, higher code = more capacitance = lower frequency; en = 1 runs; out: buffered rail-to-rail on vdda |
| yl_obuf | vddd vss in out | drives 50 fF, 45 to 55% duty |
| yl_div2 | vddd vss clk rst q | TSPC divide by 2; rst = 1 holds q low |
| yl_divn | vddd vss clk m0 m1 m2 m3 rst out outl | divide by M = m (6 to 10), one rising output edge per M clk edges; rst = 1 holds it; the first rising out edge after rst falls comes M clk rising edges later; outl gives the same edges from a driver of its own, for the logic's div_i |
| yl_pfd | vddd vss ref div en st sign rst | rst = 1 clears both flip-flops and holds en low (the logic releases it after the dividers' restart, so the first edges are read in their true order);  en = UP or DN: from the first edge to the PFD's reset, so that the ring turns for every interval, down to zero (an xor swallowed intervals under 110 ps at ss); the ring's reading is the interval plus a fixed stretch of about 5.5 states (7.4 at ss), which PHOFF takes out; st rises at least 2.5 ns after en falls (a pulse of at least 1 ns); sign = 1 when ref came first, valid when st rises |
| yl_gro | vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb | 7-stage gated ring; rst = 1 forces the reset state (below); ph latched on st rising |
| yl_gcnt | vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h | counts rising edges of tap (through a regenerating stage); h toggles on each rising edge of tapb; c and h latched on st rising; rst = 1 clears count, h and latches |
| yl_decap | vdd vss | MIM decoupling; instanced at least 10 pF on vdda, 5 pF on vddd |

## 3. Levels (blocks/, they only connect leaves; decks .include them)
- yl_dco: vdda vss vbn r0 r1 f0..f6 b0..b3 t0..t2 en out (yl_idac and yl_ring)
- yl_tdc: vddd vss ref div rst en st sign ph0..ph6 c0..c5 h (yl_pfd, yl_gro, yl_gcnt; rst to all three)
- yl_div: vddd vss clk m0..m3 rst out outl (yl_div2 then yl_divn: N = 2 M; out to the PFD, outl to the logic)
- yl_analog: the whole analog part, with yl_refbuf, yl_bias, yl_obuf and yl_decap; its ports are in section 9.10,
  and every input of yl_ctrl but the SoC's bus and reset comes from one of them (benches/ports.py)

## 4. The gated ring's states and the TDC code (shared by yl_gro, yl_gcnt, the logic and the tdc bench)
- Nodes n0..n6; stage k drives n(k) from n(k-1), stage 0 drives n0 from n6; every stage inverts; ph(k) is n(k)
  latched, not inverted.
- A turn has 14 states. Normalise: q(k) = ph(k) xor (k odd). The state s in 1..14 is the number of ones of q
  when q(0) = 1, and 14 minus that number when q(0) = 0 (all zeros: s = 14). Along a turn n0 rises (s becomes 1),
  n1 falls (2), n2 rises (3), ... n6 rises (7), n0 falls (8), ... n6 falls (14).
- tap is n0 (buffered inside yl_gro): gcnt counts its rising edges, so c steps where s goes from 14 to 1.
- tapb rises half a turn from tap, where s goes from 7 to 8 (n0 falling, inverted inside yl_gro): h toggles there.
- Reset state: rst = 1 holds the ring at s = 4 (n0 = 1, n1 = 0, n2 = 1, n3 = 0, n4 = 0, n5 = 1, n6 = 0) with
  c = 0 and h = 0. From that state the turn's parity is known at every later reading: for s in 8..14, h = 1 - (c
  mod 2) of the true count c; for s in 1..7, h = c mod 2.
- Decode: total phase P = 14 c + s. Where s lies in 12..14 or 1..3 (within 3 states of the count edge) the count
  is taken from h: if c mod 2 disagrees with h as above, c is corrected by -1 for s in 12..14 (counted early) and by
  +1 for s in 1..3 (not yet counted). D[k] = P[k] - P[k-1] modulo 14 x 64 = 896: the pulse length in ring states,
  first-order shaped. e[k] = (sign ? D : -D) - PHOFF. With en = UP or DN, D is the interval plus the stretch, so
  PHOFF = stretch + 4 (10 in the loop bench) keeps the locked interval at about 4 LSB of one sign.

## 5. The logic (rtl/, one module a file)

The logic is synthesisable SystemVerilog in one clock domain, clk, the reference inverted through a kit cell (50
MHz, rising 10 ns after the reference edge). Only the divider count in yl_divcnt runs on a clock of its own. The
modules are in the table below, from the top down.

| module | holds | role |
|---|---|---|
| yl_ctrl | yl_regs, yl_core | the product's top, which the flow synthesises and the model Verilates; a two-flip-flop reset synchroniser |
| yl_regs | | the APB registers (section 7) |
| yl_core | yl_tdc_decode, yl_divcnt, yl_seq, yl_pi, yl_sdm, yl_lockdet | the loop's logic below the registers, with preset ports; tb/yl_cosim.sv drives it directly in the loop bench, in MANUAL with the presets in force from reset |
| yl_tdc_decode | | the gated ring's reading to the phase error e (section 4) |
| yl_divcnt | | divider edges counted in the divider's domain, 8-bit Gray, synchronised to clk |
| yl_seq | | the sequencer: calibration, tracking steps, relock |
| yl_pi | | the proportional-integral loop filter |
| yl_sdm | | the first-order sigma-delta on the fine code |
| yl_lockdet | | lock and loss of lock from e |

Every module takes clk_i, the logic's clock, and rst_ni, an asynchronous reset, active low, which yl_ctrl releases
on clk. The port tables below leave these two out. The sequencer's state codes, read in STATUS[11:8], are in the
table below.

| code | state | code | state |
|---|---|---|---|
| 0 | IDLE | 7 | GAIN |
| 1 | RESTART | 8 | CALC |
| 2 | MANUAL tracking (MTRACK) | 9 | TRACK |
| 3 | BIAS | 10 | LOCKED |
| 4 | RANGE | 11 | LOST |
| 5 | BAND | 12 | FAIL |
| 6 | FLL | 13 | CHECK |

### 5.1 yl_core

yl_core takes a reading of reference edge k through three registers, one clk edge each, so that each stage has a
whole cycle. The stages are in the table below.

| clk edge | stage |
|---|---|
| k | the TDC's pins (ph, c, h, sign, latched by st after the PFD pulse) registered, with whether the loop was measuring and tracking |
| k + 1 | decoded by yl_tdc_decode into e[k], registered; the sequencer and the lock detector take it here |
| k + 2 | filtered by yl_pi (u = Kp' e[k] + Ki' times the sum of e up to k - 1) and the fine code registered through yl_sdm: it acts 2.5 reference cycles after reference edge k |

A reading counts only while the state that took it still holds, so a window's restart drops it. In MANUAL
(manual_i = 1) a start loads range, band, the tracking code, the integrator (fine with 16 fraction bits), the
sigma-delta's state, Kp, Ki, PHOFF, sdm_en and M from the preset ports, releases the dividers on a reference edge
and the TDC half a cycle later, then tracks. The steps are in the table below, counted in clk rising edges from the
start edge k0.

| clk edge | step |
|---|---|
| k0 | start seen: codes and gains loaded (RESTART) |
| k0 + 2 | the divider release is requested; div_rst_o falls at the next clk falling edge (k0 + 2.5), the reference's rising edge, so that the dividers restart from a reference edge |
| k0 + 3 | tdc_rst_o falls: PFD, ring and counter leave their reset state half a cycle after the dividers, so that the PFD meets the dividers' first edge from its reset state and reads the pair in their true order |
| k0 + 1 to k0 + 6 | readings only set P[k-1] (e not valid): the latches hold the state of before the reset until the first strobe after it |
| k0 + 6 | MANUAL tracking; the reading of edge k0 + 7 is the first that drives the PI and the lock detector: its e is registered at k0 + 8 and its code comes out at k0 + 9 |

Every FLL and GAIN window and the automatic TRACK restart the same way (section 5.2). pd_o and ring_en_o follow
en_i, so the bias and the ring run while the IP is enabled and a MANUAL start finds them settled. With manual_i = 1
the codes (range, band, tracking, fine, M) follow the preset ports while IDLE, so the presets are in force from reset,
the DAC and ring settle before the start, and no code changes when the loop starts. With manual_i = 0, IDLE holds
the sequencer's codes. Every output changes on clk rising except div_rst_o, which changes on clk falling. en_i = 0
returns to IDLE at once. The ports are in the table below.

| port | dir | meaning |
|---|---|---|
| en_i | in | 1: enabled; 0: powered down, back to IDLE |
| start_i | in | 1 in IDLE with en_i: start (MANUAL: load the presets) |
| lol_clr_i | in | 1: clear the sticky loss-of-lock flag |
| manual_i | in | 1: MANUAL; while IDLE the codes follow the preset ports |
| auto_relock_i | in | 1: LOST relocks through FLL, GAIN and TRACK |
| ph_i[6:0], c_i[5:0], h_i, sign_i | in | the TDC's reading: phase latches (yl_gro), turn count and half-turn bit (yl_gcnt), 1 when the reference came first (yl_pfd) |
| div_i | in | the divider's output (yl_divn outl, yl_analog divo), counted in its own domain |
| range_i[1:0], band_i[3:0], trk_i[2:0] | in | presets: DAC coarse range, ring band, DAC tracking code |
| integ_i[FW+15:0] | in | preset of the integrator: fine code with 16 fraction bits |
| sdm_acc_i[7:0], sdm_en_i | in | preset of the sigma-delta's accumulator; 1: sigma-delta on the fine code, 0: rounded |
| kp_i[KPW-1:0], ki_i[KIW-1:0] | in | preset gains: Kp in 1/256 and Ki in 1/65536 fine LSB per TDC LSB |
| phoff_i[5:0], m_i[3:0] | in | PHOFF (the locked divider offset, TDC LSB) and M = N / 2 (6 to 10), both taken on start |
| settle_i[7:0], trkstep_i[15:0], fllk_i[7:0] | in | configuration: SETTLE, TRKSTEP and FLLK (section 7), read continuously |
| lock_tol_i[3:0], lock_cyc_i[6:0], lol_tol_i[5:0], lol_cyc_i[3:0] | in | the lock detector's LOCKCFG fields |
| r_o[1:0], b_o[3:0], t_o[2:0], f_o[FW-1:0], m_o[3:0] | out | DAC coarse range (yl_idac r1..r0), ring band (yl_ring b3..b0), DAC tracking code (t2..t0), DAC fine code (f6..f0), divider modulus M (yl_divn m3..m0) |
| pd_o, ring_en_o | out | 1 while disabled: bias powered down (yl_bias); 1: the ring runs (yl_ring en) |
| tdc_rst_o | out | 1: gated ring held at s = 4 and counter cleared (yl_gro, yl_gcnt), PFD held |
| div_rst_o | out | 1: dividers held (yl_div2, yl_divn); changes on clk falling |
| lock_o, lol_o | out | locked; loss of lock, sticky |
| cal_done_o, cal_fail_o, trk_limit_o | out | the calibration reached LOCKED; FAIL; the tracking code at its end with fine past a quarter |
| g_o[11:0], kp_o, ki_o | out | G measured by GAIN (8 fraction bits); Kp and Ki in force |
| integ_o[FW+15:0] | out | the integrator |
| e_o[EW-1:0], e_valid_o | out | e[k] of the last edge (signed, 0 when not valid); e_o holds a phase error |
| state_o[3:0] | out | the sequencer's state |

### 5.2 yl_seq

yl_seq sequences the calibration, the tracking steps and the relock. The automatic start runs IDLE, BIAS (1 us),
RANGE, BAND, FLL, GAIN, CALC, RESTART, TRACK and LOCKED. A loss of lock in LOCKED leads to LOST. With auto_relock,
LOST leads to CHECK and then to FLL, GAIN, CALC, RESTART and TRACK, or to RANGE and the whole search when the count
is beyond the fine code's reach. Without it, LOST returns to TRACK. FAIL comes only after the neighbour band has
failed too. MANUAL runs IDLE, RESTART and MANUAL tracking, with the codes and gains from the presets. The states are
in the table below.

| state | what it does |
|---|---|
| RANGE | Each coarse range r = 0, 1, 2, 3 at band 8, fine 64 counts divider edges over 16 reference cycles (16 at the target). The first range that reaches 16 (count a) and the one below it (count b) bracket the target, and the one nearer it in ratio is kept: r if a / 16 <= 16 / b, that is a b <= 256. |
| BAND | A binary search over the 4 band bits at fine 64 (more capacitance gives a lower frequency) keeps a trial band when its 64-cycle count is at least 64. The band kept last (count c_hi >= 64) and the trial that failed last (its band + 1, count c_lo < 64) bracket the target and were both counted. The nearer is kept: band + 1 when c_hi - 64 > 64 - c_lo. Band 0 is counted only when no trial was kept. An end band beyond the target by more than REACH counts (band 0 short of it, band 15 past it, its neighbour failed as a trial) is FAIL at once, since an FLL window there would cross the PFD's range. |
| FLL | With the loop open, the fine code is centred from the TDC's phase drift. x is the signed interval t_div - t_ref in TDC LSB, from D and the PFD's sign, with the stretch PHOFF - LOCK_OFS taken out. Over a window of W cycles (2 in the first pass, 4 after), dx = x[end] - x[start] and fine += dx FLLK / (16 W), where FLLK = 16 / G0 and G0 is the nominal loop gain. A step against the last one halves the later steps, once. The FLL is done when the step is at most 1 or after FLL_MAX passes. It has saturated on the same rail twice, or with a final fine below 16 or above 111; the band then moves one step (band + 1 when fine sat low) and the FLL runs once more. A second saturation is FAIL, and a saturation on the LOST path falls back to RANGE. |
| CHECK | After LOST, the dividers run on at the loop's last codes for one 64-cycle count. Within REACH of 64 the FLL starts there, in the same band; otherwise RANGE, since a large step such as a temperature swing or a 10 % jump would make the FLL's first window cross the PFD's range before it saturates. |
| GAIN | With the loop open, G is measured in one window in which the phase walks down and up near the locked interval (the table below). |
| CALC | Kp = alpha / G and Ki = rho / G by shift-and-subtract division, one quotient bit a cycle: NUM_KP = alpha 2^16 and NUM_KI = rho 2^24 over G's 8 fraction bits give Kp in 1/256 and Ki in 1/65536. |
| TRACK | The PI runs from fine_c after the restart, and the lock detector's lock leads to LOCKED. With no lock within TRACK_MAX cycles the loop relocks through FLL once, and then fails. Each lock renews the one relock. |
| LOCKED | lol is armed. When the integrator's fine passes a quarter of its span (below 32 or above 95) a tracking step is decided, and at the next edge the tracking code t moves one step (up when fine is high) while the integrator gives back -+TRKSTEP (adj_o, applied by yl_pi to u and I); TRK_HOLD cycles without a step follow. Divider edges are counted over each 64 reference cycles, and any count but 64 is a slip (slip_o, which raises lol). |

GAIN measures G on pulses near the locked one, since the TDC's step varies with the pulse's length, and with the
reference first, so that x does not change sign. x keeps the PFD's stretch less PHOFF - LOCK_OFS, a fraction of an
LSB, as a step through zero: 1.9 LSB from side to side at tt, and legs across zero read G 9 % high at tt and ff.
Its steps are in the table below.

| step | what it does |
|---|---|
| placing | Up (fine_c - 8) until x crosses GAIN_FLOOR upward, or down (fine_c + 8) until it crosses it downward and then up. A crossing is a reading on the floor's far side after one on its near side, within 64 LSB of the floor (not the ring's wrap). The code turns 3.5 cycles after the crossing reading, so an up placement overshoots the floor by 28 G to 36 G. A walk the wrong way, judged from the fourth reading to the eighth of each eight, means fine_c is 8 codes or more off (an FLL that ran out of passes), and fine_c moves by 8 toward the walk. |
| a pair | A down leg (fine_c + 4) and an up leg (fine_c - 4) of 8 cycles each. A leg moves the phase by 32 G, so the down leg ends within 4 G of the floor whatever G is. In each leg the readings that follow its code's first half cycle, x1 to x8, give L = (x5 + .. + x8) - (x1 + .. + x4), 16 times its drift a cycle (each sum's quantisation telescopes to one LSB). Then L(up) - L(down) = 128 G, in which r cancels, and L(up) + L(down) = 32 r, r being the drift a cycle at fine_c. |
| after a pair | When \|r\| >= G / 2 (8 \|L(up) + L(down)\| >= L(up) - L(down)), fine_c moves by k = round(4 r / G) codes, counted one a cycle, and the phase is placed again. Otherwise the next pair follows at once while the drift since the last placement stays within 4 G, and the phase is placed again when it does not. |
| G | A pair counts when none of its readings lies at x <= 0 (from the fourth pair on, every pair counts). Four pairs give A = 512 G, and G (TDC LSB of drift a cycle a fine LSB, 8 fraction bits) = A / 2, rounded. fine_c takes the last pair's trim, one or two codes at \|r\| >= G / 2 or 3 G / 2, kept within 8 to 119. G below 1/16 is FAIL. |

The legs span about 0.2 to 1.2 ns at tt, ss and ff (GAIN_FLOOR - 4 G to GAIN_FLOOR + 36 G, and 12 \|r\|), and GAIN
takes 105 to 135 cycles.

Every FLL and GAIN window starts with the PFD and the gated ring held in reset and the dividers held, then released
as in the MANUAL start: the dividers at the reference edge after the window's second clk edge, and the TDC half a
cycle later. The fourth edge's reading, the first strobe after the release, sets P[k-1], and readings count from the
fifth edge (the MANUAL start keeps its seventh). The readings are registered twice in yl_seq, so they close the
window one edge later, and an FLL window spans about 6 cycles of drift from the dividers' release in the first pass
and 8 after. GAIN's window runs until its pairs are read. After every range or band change, the count window (RANGE,
BAND) or the FLL's first window waits settle_i + 2 cycles, the 2 covering the count's synchroniser: 200 ns + 40 ns by
default. Every output is registered but load_o and slip_o. The parameters and constants are in the table below.

| name | value | meaning |
|---|---|---|
| BIAS_CYC | 50 | BIAS, 1 us |
| FLL_MAX | 10 | FLL passes |
| LOCK_OFS | 4 | the locked interval, TDC LSB (PHOFF = stretch + LOCK_OFS) |
| TRACK_MAX | 1023 | cycles in TRACK before a relock (20 us) |
| TRK_HOLD | 64 | cycles between tracking steps |
| NUM_KP | 8389 | alpha 2^16, alpha = 0.128: 2.0 MHz at the median G after the PI's rounding of Kp and Ki (1.96 MHz at alpha = 1/8) |
| NUM_KI | 54976 | rho 2^24, rho = alpha^2 / 5 = 0.0032768 |
| RANGE_CYC, BAND_CYC | 16, 64 | RANGE's and BAND's count windows, cycles |
| GAIN_STEP | 4 | fine step of GAIN's legs: a leg moves the phase by 32 G (0.37 ns at tt, 0.55 ns at ss, 0.85 ns at ff) |
| GAIN_PAIRS | 4 | pairs counted (A = 512 G) |
| GAIN_PLACE | 8 | fine step of the placement, 2 GAIN_STEP, so that its overshoot is about one leg and the first leg ends at the floor |
| GAIN_FLOOR | 10 | TDC LSB: the placement's threshold; the walk's floor (less 4 G, the residual's 12 \|r\| and one LSB) stays above x's step at zero (ff: 10 - 3 - 4.4 - 1 > 1.3 at \|r\| = G / 2) |
| GAIN_WAIT | 255 | cycles that a placement may take (the slowest, about 60, at ss, G 0.6 times, N = 12) |
| REACH | 3 | counts of 64 (1.6 % each) from which an FLL may start: with the window's drift the interval stays inside -9.5 to +6.5 ns |

The ports are in the table below.

| port | dir | meaning |
|---|---|---|
| en_i, start_i, manual_i, auto_relock_i | in | enabled (0 returns to IDLE at once); start, taken in IDLE; MANUAL; LOST relocks through FLL |
| range_i, band_i, trk_i, kp_i, ki_i | in | MANUAL presets |
| settle_i, trkstep_i, fllk_i, phoff_i | in | SETTLE, TRKSTEP, FLLK and the PHOFF in force |
| d_i[9:0], sign_i, valid_i | in | D[k] in full (yl_tdc_decode), the PFD's sign of that reading, valid (only while meas_o); all three registered here |
| cnt_i[7:0] | in | divider edges (yl_divcnt), clk domain |
| lock_i | in | the lock detector's lock |
| fi_i[FW-1:0] | in | the fine (integer) part of the PI's integrator I[k-1] |
| r_o, b_o, t_o | out | coarse range, band, tracking code |
| fine_o[FW-1:0] | out | open-loop fine code (loop_o = 0) |
| loop_o | out | 1: fine from the PI and sigma-delta |
| load_o, load_auto_o | out | 1: the PI and sigma-delta load their start values at this edge; with it, 1: the start value is fine_c, 0: the presets |
| fine_c_o[FW-1:0] | out | the calibrated fine code |
| adj_o[FW+9:0] | out | the tracking step's give-back to the PI, signed |
| tdc_rst_o, div_req_o | out | PFD, ring and counter held; dividers held (yl_core retimes it to clk falling) |
| meas_o, track_o | out | readings valid from the next edge (windows and tracking); the PI and the lock detector use the readings |
| slip_o | out | a divider count slip in LOCKED |
| kp_o, ki_o, g_o[11:0] | out | Kp and Ki in force; G measured, 8 fraction bits |
| cal_done_o, cal_fail_o, trk_limit_o | out | the calibration reached LOCKED; FAIL; fine past a quarter with the tracking code at its end |
| state_o[3:0] | out | the state (section 5) |

### 5.3 yl_tdc_decode

yl_tdc_decode turns the gated ring's latched reading into the phase error, by the rule of section 4. The steps are
in the table below.

| quantity | rule |
|---|---|
| q(k) | ph(k) xor (k odd): the latches normalised |
| s | ones(q) if q(0) = 1, else 14 - ones(q): the state in the turn, 1 to 14 |
| c' | c - 1 if s is in 12..14 and h != 1 - c(0) (counted early); c + 1 if s is in 1..3 and h != c(0) (not yet counted) |
| P[k] | (14 c' + s) mod 896: the total ring phase, 14 states a turn, 64 turns |
| D[k] | (P[k] - P[k-1]) mod 896: this reference cycle's pulse in ring states, first-order shaped |
| e[k] | sat(+-(D - S) - LOCK_OFS), S = PHOFF - LOCK_OFS the PFD's stretch, + when the reference led, \|e\| <= E_SAT = 64 |

D holds the stretch S whichever edge came first, so it comes off before the sign is applied. e is then the signed
interval less the locked offset, continuous and monotonic through zero: D - PHOFF with the reference first, PHOFF -
2 LOCK_OFS - D with the divider first. Taking -D - PHOFF for the divider first would jump by -2 S as the divider
starts to lead. e needs D in value only up to 127; P and D in full are observation ports. The first reading after
reset, and every reading taken while restart_i is 1, only sets P[k-1]: valid_o is then 0 and e_o is 0. The ports are
in the table below.

| port | dir | meaning |
|---|---|---|
| ph_i[6:0], c_i[5:0], h_i, sign_i | in | the registered TDC reading (yl_gro, yl_gcnt, yl_pfd) |
| phoff_i[5:0] | in | PHOFF, the divider edge's locked offset, TDC LSB |
| restart_i | in | 1: this reading only sets P[k-1] (ring or dividers restarting) |
| s_o[3:0], p_o[9:0], d_o[9:0] | out | ring state s (1 to 14), total phase P[k] (0 to 895), pulse length D[k] (0 to 895 ring states) |
| e_o[EW-1:0], valid_o | out | phase error e[k], TDC LSB, signed and saturated, 0 when not valid; e_o holds a phase error |

### 5.4 yl_pi and yl_sdm

yl_pi is the proportional-integral loop filter, and yl_sdm the first-order sigma-delta that turns its control word
into the fine code. Their equations are in the table below, where a[k] is the tracking step's give-back (0 but at a
tracking step).

| quantity | equation | format |
|---|---|---|
| I[k] | sat(I[k-1] + Ki' e[k] + a[k]) | fine LSB with 16 fraction bits, 0 to FINE_MAX |
| u[k] | sat(I[k-1] + Kp' e[k] + a[k]) | fine LSB with 8 fraction bits, 0 to FINE_MAX |
| v[k] | u[k] + acc[k-1] | acc the 8-bit accumulator |
| fine[k] | v[k] >> 8, acc[k] = v[k] mod 256 | registered; 0 and FINE_MAX when u saturates, the accumulator held |

FINE_MAX is 2^FW - 1 with a zero fraction, so the mean of fine equals u up to the top of the range. yl_pi has no
multiplier. Ki' is Ki rounded to the nearest 2^a +- 2^b (within 1/11, 9.1 %, the worst case at 11 times 2^n), and
Kp', which sets the bandwidth, takes a third term +-2^c, the power of two nearest what is left (within 1/43, 2.3 %).
Each product is then shifted copies of e, added with I and a[k] in carry-save rows and one adder. The rounding is
registered from kp_i and ki_i over five edges, off the path from e, so a new gain acts from the fifth edge after it
is written. The integral reaches u a cycle after the proportional term. At a tracking step u, I and the fine code
registered from u move by a[k] at the same edge. A reading that is not valid adds nothing to either term.

yl_sdm gives fine = int(u) + the carry of acc + frac(u). Over 256 cycles of a constant u the carries add up to
frac(u) times 256 within one, so the mean of fine is u within 1/256 LSB, and the error is first-order shaped toward
fref / 2, where the loop filters it. u comes as the PI's two carry-save words, so the accumulator joins them in one
more full-adder row and a single adder follows. With en_i = 0 the code is u rounded (half up) and the accumulator
holds; load_i starts the accumulator from acc_i. The ports of both are in the table below.

| port | dir | meaning |
|---|---|---|
| yl_pi load_i, integ_i[FW+15:0] | in | 1: I takes integ_i (fine LSB with 16 fraction bits) at this edge, and u follows it |
| yl_pi e_i[EW-1:0], valid_i | in | phase error e[k] from a register, TDC LSB, signed; e_i holds a phase error |
| yl_pi kp_i[KPW-1:0], ki_i[KIW-1:0] | in | Kp in 1/256 fine LSB per TDC LSB, Ki in 1/65536 fine LSB per TDC LSB per cycle |
| yl_pi adj_i[FW+9:0] | in | a[k], fine LSB with 8 fraction bits, signed, registered |
| yl_pi u_o[FW+7:0] | out | u[k], saturated |
| yl_pi us_o, uc_o[FW+7:0] | out | u[k] before saturation as two words, us + uc modulo 2^(FW+8) (the preset while loading) |
| yl_pi lo_o, hi_o | out | u[k] saturates at 0; at FINE_MAX |
| yl_pi integ_o[FW+15:0] | out | I[k-1], the integrator's register and u[k]'s integral term |
| yl_sdm en_i, load_i, acc_i[7:0] | in | 1: sigma-delta on, 0: rounded; 1: the accumulator starts from acc_i at this edge |
| yl_sdm us_i, uc_i, lo_i, hi_i | in | yl_pi's us_o, uc_o, lo_o and hi_o |
| yl_sdm fine_o[FW-1:0], acc_o[7:0] | out | the fine code to the DAC, registered; the accumulator (observation) |

### 5.5 yl_lockdet and yl_divcnt

yl_lockdet raises lock_o at the edge of the lock_cyc-th consecutive valid reading with \|e\| <= lock_tol. Loss of
lock is armed only while locked (the sequencer's LOCKED): lock_cyc consecutive readings with \|e\| > lol_tol, or a
divider count slip (slip_i, from the sequencer's 64-cycle count), raise lol_o, which stays set until lol_clr_i, and
lock_o falls. Unarmed, lol never rises. A reading that is not valid, or en_i = 0, restarts both counts, and clr_i (a
restart) clears lock_o but not lol_o. The tolerances and counts come from LOCKCFG (section 7). Its ports are in the
table below.

| port | dir | meaning |
|---|---|---|
| en_i, clr_i, lol_clr_i | in | 1: the loop tracks and readings count; 1: clear lock_o and both counts; 1: clear the sticky lol_o |
| slip_i | in | 1: the divider slipped a cycle (counted over 64 reference cycles) |
| lock_tol_i[3:0], lock_cyc_i[6:0] | in | TDC LSB; reference cycles, 1 to 127 |
| lol_tol_i[5:0], lol_cyc_i[3:0] | in | TDC LSB; reference cycles, 1 to 15 |
| e_i[EW-1:0], valid_i | in | phase error e[k], TDC LSB, signed; e_i holds a phase error |
| lock_o, lol_o | out | locked; loss of lock, sticky |

yl_divcnt counts divider edges in binary and in Gray on every rising edge of div_i, and clk samples the Gray count
through two flip-flops and turns it back into binary (cnt_o, modulo 256). Only one bit of the Gray count changes per
divider edge, so a sample taken while it changes is the old or the new count, never a torn one. The binary count
beside it keeps the increment off a Gray-to-binary chain: the divider's clock reaches f_max / 12, about 250 MHz at
the fastest code (ff, 125 C), and the path b to b + 1 to Gray is one adder and one XOR. A window's count is the
difference of two samples modulo 256, so the sampling latency cancels. A 64-cycle window at the target counts 64,
and at most about 200 on the fastest band at N = 12. The dividers are held while yl_divcnt's reset is low.

### 5.6 The logic's benches (tb/)

The logic's unit benches are self-checking Icarus benches run by tb/Makefile; each ends with the line "N passed, M
failed", and passes with N > 0 and M = 0. They are in the table below.

| bench | checks |
|---|---|
| yl_tdc_decode_tb | a ring modelled from section 4 (a true phase T, P = 4 at T = 0, gives ph, the true count and h): a torn count, one turn early for s in 12..14 or late for s in 1..3, decodes to the true phase; D modulo 896 across the wrap; the sign both ways; PHOFF; the saturation; the first reading after reset and restart not valid; through zero, with a stretch of 6, e = x - 4 on both sides, rising by one a step |
| yl_pi_sdm_tb | the PI and the sigma-delta chained as in yl_core: the rounded gains by known answers (Ki 1000 to 1008, 426 to 448, 11 to 10 on a tie, 65535 to 65535; Kp 85 to 84, 43 to 42, 45 to 46, 300 to 296, 2752 to 2688 at the worst case, 3000 to 3008, 4095 to 4095, 0 to 0) through u and I with e of both signs; a new gain from the fifth edge; the integrator's exact ramp, rising and falling; u[k] = I[k-1] + Kp' e[k] exactly; an invalid reading; the mean of fine over 256 cycles within 1/256 LSB; rounding with the sigma-delta off; saturation at both ends with no wind-up; the give-back moving u, I and the code at its edge only |
| yl_lockdet_tb | lock after exactly 32 readings with \|e\| <= 4 (4 and -4), not after 31; \|e\| = 5 or an invalid reading restarts the count; no lol while not locked; once locked, lol after exactly 4 readings with \|e\| > 16 (17 and -17), not after 3, not at 16; lol sticky, lock falling with it, lol_clr clearing it; clr clearing lock but not lol |
| yl_core_tb | in MANUAL: the restart sequence of section 5.1 edge by edge (div_rst only on clk falling, every other output on clk rising; en = 0 back to IDLE); a closed loop around a behavioural plant in TDC LSB (x[k+1] = x[k] - G ((f[k-1] + f[k]) / 2 - f0)) that must lock, settle at x = PHOFF with the mean code at f0, and raise lol after a phase step only once locked; from reset, the presets on the codes while IDLE, and a start that changes none of range, band and M, and fine by at most one LSB |
| yl_seq_tb | the automatic sequence around a behavioural DCO, divider, PFD and gated ring (the table below) |
| yl_regs_tb | the register map through yl_ctrl: pready, ID and every reset value; every refused write of section 7 answers pslverr and changes nothing; an unknown read answers pslverr; accepted writes read back; the MANUAL presets read back and drive the codes while IDLE; lol write-1-to-clear; start leaves IDLE and its bit reads 0 |
| yl_ctrl_reset_tb | the reset test on yl_ctrl: every output known (no x or z) from reset on, through the idle cycles with the analog inputs and the bus's address and data unknown (psel known, low), a MANUAL start over the bus, an automatic start (BIAS, RANGE) and a second reset with the inputs unknown again |

yl_seq_tb's plant has its reference edges at clk falling (20 ns period) and a DCO of f = F0 RM[r] (1 + KF (fine -
64)) (1 + KT (t - 4)) / (1 + KB b), with RM = 1, 1.5, 2.25, 3.4 and KB = 0.07 (band steps of 4 to 7 %), held over each
half cycle of clk and lagging a range or band change with TAU = 30 ns. Its divider N = 2 M is released at the
reference edge after div_rst falls, with the first output on the (2 M - 1)-th DCO edge and then every 2 M, 0.375 ns
later. Its PFD's pulse runs from the first edge to the second plus the stretch (PHOFF - 4) LSB, and the ring's
reading comes through latches, counter and h 2.75 ns after the pulse. The target is 1.0 GHz, N = 20, G = 20 ns KF /
LSB, 0.5 nominal. The cases are in the table below.

| case | disturbance | pass |
|---|---|---|
| A | none | cal_done, no cal_fail, lock within 20 us; G within 8 % of the plant's; no lol before LOCKED; lock held 300 cycles |
| B | the target a quarter and three quarters of a band step above band 8 | locks with the nearer band kept |
| C | loop gain 0.7 and 1.4 times (LSB 28.6 and 66.7 ps) | locks, G within 8 % |
| P | the DCO's edges shifted by 1/4, 1/2, 3/4 of a cycle at every divider release | locks, G within 8 % each time |
| D | a DCO that cannot reach the target | FAIL, cal_fail, no lock |
| E | from lock, the DCO 10 % fast at once | lol; the FLL saturates, back to RANGE, locked again; lol stays set |
| E2 | from lock, 2 % fast at once | lol; relock through FLL in the same band, with no RANGE or BAND |
| E3 | from lock, 1.9 times fast at once | relock through RANGE in a lower range |
| H | auto_relock = 0, from lock a 2 % jump | lol, LOST, TRACK and LOCKED again with no FLL or search |
| F | from lock, the DCO drifting 8 % slow over 3000 cycles | the tracking code steps up, each step giving back the fine code at the edge where the code moves (fine falls by TRKSTEP within 3 LSB); no lol |
| G | a fine DAC too weak to reach across half a band step (the target half-way between bands 8 and 9, fine span 3.8 %) | FAIL only after the neighbour band was tried |

In every case no PFD interval lies outside -9.5 to +6.5 ns in any FLL or GAIN window (none crosses the 10 ns
sample), every count and FLL start comes at least SETTLE + 2 cycles after a range or band change, fine lies in 16 to
111 whenever GAIN starts, and lol never rises outside LOCKED.

tb/logic_bench.sh is signoff's command bench `logic`, with no corners, for the rows logic_bench, logic_cases and
logic_reset_unknowns. It runs tb/yl_logic_bench.cpp around the model (build/model/yl_logic, or $YL_MODEL_OUT) on the
plant sets tests/cases/logic_{tt,ss,ff}.txt, which print a line per case and then cases, failures and listed_misses
(logic.cases and so on), and then the reset test yl_ctrl_reset_tb, whose count of checks that saw an unknown output
it prints as reset_unknowns. It runs from anywhere, and exits 1 with no figure when a part could not be built or
run. Its CPU time (user + sys) is about 64 s to build the model from clean, shared with the bring-up bench, then about
5.2 s for the 99 cases and the reset test together, of which the 12 tdc_step cases' bandwidth sweeps take about
4.5 s and the 12 temp_ramp cases 0.13 s.

yl_logic_bench runs the product's top (yl_ctrl, Verilated) in the model's event-driven loop (model/src/loop.cpp):
PFD, gated ring, dividers and a DCO whose table is the parameter file's locked band's law extended by the nominal
range, band and tracking ratios (model/src/loop.h, a stated table, not a measured one). Each case is a cold start, or
a start and then a disturbance, through the sequencer, judged on the logic's pins and registers. A case file holds,
first, `plant TAG params=PATH`, the corner's parameter file relative to --root and the cases' prefix, then one `case
NAME KIND key=value ...` a line, with n=N (even, 12 to 20) in every case; `#` starts a comment. The kinds are in the
table below.

| kind | keys | pass |
|---|---|---|
| cold | kdco=X (K_DCO times X, 1), theta0=X (the DCO's starting phase in cycles, 0.5), band_q=Q (the target Q of a band step above a band at fine 64), table=X (the table times X, so that N picks its range and band); without band_q or table the target sits on the law | lock within 20 us, cal_done, no cal_fail, no lol before LOCKED, G within 8 % of the table's (Loop::table_g: the DCO's step at the calibrated code over the TDC's step at the locked interval); with band_q, the band kept is the nearer of the two that bracket the target at fine 64 |
| no_band | table=X (a DCO that cannot reach the target) | FAIL, cal_fail, no lock |
| relock | jump=X (from lock, the table times X at once); new_range=1 | lol, LOCKED again within 20 us, lol sticky; with new_range, the relock ends in another range |
| drift | total=X cycles=K (from lock, the table times X over K cycles); trk_lsb=X (the plant's tracking step in fine LSB at the law's f0, the table's own otherwise); reset_trkstep=1 (TRKSTEP left at its reset value, else written from the plant) | the tracking code steps toward the drift, no lol |
| fstep | lsb=X (from lock, the DCO's frequency stepped by X fine LSB at once, at the locked code's slope); hold=K (1000) | no lol over K cycles, locked at the end, and no two successive readings more than 10 TDC LSB apart: the drift a cycle is G X <= 4.5 LSB (7 with the quantisation), while a decode that leaves the stretch in a divider-first reading jumps by twice it, 12 LSB |
| retry | none: the lock detector is held off by LOCKCFG (tolerance 0 over 127 readings) and the reference's phase stepped by one TDC LSB every 50 cycles while tracking, both lifted after each TRACK timeout | a first calibration that times out in TRACK once locks on its relock; from lock, a 4 % jump whose relock also times out once relocks again, with no FAIL |
| relock_trk | jump=X total=Y cycles=K (from lock, the table times Y over K cycles so that the tracking code leaves 4, then times X at once) | the relock's RANGE search starts at tracking code 4, and locks again |
| divn_enabled | write=N (DIVN written while enabled) | pslverr, DIVN unchanged |
| tdc_step | step=X (the TDC's measured transfer in three rows: D = (\|T\| + stretch) / LSB up to 1.2 ns, then a step X times the LSB up to 4.5 ns, model/README.md) | a cold start as `cold`, with G against table_g at the locked interval, then the closed-loop bandwidth with the gains that the logic trimmed (a swept phase modulation of one LSB, model/src/bw.h) within 1.5 to 2.5 MHz |
| temp_ramp | from=T0 to=T1 cycles=K (from lock, the temperature ramped linearly in time from T0 to T1 C over K cycles, then held for hold=K2 cycles, 1000), TRKSTEP left at its reset value; the plant is the dco bench's 1 GHz code chosen at cal=T (-40, 27 or 125): f_m40, f_27 (optional) and f_125, its frequency in MHz at -40, 27 and 125 C (the table follows it, piecewise linear in temperature, relative to its value at T0); kdco_mhz and fine, its K_DCO and fine code (the law f = f0 + K (fine - fine0), fine0 = fine + (f0 - f_cal) / K); trk_up, trk_dn, trk_top and trk_bot, its tracking steps in fine LSB (f_5 - f_4, f_4 - f_3, f_7 - f_4, f_4 - f_0; codes 1, 2 and 6 on straight lines between), the model's straight tracking law bent by a jump of the table at each change of the code | no lol; locked at the end; the integrator's fine (INTEG_RD) inside 32..95 at every reading but those that a tracking step in their direction ends within two readings (yl_seq decides at one edge and steps at the next); every tracking step toward the drift of its moment (a table running faster, a lower code), and a step each way where the drift alone would take fine below 32 or above 95 |

Any case may carry miss=ROW, a listed miss: it runs and prints, and its failure counts in listed_misses (ROW is the
signoff/pending row that says why), not in failures. An unknown kind or key, a repeated or missing key, a value that
is not a number, or a file that cannot be read or holds no plant line or no case makes the bench print the file and
line and exit 1, with no figure. It exits 0 when it ran, since failures are a figure.

tb/cosim_smoke.sp runs yl_cosim in ngspice's d_cosim with no transistors (`make -C tb smoke`, from the project root
after `make -C tb cosim`). div_i gets a 50 MHz clock, whose count MANUAL does not use. The TDC inputs hold the
ring's reset state (s = 4, c = 0, h = 0, sign = 1), so every valid reading has D = 0 and e = -PHOFF = -4, and at 300
ns c steps to 1, giving one reading of D = 14 and e = +10. With Kp = 1 (256/256) and Ki = 0.25 (16384/65536) fine
LSB per TDC LSB and the start at clk edge 1 (10 ns), the first valid reading is at edge 8 (150 ns), its e is
registered at edge 9 (170 ns) and its code comes out at edge 10 (190 ns). With u[k] = I[k-1] + Kp e[k], the expected
codes are in the table below. div_rst falls at the clk falling edge at 60 ns and tdc_rst at edge 4 (70 ns), half a
cycle later, each plus the d_cosim delay.

| time | reading | I | u | fine |
|---|---|---|---|---|
| before 190 ns | | | | 64 |
| edge 10 (190 ns) | e = -4 | 64 | 60 | 60 |
| edge 17 (330 ns) | e = -4 | 57 | 53 | 53 |
| edge 18 (350 ns) | the reading of edge 16, e = +10 | 56 | 66 | 66 |
| edge 19 (370 ns) | e = -4 | 58.5 | 54.5 | 54 (accumulator 128, no carry yet) |

## 6. The logic's pins (yl_ctrl)

The pins of yl_ctrl, the logic's top, are in the table below.

| pin | dir | meaning |
|---|---|---|
| clk_i | in | reference through a kit inverter: rises 10 ns after ref; the logic's only clock but div_i |
| rst_ni | in | asynchronous reset, active low; released on clk inside (two flip-flops), so that every register leaves reset on the same edge |
| psel_i, penable_i, pwrite_i, paddr_i[7:0], pwdata_i[31:0] | in | APB-style bus, synchronous to clk |
| prdata_o[31:0], pready_o, pslverr_o | out | pready always 1; pslverr and prdata valid in the access phase |
| ph_i[6:0], c_i[5:0], h_i, sign_i | in | the TDC's latched reading (yl_gro, yl_gcnt, yl_pfd) |
| div_i | in | the divider's output (yl_analog divo, from yl_divn outl beside the PFD's div), a clock of its own up to about 250 MHz (f_max / 12): it clocks only the Gray counter in yl_divcnt |
| r_o[1:0], b_o[3:0], t_o[2:0], f_o[6:0], m_o[3:0] | out | DAC range, ring band, DAC tracking code (0..7, mid 4; the DAC's tracking current, yl_idac), DAC fine, divider modulus M |
| pd_o, ring_en_o, tdc_rst_o, div_rst_o | out | bias power-down, ring enable, TDC reset, dividers' reset (div_rst on clk falling) |
| clk50_o, lock_o, lol_o | out | clk for the SoC's bus bridge, whose bus is synchronous to it; locked; loss of lock (sticky, STATUS.lol) |

## 7. Register map (yl_regs)

The registers are 32 bits wide at byte addresses, and pready is always 1. A transfer is the APB pair: setup (psel,
penable = 0), then access (psel, penable = 1). A write takes effect at the clk rising edge of its access phase, and
pslverr and prdata are valid during that phase. A refused write answers pslverr and changes nothing. It is refused
at an unknown address, to a wholly read-only register (ID, GMEAS, OBS, INTEG_RD), with a 1 in a read-only or
reserved bit, to DIVN with N odd, outside 12..20 or while enabled, to CODES, GAIN or INTEG while CTRL.manual = 0, to
CTRL changing manual while enabled, to LOCKCFG with a count of 0, and to CALCFG with FLLK = 0. A read of an unknown
address answers pslverr and 0. The registers and their reset values are in the table below; docs/datasheet.md,
section 4, gives the same map for the IP's user.

| addr | name | fields (reset) |
|---|---|---|
| 0x00 | CTRL | [0] enable (0), [1] start (write 1: taken in IDLE; reads 0), [2] manual (0), [3] sdm_en (1), [4] auto_relock (1) |
| 0x04 | DIVN | [4:0] N (20), even 12..20; M = N / 2 reaches the divider at the start |
| 0x08 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] lol (write 1 to clear), [4] trk_limit, [11:8] state; all read-only but lol |
| 0x0C | CODES | [6:0] fine (64), [11:8] band (8), [13:12] range (0), [18:16] tracking code t (4). Reads the codes in force; writes the MANUAL presets, in force while IDLE in MANUAL |
| 0x10 | GAIN | [11:0] Kp (1/256 fine LSB per TDC LSB), [31:16] Ki (1/65536). Reads the gains in force (the presets while IDLE in MANUAL); writes the MANUAL presets: the override of the gains that GAIN measures |
| 0x14 | PHOFF | [5:0] PHOFF, TDC LSB (10: stretch + 4 at tt); taken at the start |
| 0x18 | LOCKCFG | [3:0] lock tolerance (4), [14:8] lock cycles (32), [21:16] lol tolerance (40), [27:24] lol cycles (4) |
| 0x1C | ID | 0x594C0100 ("YL", version 1.0) |
| 0x20 | INTEG | [15:0] the integrator's fraction below CODES.fine (0), [23:16] sigma-delta accumulator (0): MANUAL presets |
| 0x24 | SETTLE | [7:0] the DAC's settling after a range or band step, reference cycles (10 = 200 ns) |
| 0x28 | TRKSTEP | [15:0] fine LSB with 8 fraction bits that one tracking step adds (0x0B00 = 11.0, the DAC's measured step; the give-back must not exceed what a step moves) |
| 0x2C | CALCFG | [7:0] FLLK = 16 / G0, the FLL's fine LSB per TDC LSB a cycle, 4 fraction bits (32: G0 = 0.5) |
| 0x30 | GMEAS | [11:0] G measured by GAIN, TDC LSB of drift a cycle a fine LSB, 8 fraction bits (read-only) |
| 0x34 | OBS | [7:0] e of the last edge (two's complement), [8] e valid (read-only) |
| 0x38 | INTEG_RD | [22:0] the integrator, fine with 16 fraction bits (read-only) |

To start, write CTRL with enable (and manual as wanted) and start. To start again, clear enable first, since a start
is taken in IDLE only. In MANUAL, write CTRL.manual while disabled, then CODES, INTEG, GAIN, PHOFF and DIVN, then CTRL
enable, then start. In the automatic mode, write DIVN and PHOFF (and SETTLE, TRKSTEP and CALCFG if not the reset
values), then CTRL enable and start, and wait for STATUS.cal_done with locked, or cal_fail.

## 8. The logic's pins at the analog edge in the loop bench

tb/yl_cosim.sv wraps yl_core for ngspice's d_cosim (Icarus through the ivlng shim), in MANUAL with the presets in
force from reset, and packs its pins in one vector each way, as the table below gives. It is not synthesised. The
shim maps a vector big-endian: the first node in the instance's bracket is the vector's most significant bit, so a
deck lists the nodes from the top bit down.

| vector | bits, from the top down | signals |
|---|---|---|
| in_i[16:0] | [16], [15], [14:8], [7:2], [1], [0] | clk (reference through a kit inverter: rises 10 ns after ref), div (yl_analog divo through a kit inv_1), ph6..ph0, c5..c0, h, sign |
| out_o[31:0] | [31:30], [29:26], [25:19], [18:15], [14], [13], [12], [11], [10], [9], [8], [7:0] | r1 r0, b3..b0, f6..f0, m3..m0, pd, ring_en, tdc_rst, div_rst, lock, lol (sticky), e_valid, e7..e0 (e[k] of the last edge, two's complement, TDC LSB) |

The presets are read once at time 0 from plusargs (sim_args after the .vvp file), in decimal; a missing one takes
its default and says so on stdout. They are in the table below.

| plusarg | default | meaning |
|---|---|---|
| +range=, +band=, +fine= | 0, 8, 64 | coarse range, band, fine code |
| +frac=, +sdm=, +sdm_en= | 0, 0, 1 | the integrator's 16 fraction bits below fine; the sigma-delta's accumulator; sigma-delta on |
| +kp=, +ki=, +phoff=, +m= | 66, 429, 4, 10 | Kp, Ki, PHOFF, M |
| +boot= | 1 | the clk rising edge, counted from 1 after reset, at which start is taken |
| +release= | 1 | the time in ps at which reset is released: a run from stated initial conditions holds reset until its supplies and nets have settled, so that no start-up glitch on clk counts as an edge |

Reset is asserted at time 0 and released at +release, and start is high until the boot-th clk rising edge after it.

The out vector is full at 32 bits, the shim's limit. The tracking code is held at 4 and is not on the vector, so a
deck whose DAC has tracking pins ties them to code 4. div_i comes from yl_analog's divo like every other analog
output, and MANUAL uses no count of it; the loop bench reads it at the pin (tr_div_i_ok). div_rst is registered
on the falling edge of clk (the reference's rising edge), so the dividers restart from a reference edge; every other
output changes on clk rising. The restart releases div_rst first and tdc_rst (PFD, ring, counter) half a cycle
later, so that the PFD meets the first divider edge from its reset state.

## 9. Leaf and level details

The leaves' files hold their circuits and the reasons for their sizes. This section gives, for the leaves below and
for the levels, where the ports connect, what each block must meet and which bench figure shows it, and how it works
where the circuit alone does not say. Figures are named as the benches print them.

### 9.1 yl_refbuf

yl_refbuf squares the 50 MHz reference with two inverters and does not invert it. Its ports connect as the table
below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| in | in | the 50 MHz reference from 50 ohm off chip, 1 ns edges |
| out | out | yl_pfd's ref and the logic's clock inverter (kit `sky130_fd_sc_hd__inv_2`): about 20 fF with wire |

Each stage sharpens the edge about four times. The block meets the figures below in benches/obuf.sp. Its added
jitter (under 1 ps rms in the budget) is not simulated, since devices are silent in a transient run.

| figure | aim | bench figure |
|---|---|---|
| edge at out from a 1 ns input edge | clean rail-to-rail edge of about 60 ps | refbuf_rise_ps, refbuf_fall_ps |
| delay, in to out | | refbuf_delay_ns |

### 9.2 yl_bias

yl_bias is a beta-multiplier current reference on res_high_po, with a start-up branch, a power-down and a VGS / R
branch that flattens its temperature coefficient. Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vdda, vss | supply | |
| pd | in | a kit buf_2 on vddd; 1 powers the reference down and pulls vbn to 0 V |
| vbn | out | yl_idac: the gate of a 20 uA nfet_01v8 diode of 2 um x 16 / 1 um, the unit yl_idac mirrors |

The core (MN1, MN2, RS, MP3, MP4) is a beta multiplier in moderate inversion (table gmid, nfet_01v8 L = 1). Its
current I_p rises about 1.5 times from -40 to 125 C. A second branch feeds I_p / 2 into MNA and forces MNA's VGS
across RC, so that I_c = VGS_A / RC falls over the same span. The output diode MNO carries I_p / 2 + I_c (10 + 10
uA at 27 C), which varies far less with temperature, so the ring's hot corners no longer run 1.3 times faster than
its cold ones. The start-up branch acts in the steps below.

| step | state |
|---|---|
| 1 | with no current, vbi is at 0 V, MNS2 is off and MPS1 lifts st |
| 2 | MNS3 pulls vpb down and current flows |
| 3 | once vbi is up, MNS2 holds st near 0 V and MNS3 is off |

The block meets the figures below.

| figure | aim | bench figure |
|---|---|---|
| reference current | 20 uA, starting at every corner, both temperature ends and on a 10 us supply ramp | benches/bias.sp: ibias_ua, start_us |
| vbn when powered down | near 0 V | benches/bias.sp: vbn_pd_mv |
| DCO window | held by the coarse ranges at the nine process and temperature points | benches/dco.sp |

### 9.3 yl_idac

yl_idac is the DCO's current DAC. It sets the gates of the ring's starving devices from a base current in four
coarse ranges, a 7-bit binary fine DAC and a 3-bit tracking current. Its ports connect as the table below gives;
every code bit comes from a kit buf_2 on vddd.

| port | direction | connects to |
|---|---|---|
| vdda, vss | supply | |
| vbn | in | yl_bias: the gate of its 20 uA diode, 2 um x 16 / 1 um nfet_01v8 |
| r0, r1 | in | coarse range |
| f0..f6 | in | fine code, f0 the LSB; a higher code gives more current and a higher frequency |
| t0, t1, t2 | in | tracking code, t0 the LSB, 12 fine LSB a step; the logic starts it at 4 and steps it in lock (C2) |
| vsn, vsp | out | yl_ring: the gates of its starving nfets and pfets, never filtered |

The current flows along the path in the table below. A unit is 1.25 uA, the bias diode's unit at the bias's 20 uA;
a fine unit is I_q / 61.

| stage | what it does |
|---|---|
| bias filter | vbn through 100 kohm of res_high_po and 5 pF of MIM to vbf: a corner of 0.32 MHz, under the loop's 2 MHz bandwidth |
| range segments | nfet units on vbf, cascoded and steered into the pfet diode vpr: I_r = 14.5, 21.5, 29.5, 37 units for r = 0..3 |
| base | 28 pfet units on vpr, 3.5 times the vpr diode's current, into vsn |
| fine reference | the fine array's own range segments on vbf, I_q = 6, 11, 29, 75 units, into vpf, a diode of 61 fine units |
| fine bits | 2^k fine units a bit, steered to vsn or to the dump diode vsd |
| tracking | 2, 4, 8 fine units on vpf steered into the nfet diode vtn, whose 12:7 mirror sinks from vpr: 12 fine units of base a step |
| outputs | vsn, an nfet_01v8_lvt diode of half the ring's starving nfet; vsp, a pfet diode fed by a copy of vsn, half the ring's starving pfet |

The fine LSB is I_q / 61 into the 1:2 vsn diode, the same share of the ring's current as I_q / 122 into the former
1:4 diode. At L = 2 um a fine LSB takes 2 um2 of gate (4 um2 before the 1:2 diode, 8 um2 in its first cut). The
fine share of the base grows with the range (0.22, 0.27, 0.48, 0.83 of the base at full scale), because the ring's
f(I) compresses at high current (f ~ I^0.7 at range 0, I^0.4 at range 3). It holds the fine span near 12.5 % of f
where the ring is most compressed (ss, 125 C) and lets it grow where the ring is linear.

At t = 4 the tracking current is 48 fine units of the base. The range segments give that share up: I_r is the
former 16, 24, 36, 54 units less the tracking share (13.7 fine units x I_q / 61 into vpr: 14.65, 21.53, 29.48,
37.14 wanted, 14.5, 21.5, 29.5, 37 drawn), so the vpr diode carries within 1 % of its former current. From the unit
counts, the base at the four ranges with t = 4 stands at x1, x1.51, x2.27 and x3.40 of range 0. Seven steps give 84
fine LSB against the 1 GHz code's drift from -40 to 125 C (up to 80 codes at ss, 125 C). One step (12) stays under
the quarter span (32) that sets it off, and it moves vtn and vpr (tau about 2 to 3 ns on vpr's 48 gate units) but
not vpf or vbf (R9).

The steering switches are sized for their current at range 3 (2^k x 1.35 uA at tt, 86 uA for bit 6), at most 13 uA
a um in every bit and minimum size for bits 0 to 2 (R14). Bit 6's on switch drops 67 mV at range 3, fine 127, ss
(operating point; 0.13 V at twice the density). The dump diode vsd at code c equals vsn at code 127 - c, so a bit's
drain moves by tens of mV on small steps and not at all across mid-scale or on 0 -> 127.

Each pair of steering switches has its own cross-coupled NOR pair on vdda: gt = NOR(f, gu) and gu = NOR(nb, gt),
with nb = not f. A gate may rise (switch off) only once the other is low (switch on), so the pair makes before it
breaks whatever the edge rates, and f from the kit buffers on vddd drives no switch. The range drivers make before
they break the other way: they rise fast (1 um pfet) and fall slowly (0.42 um / 1 um nfet).

The block meets the figures below.

| figure | aim | bench figure |
|---|---|---|
| fine span | at least 12.5 % at the most compressed points | benches/dco.sp |
| fine step settling | vsn and vsp within 2 ns of a fine-code change | benches/idac.sp: settle_ns |
| range step settling | frequency within 0.1 % of final within 200 ns (R9) | benches/idac.sp: range_settle_ns |
| coarse ranges | cover the nine process and temperature points | benches/dco.sp |
| tracking step | 12 fine LSB, settled within a reference cycle, vbf left still | benches/idac.sp: track_settle_ns, track_step_codes, track_vbf_uv |
| tracking reach | 7 steps span the 1 GHz code's drift from -40 to 125 C | benches/dco.sp |

### 9.4 yl_obuf

yl_obuf is the IP's clock output, two inverters from the ring's out to clk_out that do not invert it. Its ports
connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| in | in | yl_ring's out, rail to rail on vdda; the same net clocks yl_div2 |
| out | out | clk_out, the 50 fF pad wire |

Each stage has a fanout of about 3.3, from the 1 um / 2 um input that yl_ring's out is sized to drive to the 50 fF
pad wire; stage 2 carries 15 fF of gate. Stage 2's pfet is 2.6 times its nfet, where the pair's rising and falling
delays match. The block must hold clk_out at 45 to 55 % duty at 1 GHz into 50 fF at every corner (benches/obuf.sp:
duty_pct, rise_ps, fall_ps). The chain adds 0.7 to 0.9 points to its input's duty, and the ring's own duty, not this
chain, sets the margin, as the table below shows.

| driven by | corner | duty at in | duty at clk_out | from |
|---|---|---|---|---|
| a copy of yl_ring's output stage (benches/obuf.sp) | tt, 125 to -40 C | 50.6 to 51.6 % | 51.3 to 52.5 % | schematic |
| yl_dco at the 1.0 GHz code | tt | 45.1 to 46.2 % | 46.1 to 46.9 % | scratch runs (docs/design-notes.md) |
| yl_dco at the 1.0 GHz code | ff | | 47.8 to 48.6 % | scratch runs (docs/design-notes.md) |

### 9.5 yl_div2

yl_div2 divides the ring's output by 2 with one true single-phase-clock flip-flop (Yuan and Svensson) whose inverted
output is fed back. Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| clk | in | yl_ring's buffered out, rail to rail |
| rst | in | a kit buf_2 from the logic; 1 holds q low |
| q | out | yl_divn's clk: the clocked devices of its three TSPC flip-flops, about 16 fF of gate, and 3 fF of wire |

The flip-flop works in the steps below; z is its data, and q = not z.

| step | when | what happens |
|---|---|---|
| 1 | clk low | x = not z; y precharges high |
| 2 | clk rising | y = not x, z = not y: z toggles on each rising edge |
| 3 | reset (rstb = 0) | x and z are forced high, so q = 0 statically, even with the ring stopped; no path fights it, since x = 1 discharges y, which cuts stage 3's pull-down |
| 4 | rst falls | the first clk rising edge takes q high |

rstb comes through three inverters so that yl_div2 leaves reset after yl_divn's flip-flops, and the counter is out
of reset before q's first rising edge. The clocked devices are 0.9 um wide, which keeps clk's load near the 6 fF that
yl_ring's out is built to drive. Alone, the stage toggles up to 4 GHz at tt, 3.5 GHz at ss and 5 GHz at ff (scratch
sweeps), twice the 1.7 GHz needed at ss. L is 0.15 um throughout, for speed; flicker does not matter after the ring.
The block must toggle up to 1.2 times the DCO's highest frequency (2.0 GHz at tt, 2.6 GHz at ff, 1.7 GHz at ss),
which benches/div.sp prints as fmax_ok.

### 9.6 yl_divn

yl_divn is a static divider by M = m3..m0 (6 to 10): a 4-bit ripple counter of TSPC toggle flip-flops that counts up
from 2 and is cleared through a flip-flop by its terminal flag, and one retiming TSPC flip-flop for the output edge.
Its 100 MOSFETs (flattened) connect through the ports in the table below.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| clk | in | yl_div2's q |
| m0..m3 | in | kit buf_2 cells from the logic: M |
| rst | in | a kit buf_2 from the logic; 1 holds the counter and out low |
| out | out | yl_pfd's div: about 10 fF plus an inverter of 1 um / 2 um |
| outl | out | the logic's div_i, through yl_analog's divo: a kit input cell and 50 um of wire, about 9 fF |

The counter and its retiming work in the steps below.

| step | what happens |
|---|---|
| count | u = u3..u0 counts up on clk rising edges; each bit is a TSPC toggle clocked by the fall of the bit below, bit 0 by clk |
| terminal flag | D = (u holds every 1 of m) = h0 h1, with h0 = nor(!u0 m0, !u1 m1) and h1 = nor(!u2 m2, !u3 m3); it first rises at u = M, since no state before M holds all its ones when counting up, and the ripple's passing states only clear bits |
| clear | flip-flop cr registers D; while cr = 1 the counter is forced to u = 2 (every toggle's stage-1 node and output forced high) |
| lost edge | cr falls about 0.1 ns after the next clk edge, so that edge is lost: u = 2 after it, counting resumes on the edge after, and D returns on the (M - 1)-th, one terminal every M edges |
| reset | cr = 1 in reset, so the first clk edge after rst falls is lost the same way, and u = M after edge M - 1 |
| retiming | flip-flop r samples r_next = D + r cr on the same clk edge as cr: r rises on the edge after u = M (edge M after reset) and holds over the next edge (cr = 1), so out is high for two clk cycles |

D has a whole clk period to settle after the ripple, and out rises on clk through r and two inverters alone, so its
delay depends neither on M nor on the ripple. outl comes from rb through an inverter of its own, beside out's second
one, so the PFD's div keeps its load: outl's edges follow out's by about 15 ps (the div bench's outl_delay_ns
against delay_ns), and rb's driver is sized for both inverters, so that outl's inverter moves out's delay by under 2
ps at tt, ss and ff. The TSPC flip-flop is the one of yl_div2: stage 1 gives x = not d while clk is low; on clk
rising y = not x and z = not y = x, held while clk is low. clk is low whenever rst = 1 (yl_div2 holds q low), so one
device forces a flip-flop's output in reset. In flip-flops cr and r the clock pfet of stage 1 sits next to x, so the
logic's inner node cannot share charge into x while clk is high (docs/design-notes.md).

The unit inverter is 0.42 / 0.84 um (minimum nfet, pfet twice as wide for equal edges; benches/tables/delay.sp: 50 ps
into 5 fF at tt). Stacks are widened by their height on the paths that the clock period bounds, and the reset
devices are minimum (static hold only) unless they must win over a driver. The block meets the figures below.

| figure | aim | bench figure |
|---|---|---|
| count | one rising out edge per M clk rising edges; out high for 2 clk cycles (4 DCO cycles: 4 ns at 1 GHz, 2 ns at the 2 GHz toggle limit); outl the same edges | benches/div.sp: count_ok |
| first edge | the first rising out edge after rst falls comes on the M-th clk rising edge | benches/div.sp: first_edge_ok |
| clock rate | 1.0 GHz at tt and ff, 0.85 GHz at ss, at both temperature ends | benches/div.sp: fmax_ok |

Behind yl_div2 with M = 8 (the longest ripple), scratch runs of the schematic count correctly with the DCO at 2.5 GHz at
tt, 1.92 GHz at ss, -40 C, and 3.0 GHz at ff (-40 and 125 C), and down to 286 MHz at ff, 125 C, where a dynamic node
holds for up to 21 ns.

### 9.7 yl_pfd

yl_pfd is the TDC's phase-frequency detector: two TSPC flip-flops with a delayed reset, en = UP or DN, the strobe st
(an RC one-shot on kit resistors and MIM) and the sign (a TSPC flip-flop). It has 49 MOSFETs: the flip-flops 2 x 8,
en 6, the reset 8, the sign 11 and st 8. Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| ref | in | yl_refbuf |
| div | in | yl_divn |
| rst | in | the logic, with the ring's reset: 1 holds both flip-flops cleared and en low |
| en | out | yl_gro: the ring runs while en = 1 |
| st | out | yl_gro and yl_gcnt: a pulse of 1.4 to 1.6 ns rising 5.26 ns after en falls at ss, 2.56 ns at ff, -40 C |
| sign | out | the logic, loaded by a `sky130_fd_sc_hd__buf_1`: 1 when ref came first, valid when st rises |

Each flip-flop has D = 1 and works in the steps below.

| step | what happens |
|---|---|
| ck low | X precharges high, unless rp cuts the precharge |
| ck rising | Y discharges and q = not Y rises |
| reset (rp high) | rp discharges X, which raises Y (q falls) and holds it until ck falls |

en rises with the first q and falls when both q have been reset, so it lasts the interval plus the reset time (rp
and the flip-flops: 350 ps at ss, 213 ps at ff, the tdc bench's en_stretch_ps). That fixed stretch, which the
decode's PHOFF must exceed, keeps every pulse down to a zero interval wider than the shortest that the ring's gating
passes, so the ring has no dead zone. An en of UP xor DN ends at the later edge, and a 110 ps interval never reached
the ring at ss (docs/design-notes.md). The reset waits for both q at the rails: rp comes two gates later, about 60 ps
at tt, so the shortest UP or DN pulse is a full-swing pulse of about 120 ps.

The st one-shot works in the steps below; its timing rests on R C, which varies by +-25 % over the corners, not on
the MOSFETs.

| step | what happens |
|---|---|
| 1 | rp discharges A (the MIM on sta) at once |
| 2 | A recharges through about 110 kohm of res_high_po, so ab = not A stays high for 0.59 R C, to the inverter's 0.8 V threshold |
| 3 | while ab is high, E (ste) is held at 0 |
| 4 | after ab falls, E recharges through the second resistor |
| 5 | st = nor(ab, E) is the window between: it rises as ab falls and falls as E reaches the nor's threshold, about 1.6 ns later |

The block meets the figures below in the tdc bench; docs/design-notes.md names the runs.

| figure | aim | bench figure |
|---|---|---|
| dead zone | none: the reset waits for UP and DN at the rails | benches/tdc.sp |
| lock pulse | the 4-LSB pulse of lock passed to the ring | benches/tdc.sp |
| st timing | st after the counter's ripple (R5), at least 2.5 ns after en falls | benches/tdc.sp: st_delay_min_ns |
| stretch | independent of the interval | benches/tdc.sp: en_stretch_ps, offset_states |

### 9.8 yl_gcnt

yl_gcnt counts the gated ring's turns: a 6-bit ripple count of tap and a toggle bit h of tapb, both latched. It has
224 MOSFETs: the Schmitt stages 2 x 6, their clock inverters 2 x 4, the rstb inverter 2, the seven bits (0 to 5 and
h) 7 x 22, the latch clock 6 and the latches 7 x 6. Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| tap, tapb | in | yl_gro: n0 buffered, and n0 inverted |
| st | in | yl_pfd: the latches take the count on its pulse |
| rst | in | the logic: 1 clears the count and h and opens the latches, so c and h read 0 |
| c0..c5, h | out | the logic, each loaded by a `sky130_fd_sc_hd__buf_1` |

Each tap passes a Schmitt trigger, the regenerating stage, whose output k0 (of tap) or kh (of tapb) falls as its
input rises. A tap held anywhere between its thresholds leaves the stage's output where it was, so a ring stopped
mid-swing of n0 is counted once, when it resumes; yl_gro's own Schmitt stage on n0 already keeps tap and tapb at a
rail while the ring is held. Each Schmitt stage drives one inverter, whose output is its bit's cb, and a second
inverter gives the bit's cd. Its pull-up stack is 2.5 times its pull-down (2.1 and 0.84 um), so that at ss, -40 C
the stage keeps each phase of a 540 ps turn within 26 ps (a 2:1 stage lost 49 ps of one phase there), with 5.9 um of
gate on yl_gro's tap inverter.

Every bit is the same static master-slave toggle flip-flop (yl_gcnt_tff), which toggles as its cd falls, and its
clocks are as the table below gives.

| bit | cd | cb | toggles as |
|---|---|---|---|
| 0 | k0 through two inverters | k0 through one inverter | tap rises (the count edge, s from 14 to 1) |
| h | kh through two inverters | kh through one inverter | tapb rises (s from 7 to 8) |
| 1 to 5 | z of bit k-1 | zb of bit k-1 | bit k-1 goes from 1 to 0 |

The flip-flop works in the steps below. Every storage node is driven at all times, by its pass gate while its
latch is open and by its clocked inverter while it is shut, so no node holds on its capacitance and nothing fights
a write: a bit holds for any time, and a write takes a pass gate and one gate at any corner.

| step | what happens |
|---|---|
| master, open while cd = 1 | m = z through a pass gate (nfet on cd, pfet on cb); mb = nor (m, rst) |
| master, shut while cd = 0 | a clocked inverter writes m = not mb |
| slave, open while cd = 0 | y = mb through a pass gate (nfet on cb, pfet on cd); zb = nand (y, rstb); z = not zb |
| slave, shut while cd = 1 | a clocked inverter writes y = not zb |
| toggle | while cd = 1 the master takes z, so mb = not z; as cd falls the slave takes mb, and z toggles |

cb changes one inverter before cd (the bit below's zb before its z, or the clock inverters' order), and for that
delay both pass gates conduct a little. A change must pass the nand, the z inverter, the nor and both pass gates to
run through both latches, so none does. The gcnt bench (section 10.7) gives what the bits need: k0 and kh must hold
each level for 117 to 189 ps over the range, the most at ss, -40 C, 1.71 V, and 168 to 190 ps in the 8 samples at ss
(clock_need_ps, gcnt bench runs of 427d626, schematic). The restart bench (section 10.8) gives what the ring makes: no
phase of k0 or kh under 267 ps (ff), 351 ps (tt) or 389 ps (ss), and 371 ps in the samples at ss (clock_min_ps,
restart bench runs of 427d626, extracted ring).

Reset clears the counter as the table below gives. In the reset state (s = 4: n0 = 1, tap = 1, tapb = 0) bit 0's
clock k0 sits low and h's clock kh sits high.

| rst = 1 | effect |
|---|---|
| in the loops' gates | mb = 0 (nor) and zb = 1 (nand, through rstb = not rst) in every bit at once, so z = 0 whatever the clock |
| in the latches | the slave's y = 0 at either clock level (its clocked inverter from zb = 1, or its pass gate from mb = 0); the master's m = 1 while it is shut, m = z = 0 while it is open, and mb = 0 either way |
| at its release | z stays 0 at either clock level, so no bit counts; the first falling cd after it sets z = 1 |
| on the latches | lk = st or rst: the latches are open, so c and h read 0 |

A count edge that comes as rst falls may count: in restart bench runs with 2 ns resets at ss, 125 C, tap rose 0.2 ns
before rst fell (the ring's reset raises n0 about 2 ns after rst) and bit 0 counted it. The logic holds rst for at
least a reference cycle.

The block meets the figures below with the turn decode of section 4.

| figure | aim | bench figure |
|---|---|---|
| count | every bit written and wrapped at the ring's fastest turn (540 ps), -40 to 125 C, 1.71 and 1.89 V, tt, ss, ff, and in the mismatch samples at ss | benches/gcnt.sp: count_errors |
| hold | bit 5 and the others hold 3 us at 125 C | benches/gcnt.sp: hold_errors |
| reset | c and h read 0 under rst and after it, from counts with every bit at 1 | benches/gcnt.sp: reset_errors; benches/tdc.sp: reset_errors |
| clock phase | at most 200 ps of k0 or kh needed (the ring makes at least 200 ps) | benches/gcnt.sp: clock_need_ps; benches/restart.sp: clock_min_ps |
| held tap, ripple | a tap held mid-rail counts once, and the ripple settles before st | benches/tdc.sp: torn; benches/restart.sp: lost |

### 9.9 yl_decap

yl_decap is the on-chip MIM decoupling between a supply and ground, damped. Its ports are vdd and vss, and its
parameter c_pf gives the capacitance in pF (80 by default; yl_analog gives 80 pF to vdda and to vddd). It must give
at least 10 pF on vdda and 5 pF on vddd and, with the package's 1 nH + 1 ohm on each pin (vdda or vddd, and the
shared vss), leave no supply resonance with Q > 2 in 0.5-1.2 GHz (R13; benches/supply.sp).

With 2 nH in the loop (supply pin and vss pin) the resonance lies below 0.5 GHz only with C > 50 pF. 80 pF puts it
at 331-349 MHz over the corners (the MIM is 12 % lower at ff), with Q 0.52-0.85. The first cut (10 pF, bare)
resonated at 884 MHz and 1.52 GHz with Q 4.9 and 7.4, and |Z| was 24 ohm at 1.0 GHz (docs/design-notes.md).

Three quarters of the units carry a res_high_po in series, each unit 1.265 pF with 142 ohm (tau 180 ps): 3 ohm for
the 60 pF bank, about sqrt(2 nH / 80 pF) = 5 ohm at the resonance, which gives Q 0.5-0.85. The bare quarter holds
the impedance low above 1 GHz (ring and divider edges), where the damped units' resistance shows. The units are
25 x 25 um of cap_mim_m3_1 (2 fF/um2 on (w + 0.15)^2 = 1.265 pF). 80 pF is 63 units, 16 bare and 47 damped, about
8 x 8 units at a 27 um pitch: 215 x 215 um of metal 3 and 4 a supply, over the logic or beside the IP.

### 9.10 Levels

The levels only connect leaves, and they carry the estimated wire loads of the nets between them. yl_dco's ports
connect as the table below gives; its code inputs come from kit buf_2 cells on vddd.

| port | direction | connects to |
|---|---|---|
| vdda, vss | supply | |
| vbn | in | yl_bias |
| r0, r1 | in | coarse range |
| f0..f6 | in | fine code |
| b0..b3 | in | band |
| t0, t1, t2 | in | tracking current, 12 fine LSB a step, 4 at the start |
| en | in | ring enable |
| out | out | yl_div2's clk and yl_obuf's in |

yl_tdc holds 376 MOSFETs flattened (yl_pfd 49, yl_gro 103, yl_gcnt 224). Its ports connect as the table below gives;
the decode of ph, c, h and sign is that of section 4 (measure/tdc.py).

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| ref, div | in | the reference and the divided clock |
| rst | in | the logic: resets the PFD, the ring, the count and the latches |
| en, st | out | the ring's gate and the strobe, ports so that benches and the loop can watch them |
| sign, ph0..ph6, c0..c5, h | out | the logic, each loaded by a `sky130_fd_sc_hd__buf_1` outside |

yl_div is the feedback divider, N = 2 M: yl_div2 then yl_divn, with the same rst to both. Its ports connect as the
table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| clk | in | yl_ring's out |
| m0..m3 | in | M = 6..10, from kit buf_2 cells |
| rst | in | a kit buf_2; 1 holds both leaves |
| out | out | yl_pfd's div |
| outl | out | the logic's div_i (yl_analog's divo), with its 40 um of wire to the IP's edge |

After rst falls, its edges come in the order of the table below. rst must fall at least 0.2 ns (tt) before a clk
rising edge for that edge to count as the first; otherwise the count starts from the next one (clk edge 2 M), and
within a few ps of that point it may start either way.

| edge | when |
|---|---|
| q's first rising edge | the first clk rising edge |
| out's first rising edge | yl_divn's M-th, that is clk rising edge 2 M - 1 |
| later out rising edges | one every 2 M clk rising edges, each high for 4 clk cycles |

The delay from clk rising to out rising is 0.38 ns at tt with this level's wire loads, clk from the ring's output
stage and out into yl_pfd (benches/div.sp: delay_ns, 0.376 ns at tt, 0.487 ns at ss and 0.300 ns at ff, the same
for every M within 0.1 ps; outl_delay_ns 0.390, 0.505 and 0.312 ns; div bench, commit 64b01d5, schematic). Runs
before the wire loads gave 0.36 to 0.38 ns at tt from -40 to 125 C, 0.47 ns at ss, -40 C, and 0.31 ns at ff, 125 C.

yl_analog is the whole analog part of yerlock. Decks .include it with the levels, and the leaves come from the
configuration. Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vdda, vddd, vss | supply | |
| ref_in | in | 50 MHz from the crystal oscillator |
| pd, ring_en | in | the logic: bias power-down, ring enable |
| r0, r1, f0..f6, b0..b3, t0..t2 | in | the logic: range, fine, band and the DAC's tracking code |
| m0..m3 | in | the logic: M = N / 2 |
| tdc_rst, div_rst | in | the logic: the TDC's and the dividers' resets |
| clk_out | out | the SoC, 50 fF |
| refo | out | the squared reference, to the logic's clock inverter |
| divo | out | the divided clock, to the logic's div_i (yl_div outl, apart from the PFD's div) |
| sign, ph0..ph6, c0..c5, h | out | the logic: the TDC's reading |

With 1 nH + 1 ohm on vdda, vddd and the shared vss, the two 80 pF decoupling cells make the supplies resonate near
330 MHz with Q under 1 (benches/supply.sp).

### 9.11 yl_ring

yl_ring is the DCO's three-stage current-starved ring oscillator, with a 4-bit MIM band bank on each stage node.
Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vdda, vss | supply | |
| vsn, vsp | in | yl_idac: the gates of the starving nfets and pfets |
| b0..b3 | in | band, binary, b0 the LSB, from kit buf_2 cells on vddd; a higher code gives more capacitance and a lower frequency |
| en | in | 1 runs the ring; 0 stops it with y0 high |
| out | out | a rail-to-rail copy of y2 on vdda, to yl_div2's clk and yl_obuf's in |

Stage k runs from the starving pfet (on vsp) through the inverter pfet to the node y(k), and from there through the
inverter nfet and the en nfet to the starving nfet (on vsn). Every nfet is nfet_01v8_lvt (table gmid nfet_01v8_lvt).
The starving devices, which set the current and most of the flicker, are at L = 0.35 um, about twice the minimum.
The inverter and en devices are at L = 0.15 um, since at 0.35 um the ring did not reach 1 GHz even unstarved. Stage
0 is a NAND of en and y2, and stages 1 and 2 carry the same devices with en tied on, so that the three nodes see
equal loads.

Each node's band bank is a fixed MIM plus 1, 2, 4 and 8 switched cap_mim_m3_1 units (2 fF/um2 on (w + 0.15)^2), each
bit on an nfet_01v8_lvt switch of 0.42 um per unit at L = 0.15. Its R_on of about 1.5 kohm gives R_on C under 5 ps,
far below the 150 ps stage delay. Off, a bit's MIM stays in series with its switch node (2 fF of wire plus about 0.5
fF of junction per unit), which keeps more of a small bit than of a large one: with equal units the 7 -> 8 step was
8.6 % and the 0 -> 1 step 3.3 % (docs/design-notes.md). The units of b0 to b2 are therefore enlarged so that the
steps, on minus off, are binary: 2.1, 4.1, 8.3 and 16.5 fF. With about 45 fF of devices, wire and fixed MIM on the
node, every band step is 4.5 to 5.1 % in f at tt, under the 7 % budget, and the 15 steps span about 1.8 times in f.

Each switch node also carries a tie XTkb (lvt, 0.42 / 0.5 um, gate on vt) to vss. Without it an off node floated
with only junctions on it: it swung 1.4 V through its MIM, its drain junction rectified the negative peaks, and its
mean crept up over microseconds, and the ring's frequency with it (+0.19 % over 0.9 us at a constant code, tt; the
DAC settled while the band step did not, at ss). The tie settles the node within a few cycles. Above about 0.1 V it
sinks its quarter share of the vt branch, a current source that adds no conductance to the node. Below vss its drain
turns source at VGS = vt, and it clamps the node at about -0.1 V before the junction would conduct. An on bit holds
its node at 0 V, where the tie carries nothing. In runs of the schematic outside the benches (range 2, band 4, fine
64), f moves under 0.002 % from 20 ns to 0.92 us at tt and at ss, 125 C. The idac bench's band step settles in 12.8
ns at ss, and the dco bench at tt (-40, 27 and 125 C) gives band steps of 2.8 to 6.8 %.

The block meets the figures below in benches/dco.sp.

| figure | aim |
|---|---|
| DCO window | some code at or below 570 MHz and some at or above 1050 MHz at the nine process and temperature points, with the DAC's coarse ranges |
| band step | at most 7 % |
| band overlap | at least 5 % |

### 9.12 yl_gro

yl_gro is the TDC's 7-stage gated ring oscillator, with its 7 phase latches and the count taps. It holds 103 MOSFETs:
ring 28, reset 7 and its inverter 2, gating 12, latches 7 x 6, latch clock 4, taps 6 + 2 + 2. Its ports connect as
the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| en | in | yl_pfd: the ring runs while en = 1 |
| st | in | yl_pfd: the latches take the ring on its pulse |
| rst | in | the logic: 1 holds the ring at state s = 4, which ph reads after the next st |
| ph0..ph6 | out | the latched ring nodes, to the logic, each loaded by a sky130_fd_sc_hd__buf_1 |
| tap, tapb | out | n0 buffered and n0 inverted, both to yl_gcnt |

The block's aim is a TDC LSB, one stage delay, of 30 to 60 ps at tt on the schematic and at most 80 ps at ss. The
held phase between pulses gives first-order shaping, which the tdc bench shows.

Stage k drives n(k) from n(k-1), and stage 0 drives n0 from n6; every stage inverts (section 4). Each stage is an
inverter whose pull-up and pull-down reach the rails through switches (g, gb). With en = 0 the node is cut from both
rails and holds its phase on its own capacitance (about 20 fF) for the 20 ns to the next pulse, sharing charge only
with its own stage's stack joints. The stage sizes follow the delay table's gro rows (benches/tables/delay.sp, tt):
input nfet_01v8_lvt 2 um and pfet 4 um, and rail switches twice as wide. One stage, the LSB, is 48 ps at tt, 66 ps at
ss and 36 ps at ff, from pulses of 0.3 to 1.7 ns.

In reset (rst = 1) the ring's switches are held off (g = en and not rst, and the PFD also holds en low), and each node
is set through one minimum device to its value in s = 4: n0 = 1, n1 = 0, n2 = 1, n3 = 0, n4 = 0, n5 = 1, n6 = 0
(pfets on rstb at n0, n2 and n5, nfets on rst at the others). No stage drives in reset, so nothing fights, and when
rst falls the ring is already off and stays at s = 4. Every node carries one such device, so all seven stages are
alike. The counter (yl_gcnt, on the same rst) is cleared meanwhile.

Each latch is a clocked inverter (C2MOS) and an inverter, transparent while st is 1 and holding otherwise. st is a
pulse of about 1.6 ns that comes about 3 ns after the ring stops, so the latch takes the held ring, which does not
move during the pulse, and ph is the node itself after two inversions. A node held mid-swing gives a clean level
after the clocked inverter, the inverter and the logic's buf_1, three gains in a row.

The block is drawn by layout/yl_gro.py and signed off on its extraction (signoff/gro.toml). Its junctions (ad, as,
pd, ps) in blocks/yl_gro.spice are the drawn ones, summed over a device's fingers as Magic extracts them, and the
drawn wiring is only in the extracted netlist. Wide devices are drawn as fingers: in a stage M2 2 x 4, M1 2 x 2, M3 2
x 2 and M4 2 x 1, and in the gating XM6 2 x 4, XM7 2 x 5, XM8 4 x 5, XM9 2 x 4, XM10 4 x 4, XM11 2 x 5 and XM12 2 x
7. A stage's two fingers share its output and their stack joints are strapped, so the circuit is the schematic's.
The benches read the extraction, where the step is 72.7 ps at ss and 43.5 ps at ff (the tdc bench's lsb_lock_ps).

The drawing is placed by hand in three rows, which the table below gives from the bottom up.

| row | holds |
|---|---|
| A, control | the Schmitt tap (under stage 0, whose node it reads), tap and tapb, the rstb inverter, the gating nand and the g and gb taper (gd, gc, g, pass gate) |
| B, ring | the 7 gated stages at a 7 um pitch in the folded order S0 S6 S1 S5 S2 S4 S3, so that no ring node spans more than two stages |
| C, latches | above each stage its reset device and its phase latch; the latch clock (lkb, lk) at the right |

Each stage device is two fingers mirrored about the stage's output (M2 2 x 4 and M1 2 x 2 over one strip, M3 2 x 2
and M4 2 x 1 lvt over the other), and its two stack joints are strapped, so that each stack is one joint as in the
schematic. Each row has a vss rail (met1, on a p-tap stripe) at the bottom and a vddd rail (met1, on an n-tap stripe
in the nwell) at the top. The nfets stand on the bottom rail, the pfets hang from the top one, and met2 tracks run
along the row over both. Every device is a vertical diffusion strip with horizontal gates (W along x). Series
devices share diffusion, and a stage's stack joints are contacted only to join its two fingers, so that their
junctions are as small as the strip allows. The script draws the wiring by the fixed rules of the table below, with
no router; lanes and strap slots are the first free ones from left to right, and the script fails if two nets would
touch.

| layer | use |
|---|---|
| li1 | across each contacted region, and a pad on each gate contact (poly contacts on lanes left of the strip) |
| met1 | vertical only: one strap a net a column, from its contacts to its track, its rail, or, for a net local to the column, between its contacts |
| met2 | horizontal only: the tracks, one net a track span, numbered by hand in TRACKS (ring nodes run on short tracks between a stage's nfets and pfets) |
| met3 | vertical only: one jumper for each net that two rows share, between their tracks |

The drawing uses the sky130A periphery rules in the table below, and passes the kit's KLayout deck and Magic's full
rules (signoff/gro.toml).

| layer | rule, um |
|---|---|
| poly | 0.15 wide, 0.21 apart, 0.13 past diff |
| diff | 0.25 past a gate, 0.29 where contacted |
| licon | 0.17, 0.055 from a gate; poly contacts 0.28 from diff inside npc |
| li1 | 0.17 |
| met1, met2 | 0.26 at vias, 0.085 past a via's end |
| nwell | 0.18 round pdiff, 0.34 from ndiff |
| implants | 0.125 round diff |
| lvtn | 0.18 round the lvt gate |

## 10. Block benches

Each block bench is a plain ngspice deck that prints `name = number` for each figure a row reads; signoff supplies
the corner. Every bench powers the blocks through the package (1 nH + 1 ohm on vdda, vddd and the shared vss) with
the IP's decoupling (yl_decap, 80 pF on each supply), as the loop bench does, unless the table says otherwise.

### 10.1 benches/bias.sp

The bias bench ramps the supplies and reads yl_bias's start-up, its current and its power-down, as the tables below
give. It runs for 38 us with a 20 ns maximum step (trap), since the start-up and the DAC's filter settle over
microseconds.

| stimulus or load | value |
|---|---|
| vdda, vddd | ramp from 0 to vdd between 1 and 11 us |
| pd | low through its kit buf_2 until 30 us, then high |
| next stage | yl_idac with its codes at 0 and its tracking code at its start value 4 |
| probe | a copy of the DAC's input unit (2 um x 16 / 1 um nfet_01v8 on vbn); its drain current, sensed by a 0 V source, is the reference |

| figure | definition |
|---|---|
| ibias_ua | the probe's current at 29 us |
| start_us | from vdda at 90 % of vdd (10 us) to the current staying within 5 % of its final value |
| vbn_pd_mv | vbn 8 us after pd rises |

A reference that does not start, or whose current has not settled by 29 us, prints no figure.

### 10.2 benches/obuf.sp

The obuf bench drives yl_obuf into 50 fF at 1 GHz from the ring's output stage, and yl_refbuf at 50 MHz from a 1 ns
edge, as the table below gives.

| block | driven by | loaded by |
|---|---|---|
| yl_obuf | a copy of yl_ring's output stage (its two inverters on vdda, XBP0/XBN0 and XBP1/XBN1, with their sizes and node loads), whose first inverter takes a 1 GHz source through 50 ohm with 80 ps edges in place of the ring node y2 | the 50 fF pad wire; its input net also clocks yl_div (running, M = 10) and carries the level's 40 um of wire |
| yl_refbuf | the 50 MHz reference from 50 ohm with 1 ns edges, as in the loop bench | yl_pfd's ref (the PFD held in reset) with yl_analog's 60 um of wire, and the logic's clock inverter (kit inv_2) |

yl_div's reset comes from a kit buf_2, held high through the operating point and released at 0.2 ns. One run of 26
ns (trap, 10 ps maximum step) reads the figures below; a power window that the run does not cover voids that figure.

| figure | definition |
|---|---|
| duty_pct, rise_ps, fall_ps | yl_obuf's duty and 10-90 % edges on its 11th cycle, after 10 ns of settling |
| in_duty_pct | the duty at yl_obuf's input on the same cycle |
| power_mw | yl_obuf's supply power over the 10 ns from its 11th cycle |
| refbuf_delay_ns | yl_refbuf's delay, the slower edge, on the first reference cycle (5.5 to 25.5 ns) |
| refbuf_rise_ps, refbuf_fall_ps, refbuf_duty_pct | yl_refbuf's edges and duty on the same cycle |
| refbuf_power_uw | yl_refbuf's supply power over that whole cycle |

Against a 46 ns run that read cycle 21 and the second reference cycle (tt, 27 C, scratch runs), the 26 ns run gave
duty 51.84 % against 51.83 %, edges within 0.6 ps, power within 0.9 % and the reference buffer's figures within 0.5
ps, in 37 CPU seconds against 65.

### 10.3 benches/div.sp

The div bench runs yl_div five times, as the table below gives. clk comes from a source through 50 ohm with 60 ps
edges into a copy of yl_ring's output stage on vdda, and it also drives yl_obuf into the SoC's 50 fF; the clk source
and clk_out's 50 fF return to vss, as the ring and the SoC's load do. out drives yl_pfd's div (held in reset) and 50
um of wire, and outl the logic's kit input cell (buf_1; its wire is in yl_div). Every run is trap with a 20 ps
maximum step.

| run | clk | M | figures it feeds |
|---|---|---|---|
| 1, 2 | the corner's fast clock: 1.7 GHz at the ss supply, 2.0 GHz at tt, 2.6 GHz at ff | 6, 10 | fmax_ok, f_fast_ghz |
| 3, 4, 5 | 1.0 GHz, the loop's top | 6, 8, 10 | count_ok, first_edge_ok, delay_ns, delay_spread_ps, outl_delay_ns; power_mw from run 5 |

Each run holds rst high over the first clk edges, releases it half-way between two clk edges and checks the first
five rising out edges. Out edge j must follow clk rising edge 2 M - 1 + 2 M (j - 1) after rst falls, with the same
delay each time (within T/4), and exactly five rising out edges may lie between rst falling and M clk periods after
the fifth. outl must give five rising edges in the same window, its third within T/4 of out's. Each run ends two or
more clk periods after that window, so that a window the run does not cover fails the count. A measure that fails
voids the run. The figures are defined in the table below.

| figure | definition |
|---|---|
| fmax_ok | both fast runs count right on out and outl, with the first edge in place |
| f_fast_ghz | the fast clock's frequency |
| count_ok, first_edge_ok | the 1 GHz runs count right on out and outl; their first edges come where due |
| delay_ns | the worst steady clk-to-out delay of the 1 GHz runs |
| delay_spread_ps | that delay's spread over M |
| outl_delay_ns | the worst steady clk-to-outl delay of the 1 GHz runs |
| power_mw | yl_div alone, 1 GHz, M = 10 |

### 10.4 benches/supply.sp and benches/supply_post.py

The supply bench reads the impedance of vdda and vddd that the blocks see, with the package and the IP's own
network. It holds the whole analog IP (yl_analog, every leaf on transistors, its decoupling as the product has it)
at its operating point, powered through the package. The operating point has the bias on (pd low), the ring stopped
(ring_en low), codes near 1.0 GHz at tt (range 2, band 2, fine 64), M = 10, the dividers and the TDC held in reset
and the reference low. The logic's inputs are static levels through 50 ohm, the outputs to the logic are loaded as
by its kit buf_1 (2 fF of pin, estimated), and clk_out drives the SoC's 50 fF. Four ac runs from 10 MHz to 2 GHz, 200
points a decade, each push 1 A of ac current into one supply and out of vss at the IP's pins, as the table below
gives.

| run | current into | vectors |
|---|---|---|
| 1 | vdda | za = v(vdda) - v(vss): what the ring and the DAC see |
| 2 | vddd | zd = v(vddd) - v(vss) (dividers, TDC, reference and output buffers), and zx = v(vdda) - v(vss): vddd's bursts as the ring sees them through the shared vss pin |
| 3 | vddd, with the package's inductors at 1 H | zod: the on-chip capacitance between vddd and vss |
| 4 | vdda, with the package's inductors at 1 H | zoa: the on-chip capacitance between vdda and vss |

In runs 3 and 4 the operating point is the same and the pins carry no ac current. The deck writes supply_ac.txt
(ngspice wrdata: one frequency column, and a real and an imaginary column under each vector's name). Run after the
deck in the run folder ($SIGNOFF_DIR), benches/supply_post.py reads it and prints the figures below.

A resonance is where the phase of Z falls through zero, inductive below and capacitive above: a parallel
resonance, a peak of |Z|. Its Q comes from the phase slope there, Q = -(f0 / 2) dphi/df, which for a parallel RLC is
R sqrt(C / L), the same as f0 over the -3 dB width of the peak. It needs no peak, so a damped network still has a
resonance and a Q.

| figure | definition |
|---|---|
| fres_vdda_mhz, q_vdda | the resonance of za with the largest \|Z\| (the main one), and its Q |
| fres_vddd_mhz, q_vddd | the same for zd |
| z1g_vdda_ohm, z50m_vdda_ohm, z1g_vddd_ohm, z50m_vddd_ohm, zx1g_ohm, zx50m_ohm | \|Z\| at 1.0 GHz and at 50 MHz |
| zmax_vdda_ohm, zmax_vddd_ohm | the largest \|Z\| over the sweep |
| q_band | the largest Q of a resonance of za or zd in 0.5-1.2 GHz; where none lies there, the largest Q of the resonances nearest the band on either side, so that the figure is always a measured Q, never a zero |
| c_vdda_pf, c_vddd_pf | the on-chip capacitance at 10 MHz |

A missing file, a missing column, a garbled number or no resonance in the sweep prints no figure and exits 1.

### 10.5 benches/idac.sp

The idac bench reads the settling of the DCO's frequency after fine, tracking, range and band steps, with the DAC
loaded by the ring. It runs yl_bias and yl_dco (yl_idac driving yl_ring), the code bits through kit buf_2 cells on
vddd and the product's supply network, and out loaded as in the dco bench. Every code bit is a PWL from its 'before'
to its 'after' level at tsw with a 50 ps edge, set between runs. The steps are those of the table below.

| step | code | read | figures |
|---|---|---|---|
| fine 0 -> 127 and 63 -> 64 (every bit switches) | range 2, band 2, near 1 GHz at tt; the code changes at 15 ns | period of each cycle | settle_full_ns, settle_mid_ns, settle_ns (the worse), step_full_pct |
| tracking 3 -> 4 (C2; all three t bits switch) | fine 64; t = 4 in every other run | as the fine steps, t0 at t2's driver output | track_settle_ns, track_step_pct, track_step_codes, track_vbf_uv |
| range 0 -> 2 and 2 -> 3 (R9) | band 4, fine 64; the code changes at 10 ns | 8-cycle windows against a reference run | range02_settle_ns, range23_settle_ns, range_settle_ns (the worse) |
| band 8 -> 4 (R9) | range 2, fine 64; the code changes at 10 ns | as the range steps | band_settle_ns |

The fine and tracking runs last 40 ns with a 10 ps maximum step (100 points a cycle at 1 GHz). Each cycle's
frequency comes from the rising crossings of out at vdd/2 (24 crossings from 5 ns). The step time t0 is the crossing
of the switching buf_2's output (f6 for 63 -> 64, f0 for 0 -> 127, t2 for the tracking step). A step has settled
when every later cycle's period lies within 1 % of the 0 -> 127 step (about 1.3 fine LSB) of the final period (the
mean of the last 5 cycles), with at least 6 settled crossings before the run ends. The settling time runs from t0 to
the end of the last cycle outside that band. The tracking figures are defined in the table below.

| figure | definition |
|---|---|
| track_settle_ns | settling time, in the same 1 % band |
| track_step_pct | the period before over the period after, less 1 |
| track_step_codes | the step's period change over the 0 -> 127 step's, times 127: fine LSB against the band's mean LSB |
| track_vbf_uv | the step the tracking change leaves on the filtered bias vbf (against the DAC's vss, which the package bounces at each code edge): the mean over 30 to 40 ns less the mean over 9 to 14 ns (R9) |

Each range or band step is read against a reference run of its 'after' code, started from its operating point and
read over the same times. The operating point is the state that the step relaxes to (vbf = vbn, every node at rest),
which a run of several of the filter's 0.5 us time constants would otherwise have to reach, and the ring's slow
start-up drift is then common to both runs and cancels. The references are range 2 at band 4 (170 ns, for range
0 -> 2 in 170 ns and band 8 -> 4 in 80 ns) and range 3 (120 ns, for range 2 -> 3 in 120 ns). t0 is the middle of
the code's edge at the buf_2 inputs, so the drivers' delay counts as settling. Every run's maximum step is 1/50 of
the 'after' code's period (from a 10 ns run of the reference's code), the same in a step and its reference. The mean
frequency of each window of 8 cycles from the second crossing after t0 is compared with the reference's at the
window's mid-time (interpolated between its windows). A step has settled when every later window lies within 0.1 %
of it, with at least 4 such windows (32 cycles) before the run ends; otherwise it prints no figure. The settling
time runs from t0 to the end of the last window outside that band.

The error that does not cancel depends on how the time steps fall in the cycle, and it falls fast with the points a
cycle, as the table below shows (ff, -40 C, range 3; scratch runs of 45 ns, the spread of single periods about their
trend). At 50 points a run whose steps lock to its cycle and one whose steps drift through it agree within 0.001 %.
A fixed 32 ps step (1/18 of the cycle there) left the range 2 -> 3 step 0.11 % below its reference up to 200 ns,
every bias node equal (docs/design-notes.md).

| points a cycle | spread |
|---|---|
| 33 | 0.21 % |
| 36 | 0.11 to 0.13 % |
| 38 to 45 | 0.03 to 0.05 % |
| 50 | 0.016 % |

### 10.6 Sizing tables: benches/tables/

The sizing tables are taken at tt only, at the nominal supply from an ideal source. Each runs with
`signoff sim signoff/yerlock.toml NAME --corner tt` and writes its tables in the run folder for `make tables`, as the
table below gives.

| deck | rows | written | printed |
|---|---|---|---|
| gmid.sp | nfet_01v8_lvt at L = 0.15 and 0.35 um (ring), nfet_01v8 at L = 0.15 and 1 um (switches; bias and DAC mirrors), pfet_01v8 at L = 0.35 and 1 um (starving pfets; mirrors), each W = 2 um, one finger, junctions as in the blocks; \|VGS\| swept from 0 to vdd in 10 mV steps at \|VDS\| = vdd/2, gds from a second sweep 50 mV higher | gmid_DEVICE_lL.txt (columns: vgs, gm/ID in 1/V, ID/W in A/um, gm/gds) | the largest gm/ID and ID/W at vdd for each device |
| delay.sp | an inverter (nfet_01v8 W, pfet_01v8 2 W, L = 0.15) and the gated ring's stage (yl_gro_stage's topology: input nfet_01v8_lvt W and pfet_01v8 2 W at the output, standard-Vt rail switches of 2 W held on) against the load capacitance | delay_inv.csv and delay_gro.csv (columns: width, load, delay) | inv_wW_cC_ps and gro_wW_cC_ps (W in um, 042 = 0.42; C in fF) |

In delay.sp each device under test is driven from the common 50 ps-edge source through its own 50 ohm and loaded by
its capacitor, which stands for the next stage and its wire. The delay is the mean of the rising and falling 50 %
delays, from the input pin to the output.

### 10.7 benches/gcnt.sp and benches/gcnt_post.py

The gcnt bench runs yl_gcnt alone, as yl_tdc wires it, from kit cells. One source with 60 ps edges drives tap
through a kit clkbuf_2 and tapb through a kit clkinv_2, whose phases lie within 11 ps of the source's 270 ps at ss,
-40 C (a buf_2 and an inv_2 moved them by 26 and 60 ps there); st and rst each come through a kit buf_2. Every output
drives a kit buf_1 and 5 fF, the supply is an ideal source behind 1 ohm with the IP's vddd decoupling, and the run is
trap with a 2 ns maximum step (KLU, device bypass, vntol 0.1 mV). benches/gcnt_post.py holds the schedule (PLAN),
writes the deck's sources (`python3 benches/gcnt_post.py --pwl`) and reads gcnt.raw. The run has the parts of the
table below, 3.51 us in all.

| part | what it does |
|---|---|
| power-up | rst high from the start, released at 5 ns; tap high (the ring's reset state) |
| bursts | tap rising edges 540 ps apart, the fastest turn the gated ring makes (ff, -40 C: 14 x 43.5 ps = 609 ps on the extraction, less 11 %), ending high or low: to counts 1, 2, 3, 7, 8, 15, 16, 31, 32 (a carry through every bit) and 45 |
| hold | 3 us at 45 (bits 0, 2, 3 and 5 at 1) with tap still, then a reading |
| bursts | to 63, 0 (every bit falls) and 5 |
| resets | from 5 with tap low (tap rises under rst, as the ring's reset forces n0 high), and from 63 with h = 1 (every bit at 1); after counting to 1 and 63 again |
| ladder, tap high | 15 trials: rst, tap falls, 1 ns later tap rises and stays high for 300, 260, 240 down to 160 in 10 ps steps, 140, 120, 100 or 80 ps, then falls (c = 1, h = 0) |
| ladder, tap low | 15 trials: rst, tap falls and stays low for the same times, then rises (c = 1, h = 1) |

st rises 2.5 ns after a part's last tap edge (yl_pfd's least strobe delay) for 1.5 ns, and the reading is taken 1 ns
after it falls; a reset step also reads the outputs under rst (4 ns long, read at 3.5 ns), when the latches are open.
Each reading is judged against the count of tap rising edges and the parity of tap falling edges since the last
reset. A ladder trial is judged for bit 0 by c and for h by h, against the phase that each one's clock had: k0 (the
Schmitt output of tap) or kh (that of tapb), measured at vdd/2. The figures are those of the table below.

| figure | definition |
|---|---|
| count_errors | readings of the bursts and the hold with c or h wrong, or an output between 0.3 and 0.7 vdd |
| hold_errors | of those, the reading after the hold |
| reset_errors | readings under rst and just after it with c or h not 0 |
| k0_low_need_ps | the low time of k0 in the shortest tap-high trial above the longest one whose c was wrong: what bit 0 needs after its edge; with no trial wrong, the shortest trial's; with the longest wrong, its time plus 20 ps |
| k0_high_need_ps | the same for the high time of k0 over the tap-low trials: what bit 0 needs before its edge |
| kh_high_need_ps, kh_low_need_ps | the same for kh over the tap-high and tap-low trials, judged by h |
| clock_need_ps | the largest of the four |

A tap edge more than 200 ps off its schedule, a missing vector or a short run prints no figure.

### 10.8 benches/restart.sp and benches/restart_post.py

The restart bench runs the gated ring (yl_gro, from its extraction) and the counter (yl_gcnt), wired as in yl_tdc,
from kit cells: en, st and rst each come through a kit buf_2, and the outputs and the supply are as in the gcnt
bench. The run is trap with a 500 ps maximum step and the tdc bench's tolerances (trtol 0.3, KLU, device bypass,
vntol 0.1 mV). benches/restart_post.py writes the sources (`python3 benches/restart_post.py --pwl`) and reads
restart.raw. The run is 24 trials of 72 ns, 1.73 us, and each trial is as the table below gives.

| step | what it does |
|---|---|
| rst | 8 ns from the trial's start: the ring at s = 4, the count and h at 0 (at ss, 125 C the ring's minimum reset device takes 2 ns to raise n0, and tap with it) |
| pulse A, at 12 ns | en for 5.5 + 16 (j + 1/2) / 24 LSB of the corner in trial j: the trials' stops lie evenly over more than a turn, under a state apart, whatever the true step and the gating's stretch |
| pulses B and C, 20 and 40 ns after A | en for 7.5 to 10.5 LSB (spread by the fractional parts of multiples of sqrt 2 - 1): each restarts the ring from where the last pulse left it, with a whole phase of tap after a restart near an edge |

The corner's LSB is the tdc bench's lsb_lock_ps on the extraction (72.7 ps at ss, 56.1 at tt, 43.5 at ff), chosen by
the supply. Each pulse is strobed 2.5 ns after en falls, for 1.5 ns, and read just before the next pulse or reset
with the decode of section 4 (measure/tdc.py). The figures are those of the table below.

| figure | definition |
|---|---|
| lost | readings whose pulse length D lies half a turn or more off the straight line of D against the pulse's width (fitted, then refitted without such readings), or that do not decode: a turn lost or gained |
| parity_errors | readings with c and h of the wrong parity in states 3 to 5 and 10 to 12 |
| k0_low_min_ps, k0_high_min_ps | the shortest time k0 spends low (a restart just before the count edge) or high (just before the h edge) within one pulse's cycle |
| kh_high_min_ps, kh_low_min_ps | the same for kh |
| clock_min_ps | the smallest of the four: the shortest phase of its clocks that the ring gives the counter |
| half_turn_ps | the median time k0 spends low within a pulse's cycle |
| held_states, restarts_edge | states restarted from (of 14), and restarts from states 13, 14, 6 and 7 |

Fewer than 14 states restarted from, fewer than 4 restarts near the edges, a pulse off its schedule, a missing vector
or a short run prints no figure.

The two benches hold the ring and the counter on either side of one budget for the shortest phase of k0 and kh: the
ring makes none under 200 ps (own_restart_clock_min) and the counter needs none over 200 ps (own_gcnt_clock_need).
