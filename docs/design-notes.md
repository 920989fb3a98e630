# yerlock design notes

Each design failure met on the way has one entry here, with its symptom, its cause and its fix. Figures come from
the schematic unless an entry says otherwise. A run is named by its bench or deck, the commit, the corner and the
source. A run made while a change was under way is named by the commit that landed the change, and its "before"
figures are of the circuit that the change replaced. A scratch deck is an uncommitted copy of a bench, or a small
deck of one block. Findings R1 to R23 and cases C1 to C5 are listed in doc/design_review.rst.

## measure/spur.py: the straight-line fit ate low-frequency spurs
- Symptom: a 10 ps sine-phase tone on the first bin of an 800-edge window (1.25 MHz) read 8 dB low (0.39 of its
  amplitude) from the DFT of the fitted TIE; it read 4 % low on bin 4.
- Cause: the straight line fitted to edge time against index takes with it the part of a tone that correlates with a
  ramp, 6 / (pi^2 k^2) of a tone on bin k.
- Fix: the tone's amplitude comes from a least-squares fit of the TIE by a line plus a cosine and a sine at fm
  together. It is exact for a tone on a bin, and on the 50 MHz bin of a 40-cycle window it agrees with the DFT to
  0.04 %. Test: tests/test_measure_spur.py, the first-bin case.

## measure/spur.py: one line fitted with every bin at once made spurs out of the reference tone
- Symptom: a clean 1 GHz clock with a 10 ps tone at 50 MHz alone read a -38.8 dBc spur at 1.25 MHz, falling as 1/k
  over the bins up to 25 MHz.
- Cause: a straight line over the window is a sawtooth, the sum of those bins' sines, so a fit of the line and all
  the bins together is near-singular and spread the 50 MHz tone's ramp-like part over the low bins.
- Fix: each bin is fitted on its own with the line (four unknowns). The 50 MHz tone then shows on bin 1 at up to 1.5
  / 40 of itself (-61 dBc for 10 ps). Test: tests/test_measure_settling.py, the settled clock.

## measure/lockcount.py: output edges counted between reference edges miscount a locked clock
- Symptom: a locked 1 GHz output with an edge 1 ps after each reference edge and +-3 ps of jitter counted 799 or 801
  edges in some 40-cycle windows bounded by the reference edges.
- Cause: a boundary that falls on an output edge lets the jitter move that edge in or out at either end.
- Fix: output edges are counted over K reference periods from half an output period before the output edge nearest
  the first reference edge, and divider edges over the window moved half a reference period earlier, so both ends
  sit half a period from any edge. Test: tests/test_measure_lockcount.py, all 15 window starts.

## rtl: the paths from the TDC's reading miss the half-cycle update by about 30 ns
- Symptom: a pre-placement estimate of yl_ctrl (commit 5e27302, yosys and OpenROAD repair_timing, no wire
  parasitics) put the path from the TDC pins to the fine-code register at 11.3 ns at tt and 21.7 ns at ss_100C_1v60,
  where about 6.5 ns are available in lock. The flow (flow/run.sh, sky130hd, 5 % derate, routed and extracted) then read
  a worst setup slack of -27.84 / -6.19 ns at the slow / fast corner on the RTL of 843a028, and -29.76 / -6.88 ns on
  the RTL with the sequencer and registers before it landed in eb0474c (205 endpoints failing at slow, ph_i[0]
  through 196 cells to the sigma-delta's fine_o[0]). Hold, routing and derate were clean.
- Cause: decode, Kp e, the integrator, the clamps, the sigma-delta, the sequencer and the lock detector all hang on
  the reading in one half cycle, which needs about 32 ns at ss. d_cosim gives the logic no delay, so no loop
  simulation shows it.
- Fix (commit ad6c1a7): the pins, e and the fine code each registered (2.5 reference cycles of latency), the gains
  as shifted copies summed with the integrator and the sigma-delta's accumulator in carry-save rows, the FLL's
  product and the tracking decision registered, a binary count beside the Gray one in yl_divcnt; alpha 0.128 and
  rho alpha^2/5 (model: 2.00 / 2.02 / 1.91 MHz, 1.54 / 1.56 / 1.52 dB at tt / ss / ff). Flow bench run of ad6c1a7
  (sim1): setup +0.19 / +2.94 ns, hold +0.53 / +0.12 ns at the slow / fast corner, no route violation. The model's
  jitter rises with the latency (tt 10.6 -> 13.4 ps, estimate).

## rtl/yl_ctrl.sv: the first reading after the divider restart is the whole hold
- Symptom: with tdc_rst released two cycles before the dividers, UP stays high until the first divider edge, so the
  gated ring turns for about 3.5 reference cycles (near 1750 states), more than the 896 states that D can tell.
- Cause: the restart order, TDC first and then the dividers on a reference edge.
- Fix: every reading up to clk edge k0+6 only sets the previous phase, and the first e that acts is read at k0+7. A
  divider that starts more than about 7 ns late is read one cycle later and gives one saturated e (+64).

## tb/cosim_smoke.sp: a second run in the same ngspice gave all-zero codes
- Symptom: `reset` and `run` again in one .control block printed "This VVP simulation has already run and can not be
  reused", d_cosim warned of 0 co-simulator ports, and every output stayed 0.
- Cause: libvvp runs one simulation per process, and ivlng loads it once. A Verilator instance beside an Icarus one
  also crashed ngspice.
- Fix: one transient a process for any deck with yl_cosim, so a sweep runs ngspice once per point; the behavioural
  stand-ins of the loop are XSPICE models, not Verilog.

## yl_ring: the first ring ran at 270 MHz where 800 MHz was the aim
- Symptom: range 0, band 0, fine 0 at tt ran at 270 MHz (scratch deck of yl_bias, yl_idac and yl_ring, commit
  5e27302); with the starving gates at the rails the same ring ran at only 647 MHz.
- Cause: every device at L = 0.35 um, a 30 fF fixed MIM on each node and a stack of three nfets held about 70 fF
  against inverters that could not switch it fast even unstarved.
- Fix: inverter and en devices at L = 0.15 um (the starving devices keep 0.35 um for flicker), and the fixed MIM cut
  to 5.4 fF. Unstarved, the ring runs at 1.6 GHz at W 2/4 um, and W 4/8 um was chosen.

## yl_ring: wide starving pfets made the ring hardly starved
- Symptom: with starving devices of 12 / 36 um, range 0 ran at 1.69 GHz and range 3 at 1.87 GHz, and more fine
  current lowered the frequency (scratch deck, commit 5e27302, tt).
- Cause: the drain node between the starving pfet and the inverter pfet (about 30 fF of junction at 36 um) charges
  to vdda while the stage is low and dumps onto the output when it switches, so the starving current no longer sets
  the edge.
- Fix: starving devices of 6 / 12 um (nfet_01v8_lvt / pfet_01v8, L = 0.35 um) and DAC diodes of 1.5 / 3 um.

## yl_idac: a fixed fine share lost the fine span in the top coarse range
- Symptom: with the fine DAC a fixed 14.9 % of the base current, the fine span was 9 to 12 % of f in range 0 but 2.6
  to 6.7 % in range 3, and range 3's band overlap fell to -0.3 % at ss, 125 C (scratch decks at the nine points,
  commit 5e27302).
- Cause: the starved ring's f(I) compresses near its unstarved speed, from I^0.7 at range 0 to I^0.3 to I^0.5 at
  range 3, worst hot, where the bias current is highest.
- Fix: the fine reference has its own range segments (5, 10, 18 and 36 units of 1.25 uA against a base of 16, 24, 36
  and 54), so the fine share grows with the range. The smallest overlap at ss, 125 C rose to 3.7 %, and the fine LSB
  reaches 0.15 to 0.2 % of f in range 3 at -40 C.

## yl_divn: a load decoded from the count came a cycle late at 1 GHz
- Symptom: yl_div at tt with a 2 GHz clock (scratch deck, commit 5e27302) gave every output period M + 1 cycles; the
  state sequence read 10, 9, ..., 2, 1, 0, 10.
- Cause: the load term L = nor3(s3, s2, s1) drove four mux gates through three series pfets and rose too late on
  entering s = 1, so the load happened one cycle later.
- Fix: L is registered from !(s = 2) on the same edge as the count, and is 1 in reset. benches/div.sp count_ok at
  tt, ss and ff.

## yl_divn: the static flip-flops' slave could not settle in half a cycle at ss
- Symptom: at ss (1.71 V, 125 C) with a 1.7 GHz clock the count went 10, 9, 8, 1, 0, 1, 0 (scratch deck, commit
  5e27302).
- Cause: the slave's storage node also drove five gates of the count logic and rose to only 1.3 V in the 0.59 ns
  clock-high phase before the keeper pulled it back; the clock inverters added 0.21 ns.
- Fix: the loads moved to the flop's gated output, data pass gates 0.84 um, clock inverters 4x unit, and the state
  flops hold !s and take the and-or-invert outputs directly. yl_div then counts to 2.1 GHz at ss, 2.6 GHz at tt and
  3.5 GHz at ff.

## benches/div.sp: alterparam takes one parameter a command
- Symptom: the first bench run gave M = 10 in every run although the runs set M = 6, 8 and 10.
- Cause: `alterparam fsel=0 mb0=0 mb1=1 ...` on one line changed fsel only. The edge count from a vector mean (5 *
  (1 - 1e-16)) also failed `eq 5`.
- Fix: one alterparam line per parameter, and the count compared within 0.5. tests/test_div_benches.py runs the
  bench's control block on synthetic dividers with a known ratio, first edge and delay.

## yl_div2: reset released close to a clk edge can stretch q's first pulse
- Symptom: a sweep at tt, 1 GHz (scratch deck, commit 5e27302) with rst falling 170 to 175 ps before a clk rising
  edge made q rise on that edge, sag to 0.93 V and stay high through the next, so the first out edge came on clk
  edge 2 M instead of 2 M - 1.
- Cause: x is released asynchronously; if it falls while clk rises, y is partly discharged and z settles slowly, the
  usual TSPC hazard of an asynchronous input.
- Fix: none in the cell. The count after it stayed regular in every case swept, and the logic releases rst from a
  reference edge only at start-up. Stated in blocks/yl_div.spice; the bench releases rst half-way between edges.

## yl_gro: a gated stage with its switches at the output ran at 93 ps a stage
- Symptom: the first gated ring ran at 106 ps a stage at tt with W = 1.5/3 um, and still at 77 to 92 ps with 3/6 um
  and lvt inputs (scratch decks, commit 5e27302, tt), where the LSB must be 30 to 60 ps at tt.
- Cause: a switch next to the output puts its junction and gate-drain charge on the ring node and its resistance
  between the input device and the load, which doubles an inverter's delay.
- Fix: switches at the rails (2x the input devices) and input devices at the output: 46 ps at tt, 60 ps at ss and 35
  ps at ff in the same scratch ring.

## yl_pfd: the st delay line took 8.7 ns, so st came every other cycle
- Symptom: st rose 8.7 ns after en fell at tt, and the one-shot outlasted the 20 ns reference period, so every other
  pulse was never latched (scratch deck of yl_tdc, commit 5e27302, tt).
- Cause: the long-channel inverters (L = 1 um) into 32 fF of MIM gave 2.2 ns a stage, four times the estimate.
- Fix: three stages into 4.8 um2 of MIM: st 3.5 ns after en falls at tt, 1.9 ns long, the line at rest 12 ns after
  the pulse.

## yl_pfd: a balanced XOR that could not swing
- Symptom: en = OAI22 (upb, dn, dnb, up) reached only 0.62 V on a 200 ps interval and the ring never ran (scratch
  deck, commit 5e27302, tt). An AOI22 fed by the flip-flops' early complement cut every pulse by 75 ps instead.
- Cause: the OAI22's rising edge waits for upb and then charges en through three series pfets, in an 80 ps window.
- Fix: the AOI22 of up, dnb, upb, dn was kept. The pulse is 90 ps longer than the interval, a fixed gating offset
  that the decode's PHOFF absorbs (benches/tdc.sp prints it as offset_states).

## yl_gro: a held n0 counted twice at ss (a torn reading)
- Symptom: the tdc bench at ss (commit 5e27302, schematic) read two sweep pulses as 20 states where 5 to 6 were due
  (torn = 1, mean16_err_ps = 16.4); tt read clean (torn = 0, 3.0 ps).
- Cause: at 125 C the lvt rail switches leaked enough to move a node held mid-swing over the 20 ns hold; n0 held at
  the count edge drifted back across the Schmitt thresholds, so tap counted again and h toggled again.
- Fix: standard-Vt rail switches, with the input devices kept lvt; the scratch ring's LSB is unchanged (46 ps tt, 61
  ps ss, 35 ps ff).

## benches/tdc.sp: the first schedule did not finish in signoff's 30 minutes
- Symptom: 173 reference cycles at a 100 ps maximum step timed out at tt after 30 minutes (commit 5e27302).
- Cause: about 600 MOSFETs and 450 time points a reference cycle, a third of them from the 1 nH supply ringing after
  each edge: 10 s a cycle on the loaded machine.
- Fix: 141 cycles (two reset cases of 6 cycles and the 8-point sweep of 16 cycles, whose held phase already crosses
  every turn boundary) and a 200 ps maximum step: 21 to 23 minutes a corner on the loaded machine.

## yl_bias: a PTAT-like reference put the DCO window out of reach at hot corners
- Symptom: the first DCO (beta multiplier alone) missed three rows of benches/dco.sp at the nine points (commit
  5e27302): f_min 654 MHz at ff, 125 C (limit 600), and band overlap 0.67 % at ss, 2.1 % at tt and 2.7 % at ff, all
  at 125 C (limit 3 %). Cold points were fine (ss, -40 C: f_max 1162 MHz, overlap 4.6 %).
- Cause: the multiplier's current rose about 1.5x from -40 to 125 C, and with the res-low corner at ff the ring ran
  25 % faster hot than cold, into the compressed part of its f(I). Scratch decks had hidden it, since the kit's ff
  and ss library sections keep nominal resistors and capacitors while the project's corners move them.
- Fix: yl_bias adds a VGS / R branch (an lvt nfet's VGS across 43 kohm of high-po) and outputs I_p / 2 + I_c: 20 uA
  within 2 % from -40 to 125 C at each corner. Scratch decks now use the corners' own resistor and capacitor files.

## yl_ring: at ff, 125 C the ring stopped at range 0, band 0, fine 0
- Symptom: with the flat bias, the lowest-current, lowest-capacitance code at ff, 125 C started with a partial swing
  that decayed over 12 ns to a static 0.87 V on every node, and the bench read the decaying wave as 1.5 to 1.8 GHz
  (dco bench, commit 5e27302).
- Cause: the 12 um starving pfets ran in triode at the ring's mid-point, so the pull-up was a resistor and the stage
  gain at the static point fell below what a three-stage ring needs to start.
- Fix: starving pfets of 8 um and a vsp diode of 2 um (still 4:1). Every code at the nine points swings rail to
  rail; widening them instead (24 um) stopped the ring sooner.

## yl_ring: the band bank was not binary once its switch nodes were loaded
- Symptom: benches/dco.sp at tt put the smallest band overlap at the 7 -> 8 transition (4.2 % at 27 C) instead of 0
  -> 1, and a sweep of range 3 at tt, 27 C gave band steps of 3.3, 5.1, 3.1, 7.1 and 8.6 % (7 -> 8), over the 7 %
  budget (scratch deck, commit 5e27302).
- Cause: an off bit's MIM stays in series with its switch node, about 2.5 fF whatever the bit's size, so the off
  state kept 46 % of b0's MIM but 22 % of b3's: effective weights 1.4, 3.6, 8.1 and 17.6 fF.
- Fix: b0 to b2 use larger units (3.5, 2 x 3.1, 4 x 2.8 fF; b3 keeps 8 x 2.65 fF), so that on minus off is 2.1, 4.1,
  8.3 and 16.5 fF. The same sweep gives steps of 4.9, 5.1, 4.6, 5.1 % and 4.6 % at 7 -> 8.

## yl_gcnt: the first count bit toggled twice at ff
- Symptom: the tdc bench at ff (commit 5e27302) read c = 41 after c = 39 on a pulse that crossed the count edge
  once; from then on h had the wrong parity (torn = 128, parity_errors = 26). yl_gro and yl_gcnt alone at ff (40
  pulses of 280 ps, scratch deck) counted right.
- Cause: ckb comes from ck through a gate, so both pass gates conduct for a gate's delay on each edge, and the
  toggle loop is about as fast at ff.
- Attempt withdrawn: d = not q (two gates after s) made the tdc bench at tt lose h's parity 35 times (mean16_err_ps
  = 32), so yl_gcnt went back to d = s.
- Fix: the TDC's redesign replaced the static toggles by TSPC count bits (commit 9d89877, entry below), and R11
  later made bits 1 to 5 static master-slave flip-flops with their own clock buffers.

## The whole loop on transistors runs far over 30 minutes a corner
- Symptom: the first transistor loop deck (about 1,020 MOSFETs) took 7.5 minutes for 240 ns at tt (commit 5e27302):
  1,136 accepted points, 3.6 Newton iterations a point and 8 ms an iteration for 20 ns, on 8 cores with five other
  simulations running. A run to lock, 80 cycles and a step (about 3 us) would take one to two hours.
- Cause: ngspice evaluates every MOSFET at every iteration, and the 1 GHz ring sets 50 points a nanosecond for the
  whole run. The first estimate (3 ms a point) assumed a few hundred devices.
- Fix: (1) the whole run stays as `make loop-full`, and the loop bench runs in its place first the specification's
  two runs and now a characterisation and a transistor run started in lock (docs/verification.md, section 2); (2)
  the TDC and divider were redesigned smaller, with kit inverters as the logic's edge cells; (3) KLU and trtol = 7
  in place of XSPICE's 1, with the 20 ps step bound.

## yl_ctrl: the bias was powered down until the MANUAL start
- Symptom: in the first transistor loop run (commit 5e27302, tt) the DCO drifted from 920 to 810 MHz over the first
  100 ns, and the first divider edges came 6 ns late, saturating e for four readings.
- Cause: pd_o and ring_en_o were registered from the start pulse, so until the start edge (11 ns) the bias was off
  and the DAC's filtered gate restarted from zero.
- Fix: pd_o = not en_i and ring_en_o = en_i, so bias and ring run while the IP is enabled; tb/yl_core_tb.sv checks
  them after reset.

## benches/dco.sp: a crossing just after the measure's td read up to one time step early
- Symptom: tests/test_dco_measure.py (a behavioural DCO of known frequency) read 1511.6 MHz for 1525.5 MHz (-0.9 %)
  at a time step of 1/31 of the period, and 1525.5 MHz at 1/500.
- Cause: `meas ... when v(out)=x rise=1 td=T` returned 2.603 ns for a crossing at 2.622 ns when T (2.608 ns) fell in
  the step before the crossing, since the interpolation started from the sample before td.
- Fix: td half an expected cycle after the settling time, measured from the second rising crossing after it. The
  nine-point run of the final first-cut DCO was made before this fix, and may read up to about 0.7 % low.

## The TDC redesigned within 280 MOSFETs (yl_pfd, yl_gro, yl_gcnt)
- Symptom: the first TDC (597 MOSFETs, static flip-flops throughout) made the loop deck too slow to run, counted a
  turn twice at ff, and gave st 2.35 ns after en at ff.
- Cause: static flip-flops with keepers where the latches hold for under 20 ns, and an xor for en that swallowed
  short pulses at ss.
- Fix (commit 9d89877): TSPC count bits, pulse latches of a clocked inverter and an inverter, an RC one-shot for st,
  and en = UP or DN, in 275 MOSFETs. The runs behind the next five entries are copies of benches/tdc.sp with the
  corner's models (141 cycles, 464 s tt, 465 s ss, 498 s ff, two runs at once), and scratch decks of 36 cycles with
  seven resets and of intervals from -150 to 200 ps, at tt, ss and ff.

## yl_gcnt: a TSPC count bit read 8 turns where about 3 had passed
- Symptom: after a 1.17 ns pulse the latched count read 8 where about 3 turns had passed, and the count bits' z
  nodes sat at 0.3 to 0.8 V between pulses (scratch deck of yl_tdc, commit 9d89877, tt).
- Cause: the first bit's stage-1 pull-down had the data device next to x, so x shared its charge with the stack
  joint when z rose; y's clear and x's pull-down also raced the ripple clock's other stage.
- Fix: in every TSPC stage the clocked device sits next to the dynamic node, and x's pull-down and y's clear have
  long channels (L = 0.5 and 1 um), so they move only after the clock has crossed. Re-run: reset_errors = 0, torn =
  0 at tt and ss.

## yl_gro: the ring ran 4 states when rst fell
- Symptom: after rst fell (en = 0) n0 fell 0.4 ns later, so the ring left the reset state s = 4 for s = 8 as the
  counter was released, and the first reading's count and h disagreed (scratch deck, commit 9d89877, tt).
- Cause: stage 4's reset device let go at once, while the gating took about 0.3 ns to turn the switches off.
- Fix: stage 4's reset devices take rst through 0.35 x 80 um of res_high_po into their 27 fF of gate (about 2 ns),
  so the ring is gated off first. R10 later made every stage alike and removed this RC.

## yl_pfd: the st one-shot came 5.6 ns after en fell, not 3.3
- Symptom: st rose 5.6 ns after en fell and lasted 2.5 ns (scratch deck, commit 9d89877, tt).
- Cause: the RC was estimated from 0.93 kohm/um of res_high_po_0p35 and a threshold at vddd / 2, and came out 1.7
  times the estimate.
- Fix: resistors cut to 64 and 70 um: st 3.65 ns after en at tt, 4.3 at ss and 3.0 at ff, 1.4 to 1.6 ns long.

## yl_pfd: en = UP xor DN never reached the ring below a 110 ps interval at ss
- Symptom: intervals of 110 ps and less left the ring where it was at ss, and 70 ps at ff; a stronger gating nor
  moved the limit to 150 ps, because the AOI22 could not drive it (scratch deck, commit 9d89877).
- Cause: the gating path eats pulses shorter than about 170 ps at ss, and xor ends en at the later edge.
- Fix: en = UP or DN, which lasts until both flip-flops are reset (the interval plus about 400 ps at ss, 250 ps at
  ff), so every interval down to 0 ps turns the ring. The cost is a fixed gating offset of about 6 to 8 states,
  which PHOFF must exceed (offset + 4) for the lock pulse to stay one-signed.

## yl_pfd: the sign read 1 for div first by 100 ps at ss
- Symptom: intervals of -100 and -70 ps gave sign = 1 (scratch deck, commit 9d89877, ss).
- Cause: the hold time of the sign TSPC flip-flop: up rose 100 ps after its clock and pulled stage 1 down before
  stage 2 (minimum devices) had evaluated.
- Fix: stage 2 at 1 um and stage 1's data pull-down at L = 0.5 um: the sign is right down to -10 ps at ss and ff.

## yl_divn: the static counter cost the loop's run time
- Symptom: yl_divn had 202 MOSFETs, a third of the roughly 600 that the transistor loop's 30 minutes a corner allow.
- Cause: six static master-slave flip-flops of 20 to 22 devices, a down counter with a parallel load and two-phase
  clock inverters.
- Fix (commit 9d89877): a ripple up-counter of four TSPC toggles, cleared to u = 2 through a registered terminal
  flag, in 98 MOSFETs. benches/div.sp passes at tt, ss and ff at both temperature ends; clk to out 0.37 ns at tt
  (was 0.41), yl_div 0.14 mW at 1 GHz, tt (was 0.31).

## yl_divn: a terminal flag from one AOI2222 rose too late at 1 GHz
- Symptom: yl_div at tt with a 2 GHz DCO gave no out edge; the flag reached 1.27 V by the clk edge and rose about
  0.3 ns after the ripple settled (scratch deck, commit 9d89877).
- Cause: the single gate's pull-up had four series pairs of parallel pfets, with their junctions on every node.
- Fix: two AOI22 and the nand of their outputs in stage 1 of flop cr. The worst case (M = 8) counts right to 2.5 GHz
  at tt and 1.92 GHz at ss, -40 C.

## yl_divn: charge sharing into a TSPC stage-1 node gave an early out edge
- Symptom: benches/div.sp at ff, 125 C gave first_edge_ok = 0: with M = 6 and 10 out rose one DCO cycle early
  (commit 9d89877).
- Cause: the clock pfet of stage 1 sat at the supply in flops cr and r, so when D rose while clk was high the
  charged inner node lifted x to 0.74 V and partly discharged y.
- Fix: the clock pfet sits next to x in both flops, as in the toggles and yl_div2.

## yl_divn: a TSPC output that stays 1 dips on every clk edge
- Symptom: at ff, 125 C, 500 MHz, M = 10, the count went 9, 2 instead of 9, 10: crb dipped to 1.2 V on each clk edge
  and bit 3 flipped (scratch deck, commit 9d89877).
- Cause: y is precharged while clk is low, so on an edge that keeps z = 1 the clocked pull-down of z conducts until
  y has discharged.
- Fix: flop cr precharges y only when x = 0 or crb = 0 (x = 0 alone let crb creep to 0.9 V within 2.5 ns at 400
  MHz). Flop r keeps the plain stage, whose one dip a period moves out by under 40 mV. The same decks count right
  down to a 286 MHz DCO at ff, 125 C.

## The restart: the PFD read an early first divider edge as a late one
- Symptom: in the transistor run from the settled codes (loop bench, commit 47fc968, tt) the first divider edge came
  1.4 ns before the reference edge, e sat at +64 for 16 cycles and the fine code ran from 78 to 117 and back to 63.
  The settling run's behavioural divider did the same.
- Cause: while the dividers were held, UP stayed set from a reference edge, and the tri-state PFD then read every
  divider edge as 18.6 ns late.
- Fix: yl_pfd takes the TDC's rst, and yl_ctrl releases the dividers first (k0+2.5, a reference edge) and the TDC
  half a cycle later, so the PFD meets the first divider edge from reset. The behavioural divider counts only from a
  flip-flop armed by rst's fall. tb/yl_core_tb.sv checks the order.

## The loop bench's DCO characterisation missed the slowest codes at ss
- Symptom: the loop bench at ss stopped in dco_char_ranges: "measure tb when(WHEN): out of interval" (the CI run
  before commit 47fc968).
- Cause: each code ran 40 ns and was read over edges 3 to 11; range 0, band 15 runs near 255 MHz at ss, 125 C, so
  its 11th edge came after 40 ns.
- Fix: 50 ns runs read over edges 3 to 9 (down to about 200 MHz).

## The tdc bench read the ring in a cycle with no strobe
- Symptom: once the PFD took the TDC's rst, the tdc bench stopped at its power-up cycle: "ph = [0, 0, 0, 0, 0, 0, 0]
  is not a state of the ring" (the CI run before commit 7ee0af3).
- Cause: with the PFD cleared by rst a cycle under rst has no pulse and no strobe, so the latches keep what they
  held.
- Fix: benches/tdc_post.py takes a cycle under rst as the reset state without decoding it, as the logic discards it,
  and judges the reset by the readings after it; st is required in every other cycle.

## yl_decap: the supply network resonated inside the DCO band (R13)
- Symptom: benches/supply.sp (ac, 10 MHz to 2 GHz, yl_analog behind 1 nH + 1 ohm on vdda, vddd and the shared vss)
  with 10 pF of bare MIM on each supply resonated at 884 MHz (Q 4.9) and 1.52 GHz (Q 7.4); |Z| from vdda to vss was
  24 ohm at 1.0 GHz and 45 ohm at the peak, and vddd's current reached the ring's supply at 32 ohm at 1.0 GHz
  (scratch deck, commit 34153fb, tt).
- Cause: 10 pF against 2 nH of loop inductance resonates near 1.1 GHz, damped only by the package's 2 ohm, and
  vddd's decoupling on the same vss pin splits it into two modes.
- Fix: yl_decap is 80 pF on each supply, a quarter bare and three quarters in 1.265 pF units each behind its own 142
  ohm of res_high_po. Supply bench, schematic: resonance 336, 331 and 349 MHz with Q 0.67, 0.52 and 0.85 at tt, ss
  and ff, none in 0.5 to 1.2 GHz. |Z| from vdda to vss at 500, 884, 1000 and 1520 MHz went from 8.9, 44.8, 24.4 and
  41.4 ohm to 4.8, 3.9, 3.5 and 2.7 ohm; vddd's current to the ring's supply from 5.3, 43.9, 32.3 and 41.3 to 3.4,
  0.9, 0.7 and 0.2 ohm; at 50 MHz both read 2.1 ohm, the package's. Area about 0.09 mm2 for both supplies.
- Also found: the kit's wrapper res_high_po_5p73 with m = 47 reads 142 ohm (m dropped) in ngspice-45's ac analysis,
  so yl_decap uses the base res_high_po with w = 5.73 and m.

## benches/obuf.sp: the ring's output stage in the bench was not the ring's
- Symptom: the obuf bench drove yl_obuf from one inverter of 1 / 2 um where yl_ring's out comes from two lvt
  inverters, and the div bench drove clk from an ideal source.
- Cause: the bench's copy was written before the ring's output stage was sized.
- Fix: both benches drive clk through a copy of yl_ring's two output inverters with their loads, and load it with
  yl_div, yl_obuf and 40 um of wire. obuf bench, commit 34153fb, tt: duty 52.5, 52.0 and 51.3 % at -40, 27 and 125
  C. Open: the copy is fed from a 50 % source. Driven by yl_dco itself (scratch deck, commit 34153fb) clk_out is
  46.1 to 46.9 % at tt and 47.8 to 48.6 % at ff, 5.5 points below the bench at tt, and ss was not run
  (signoff/pending: obuf-from-ring).

## The transistor run's DCO ran 3 % fast after the restart (R9)
- Symptom: the loop bench's transistor run at tt (commit 6df5c94) measured the ring at 997.5 MHz over 20 to 40 ns
  and 1027.9 MHz over 60 to 80 ns, relaxing over about 300 ns, and the last 8 of 22 cycles counted 158 output edges,
  not 160.
- Cause (two probed runs of the loop deck at tt, R9): the MANUAL presets came at the start edge near 11 ns over the
  reset codes, and the change of range took yl_idac's range segments from triode to saturation, whose charge moved
  vbf from 631.9 to 637.3 mV, relaxing with 100 kohm x 5 pF. d_cosim's outputs are also 0 at the operating point, so
  even presets as reset values switched range in the first picoseconds (ring at 1025 MHz, 798 of 800 edges).
- Fix: in MANUAL the codes follow the preset ports from reset (tb/yl_core_tb.sv, part 3); the transistor run starts
  from stated initial conditions with the code nets at the preset's levels; the DAC's circuit is repaired in
  "yl_idac: a range change kicked the filtered bias (R9)" below.

## The loop's DCO characterisation read the ring before it settled (R12)
- Symptom: at ss the transistor DCO ran at 1015 MHz at the code where the characterisation put 1000 MHz (44 fine
  LSB), and at tt the short runs put fine 66 at 988.3 MHz where the loop-condition run measures 992.8 MHz (scratch
  run of benches/loop.py, commit 34153fb, tt).
- Cause: the characterisation read edges 3 to 9 of a 50 ns run from the operating point, on ideal supplies with the
  divider held, while the DAC settles for about 60 ns.
- Fix: range and band still come from short runs; the fine code and K_DCO come from two runs in loop conditions, 12
  fine LSB either side, with the package, the product's decoupling and the divider running, read over 100 cycles
  from 60 ns. The window's halves differ by 0.011 % at tt (char_drift_pct).

## The whole transistor deck's operating point does not converge at ff, -40 C
- Symptom: at ff gmin and source stepping fail, and ngspice's transient operating point runs past the bench's time
  (the CI run of 6df5c94, and scratch decks of commit 34153fb with the presets in force from reset).
- Tried, one run each: no KLU, rshunt = 1e12, itl1 = 1000 with 50 gmin and source steps, .nodeset from the deck's 27
  C operating point, and .ic on every bias, DAC and ring node; all fail. The cause is not found; it lies in the TDC,
  dividers, reference buffer or edge cells, whose dynamic nodes have almost no DC path at -40 C (a free-running TSPC
  divider has no DC state).
- Fix: the transistor run starts with uic from stated initial conditions: bias, DAC, ring, decoupling and supplies
  as the loop-condition characterisation left them, the code nets at the preset's levels, every other node at 0 V
  under the logic's reset. The ring then ran at 1000.6 MHz where 1000.3 MHz was predicted (scratch deck, ff).

## The transistor run started its logic on start-up glitches
- Symptom: from its stated start (scratch deck, commit 34153fb, tt) the run read its first valid e before the
  reference shift and the dividers ran from 2 ns: e started at -28 and the last 40 cycles read 160 ps p-p of TIE.
- Cause: from uic every node moves in the first picoseconds (vss swings by 1.5 V for about 100 ps), the clk bridge
  saw edges that yl_cosim counted, and the divider's rst net started at 0 V.
- Fix: yl_cosim takes +release=, so the transistor run holds the logic in reset for 5 ns and counts clk edges only
  after it, and the stated start sets div_rst, tdc_rst, ring_en, pd and M to their reset levels.

## yl_idac: a range change kicked the filtered bias (R9)
- Symptom: range 0 -> 2 lifted vbf by 5.2 mV for the whole run (scratch deck, commit 34153fb, tt).
- Cause: the switched segments left triode and dumped their channel charge into vbf, and the steps of vpr and vpf
  reached vbf through the always-on segments' drains; a dummy-diode fix tried first left -0.17 mV (0.12 % in f).
- Fix: every segment conducts under a cascode (vcas about 0.83 V) and make-before-break pairs steer it into vpr or
  vpf or into vdda. vbf now dips 0.4 mV and is back within 0.01 mV by 180 ns. Idac bench (own_idac_range_settle):
  within 0.1 % after 44.1 ns at tt and 48.2 ns at ss; ff read nothing until the time-step fix of the idac bench
  below.

## yl_idac: slow fine steps and compressed top bits (R14)
- Symptom: fine-step settling 3.9, 5.7 and 2.6 ns at tt, ss and ff; at range 3 bit 6's drain sat at 1.63 V, and at
  ss the loop's code sat on a far from linear curve (fine 29: 979 MHz, 60: 1005, 84: 1009, 127: 1036; loop bench
  transistor run at ss on the DAC before commit 34153fb).
- Cause: 0.42 um switches for up to 43 uA, a dump into vss 0.2 to 0.3 V from the steered state, and a 1:4 diode.
- Fix: switches at 13 uA/um, the dump into vsd (a copy of the vsn diode), cross-coupled NOR drivers on vdda, 1:2
  diodes, 1/2 um fine units: settling 1.37, 2.36 and 1.12 ns (idac bench, commit 34153fb, tt, ss, ff).
- own_idac_settle at ss, attempts: (1) sized switches, vsd dump, 1:2 diodes: 2.86 ns (scratch deck, ideal bias); (2)
  1/2 um fine units: 2.31 ns; (3) the vsp branch at 1:1: no gain, not kept.
- own_dco_fine_span at ss, 125 C, attempts: (1) 11.08 % as first sized; (2) fine reference 6 / 11 / 27 / 75 units:
  12.36 %; (3) 6 / 11 / 29 / 75 units: 12.37 %. At range 3, fine 127 bit 6's source has no headroom left.
- own_dco_fine_lsb: 0.16 to 0.22 % of f in these runs against 0.1 %. 127 x 0.1 % = 12.7 % leaves 0.2 % for the
  span's spread and the curve's bend, and the steepest step is about 1.4 x the mean: out of reach as budgeted.

## yl_ring: an off band bit's switch node floated and the ring's frequency crept
- Symptom: the idac bench gave no band_settle_ns at ss (f 0.13 % low while the DAC's nodes matched), and a
  constant-code run at tt rose 0.19 % in f over 0.9 us as the off node c03 rose from 230 to 353 mV (scratch deck,
  commit 34153fb).
- Cause: an off bit's switch node, with only junctions on it, swings 1.4 V through its MIM; the drain junction
  rectified the negative peaks and only the off switch's leakage opposed it, over microseconds.
- Fix: a current-limited tie on each switch node (about 0.5 uA above 0.1 V). f moves -0.001 % (tt) and -0.0004 %
  (ss, 125 C) from 0.1 to 0.92 us, band_settle_ns is 12.8 ns at ss, and the fine-step settling at ss went from 2.31
  to 2.40 ns.

## yl_gro: a torn count under mismatch (R11)
- Symptom: fixed-seed sample 4 at tt tore 112 readings in the tdc bench of 6df5c94, and 45 in a probe of the same
  sample on the leaves before commit 34153fb.
- Cause (probed): at reading 139 the ring stopped with n0 at 0.89 V; the plain inverter on it let tapb creep from
  1.6 to 0.75 V over 6 ns, and tap crossed yl_gcnt's Schmitt threshold 0.7 ns after st opened, so the count was
  latched mid-ripple.
- Fix: a minimum Schmitt stage on n0 drives tap, and tapb = not tap (taps gated with the ring were too slow at ss).
  Torn readings 0 in all 16 samples of both seed sets.

## yl_gro: stage 4 differed from the others (R10)
- Symptom: the mismatch bubble ph = 1011110 of samples 3 and 6 (tdc bench, commit 6df5c94) sat on the n3/n4 pair.
- Cause (read, R10): stage 4's pull-up ran through two series 16 um pfets whose joints carried about 4 x a normal
  stage's junction, charged to vddd while n4 was low and dumped into the held n4 before st.
- Fix: all seven stages alike, rst setting each node through one minimum device; stage 4's pfets and RC are gone.
  The bubble was not reproduced in the probes of commit 34153fb (samples 3 and 6 ran clean, 2.13 and 2.56 ps), so
  the fix follows the reading, not a probed run.

## yl_gcnt: count bits held by leakage and racing their clear (R11)
- Symptom: the TSPC count bits held dynamic nodes for up to 0.45 us and raced their clear against ~80 ps ripple
  edges (R11).
- Attempt: static bits with d = s and L = 0.5 um keepers counted nothing, a keeper fight with the loop running round
  in the clock overlap.
- Fix: bits 1 to 5 are static master-slave flip-flops with their own clock buffers and weak keepers (L = 1 um). The
  counter counts 0 to 8 right at tt, ss and ff (scratch decks, commit 34153fb), and torn and reset_errors are 0 at
  ss and ff.

## benches/tdc.sp: 8 minutes a run, over CI's budget
- Symptom: 8 minutes a run at ss (about 460 CPU-s, 236 points a reference cycle), nine runs in CI (the leaves before
  commit 34153fb).
- Cause: the 200 ps maximum step and the ringing of the 1 nH supply after every edge.
- Fix: the supply behind 1 ohm and the IP's decoupling (no 1 nH: the row is no supply test) and a 500 ps maximum
  step: 118 points a cycle, 4 min 52 s at ss (271 CPU-s, commit 34153fb), with 2 x 16 trim readings added (R15). A 1
  ns step scattered st's timing by 0.3 ns and was rejected.

## benches/tdc_post.py: the row's figure was a local fit (R15)
- Symptom: offset and gain were fitted to the sweep's own 8 points, so 3.2 ps at ss was the residual of a local fit,
  and the step fitted there (82.8 ps) differed from the long-pulse step (66 ps).
- Fix: mean16_err_ps, the row's figure, is trimmed from two other intervals (60 and 460 ps, 16 readings each), and
  the local fit is printed as mean16_err_local_ps. Tdc bench, commit 34153fb, schematic: 10.30 ps at ss (local fit
  6.86 ps, lsb_lock_ps 66.0), 4.67 ps at tt, 4.93 ps at ff; the leaves before it read 19.8 ps at ss by the new trim.

## The settling run's operating point failed with the damped decoupling
- Symptom: in the CI run of 864c21d the loop bench's settling run stopped at tt ("Transient op failed, timestep too
  small", at a dac_bridge output) and at ff sat in ngspice's transient operating point for over 20 minutes until it
  was stopped; ss converged.
- Tried: the tt deck's operating point alone fails with both decoupling cells, converges without them by true gmin
  stepping, and converges with vddd's alone (scratch decks, commit f22bc5d, tt).
- Fix: the settling run has no decoupling, since its vdda feeds nothing (the oscillator is behavioural) and its
  figure is lock and the settled codes. Why the damped cells hurt the operating point is not found.

## The settling run's count read a locked loop as not locked
- Symptom: in a CI run before commit f22bc5d, at ss the settling run locked at cycle 43 and ran 16 cycles more, and
  the bench printed settle_locked = 0 with 54 divider edges counted.
- Cause: with the hold cut from 40 to 16 cycles, the 64-cycle count window reached back into the restart, whose
  dividers are held.
- Fix: the count covers the 32 cycles that the lock detector judged before it rose and the cycles after it, at most
  64 (tests/test_loop_figures.py, the restart case).

## The transistor run at ff started off its frequency
- Symptom: in the loop bench at ff (commit 4be34f6) the transistor run's first reading was +8 LSB (stated 5), and
  the divider's place fell from 424 to 132 ps over 45 cycles at an almost constant fine code 87, not in lock.
- Cause: the settling run locked at fine 85.0 but the transistor run needed about 86.8, a preset 1.8 LSB low; with
  Kp = 0.227 that holds e near 6.6 LSB until the integrator takes it up. The behavioural fit added its own error.
- Fix: the transistor run starts from the characterisation itself: the fine code for 1.0 GHz with its fraction from
  the two loop-condition runs, and the locked interval from tdc_char at two intervals near it (R15). Loop bench,
  commit 04b353d, schematic: ff, tt and ss locked, TIE 48.7, 70.0 and 89.3 ps; 26 to 34 minutes a bench, was 49 to
  63. The settling run stays as `make loop-settle`.
- Left then: the preset still differed from the transistor run's code by 0.4 to 0.5 fine LSB; its cause was found
  later (R17: the preset taken from a line across a curved fine law).

## benches/div.sp, obuf.sp, idac.sp: over CI's budget
- Symptom: div took 7 CPU-minutes a corner in CI (276 s at tt, 283 s at ff), idac 2 to 3 and obuf about 1 (x 9).
- Cause, div: after each clk edge vss, vddd and vdda rang together at about 45 GHz, because the clk source and
  clk_out's 50 fF sat on ground and their edge currents closed through the three pins' 1 nH, forcing 3 ps steps.
  Runs also lasted 5 to 26 ns past the counting window.
- Fix, div: source and load on vss, each run stopped two clk periods after its window, a 20 ps maximum step: 276 /
  110 CPU-s at tt, 283 / 114 at ff, 104 at ss (commit 04b353d); flags unchanged, frequencies, delays and power
  within 0.15 %, and the delay spread (the ringing's) down from 0.95 to 0.02 ps at ff.
- Fix, obuf: refbuf_power_uw had been averaged over the run's end, 6.18 uW for 5.32; now the run lasts 46 ns, a
  window outside the run voids the figure, and the step is 10 ps; duty moved by under 0.01 points. idac: nothing
  cut, every run is bound by its maximum step.

## benches/idac.sp: no range or band figure at ff (the time-step pattern)
- Symptom: at ff, -40 C range_settle_ns and band_settle_ns printed nothing: range 2 -> 3 read 0.11 % low to 200 ns
  with every bias node equal and still (scratch probe, commit 04b353d).
- Cause: with a fixed maximum step the period's integration error depends on where the steps fall in the cycle:
  single periods spread 0.21 % at 33 points a cycle, 0.03 to 0.05 % at 38 to 45, 0.016 % at 50; 32 ps was 18 points.
- Fix: every range and band run steps at most 1/50 of its 'after' code's period, and the bench takes the product's
  supply network (R13). Idac bench, commit 04b353d, tt / ss / ff: range_settle_ns 44.0 / 48.2 / 49.0 and
  band_settle_ns 9.06 / 12.7 / 6.69 (ff had none before). settle_ns 1.38 / 1.32 / 1.42, the ss figure down one
  period by a threshold, not a faster DAC. Cost 298 / 233 / 409 CPU-s.

## benches/tdc.sp: ten runs over CI's CPU budget
- Symptom: the ten tdc runs in CI took about 80 of the 200 CPU-minutes (319 s at ss, 463 s at ff -40 C, 350 s at tt
  sample 20001; runs of the bench outside signoff, commit 04b353d).
- Cause: 120 points and 580 Newton iterations a cycle at ss, spent on the edges, the ring's ripple, a latch clock
  ringing under trap in the st window, and steps restarted at every PWL corner.
- Fix: bypass=1, div falling with ref, and the sweep cut to every other point of the 8 (109 cycles, not 173): CPU-s
  319 / 151 at ss, 350 / 185 at tt, 463 / 241 at ff, mean16_err_ps 10.30 / 11.07, 6.28 / 5.15, 4.93 / 4.30, other
  figures within tolerance. Either half of the 8 points read within 1.7 ps of all 8 (ss 11.74 and 8.63 ps for
  10.30), a quarter of the row's limit (R23).

## benches/tdc.sp: the 16-cycle mean error moves with the time-step tolerance
- Symptom: the sweep cut above was read at trtol 7. At trtol 1 mean16_err_ps at ss read 19.66 on the new schedule
  (18.43 at 0.3) and 17.10 on the old, for 11.07 and 10.30 at 7 (commit 04b353d). On the schematic of 843a028
  (yl_pfd after its stack fix), tdc bench at ss: trtol 7, 3, 1, 0.3 read 4.70, 4.05, 5.84, 8.74 ps (lsb_ps 64.0,
  66.9, 70.3, 72.0; 3.7 to 12.1 CPU-minutes); gear at 1 read 6.65; trtol 0.1 did not finish in 30 minutes.
- Cause: at loose tolerances the ring's stage delay in long pulses is integrated too fast (the ring reads 2 to 3 %
  fewer states, en ends 9 ps late), and the figure follows which quantisation pattern each point meets, so it does
  not converge monotonically.
- Fix: the bench runs at trtol 1 (2.2 to 2.35 times the CPU of 7). The converged figure is not known.

## benches/dco.sp: over CI's budget
- Symptom: 169 transients a run, each from the operating point: 536 and 626 CPU-s at tt 27 C and 583 for mismatch
  sample 1, 17 runs in CI (runs of the bench outside signoff, commit 04b353d).
- Cause: a transient per code; the step (band 0 of range 0 read at 1/22 of a period, about 0.8 % low); a window over
  the ring's fast first periods (+3.5 % in period 1); and 14 kit buf_2 drivers, 84 of 312 MOSFETs.
- Fix: the sweep steps the code inside a running transient (per range four bands a transient), read over 2 periods
  once settled at 1/40 of the fastest period; code and pd from sources through 1 kohm; KLU; cubic crossings. tt 27 C
  286 CPU-s, mismatch sample 1 143 CPU-s; f_min_mhz 331.854 (was 331.945), overlap_min_pct 8.71. Mismatch samples
  are other draws now, since the 14 buf_2 cells came first in netlist order.
- Left: 17 runs take about 58 CPU-minutes against about 166 before, over the 50 budgeted.

## The model: the first bandwidth budget assumed the integrator in the same cycle
- Symptom: the model's first cut (commit b2760f8, tests/test_model.py) gave a closed-loop -3 dB bandwidth of 1.85 to
  1.89 MHz at tt, ss and ff with alpha = 0.16 and rho = alpha^2/4, not the 2.0 MHz budgeted; over +-20 % of loop
  gain 1.49 to 2.24 MHz, the low end under the row's 1.5 MHz.
- Cause: yl_pi adds a reading to the integral a cycle after the proportional term uses it, which with the half-cycle
  update gives 1.853 MHz and 1.48 dB of peaking in discrete time.
- Fix: none yet; alpha = 0.171 would centre 2.0 MHz, and the model sets the final alpha (R20 asks to centre it).
- Also found: a Verilated yl_ctrl held in reset from time 0 never sees rst_ni fall, so its registers start at 0 (a
  first reading of +64 and a cycle slip); the model pulses the reset, and the logic bench must too.

## benches/dco.sp: no figure for the 1 GHz code's drift over temperature (C2)
- Symptom: C2's tracking current must span the fine code's drift in lock, and no bench printed it, since each dco
  run finds its own 1 GHz code at its own temperature.
- Fix: each nominal run reads its 1 GHz code again at -40 and 125 C ('option temp' before the transient) and prints
  f_1g_m40_mhz, f_1g_125_mhz, drift_m40_pct, drift_125_pct, drift_m40_codes and drift_125_codes, for about 10 CPU-s
  a run. 'option temp' and '.temp' read the same to 11 digits.
- Result (dco bench, commit 81a3fcf, 27 C): tt -3.27 % / +1.84 % (-25.6 / +14.4 codes), ss -3.56 % / +3.12 % (-32.3
  / +28.3), ff -1.70 % / -0.90 % (-10.1 / -5.4) at -40 / 125 C. At ss a lock taken at 27 C that cools to -40 C wants
  code 10, below the 16 that C5 counts as saturated.

## yl_pfd: en lasted 17 ps longer at a 60 ps interval, so the trimmed TDC error read 19.7 ps at ss
- Symptom: tdc bench at ss, mean16_err_ps 19.66 (limit 12) with a local fit of 1.92 ps (CI run before commit
  81a3fcf). A probe at ss read en minus the interval as 372 ps at 60 ps, 365 at 90 and 353 to 355 from 180 to 460
  ps, and the trim line through 60 and 460 ps carried the extra width into the sweep.
- Cause: at short intervals up's edge still runs when dn rises, and both series stacks (the nor's pull-up and the
  reset nand) kept a charge set by the interval on their joints.
- Fix: each stack ordered so that its joint sits at its rail from up's edge on, with resized nor, inverter and en
  driver, and XRA 64 -> 70 um so that st comes at least 2.5 ns after en at ff, -40 C. Tdc bench, commit 81a3fcf,
  schematic: ss mean16_err_ps 19.66 -> 5.84, st_delay_min_ns 4.86 -> 5.26; ff, -40 C 5.05 -> 2.74, st_delay_min_ns
  2.37 -> 2.56; torn and reset_errors 0; tt not run. Left: at 60 ps en is still 5.6 ps long at ss.

## yl_seq: the FLL's first window after a large jump crossed the PFD's range
- Symptom: tb/yl_seq_tb.sv case E (from lock, the DCO 10 % fast at once) read a PFD interval of -11.5 ns in the
  FLL's first window on the LOST path, and case D (a DCO that cannot reach the target) saw +16.7 ns on the cold
  path.
- Cause: an FLL window drifts 2 ns a cycle at 10 % over the 7 cycles of restart and window, and the FLL learns that
  the step was too large only by saturating.
- Fix: LOST goes to CHECK, one 64-cycle count at the last codes: the FLL starts only within 3 counts of 64, else
  RANGE. BAND ends in FAIL when the chosen end band is more than 3 counts off, and FLL and GAIN windows read from
  edge 5. Cases D, E, E2 and E3 now keep every interval inside -9.5 to +6.5 ns (C3 monitor, every case).

## yl_seq: the FLL stopped short with a weak DCO gain, and C5 judged the short code
- Symptom: tb/yl_seq_tb.sv case G (G = 0.2 against the FLL's nominal 0.5) stopped the FLL at fine 19 where the loop
  then locked at 14, so the C5 check passed on a code that was not the true one.
- Cause: each pass corrects G / G0 = 40 % of the error, and the FLL stopped when a pass moved fine by 2 LSB or less,
  which leaves 5 LSB.
- Fix: the FLL stops when a pass moves fine by at most 1 LSB, or after 10 passes. Case G now has the target half-way
  between two bands and FAILs only after the neighbour band.

## Logic bench: its figures were not in the form that signoff reads
- Symptom: `signoff sim` of the logic bench read no value for logic_bench, logic_cases and logic_reset_unknowns,
  although the bench printed `logic.failures = 0`.
- Cause: signoff names a command bench's figures BENCH.NAME itself, so the bench must print `NAME = number`.
- Fix: tb/yl_logic_bench.cpp, tb/logic_bench.sh and sw/yl_bringup_bench.c print `cases`, `failures`, `listed_misses`
  and `reset_unknowns`. Both rows met in `signoff sim` (logic 51 cases, bring-up 10, no failure).

## Logic bench: the reset test's figure could come from an earlier run
- Symptom: none seen; found on reading tb/logic_bench.sh.
- Cause: the reset test's make ran with `|| true` and its figure was read from a log, so a failed Icarus build would
  print the previous run's count.
- Fix: the log is removed before the make, and a missing last line fails the bench.

## Logic and bring-up benches: two builds of the model in one folder
- Symptom: none seen; signoff may start the two command benches together, and both run `make -C model` in
  build/model.
- Fix: each script takes `flock build/model/.build.lock` around its make.

## Integrated jitter misses 15 ps at ff (estimate)
- Symptom: `yl_model jitter` with ring_pn.py's DCO noise read 10.4 ps at tt, 8.6 at ss and 35.4 at ff in the model
  runs made for commit eb0474c (its CI run reads 11.7, 9.5 and 37.7 ps). At ff the free-running DCO is at L(1 MHz) =
  -77.3 dBc/Hz, 12 to 14 dB above tt and ss. All are estimates from the ISF and .noise.
- Cause: at ff the 1.0 GHz code is in range 1, where the ring is starved hardest and moves 3.3 GHz per volt of vsn
  (0.54 at tt) while the DAC's sources carry least current. At 1 MHz the DAC gives -81.4 (thermal) and -80.8 dBc/Hz
  (flicker); its largest devices are the range segments XNR and XNA and the cascode bias XKS and XKD.
- Fix: not made; about 9 dB is needed (a white L(1 MHz) of -90 dBc/Hz gives 13.3 ps). Candidates, none run yet: (1)
  the band search prefers the highest range whose bands reach 1.0 GHz; (2) larger or degenerated DAC current
  sources; (3) vcas decoupled (next entry). No filter on vsn or vsp, which would put a pole inside the loop.

## The DCO's phase noise is set by the DAC, not the ring (estimate)
- Symptom: benches/ring_pn.py (ISF from 48 kicks and .noise at 24 bias points, commit eb0474c) puts the free-running
  DCO at L(1 MHz) = -89.2 dBc/Hz at tt and -91.0 at ss, against a budget of -90 for the ring alone. At tt the DAC
  gives -93.5 / -93.5 (thermal / flicker), the bias -99.0 / -101.3, the starving devices -101.9 / -107.5.
- Cause: the range segments' drains sit 0.13 to 0.21 V above the edge of saturation under vcas, an unfiltered diode
  node, so vcas's noise moves their currents (XKS -97.2, XKD -99.3 dBc/Hz); the bias reaches vsn through a 0.32 MHz
  filter.
- Fix: not made: vcas decoupled by a few pF, or more headroom for the segments' drains. The jitter row holds at tt
  and ss without it.

## The model's jitter integral read NaN on the first run
- Symptom: `yl_model sim` printed model.jitter_ps = -nan (tt, first cut of the noise, commit eb0474c).
- Cause: the log-log trapezoid's slope between two bins beside the TDC's idle tones reaches hundreds, and f^(b+1)
  overflowed to inf - inf.
- Fix: the power law is integrated on the ratios f / f_a, and an integral that is not a positive finite number fails
  the run.

## The jitter figure is its own command, not part of `sim`
- Symptom: tests/test_model.py::test_sim_locks_and_follows_the_step failed at every corner once `yl_model sim`
  printed model.jitter_ps.
- Cause: the noise run was added to `sim`, which the first cut promised noiseless.
- Fix: `sim` and `bw` stay noiseless and `yl_model jitter` prints model.jitter_ps; tests/test_model_noise.py checks
  that `sim`'s step response does not move with the noise keys.

## benches/dco.sp: the fine curves' slopes were read from each code's first cycles
- Symptom: kdco_m16_pct / kdco_p16_pct read +24.7 / +5.8 % at tt 27 C and +15.6 / -38.8 % at ss 27 C in the CI run
  of 81a3fcf, and moved by about 4 points when the read cycles changed.
- Cause: each curve code was its own transient from the operating point read over 3 cycles, while the ring's first
  cycles run up to 0.7 % fast, so an 8-code segment's slope (about 1 % of f) read 10 to 25 % off. The DAC's current
  is linear to 0.24 LSB (operating points, ss, range 3).
- Fix: each curve is one transient stepping through its codes, 2 ns after each step and 3 cycles a code (4 at 62 to
  65), at 1/50 of a period. Runs of the bench outside signoff, commit eb0474c: tt 27 C +8.0 / -7.5 %, ss 27 C +15.6
  / -12.5 %, matching a 10 ps stepped run (+15.1 / -12.2 %); ss 125 C +9.1 / -11.0 %. 437 CPU-s at tt, 27 C.

## yl_idac and yl_ring: at ss the 1 GHz code sits on the ring's knee (own_dco_kdco_below, _above)
- Symptom: the fine gain 16 codes below and above the 1 GHz code differs by +12.0 to +15.6 % and -11.1 to -12.5 % at
  ss from the gain at it (dco bench, commit eb0474c); tt and ff are within 10 %. The CI run of eb0474c reads +6.0 to
  +13.7 % below and -11.8 to -1.1 % above over the nine points.
- Cause (probed, ss 27 C, range 3): vsp sits at 0.15 to 0.18 V because the vsn -> vsp copy is in triode, so the
  starving pfets are fully on and the ring's f(I) bends toward its top: the 8-code slope falls by 6 to 7 % every 8
  codes. The DAC's current is linear.
- Attempts: (1) the bench's reading corrected (previous entry), which removed the reading error but not the bend;
  (2) vsp held at 0 V in a scratch DAC: the ring runs 12 % faster but bends the same (+17.6 / -13.9 %), so the bend
  is the ring's at any band. A third attempt is not made.
- Not fixed: with a linear DAC the 12.5 % fine span and +-10 % over 16 codes exclude each other on this ring at ss.
  Open ways: a ring whose knee lies above ss's 1 GHz, or a fine step that grows with the code (about 0.8 % a code).

## yl_idac: no tracking current (C2)
- Symptom: the 1 GHz code's drift from -40 to 125 C spans 40 (tt) to 80 (ss) fine codes, and nothing recentred the
  fine code in lock.
- Fix (commit eb0474c): a 3-bit tracking current t0 t1 t2, start code 4, steered by make-before-break pairs into an
  nfet diode whose 12:7 mirror adds to the base: 12 fine units a step, 11.45 to 12.25 fine LSB a step and 80.5 to
  86.1 LSB from t = 0 to 7 (operating points at tt 27, ss 125 and ff -40 C).
- Failure on the way: the first cut steered the units straight into vsn or vsd, and the idac bench at ss read
  settle_full_ns 2.28 (1.22 before): the ring ran 0.6 % faster at that code and its crossing fell before the code
  edge. Half units that put the range-2 current back gave 1.21 ns. own_idac_settle moves by a whole period with the
  ring's phase at the code edge.
- Left: from code 4 the tracking reaches 3 steps up and 4 down; at ss a lock taken at 125 C that cools to -40 C
  needs about 80 codes up, short unless the logic moves t toward the drift. The 12:7 mirror runs in weak inversion
  at range 0, and no mismatch run was made.

## yl_idac: headroom at range 3, fine 127, with the tracking current (R14)
- Symptom: at t = 7 and fine 127 the base pfet keeps 15 mV above V_dsat at ss, 125 C.
- Operating points (commit eb0474c, ring held, ss 125 C / tt 27 C / ff -40 C), V_SD / V_dsat in V: bit-6 source at t
  = 4 0.365 / 0.302, 0.514 / 0.261, 0.626 / 0.232, at t = 7 0.322 / 0.302, 0.478 / 0.261, 0.600 / 0.232; base pfet
  at t = 4 0.441 / 0.343, 0.615 / 0.305, 0.761 / 0.279, at t = 7 0.392 / 0.377, 0.568 / 0.336, 0.718 / 0.308; the
  always-on range segment V_DS / V_dsat 0.204 / 0.104, 0.164 / 0.083, 0.139 / 0.068; the drop across bit 6's switch
  77, 101 and 136 mV. Before the tracking current bit 6 read 0.318 / 0.317 at ss.
- Cause: the tracking current's top step and the fine code's top share the base pfet's headroom.
- Fix: none needed in lock, where fine is kept in its middle half; the row's sweep never sets t = 7.

## layout/yl_gro.py: DRC and LVS failures met while drawing the gated ring
- Runs: `signoff run` on a scratch configuration of yl_gro alone with signoff/gro.toml's checks (commit eb0474c).
- via.5a (KLayout 48, Magic 192): met1 straps stopped 0.075 um past the via's edge; straps now run 0.2 um past their
  last via or contact. m2.2 (2 and 20): the first column's tracks began at x = 0.05 against the vddd strap; columns
  start at x = 1.0.
- LVS, n0 and xs one net (67 nets for 68): an li1 stripe ran across a poly spine's contact pad; every finger is now
  contacted on its lane and the spines are gone.
- poly.2 and li.3 (27, 27 and 54): two gates of one net a contacted region apart had their own pads; pads closer
  than 0.6 um are drawn as one. diff/tap.9 (Magic, 28): ndiff 0.10 um from the nwell; the nwell edge 0.3 um below
  the pdiff.

## yl_gro drawn: the first drawing's ring nodes carried 2 to 5 times the estimated wire
- Symptom: the first drawing that passed DRC and LVS put 13.4 to 27.2 fF of wire on the ring nodes (Magic's
  extraction) against the schematic's 5 fF, by scaling an LSB near 100 ps at ss against the 80 ps budget.
- Cause: 14 um a stage, so a folded node ran 28 um of met2 beside its neighbours plus a met3 jumper across an
  11-track channel.
- Fix (layout/yl_gro.py, commit eb0474c): each stage device as two mirrored fingers at a 7.0 um pitch, each node's
  latch and reset in the row above its stage, and the tracks over the strips. Extraction: n1 to n6 6.7 to 8.9 fF, n0
  10.5 fF. Tdc bench on the extraction at ss: lsb_lock_ps 82.1, 71.9 and 72.7 and mean16_err_ps 1.52, 6.85 and 6.30
  ps for the three drawings tried, against 62.1 and 5.84 ps on the schematic: the drawing costs the step 14 to 17 %.

## signoff/gro.toml: the tdc bench on the extracted ring costs about 1.8 times the schematic's CPU
- Symptom: one tdc run at ss took 528 and 593 CPU-s on the extracted yl_gro (ff 573) against 316 on the schematic,
  with fewer time points; the whole gro configuration took 5,205 CPU-s (commit eb0474c).
- Cause: Magic's extraction adds 453 capacitors among 68 nets (190 of them under 0.05 fF), which fill the matrix.
- Tried: KLU took 448 CPU-s, within the machine's spread, and read one latch output at 1.18 V, so it is not used.
- Not fixed: the rows and the netlist are signoff's (cthresh 0).

## blocks/yl_gro.spice without its wire loads: the tdc bench tears at ss (schematic only)
- Symptom: once the drawn block's schematic lost its estimated wire loads, the models configuration's tdc bench on
  the schematic failed at ss ("mean D does not rise with the interval", commit eb0474c); the extraction passes at
  ss, ff and in all 8 tt samples.
- Cause (one probed run at ss): with no wire the stage delay falls to about 45 ps while g and gb still fall and rise
  over 90 and 200 ps, so two neighbours are cut off mid-swing and the count and latched phase disagree by a turn.
- Fix: the drawn block is simulated from its extraction (73 ps a stage at ss, 43 at ff, no tear). Not fixed: how
  fast a ring the gating can stop cleanly.

## rtl/yl_core.sv: the codes reach the analog pins 0.2 ns after their 6 ns budget at the slow corner
- Symptom: the flow run of the sequencer's RTL (before it landed in eb0474c) misses f_o, t_o, r_o and b_o's output
  budget by 0.13 to 0.19 ns at slow, from u_seq.state_o[2] through the state decode and output select.
- Cause: the codes to the analog part are chosen after the registers, by logic on the state.
- Fix: open, in the logic: each code straight from a flip-flop, the select moved before it.

## rtl/yl_divcnt.sv: the Gray counter's increment misses the divider's 4 ns period at the slow corner
- Symptom: the path g_q -> gray2bin -> +1 -> bin2gray -> g_q (div_i at 250 MHz) arrives at 6.56 ns against 3.63
  before placement, and misses by 3.29 ns at slow routed (+1.73 ns at fast), in the same flow run.
- Cause: the next Gray count is computed from the Gray count itself, two 8-bit xor chains around the increment.
- Fix: open, in the logic: a binary count in its own register beside the Gray register.

## flow: the stock report gives one worst slack for both corners together
- Symptom: with CORNERS = slow fast, the flow's report and metrics hold the worst slack over both corners at once,
  while the rows judge each corner apart.
- Fix: flow/corners.tcl runs in the flow's final step and writes each corner's worst slacks to 6_corners.rpt;
  measure/flow_report.py reads it and fails unless the worse corner equals the flow's own figure within 1 ps
  (tests/test_flow_report.py).

## benches/ring_isf.sp: 24 kicks on a fixed schedule left a third of the cycle unsampled at ff
- Symptom: one kick every 4.618 ns sampled ff's ISF only at places 0.445 to 0.055 of the cycle, and Gamma_dc read
  +0.87e12 rad/C against -0.86e12 from 48 kicks (commit eb0474c); tt and ss kept gaps up to 0.17 cycle.
- Cause: each kick's pooled place steps by frac(g / T) - 2/3, 0.04 cycle at 4.618 ns, so 24 kicks sweep the cycle
  once, and each kick's own phase step and a period 0.2 % off shorten the sweep.
- Fix: 5.04 ns spacing (a 0.38-cycle step), chosen on the 48-kick ISFs over periods 0.2 % either side: no gap wider
  than 0.13 cycle. ring_pn.py prints pn.kick_gap_cycle and fails above 0.15 (tests/test_model_noise.py).

## benches/ring_isf.sp: the first kick at 12 ns read ss's ring still settling
- Symptom: the drift check read 2.6 % at tt and ff but 9.7 % at ss with the first kick at 12 ns (commit eb0474c).
- Cause: the starving lines settle to the ring's running current with a time constant of about 3 ns, slowest hot.
- Fix: the first kick at 18 ns, the unkicked window 10.5 to 17.8 ns (limit 5 %, about 0.4 dB on L).

## benches/ring_isf.sp: the ring started from the solver's rounding, 5 to 6 ns into the run
- Symptom: the 48-kick deck's first edge came at 6.1 ns at tt, so 30 ns of the 325 ns run were start-up.
- Cause: the operating point is the ring's metastable point, and only rounding error starts it.
- Fix: one 4 fC kick into y0 at 0.2 ns; the first edge comes at 0.8 to 1.0 ns at all corners, and the divider is
  released at 0.5 ns.

## benches/ring_pn.py: the edge check asked for one edge more than the reading uses
- Symptom: the last kick failed "too few edges about it" on a run that held its edge 4 after.
- Cause: the check required edge i + 4 where the reading uses i + 1 to i + 3.
- Fix: i - 1 + max(KICK_EDGES_AFTER) < len(edges), and the deck stops at the last kick's edge 4 after.

## benches/ring_isf.sp, ring_noise.sp: the decks stopped at yl_dco's new tracking pins
- Symptom: ring_noise.sp at ff failed "Too few parameters for subcircuit type yl_dco".
- Cause: yl_dco and yl_idac gained the tracking code t0..t2 (C2) while the noise runs were under way.
- Fix: t0..t2 from kit buf_2 cells at trk = 4. The ss and ff noise keys in model/params come from the leaves of
  843a028, before the tracking current, and the tt keys from the leaves of eb0474c.

## benches/ring_pn.py: a relative --header or --netlist broke the decks
- Symptom: a run with --header ../x.spice failed "Could not find include file".
- Cause: the decks run in the run folder, and the paths were written into them as given.
- Fix: both are resolved to absolute paths before they are written into the decks.

## benches/dco.sp: a comparison inside a let wrote a file and voided the sweep
- Symptom: the dco bench with the DAC's tracking current failed at every ss temperature ("vector skip is not
  available or has zero length"), and its run folder held a file named `31)*(cc[n]` (dco bench, commit eb0474c).
- Cause: ngspice's shell reads `>` and `<` in a let as redirections.
- Fix: the comparisons inside if statements only; the dco bench ran at all 17 points in the CI run of eb0474c.

## benches/idac.sp: no settling figure at tt and ff with the tracking current (open)
- Symptom: in the CI run of eb0474c the idac bench printed "1 measurements failed or did not settle within the run"
  at tt and ff, so own_idac_settle (met in the CI run of 81a3fcf), own_idac_track_settle and own_idac_track_vbf have
  no figure there; ss read 1.32 ns, 11.3 ns and -2.5 uV. The bench had been run at ss only before CI.
- Cause (read from that run's crossings): the fine steps settle as before, but the tracking step 3 -> 4 does not: at
  tt the period moves from 920.4 to 908.0 ps over eleven periods and still 0.4 ps a period at the end, and at ff
  from 665.6 to 658.0 ps, still 1 ps a period. The 12:7 mirror's gate node settles over several nanoseconds.
- Fix (commit b6af5e2): the tracking mirror removed; three arrays of the fine bits' own pfet unit (12, 24 and 48
  units) steered straight into vsn or the dump node. idac bench runs of 43371fe with the new yl_idac: track_settle
  1.13 ns (tt), 0.75 ns (ff); track_vbf 2.1 / 1.3 uV; settle 1.39 / 1.42 ns.


## rtl/yl_pi.sv: Kp rounded to two powers of two moved the bandwidth
- Symptom: ff's Kp of 44 became 40 and the model's bandwidth read 1.67 MHz (a build of the timing fix with two terms).
- Cause: the nearest 2^a +- 2^b can be 1/11 off.
- Fix: Kp takes a third term (within 1/43), Ki keeps two (within 1/11); the rounding is registered over five edges, off
  the path from e. ff reads 1.91 MHz (`yl_model sim`, ad6c1a7).

## model: the integral's tail outlasted the model's hold before its step
- Symptom: the locked offset at ss read 241.5 ps against 224.0 ps, 80 cycles after lock.
- Cause: rho = alpha^2/5 leaves a tail of about 39 cycles.
- Fix: the model's step comes 160 cycles after lock, with 80 cycles of response printed; ss reads 224.0 ps.

## rtl/yl_tdc_decode.sv: e jumped by twice the PFD's stretch when the divider led (R19)
- Symptom: logic-bench case fstep_p6 on the old decode: jumps of 17 / 14 / 19 LSB between readings at tt / ss / ff.
- Cause: a divider-first reading kept the stretch S in D, so e = -D - PHOFF jumped by about -2S.
- Fix: e = sign (D - S) - (PHOFF - S), continuous and monotonic through zero; yl_tdc_decode_tb's case across the sign
  change and the logic bench's fstep_p6 and fstep_m6 at each plant guard it.

## rtl/yl_regs.sv: a 6-LSB frequency step in lock tripped lol
- Symptom: after +-6 fine LSB steps the model's |e| peaked at 21 / 13 / 32 LSB at tt / ss / ff against lol's 16.
- Cause: with 2.5 cycles of latency the proportional path needs e of about 44 G until the integral catches up.
- Fix: LOCKCFG's lol tolerance is 6 bits, resetting to 40; a real loss still saturates e at 64 within two readings.
  Not taken: a count of 15 at 16 cannot ride through (runs of 18 and 34 readings); a tolerance of 55 G (scaled by the
  trimmed gain) rides through and detects a 2 % jump earlier, and waits for a case that shows both.

## rtl/yl_regs.sv: the tracking give-back exceeded the step (R18)
- Symptom: with TRKSTEP at 32 fine LSB against plant steps of 8.8 to 13.2, 11 of 12 logic-bench drift cases lost lock.
- Cause: the reset value was a placeholder; a step moves the DCO by 10 to 12 fine LSB (dco bench).
- Fix: reset and bring-up default 0x0B00 (11 LSB); the drift cases (plant step +-20 % from it) hold, max |e| 3 to 18;
  the bring-up cases defaults_tt, _ss, _ff run with the register defaults.

## rtl/yl_seq.sv: a second tracking timeout went straight to FAIL
- Symptom: logic-bench case retry ended in state FAIL; relock_trk started RANGE at t = 5 or 6.
- Cause: retry_q was cleared only by a start, and LOST -> RANGE kept the tracking code.
- Fix: retry_q clears on lock; t returns to 4 on both LOST -> RANGE paths.

## rtl/yl_seq.sv: GAIN measured G on long pulses (R20)
- Symptom: with the TDC's step 0.8x or 1.2x beyond 1.2 ns (model, tdc_transfer tables) G came out -11 to +20 % off and
  the bandwidth 1.45 to 2.40 MHz (ff at 0.8x under the 1.5 MHz row).
- Cause: the +-16-code windows read intervals of -4.2 to +3.1 ns.
- Fix (commit b2ab868): the phase is placed at a floor near the locked interval and walked down and up in 8-cycle legs
  at +-4 codes; G from half-sum slopes, which cancel the FLL's residual; the walk stays on the reference-first side (a
  walk across zero read G 8 to 10 % high, since x keeps the stretch less PHOFF as a step there); the switch comes on a
  leg's fifth reading (three edges from a reference edge to x); fine_c trimmed by round(4r/G) a pair. Logic-bench
  tdc_hi and tdc_lo cases at N = 20 and 12: G within 1.6 %, bandwidth 1.77 to 2.06 MHz; cold lock 1.3 to 2.9 us longer
  (worst 16.46 us, ss, gain 0.6x).
- Also: the FLL diverged at twice the nominal gain (ff, K_DCO 1.4x: codes 58, 67, 56, 68 ...) and now halves its step
  after a reversal (14.36 us against 18.64); a noiseless relock settled to e = 0 and beat the retry case's hold-off,
  so that case now steps the reference by 1 LSB every 50 cycles while held off.

## model: the cold start ran on a nominal plant, the TDC had one step, the strobe came at the plan's 2.75 ns
- Symptom: lock_us, cold G and band came from the plan's range ratios and band steps; at ff the bandwidth was read in
  band 6 with gains trimmed in band 5 (1.76 MHz, CI run of eb0474c); the tdc bench reads st 5.24 ns after en at ss.
- Fix (commit 337d6c3): measured tables dco_coarse, dco_fine, dco_track and tdc_transfer, read strictly and
  interpolated (model/README.md); `sim` presets MANUAL in the band the calibration chose (ff, the nominal plant as
  tables: 1.854 MHz and 1.52 dB in band 5); st_delay_ns 5.24 at ss and 2.55 at ff; a reading strobed after clk is
  counted and read a cycle late. Open: benches/loop.py does not write the tables yet (signoff/pending: model).

## benches/dco.sp: a run's CPU and where it goes
- Symptom: 17 runs a CI run, 314 to 412 CPU-s a nominal run (dco bench runs of f908047, loaded machine).
- Profile (tt 27 C, rusage after each job, 341 CPU-s): 25 transients, 47,289 points; the sweep 30,139 points and
  233 s, 4 periods a code at 1/40 of the period; every transient at its maximum step (vdda moved 1.2 mV: no ringing).
- Fix (commit 990b04e): one period a code, read from the second crossing after the step (ss 125 C: every code within
  -0.13 to +0.18 % of two periods, figures within 0.02 points); the 1 GHz code's seven jobs each from their own
  operating point. tt 27 C 47,289 -> 38,353 points, 257.6 -> 217.0 CPU-s side by side; mismatch runs unchanged.
- Not reached: about 1 CPU-minute a run; the sweep needs about 20,000 points at this precision. Tried, not taken: the
  vss pin behind the package (12 % more a Newton iteration, range 3 -0.11 %), bypass (+0.25 % with twice the scatter).

## benches/dco.sp: the tracking reach was read before the tracking current had settled
- Symptom: track_down_codes 47.9 to 50.6; own_dco_track_cover -2.54 at ss 125 C and -1.10 at ss -40 C (CI run of
  eb0474c).
- Cause (probed, tt 27 C): t stepped 3 -> 0 read 940 MHz 20 ns later and 934.4 MHz 78 ns later, still falling; from
  its own operating point t = 0 reads 932.9 MHz. The step went through vpr's mirror, which settled over 80 ns.
- Fix: each tracking code from its own operating point (track_down_codes +1.8 to +5.1), and the mirror removed from
  yl_idac (below).

## yl_ring: a band switch at an eighth of its width leaves the overlap row met
- Symptom: the band-switch fault (bit 3's switch at one of its eight units; a tenth is under the kit's minimum width)
  moved every code 3 to 32 % and made range 3's band 8 faster than band 7, but dco_band_overlap stayed met (5.1 to
  9.2 %): a smaller band step only adds overlap.
- Fix: the dco bench prints band_step_min_pct, and the own row own_dco_band_step (at least 1 %; +2.2 to +3.3 % clean,
  -1.4 to -17.9 % under the fault at the nine points) guards a monotonic band law; the fault fails it.

## benches/tdc.sp: the 8-point sweep at the corner's step (R23)
- Symptom: the sweep kept 4 of 8 points; on 8-point runs at ss the halves read 11.74 and 8.63 ps where all 8 read
  10.30, and the torn count saw 96 readings. The points were fixed in ps: one step at ss, 1.3 at tt, 1.6 at ff.
- Fix (commit e0cee95): 8 points from 180 ps, one eighth of the corner's own step apart (ss 71.1, tt 56.1, ff
  43.8 ps), 173 cycles, 160 readings judged. tdc bench runs, extracted ring: ss 5.81 ps (halves 4.67 / 6.76), ff 2.92,
  tt sample 1 1.78; gro.toml ss 5.81 ps.
- Cost: 1.6 to 1.9x the 4-point run. Tried, not taken: trtol 7 with a pacer that holds the step fine only from the
  PFD's first flip-flop to the ring's gate falling read the same (6.01 against 6.01 ps) at 0.6x the CPU, but st's
  delay scattered -0.07 to +0.25 ns at ff (own_tdc_st_delay 2.4745 ns); cause open.
- Left: the sweep's step is typed into the deck from the 4-point runs (tdc.sp's sweep_lsb_ps, chosen by {vdd}); the
  CI run of 6254e68 measured lsb_lock_ps 70.3 at ss and 55.2 to 56.6 at tt against 71.1 and 56.1, but no check ties
  the two, so a change of the ring needs the step measured again.

## benches/loop.py: the preset sat half a fine LSB high (R17)
- Symptom: the CI run of f908047 put the preset at 63.20 at tt; the divider drifted about -4 ps a cycle from the
  7th compared cycle; step_error 49.1 %, TIE 56.7 ps.
- Cause: the preset came from a straight line through f(f_est -+ 12); the fine gain falls about 0.6 % a code, so the
  line lies 0.45 to 0.55 LSB below the curve at its middle.
- Fix (commit f69a3c4): one stepped loop-condition run goes on to the two codes the sigma-delta toggles between; the
  preset is interpolated between them and the stated start comes from the same run. Preset 62.63 / 72.62 / 57.45 at
  tt / ss / ff (the line: 63.21 / 73.15 / 57.54). Drift over the window +0.18 / +0.02 / -1.25 ps a cycle; step error
  14.5 / 20.7 / 43.1 % (loop bench runs on the new logic, before yl_idac's change).

## benches/loop.py: the SoC's clock load on ideal ground made the package ring
- Symptom: 62.3 points a ns and 6786 rejected steps in the tt transistor run.
- Cause: each edge's current into the 50 fF load closed through vss's 1 nH.
- Fix: the load on vss: 53.4 points a ns, 1674 rejected, 32.6 -> 26.3 CPU-minutes at tt; power and spur unchanged.
  Also: a 12-cycle read window of 1.15 x cycles overran its segment at ss (990 MHz); it is now 1.15 x (cycles + 2).

## benches/loop.py: the whole deck's operating point at ff, -40 C
- Symptom: gmin and source stepping both fail.
- Cause: at the operating point d_cosim's outputs are 0, so div_rst, tdc_rst and ring_en leave the dividers free and
  the gated ring's joints cut from both rails.
- Seen: with those three nets held at their reset levels by .ic for the operating point alone the operating point
  converged (gmin stepping, 3381 iterations, 24 CPU-s). The bench still starts from stated initial conditions.

## flow: the stock flow spent its CPU on repair it could not finish and on routing
- Symptom: flow/run.sh on the RTL of e9e41a5 (2 threads): global routing 28.9 CPU-minutes, clock tree 10.7, detailed
  routing stopped at 30.2 with 1,786 violations left.
- Cause: timing repair on paths about 30 ns short; pin access run twice.
- Fix: the RTL's timing fix. On it the stock placement did not converge in detailed routing either (met1 held the
  rails, every li1 pin's access and 18,300 of 41,300 demand units): one site of padding on each side of every cell
  and met1 held back 0.6 in global routing (flow/fastroute.tcl); 35.3 CPU-minutes on one thread (run sim1), threads
  costing more CPU than they save (clock tree 50 against 26 CPU-s on two). Reusing global routing's pin access in
  detailed routing crashed OpenROAD after the antenna repair (GuideProcessor::coverPins), so the stock arguments stay.

## yl_idac: the DAC's noise at the ff 1 GHz code (integrated_jitter)
- Symptom: model.jitter_ps 37.7 at ff (model bench, 43371fe); L(1 MHz) -77.0 dBc/Hz, the DAC -80.8 / -80.7 (thermal
  / flicker).
- Cause (per device through vsn and vsp): XNR -83.6, XNA -86.6, XKS -86.7, yl_bias's XMNO -88.2, XKD -88.7 dBc/Hz.
  The 1 GHz code sits in range 1, the least current, where a weak-inversion mirror's relative noise goes as 1/I.
- Fix (commit b6af5e2): range segments and the vpr diode 8x, fine reference 4x, vcas bias 8x, all at the same current
  density; 21.9 ps at ff (ring_pn and the model on the ff characterisation, old logic), 7.7 tt, 6.9 ss (estimates).
  Not met at ff. On the way: an RC on vcas left a 0.7 us tail on range steps (vcas 8 mV low at 400 ns), and the vcas
  filter's bias current was first wired into the filtered node (found by an operating-point probe); both dropped.
  Range 3 retrimmed (XQ3 184, XNC 1 unit): the exact tracking current had left its span 12.43 % at ss 125 C.

## yl_idac: the full-scale fine step settles in 2.38 ns at ss with the 4x fine reference (open)
- Symptom: own_idac_settle 2.38 ns at ss against its 2 ns (idac bench, CI run of 6254e68; 1.39 tt, 1.43 ff; 1.32 ns
  at ss in the CI run of eb0474c).
- Cause: not probed yet; the change between the two runs is yl_idac's fine reference at 4x and its segments at 8x
  (for the DAC's noise at ff), which load the fine path's bias nodes more at ss.
- Fix: next, the fine switches' drivers or the vpf node's load at ss, found with a probed run first.

## The tracking current does not reach a cold ss part locked hot
- Symptom: in the logic bench's case ss.ramp_dn_125 (lock at 125 C, cooled to -40 C over 5000 cycles, register
  defaults) the tracking code climbs 4 -> 7 (steps at 56, 32 and 12 C); the integrator's fine leaves 32..95 near
  -8 C and reaches 113 at -40 C, with trk_limit set. No lol; the lock holds. Logic bench, commit 9552be9 plus the
  case, plant from the dco bench's ss 125 C run in the CI run of 6254e68.
- Cause: the tracking range is one-sided from a lock. Cooled from 125 C, the ss 1 GHz code (range 3, band 1, fine
  64) falls 6.78 %, 77.0 fine LSB; upward there are about 31 LSB of fine room (64 to 95) and the tracking code's
  upper half (4 to 7) at 31.5 LSB: 62.5 in all. The DAC's steps are uneven too (10 to 11.4 LSB up, 12.6 to 16.5
  down). The dco bench's track_cover_codes (+13.6 at ss 125 C) compares the whole span, up and down, with the
  drift span, so it does not see this.
- Fix (open): the upward tracking from code 4 must reach about 46 LSB at ss 125 C. Model runs with every step and
  TRKSTEP scaled together: fine peaked at 102 at x1.35, 100 at x1.4, 97 at x1.5, and stayed inside at x1.6 (TRKSTEP
  17.6 LSB), where ss.ramp_up_27's largest |e| rises from 17 to 29 LSB (lol tolerance 40). Even steps of about 16 LSB
  in yl_idac's tracking, or a fourth tracking bit, with TRKSTEP's reset at the new measured step; the dco bench
  should print the cover in each direction.

## dco bench: a band step's first full cycle runs short at ff, -40 C
- Symptom: reading each sweep code over the first full cycle after a band step (the step made on a rising edge of
  out; 38,293 -> 33,440 time points at tt 27 C) moved codes by up to +0.25 % at ff -40 C and overlap_min_pct from
  10.12 to 10.39 % (dco bench, commit 8bf7952 plus the bench change, ff -40 C, schematic).
- Cause: after a band step the ring's first full cycle runs short while the switched capacitors' nodes settle: 0.47 %
  at ff -40 C (range 0, band 0 -> 1, fine 127; the next cycle 0.03 %), 0.012 % at tt 27 C (range 2, band 4 -> 5);
  one probed run each.
- Fix: the sweep keeps reading from the second crossing after a band step; the cut was not kept.

## dco bench: fewer fine-curve cycles and larger sweep transients move the figures
- Symptom: 2 cycles a fine-curve code (3 at 62 to 65) saved 3.3 % of the time points at tt 27 C but moved
  kdco_m16_pct from 10.29 to 12.94 and kdco_p16_pct from -8.35 to -5.89; 8 bands a sweep transient instead of 4
  saved 0.9 % and moved codes by up to 0.31 % (dco bench, commit 8bf7952 plus the bench change, tt 27 C).
- Cause: the 8-code slopes are read to about 1e-4 of f, where the step grid's alias and the DAC's tail move a
  2-cycle reading; a larger transient runs its slower bands at a step finer than their own, which costs about as
  many points as the start-ups it saves.
- Fix: neither kept. A nominal dco run needs about 37,600 time points at tt 27 C (sweep 23,900, two fine curves
  9,900, the 1 GHz code's transients 3,600), bound by the settling cycle after each band step, 2 ns of DAC settling
  a curve code and 8 ns of ring start-up a transient.

## benches/ring_pn.py: the model bench's noise runs took 7 to 9 CPU-minutes a corner
- Symptom: ring_pn.py took 461, 442 and 518 s of CPU at tt, ss and ff in the CI run of 6254e68 (ring_isf.sp 383,
  375, 361 s; ring_noise.sp 57, 42, 129 s; its own Python 20 to 35 s), most of the model bench's 11.6 to 14.2
  CPU-minutes.
- Cause: the ISF transient ran 138.4 ns at a 5 ps maximum step: 27,952 points, all at the step limit, 3.0 Newton
  iterations a point on 2797 equations, two thirds of it device evaluation; its 24 kicks were 5.04 ns apart where a
  reading needs a little over 4 cycles. The noise deck held all 12 bias points: 75 analyses, each solving its own
  operating point (gmin stepping in 45 at tt and all 75 at ff). measure/raw.py parsed each 7028-vector noise raw in
  quadratic time.
- Fix: ring_isf.sp at 20 ps (50 points a cycle; a kick's step is read at the same step before and after it), kicks
  4.13 ns apart (widest gap 0.065 / 0.075 / 0.081 cycle against 0.15), KLU: 6340 to 6449 points. The same schedule
  at 5 ps reads white L(1 MHz) within 0.04 dB, the 1/f^3 corner within 1.7 %, and jitter_ps 9.52 / 8.44 / 29.25
  against 9.51 / 8.38 / 29.36 (tt / ss / ff; seeds move it 0.6 to 0.8 %). ring_noise.sp holds the first 4 of 12
  bias points and ring_pn.py turns them by a stage (turn check 10 mV, 3 to 4 mV read; on one ISF -95.34 dBc/Hz and
  890 kHz turned against -95.33 and 891 kHz held), 35 analyses, with noopiter (5592 iterations against 7511 at ff);
  raw.py looks names up in a dict. ring_pn.py: 120 / 108 / 138 s in model bench runs of 8bf7952 plus the change.
  Tried and left: device bypass (the kicks' steps moved 3 % rms), 10 ps (no better than 20 ps).

## tdc bench: 11 CPU-minutes a run, and a torn reading at ff that follows the step tolerance
- Symptom: 664 CPU-s at ss and 761 at ff (tdc bench, commit 8bf7952, extracted yl_gro); 9.4 to 12.3 CPU-minutes a
  run in the CI run of 6254e68, 127 of its CPU-minutes for 11 runs. With KLU, vntol 0.1 mV and the sources at the
  pins (452 for 740 CPU-s at ss side by side), the ff run at trtol 1 read one torn count (cycle 38, sweep point
  185.5 ps, D = 850: the count bits latched mid-ripple, c = 20 between 23 and 24), and its post printed no figure.
- Cause: ngspice's counts at ss: 38,027 accepted and 12,645 rejected points, 188,015 Newton iterations on 2,403
  equations; 67 % of the CPU in device loads and 20 % in Sparse 1.3's factorisation; with vntol 1 uV bypass held
  back few devices with a terminal near 0 V (the kit's rbodymod gives each MOSFET three body nodes); the 50 ohm
  sources into a few fF were a sub-picosecond RC that trap carried as a +-1 mV sawtooth. At ff and trtol 1 the ring
  stopped with n0 frozen at 0.96 / 1.01 / 1.05 V (new settings / KLU only / old deck), inside the Schmitt band, and
  bit 0 toggled 2.5 ns later while st was open (800 ns probes); at trtol 0.1 n0 ends at 1.48 V and the count settles
  in 2.3 ns. The old deck's ff pass at trtol 1 depended on its step sequence.
- Fix: KLU, vntol 0.1 mV, the sources at the pins, and trtol 0.3 (ss and ff read torn 0; st 2.5475 ns at ff; 733
  CPU-s at ss, about the old deck's cost). The row's figure rises as the step tightens: ss 5.81 (old, trtol 1), 6.19
  (new, 1), 7.85 (new, 0.3); ff 2.92 / 3.27 / 3.98 at 1 / 0.3 / 0.1; limit 12 ps. Tried and left: the logic's input
  cells as 1.65 fF capacitors (the ring stopped with n6 at 0.88 V and a latch output sat at 0.67 V, which a buf_1
  decides and a capacitor does not); trtol 7 with the step paced fine over the pulse (st 43 ps late); max step 2 ns;
  Gear; fewer reset or trim cycles (reset_errors and torn read all of them).

## flow: detailed routing's passes on met1 that global routing had filled
- Symptom: flow bench in the CI run of 6254e68: 51.0 CPU-minutes on one thread, 38.8 in detailed routing: pin
  access 3.3, passes 0 to 6 20.1 (the 0th 7.8 with 3,037 violations, 936 met1 shorts), a stubborn-tile pass of 7.3
  for the last 6, and 4 nets over the antenna rule: diodes, then pin access (3.5) and routing (3.3) again.
- Cause: global routing still put 16,800 demand units on met1 (70 % of the 40 % of its tracks left to it; met3
  21 %), where every li1 pin's access via lands. Passes 0 to 2 reroute the whole block (4 to 8 CPU-minutes each,
  nearly whatever the violation count); the tail follows the met1 conflicts left.
- Fix: met1 held back 85 % (flow/fastroute.tcl): met1 7,300 units, met3 16,800, 0.9 % more global wire; first pass
  2,161 (335 met1 shorts), 0 in the 5th pass with no stubborn pass: 16.4 CPU-minutes against 27.4. Flow 41.8
  CPU-minutes (flow bench of 8bf7952 plus the change, loaded machine); setup +0.160 / +2.930 ns, hold +0.291 /
  +0.098 ns (slow / fast), 0 violations, 5 %. Tried: -no_pin_access crashed again in GuideProcessor::coverPins after
  the antenna repair; a second antenna repair after global routing with a 25 % margin still left 4 nets for detailed
  routing; 50 % utilisation at density 0.70 left 2,475 first-pass violations and a worse setup estimate. Left: the
  antenna repair's second routing (8 nets, 9.1 CPU-minutes) and passes 0 to 2 (about 15), which scale with the
  logic's area (yl_seq 43 %, yl_pi 38 %: yl_pi's per-cycle rounding of the gains to sums of powers of two, yl_seq's
  12 x 8 and 16 x 16 products).

## Loop bench: the TIE window held the step's tail
- Symptom: deterministic_jitter 76.1 / 83.5 / 50.8 ps over the last 40 of 58 cycles (CI run of 6254e68); the
  window's divider error spanned 71 / 76 / 57 ps and its first spur bin read -24.5 dBc at 1.25 MHz at tt.
- Cause: the run started 4 TDC LSB off lock and the window began 10 cycles later. The quantised PI loop takes tens
  of cycles to give back what the integral took in: the model holds a 4 LSB start 29 to 53 ps off its locked place
  from cycle 13 to 80 at tt, and no start within 80 cycles leaves a 40-cycle window under 13 ps (a 1 LSB start
  still gives 13 to 21 ps; the model's own locked wander is 0 to 24 ps). The preset was already right (drift +0.2 /
  +0.4 / -0.7 ps a cycle).
- Fix: the run starts in lock (the reference aligned so the divider meets the TDC's locked interval); the window is
  cycles 5 to 44; the stated 4 LSB step comes at cycle 45 with 16 cycles after it, and the model takes the same step
  from its own lock, each response read from its own locked place. TIE 29.6 / 25.0 / 92.4 ps and step_error 11.5 /
  3.6 / 25.5 % (loop bench runs of 8bf7952 plus the change at tt, ss, ff); ff stays open (next entry).

## Loop bench at ff: the stated start runs the ring off frequency (open)
- Symptom: at ff the window's divider error grows from 17 to 103 ps over cycles 5 to 14 (mean +71 ps) and the fine
  code averages 58.19 against the preset 57.78; before the loop acts the ring runs at 995.8 / 998.8 / 999.8 MHz over
  5-20, 20-40 and 40-59 ns (the same start error is 0.06 % at tt, less at ss). Loop bench, 8bf7952 plus the change.
- Cause (not proven): 60 ns probes at ff. At t = 0+ every on-chip rail jumps together by +1.75 V and the ring reads
  1000.2 -> 1003.1 MHz, so the start is not repeatable; with the code held at 57 the full deck reads 1002.9 ->
  1001.7 MHz against 998.95 in the loop-condition deck from the same stated state (0.28 %); holding the logic's
  drivers off the code nets for 2 ns changes nothing; an operating point with the stated nodes forced converges, but
  the transient stops at 2e-17 s ("Timestep too small", xbias.xmp4's body). The DAC's filter node (100 kohm, about
  1.2 us) is never settled in the characterisation, whose codes are read within 30 ns of a switch.
- Fix: open; a start that converges through t = 0+, or a preset measured with the sigma-delta running long enough
  for the filter to settle.

## Loop bench: stepped range runs read low
- Symptom: a stepped run of the eight range codes, each read 3 ns after its switch, read 3.7 to 5.6 % low at band
  0 in ranges 1 to 3 at tt.
- Cause: a range switch re-steers the DAC's coarse currents, which settle far more slowly than 3 ns.
- Fix: the ranges keep one run a code from its operating point; the band-choice codes (one range) run stepped,
  within 0.04 % at tt and 0.25 % at ff of runs from the operating point, choosing the same pair.

## yl_analog: the logic's div_i had no source
- Symptom: yl_ctrl's div_i, which clocks yl_divcnt and so every count of RANGE, BAND and CHECK and the slip check in
  LOCKED, had no port on yl_analog to come from, so a part built from the views would leave it without a source.
  The model with div_i held low (a scratch copy, model/params/tt.txt, N = 20) ends its cold start in FAIL at cycle
  542, 10.84 us after the start write, where with div_i fed it locks in 14.78 us.
- Cause: yl_analog kept the divider's output on its internal net div (Xdiv to Xtdc). No netlist joined yl_analog to
  yl_ctrl: the model and the logic bench feed div_i from the model's divider, and the loop bench's transistor deck
  ran the logic in MANUAL with div_i tied low in tb/yl_cosim.sv.
- Fix: the ports bench (benches/ports.py, row own_ports_unfed) reads yl_ctrl's inputs against yl_analog's ports; it
  found 1 unfed at aa8d686 and finds 0 now. yl_divn's outl comes from rb through an inverter of its own (0.42 / 0.84
  um), so the PFD's div keeps its load, and yl_div brings it to yl_analog's port divo. That inverter alone moved the
  div bench's delay_ns from 0.37543 to 0.38307 ns at tt (scratch run), and rb's driver at 0.80 / 1.60 um (from 0.64
  / 1.28) holds it at 0.37591 ns, with 0.48732 at ss and 0.29972 at ff against 0.48798 and 0.29784 (div bench,
  commits aa8d686 and 64b01d5). The loop bench's transistor deck feeds div_i from divo through an inv_1 and the adc
  bridge: 40 rising edges at the pin in the window's 40 cycles, 27.6 ps behind the PFD's divider edge; locked, spur
  -51.5 dBc, TIE 36.7 ps, 4.15 mW and step error 12.6 % against -52.5 dBc, 29.6 ps, 4.15 mW and 11.5 % (loop bench,
  commits 64b01d5 and aa8d686, tt). The two runs read the same codes and divider errors within 0.4 ps to cycle 16;
  there one TDC reading toggles a cycle apart, and the quantised loop takes another path of its locked wander. The
  model bench at tt reads 2.05 MHz, 1.50 dB, 14.7 us and 9.51 ps against 1.98 MHz, 1.58 dB, 14.4 us and 9.51 ps
  (commits 64b01d5 and aa8d686): its characterisation moved by under 0.01 % (K_DCO 1.20446 against 1.20437 MHz),
  and the cold start's gain trim measured G 0.4023 against 0.4102 (the table's 0.4078 and 0.4077), so its gains
  came out Kp 81, Ki 533 against 79, 523.

## yl_gcnt: count bits 1 to 5 never toggled cold at a low supply
- Symptom: in the gcnt bench (commits 7b19584 and 427d626 on the yl_gcnt of aa8d686, schematic) count bits 1 to 5
  never toggled at tt, -40 C, 1.71 V and at ss, -40 C, 1.71 and 1.89 V: all 16 count readings wrong, and at 1.71 V
  every reading under and after a reset (30 and 36 in the two benches). The tdc bench at ss, -40 C, 1.71 V (commit 427d626 on that yl_gcnt) read
  torn = 160 of 160 and reset_errors = 6, and mean16_err_ps 46.4. At the ring's fastest turn (540 ps) bits 2 and 3
  also missed edges at tt, -40 C, 1.89 V and at ff, -40 and -20 C, 1.71 V, and at 125 C bit 0 lost its 1 in a 3 us
  hold. The tdc bench had run only at tt 27 C, ss 125 C and ff -40 C, 1.89 V.
- Cause: yl_gcnt_sbit wrote its master through a pass gate from the d inverter against m's always-on keeper (an
  nfet of 0.42 / 1 um, its gate on mb at the rail); cold and at a low supply the keeper won and m settled near 0.6 to
  0.7 V, under mb's threshold. rst cleared only m, so bit 5's slave could sit at mid-rail from power-up. Bit 0 and h
  were TSPC toggles, whose nodes are dynamic.
- Fix (commit 427d626): every bit, 0 to 5 and h, is one static master-slave toggle (yl_gcnt_tff): each latch is
  written through a pass gate and held by a clocked inverter, and rst acts in each loop's own gate (a nor in the
  master, a nand in the slave), so nothing fights a write or a clear. gcnt bench runs of 427d626 at the 18
  crossings and 8 samples at ss: count_errors, reset_errors and hold_errors 0; tdc bench at ss, -40 C, 1.71 V:
  torn 0, reset_errors 0, mean16_err_ps 4.45.

## yl_gcnt: bit 0 could drop a count on a short tap phase at ss with mismatch
- Symptom: a run of yl_tdc (extracted ring) at ss, 1.71 V, 125 C with one of 8 fixed-seed mismatch samples, div
  4.5 LSB after ref, dropped a count on the 16th pulse after reset: the ring restarted just before the count edge,
  k0 stayed low 0.24 ns (0.31 ns on the turns before) and the TSPC bit 0's z stopped at 1.21 V; that sample's
  16-cycle mean error read 2244 ps rms. Not reproduced here: the restart bench (commit 7b19584, old yl_gcnt) lost no
  reading at tt, ss, ff or in 8 samples at ss, its shortest phase of k0 being 245 ps (ff) and 397 ps in the ss
  samples, and a scratch deck of yl_tdc at 245 ps, 18 pulses from reset at ss and in 8 samples read k0 low times of
  415 ps and more after every restart near the count edge. The samples of another netlist draw other devices.
- Cause: a TSPC toggle needs a least phase of its clock, and the first phase after a restart just before the
  count edge is shorter than a half turn. The gcnt bench's ladders read the old bits' need at 216 ps at ss, 125 C,
  1.71 V (213 to 259 ps in the 8 samples at ss) and 376 ps at ss, -40 C, 1.71 V (gcnt bench of 427d626 on the old
  yl_gcnt), against 245 ps for the ring's shortest phase at ff.
- Fix (commit 427d626): bit 0 and h are the static toggles of the entry above, which need a pass gate and one gate
  of either clock phase; the Schmitt stages on tap and tapb drive one inverter each and are sized 2.1 / 0.84 um, so
  that each phase of a 540 ps turn passes within 26 ps. gcnt bench runs of 427d626: clock_need_ps 117 to 189 ps over
  the 18 crossings, 168 to 190 ps in the samples at ss; restart bench runs of 427d626: clock_min_ps 267 ps (ff), 351
  (tt), 389 (ss), 371 to 435 ps in the samples at ss, with no reading lost. Rows own_gcnt_clock_need and
  own_restart_clock_min hold the two on either side of 200 ps.

## yl_gcnt: a larger Schmitt stage on the taps lost short phases
- Symptom: with the static bits, the gcnt bench at ss, -40 C, 1.71 V read 12 to 16 count errors: the Schmitt stage
  (1.68 / 0.84 um) took 159 ps to raise k0 and 66 ps to lower it, so a 229 ps low phase of tap left k0 high for 136
  ps. A stage of 4.2 / 2.1 um counted right, but in scratch runs at ss, 125 C it lost 49 to 68 ps of pulses of 180
  to 200 ps where an inverter of its size lost 6 to 7.
- Cause: the first stage drove the flip-flop's four clock gates and its clock inverter (about 12 fF); the larger
  one loaded the tap with 12.6 um of gate, which slowed the tap's own edges, and the 2:1 stacks switch far from
  mid-rail at ss.
- Fix (commit 427d626): each Schmitt stage drives one inverter (the bit's cb, then cd through a second one), with
  stacks of 2.1 and 0.84 um (5.9 um of gate on yl_gro's tap inverter, 5.0 before).

## benches/gcnt.sp: kit buf_2 and inv_2 skewed the tap phases at ss, -40 C
- Symptom: from a source of 270 ps phases, tap from a kit buf_2 was high 296 and low 244 ps, and tapb from an inv_2
  high 210 and low 330 ps at ss, -40 C, 1.71 V (scratch runs into 12 fF).
- Cause: the cells' rising and falling delays differ cold; the bench meant to give the counter the ring's fastest
  turn, not a skewed one.
- Fix (commit 427d626): a kit clkbuf_2 and clkinv_2 (high 268 / low 272 and 259 / 281 ps there).

## benches/restart.sp: a 2 ns reset let the new bit 0 count the ring's reset edge
- Symptom: the first restart runs of the new yl_gcnt lost 17 readings at ss and up to 18 in 6 of 8 samples,
  always in trials whose previous pulse had left n0 low (restart bench with 2 ns resets, yl_gcnt of 427d626).
- Cause: the ring's reset raises n0 through one minimum device, which at ss, 125 C took about 2 ns: tap rose 0.2
  ns before rst fell, and bit 0's slave opened after its nor had let go, so it counted that edge. The old yl_gcnt
  lost none in the same runs.
- Fix (commit 427d626): rst lasts 8 ns in each trial; the product holds rst for at least a reference cycle.
