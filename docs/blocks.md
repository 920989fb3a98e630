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

Each leaf is one subcircuit, and the table gives its ports in order.

| cell | ports (in order) | notes |
|---|---|---|
| yl_refbuf | vddd vss in out | in: 50 MHz, 1 ns edges, from 50 ohm; out: square reference, non-inverting |
| yl_bias | vdda vss pd vbn | pd = 1 powers down (vbn to 0 V); vbn: nfet gate of a 20 uA diode reference |
| yl_idac | vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 vsn vsp | r: coarse range (x1, x1.5, x2.25, x3.4 for r = 0..3); f: fine, f0 the LSB, higher code = more current = higher frequency; vsn/vsp: gates of the ring's starving nfets and pfets |
| yl_ring | vdda vss vsn vsp b0 b1 b2 b3 en out | b: band, binary, b0 the LSB, higher code = more capacitance = lower frequency; en = 1 runs; out: buffered rail-to-rail on vdda |
| yl_obuf | vddd vss in out | drives 50 fF, 45 to 55% duty |
| yl_div2 | vddd vss clk rst q | TSPC divide by 2; rst = 1 holds q low |
| yl_divn | vddd vss clk m0 m1 m2 m3 rst out | divide by M = m (6 to 10), one rising output edge per M clk edges; rst = 1 holds it; the first rising out edge after rst falls comes M clk rising edges later |
| yl_pfd | vddd vss ref div en st sign rst | rst = 1 clears both flip-flops and holds en low (the logic releases it after the dividers' restart, so the first edges are read in their true order);  en = UP or DN: from the first edge to the PFD's reset, so that the ring turns for every interval, down to zero (an xor swallowed intervals under 110 ps at ss); the ring's reading is the interval plus a fixed stretch of about 5.5 states (7.4 at ss), which PHOFF takes out; st rises at least 2.5 ns after en falls (a pulse of at least 1 ns); sign = 1 when ref came first, valid when st rises |
| yl_gro | vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb | 7-stage gated ring; rst = 1 forces the reset state (below); ph latched on st rising |
| yl_gcnt | vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h | counts rising edges of tap (through a regenerating stage); h toggles on each rising edge of tapb; c and h latched on st rising; rst = 1 clears count, h and latches |
| yl_decap | vdd vss | MIM decoupling; instanced at least 10 pF on vdda, 5 pF on vddd |

## 3. Levels (blocks/, they only connect leaves; decks .include them)
- yl_dco: vdda vss vbn r0 r1 f0..f6 b0..b3 en out (yl_idac and yl_ring)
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
| 0x18 | LOCKCFG | [3:0] lock tolerance (4), [14:8] lock cycles (32), [20:16] lol tolerance (16), [27:24] lol cycles (4) |
| 0x1C | ID | 0x594C0100 ("YL", version 1.0) |
| 0x20 | INTEG | [15:0] the integrator's fraction below CODES.fine (0), [23:16] sigma-delta accumulator (0): MANUAL presets |
| 0x24 | SETTLE | [7:0] the DAC's settling after a range or band step, reference cycles (10 = 200 ns; R9) |
| 0x28 | TRKSTEP | [15:0] fine LSB with 8 fraction bits that one tracking step adds (0x2000 = 32.0, until the DAC's tracking step is measured; C2) |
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
