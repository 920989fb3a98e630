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
| yl_divn | vddd vss clk m0 m1 m2 m3 rst out | divide by M = m (6 to 10), one rising output edge per M clk edges; rst = 1 holds it; the first rising out edge after rst falls comes M clk rising edges later |
| yl_pfd | vddd vss ref div en st sign rst | rst = 1 clears both flip-flops and holds en low (the logic releases it after the dividers' restart, so the first edges are read in their true order);  en = UP or DN: from the first edge to the PFD's reset, so that the ring turns for every interval, down to zero (an xor swallowed intervals under 110 ps at ss); the ring's reading is the interval plus a fixed stretch of about 5.5 states (7.4 at ss), which PHOFF takes out; st rises at least 2.5 ns after en falls (a pulse of at least 1 ns); sign = 1 when ref came first, valid when st rises |
| yl_gro | vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb | 7-stage gated ring; rst = 1 forces the reset state (below); ph latched on st rising |
| yl_gcnt | vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h | counts rising edges of tap (through a regenerating stage); h toggles on each rising edge of tapb; c and h latched on st rising; rst = 1 clears count, h and latches |
| yl_decap | vdd vss | MIM decoupling; instanced at least 10 pF on vdda, 5 pF on vddd |

## 3. Levels (blocks/, they only connect leaves; decks .include them)
- yl_dco: vdda vss vbn r0 r1 f0..f6 b0..b3 t0..t2 en out (yl_idac and yl_ring)
- yl_tdc: vddd vss ref div rst en st sign ph0..ph6 c0..c5 h (yl_pfd, yl_gro, yl_gcnt; rst to all three)
- yl_div: vddd vss clk m0..m3 rst out (yl_div2 then yl_divn: N = 2 M)
- yl_analog: the whole analog part, with yl_refbuf, yl_bias, yl_obuf and yl_decap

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
- yl_ctrl: the product's top (what the flow synthesises and the model Verilates): a two-flip-flop reset synchroniser,
  yl_regs (the APB registers) and yl_core. yl_core: the loop's logic below the registers, with preset ports; the
  loop bench's co-simulation top tb/yl_cosim.sv drives it directly, in MANUAL, presets in force from reset.
- yl_core holds yl_tdc_decode, yl_pi, yl_sdm, yl_lockdet, yl_divcnt (divider edges counted in the divider's domain,
  8-bit Gray, synchronised) and yl_seq (the sequencer: BIAS, RANGE, BAND, FLL, GAIN, CALC, TRACK, LOCKED, LOST,
  CHECK, FAIL; MANUAL). State codes (STATUS[11:8]): 0 IDLE, 1 RESTART, 2 MANUAL tracking, 3 BIAS, 4 RANGE, 5 BAND,
  6 FLL, 7 GAIN, 8 CALC, 9 TRACK, 10 LOCKED, 11 LOST, 12 FAIL, 13 CHECK.

## 6. The logic's pins (yl_ctrl)

The pins of yl_ctrl, the logic's top, are in the table below.
| pin | dir | meaning |
|---|---|---|
| clk_i | in | reference through a kit inverter: rises 10 ns after ref; the logic's only clock but div_i |
| rst_ni | in | asynchronous reset, active low; released on clk inside (two flip-flops) |
| psel_i, penable_i, pwrite_i, paddr_i[7:0], pwdata_i[31:0] | in | APB-style bus, synchronous to clk |
| prdata_o[31:0], pready_o, pslverr_o | out | pready always 1; pslverr and prdata valid in the access phase |
| ph_i[6:0], c_i[5:0], h_i, sign_i | in | the TDC's latched reading (yl_gro, yl_gcnt, yl_pfd) |
| div_i | in | the divider's output (yl_divn out), a clock of its own up to about 250 MHz (f_max / 12): it clocks only the Gray counter in yl_divcnt |
| r_o[1:0], b_o[3:0], t_o[2:0], f_o[6:0], m_o[3:0] | out | DAC range, ring band, DAC tracking code (0..7, mid 4; the DAC's tracking current, yl_idac), DAC fine, divider modulus M |
| pd_o, ring_en_o, tdc_rst_o, div_rst_o | out | bias power-down, ring enable, TDC reset, dividers' reset (div_rst on clk falling) |
| clk50_o, lock_o, lol_o | out | clk for the SoC's bus bridge, locked, loss of lock (sticky) |

## 7. Register map (yl_regs; 32-bit, byte addresses, pready always 1)
A refused write answers pslverr and changes nothing: an unknown address; a wholly read-only register; a 1 in a
read-only or reserved bit; DIVN odd, outside 12..20, or written while enabled (R8); CODES, GAIN or INTEG while
CTRL.manual = 0; CTRL.manual changed while enabled; a LOCKCFG count of 0; FLLK = 0. A read of an unknown address
answers pslverr and 0. The registers and their reset values are in the table below; docs/datasheet.md, section 4,
gives the same map for the IP's user.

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
| 0x24 | SETTLE | [7:0] the DAC's settling after a range or band step, reference cycles (10 = 200 ns; R9) |
| 0x28 | TRKSTEP | [15:0] fine LSB with 8 fraction bits that one tracking step adds (0x0B00 = 11.0, the DAC's measured step; R18) |
| 0x2C | CALCFG | [7:0] FLLK = 16 / G0, the FLL's fine LSB per TDC LSB a cycle, 4 fraction bits (32: G0 = 0.5) |
| 0x30 | GMEAS | [11:0] G measured by GAIN, TDC LSB of drift a cycle a fine LSB, 8 fraction bits (read-only) |
| 0x34 | OBS | [7:0] e of the last edge (two's complement), [8] e valid (read-only) |
| 0x38 | INTEG_RD | [22:0] the integrator, fine with 16 fraction bits (read-only) |

Start: write CTRL with enable (and manual as wanted) and start; to start again, clear enable first (a start is taken
in IDLE only). MANUAL: write CTRL.manual while disabled, then CODES, INTEG, GAIN, PHOFF, DIVN, then CTRL enable, then
start. Automatic: DIVN, PHOFF (and SETTLE, TRKSTEP, CALCFG if not the reset values), then CTRL enable and start;
STATUS.cal_done with locked, or cal_fail.

## 8. The logic's pins at the analog edge in the loop bench (tb/yl_cosim.sv packs them in one vector each way)
- in: clk (reference through a kit inverter: rises 10 ns after ref), ph[6:0], c[5:0], h, sign
- out: r[1:0], b[3:0], f[6:0], m[3:0], pd, ring_en, tdc_rst, div_rst, lock, lol (unchanged: 32 bits, the ivlng
  shim's limit). The co-simulation runs yl_core in MANUAL: div_i is tied low (no count is used) and the tracking code
  is 4, which is not on the vector: a deck whose DAC has tracking pins ties them to code 4.
- div_rst is registered on the falling edge of clk (the reference's rising edge), so the dividers restart from a
  reference edge; every other output changes on clk rising. The restart releases div_rst first and tdc_rst (PFD,
  ring, counter) half a cycle later, so that the PFD meets the first divider edge from its reset state.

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
Its 98 MOSFETs (flattened) connect through the ports in the table below.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| clk | in | yl_div2's q |
| m0..m3 | in | kit buf_2 cells from the logic: M |
| rst | in | a kit buf_2 from the logic; 1 holds the counter and out low |
| out | out | yl_pfd's div: about 10 fF plus an inverter of 1 um / 2 um |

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
delay depends neither on M nor on the ripple. The TSPC flip-flop is the one of yl_div2: stage 1 gives x = not d while
clk is low; on clk rising y = not x and z = not y = x, held while clk is low. clk is low whenever rst = 1 (yl_div2
holds q low), so one device forces a flip-flop's output in reset. In flip-flops cr and r the clock pfet of stage 1
sits next to x, so the logic's inner node cannot share charge into x while clk is high (docs/design-notes.md).

The unit inverter is 0.42 / 0.84 um (minimum nfet, pfet twice as wide for equal edges; benches/tables/delay.sp: 50 ps
into 5 fF at tt). Stacks are widened by their height on the paths that the clock period bounds, and the reset
devices are minimum (static hold only) unless they must win over a driver. The block meets the figures below.

| figure | aim | bench figure |
|---|---|---|
| count | one rising out edge per M clk rising edges; out high for 2 clk cycles (4 DCO cycles: 4 ns at 1 GHz, 2 ns at the 2 GHz toggle limit) | benches/div.sp: count_ok |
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
176 MOSFETs: the Schmitt stages 2 x 6, bit 0 11, bits 1 to 5 5 x 19, h 10, the latches 7 x 6 and the latch clock 6.
Its ports connect as the table below gives.

| port | direction | connects to |
|---|---|---|
| vddd, vss | supply | |
| tap, tapb | in | yl_gro: n0 buffered, and n0 inverted |
| st | in | yl_pfd: the latches take the count on its pulse |
| rst | in | the logic: 1 clears the count and h and opens the latches, so c and h read 0 |
| c0..c5, h | out | the logic, each loaded by a `sky130_fd_sc_hd__buf_1` |

Each tap passes a Schmitt trigger, the regenerating stage: a tap held anywhere between its thresholds leaves the
flip-flop's clock where it was, so a ring stopped mid-swing of n0 is counted once, when it resumes. yl_gro freezes
tap and tapb while the ring is held, so that the held level does not creep across a threshold. The bits are built
as the table below gives.

| bit | circuit | clock | hold |
|---|---|---|---|
| 0 | falling-edge TSPC toggle flip-flop (yl_gcnt_bit), z is the bit | the Schmitt output of tap, which falls as tap rises | dynamic, at most the 20 ns between two pulses, since the clock toggles every turn |
| h | as bit 0 (yl_gcnt_hbit) | the Schmitt output of tapb, which falls as tapb rises | dynamic, as bit 0 |
| 1 to 5 | static master-slave toggle flip-flop (yl_gcnt_sbit) | z of bit k-1 through the bit's own two-inverter clock buffer: bit k toggles as bit k-1 goes from 1 to 0 | static: bit 5 may hold for 32 turns, about 1 us in lock, which no dynamic node would survive at 125 C |

A TSPC bit works as follows. While ck = 1, x = not z and y = 0; on ck falling, y = not x and z = not y, so z
toggles, and z holds while ck = 1. A static bit works in the steps below.

| step | what happens |
|---|---|
| clock buffer | cb = not a, cd = not cb: the ripple clock is regenerated in the bit, with full-swing edges whatever drives a |
| master, transparent while a = 1 | m = d through a pass gate, mb = not m, and a weak inverter from mb keeps m |
| slave, transparent while a = 0 | s = mb through a pass gate, z = not s, and a weak inverter from z keeps s |
| toggle | d = not z (= s): as a falls the slave takes mb = not s, so z toggles; as a rises the master takes d |

At each clock edge the two pass gates of a static bit are both partly on for one inverter's delay (cb moves before
cd), on the rising edge through their pfets only. The loop through the slave and back to the master's gate takes two
inverters (z, d), and the loop through the master on to the slave's gate takes the mb inverter, while the slave's
pfet passes a falling mb only down to its threshold, so neither loop runs round. Scratch unit runs of three bits
counting 0 to 8 on 80 ps clock edges counted right at tt, ss and ff.

Reset clears the counter as the table below gives. In the reset state (s = 4: n0 = 1, tap = 1, tapb = 0) bit 0's
clock sits low and h's clock sits high.

| bit | how rst = 1 clears it |
|---|---|
| 0 | x = 0 alone (x low makes y high, which pulls z low): an nfet on x and a pfet that cuts x's pull-up, so nothing fights |
| h | an nfet on z alone, since its clock is high and nothing drives z |
| 1 to 5 | an nfet holds the master's node m at 0 against its keeper only; the lower bits are cleared, so a = 0 and the master is opaque, and the slave follows mb = 1, so s = 1 and z = 0; the clocks fall as the bits below clear, and nothing races the clear |

The block meets the figures below with the turn decode of section 4; the tdc bench proves them (torn = 0 and
reset_errors = 0 at ss and ff, and in the mismatch samples).

| figure | aim | bench figure |
|---|---|---|
| held tap | a tap held mid-rail counts once (R5) | benches/tdc.sp: torn |
| ripple | settles in well under 1 ns at ss, before st (R5) | benches/tdc.sp: torn |
| hold | no count bit above bit 0 holds on a dynamic node; each regenerates its ripple clock (R11) | benches/tdc.sp |
| reset | c and h read 0 after a reset | benches/tdc.sp: reset_errors |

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

yl_tdc holds 328 MOSFETs flattened (yl_pfd 49, yl_gro 103, yl_gcnt 176). Its ports connect as the table below gives;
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

After rst falls, its edges come in the order of the table below. rst must fall at least 0.2 ns (tt) before a clk
rising edge for that edge to count as the first; otherwise the count starts from the next one (clk edge 2 M), and
within a few ps of that point it may start either way.

| edge | when |
|---|---|
| q's first rising edge | the first clk rising edge |
| out's first rising edge | yl_divn's M-th, that is clk rising edge 2 M - 1 |
| later out rising edges | one every 2 M clk rising edges, each high for 4 clk cycles |

The delay from clk rising to out rising is 0.38 ns at tt with this level's wire loads, clk from the ring's output
stage and out into yl_pfd (benches/div.sp: delay_ns, 0.375 ns at tt, the same for every M within 0.1 ps). Runs
before those loads gave 0.47 ns at ss and 0.29 ns at ff (0.36 to 0.38 ns at tt from -40 to 125 C, 0.47 ns at ss,
-40 C, 0.31 ns at ff, 125 C).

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
| sign, ph0..ph6, c0..c5, h | out | the logic: the TDC's reading |

With 1 nH + 1 ohm on vdda, vddd and the shared vss, the two 80 pF decoupling cells make the supplies resonate near
330 MHz with Q under 1 (benches/supply.sp).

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
um of wire. Every run is trap with a 20 ps maximum step.

| run | clk | M | figures it feeds |
|---|---|---|---|
| 1, 2 | the corner's fast clock: 1.7 GHz at the ss supply, 2.0 GHz at tt, 2.6 GHz at ff | 6, 10 | fmax_ok, f_fast_ghz |
| 3, 4, 5 | 1.0 GHz, the loop's top | 6, 8, 10 | count_ok, first_edge_ok, delay_ns, delay_spread_ps; power_mw from run 5 |

Each run holds rst high over the first clk edges, releases it half-way between two clk edges and checks the first
five rising out edges. Out edge j must follow clk rising edge 2 M - 1 + 2 M (j - 1) after rst falls, with the same
delay each time (within T/4), and exactly five rising out edges may lie between rst falling and M clk periods after
the fifth. Each run ends two or more clk periods after that window, so that a window the run does not cover fails
the count. A measure that fails voids the run. The figures are defined in the table below.

| figure | definition |
|---|---|
| fmax_ok | both fast runs count right, with the first edge in place |
| f_fast_ghz | the fast clock's frequency |
| count_ok, first_edge_ok | the 1 GHz runs count right; their first edges come where due |
| delay_ns | the worst steady clk-to-out delay of the 1 GHz runs |
| delay_spread_ps | that delay's spread over M |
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
