# yerlock design notes

Each design failure met on the way: symptom, cause, fix. Figures come from the schematic unless an entry says
otherwise.


## measure/spur.py: the straight-line fit ate low-frequency spurs
- Symptom: a 10 ps sine-phase tone on the first bin of an 800-edge window (1.25 MHz) read 8 dB low (0.39 of its
  amplitude) from the DFT of the fitted TIE, A = (2/n)|sum x_n exp(-j 2 pi fm t_n)|; 4 % low on bin 4.
- Cause: the straight line fitted to edge time against index (the TIE's period and phase) takes the part of a
  tone that correlates with a ramp with it, 6 / (pi^2 k^2) of a tone on bin k.
- Fix: the tone's amplitude comes from a least-squares fit of the TIE by a line plus a cosine and a sine at fm
  together: exact for a tone on a bin, equal to the DFT sum when there is no line; on the 50 MHz bin of a 40-cycle
  window both agree to 0.04 %. Test: tests/test_measure_spur.py, the first-bin case.

## measure/spur.py: one line fitted with every bin at once made spurs out of the reference tone
- Symptom: a clean 1 GHz clock with a 10 ps tone at 50 MHz only read a -38.8 dBc spur at 1.25 MHz, falling as 1/k
  over the bins up to 25 MHz.
- Cause: a straight line over the window is a sawtooth, the sum of those bins' sines: with the line and all the
  bins in one fit the problem is near-singular, and the part of the 50 MHz tone that correlates with the line was
  spread over the low bins.
- Fix: each bin is fitted on its own with the line (four unknowns). The 50 MHz tone then shows on bin 1 at up to
  1.5 / 40 of itself (-61 dBc for 10 ps). Test: tests/test_measure_settling.py, the settled clock.

## measure/lockcount.py: output edges counted between reference edges miscount a locked clock
- Symptom: a locked 1 GHz output with an edge 1 ps after each reference edge and +-3 ps of jitter counted 799 or
  801 edges in some 40-cycle windows bounded by the reference edges.
- Cause: a boundary that falls on an output edge lets the jitter move that edge in or out at either end.
- Fix: output edges are counted over K reference periods from half an output period before the output edge
  nearest the first reference edge, divider edges over the window moved half a reference period earlier; both
  ends then sit half a period from any edge. Test: tests/test_measure_lockcount.py, all 15 window starts.

## rtl/yl_ctrl.sv: the code update at the sampling edge does not fit between the strobe and clk
- Symptom: a pre-placement estimate of yl_ctrl (yosys with the flow's Kogge-Stone adders, Booth multipliers and
  ABC speed script, then OpenROAD repair_timing, no wire parasitics; not the project's flow) puts the path from the
  TDC pins to the fine-code register at 11.3 ns at tt_025C_1v80 and 21.7 ns at ss_100C_1v60. In lock the TDC bits
  settle about 3.5 ns after the reference edge and clk rises at 10 ns: about 6.5 ns are there.
- Cause: decode, Kp e, the add to the integral, the clamps and the sigma-delta are one combinational path, as the
  half-cycle update asks. In ngspice's d_cosim the logic has no delay, so no simulation shows it.
- Fix so far: the path was shortened. The decode registers the previous reading raw and needs D only up to 127
  (9-bit arithmetic; 896 = 7 x 128 gives the wrap from the top bits); the integral enters u one cycle late,
  u[k] = I[k-1] + Kp e[k], so Ki e and Kp e sit side by side. yl_ctrl's parameter TDC_PIPE = 1 registers the
  reading first and updates the codes one cycle later (1.5 cycles of latency): the path then starts at a
  register, 11.7 ns at tt and 22.7 ns at ss in the same estimate, still over 19 ns (20 ns less 5%) at ss. Open:
  the latency (alpha near 0.14 gives 2.0 MHz and 1.6 dB peaking with the extra cycle in a plain z-domain check of
  the linear loop, not the project's model) and the flow's own numbers decide; a second register stage is next.

## rtl/yl_ctrl.sv: the first reading after the divider restart is the whole hold
- Symptom: with tdc_rst released two cycles before the dividers, the PFD's UP stays high while no divider edge
  comes, so the gated ring turns from the release of tdc_rst to the first divider edge, about 3.5 reference cycles
  (near 1750 states at 40 ps), more than the 896 states that D can tell apart.
- Cause: the restart order (TDC, then dividers on a reference edge) that the plan asks for.
- Fix: every reading up to clk edge k0+6 (the divider release is at k0+4.5, the first divider edge about one
  reference cycle later) only sets the previous phase; the first e that acts is read at k0+7. A divider that
  starts more than about 7 ns late is read one cycle later than that and gives one saturated e (+64).

## tb/cosim_smoke.sp: a second run in the same ngspice gave all-zero codes
- Symptom: `reset` and `run` again in one .control block: "This VVP simulation has already run and can not be
  reused", d_cosim warns of 0 co-simulator ports and every output stays 0.
- Cause: libvvp runs one simulation per process; ivlng loads it once.
- Fix: one transient a process for any deck with yl_cosim; a sweep runs ngspice once per point.

## yl_ring: the first ring ran at 270 MHz where 800 MHz was the aim
- Symptom: range 0, band 0, fine 0 at tt ran at 270 MHz (scratch run of yl_bias + yl_idac + yl_ring); with the
  starving gates at the rails the same ring ran at only 647 MHz.
- Cause: every device at L = 0.35 um, a 30 fF fixed MIM on each node and a stack of three nfets (inverter, en,
  starving): the node held about 70 fF against inverters that could not switch it fast even unstarved.
- Fix: inverter and en devices at L = 0.15 um (the starving devices keep 0.35 um for flicker), fixed MIM cut to
  5.4 fF (the devices and wire give the rest of the >= 40 fF that the 7% band step needs): unstarved 1.6 GHz at
  W 2/4 um, and the chosen W 4/8 um.

## yl_ring: wide starving pfets made the ring hardly starved
- Symptom: with starving devices of 12 / 36 um (the DAC's diodes scaled to keep the ratio M = 4) range 0 ran at
  1.69 GHz and range 3 at 1.87 GHz, and more fine current lowered the frequency.
- Cause: the drain node between the starving pfet and the inverter pfet (about 30 fF of junction at 36 um) charges
  to vdda while the stage is low and dumps onto the output when it switches: the edge is no longer set by the
  starving current.
- Fix: starving devices of 6 / 12 um (nfet_01v8_lvt / pfet_01v8, L = 0.35 um), diodes of 1.5 / 3 um in the DAC.

## yl_idac: a fixed fine share lost the fine span in the top coarse range
- Symptom: with the fine DAC a fixed 14.9% of the base current, the fine span was 9-12% of f in range 0 but 2.6-6.7%
  in range 3, and the band overlap of range 3 fell to -0.3% at ss, 125 C (scratch runs at the nine points).
- Cause: the starved ring's f(I) compresses near its unstarved speed: f goes as I^0.7 at range 0 and as I^0.3 to
  I^0.5 at range 3 (ideal-current runs of the ring alone, ss -40 C to ff 125 C), worst hot, where the bias current
  is highest.
- Fix: the fine reference has its own range segments on the filtered bias (5, 10, 18 and 36 units of 1.25 uA for
  r = 0..3 against a base of 16, 24, 36, 54 units), so the fine share grows with the range. The smallest overlap at
  ss, 125 C rose to 3.7% (scratch). The cost: the fine LSB reaches 0.15-0.2% of f in range 3 at -40 C.

## yl_divn: a load decoded from the count came a cycle late at 1 GHz
- Symptom: scratch run of yl_div at tt, 2 GHz clock (yl_divn clocked at 1 GHz): every output period was M + 1
  clk cycles of yl_divn; the state sequence read 10, 9, ..., 2, 1, 0, 10.
- Cause: the load term L = nor3(s3, s2, s1) drove four mux gates through three series pfets; entering s = 1 it rose
  too late for the flops, so s = 1 decremented to 0 and the load happened one cycle later.
- Fix: L is registered: a flop samples !(s = 2) on the same edge as the count, so L comes straight from a flop
  (and an inverter) in the cycle where s = 1, and is 1 in reset. benches/div.sp count_ok at tt, ss and ff.

## yl_divn: the static flip-flops' slave could not settle in half a cycle at ss
- Symptom: scratch run at ss (1.71 V, 125 C), 1.7 GHz clock: the count went 10, 9, 8, 1, 0, 1, 0, ...
- Cause: the slave's storage node (behind a 0.42 um pass gate) also drove five gates of the count logic; it rose
  to only 1.3 V in the 0.59 ns clock-high phase and the keeper pulled it back. The clock inverters (2x unit,
  about 30 fF each) added 0.21 ns.
- Fix: the loads moved to the flop's gated output q, the storage node carries only its own gate and keeper; data
  pass gates 0.84 um, clock inverters 4x unit; the state flops hold !s (asynchronous set) and take the and-or-invert
  outputs directly, one gate less. yl_div then counts to 2.1 GHz at ss, 2.6 GHz at tt and 3.5 GHz at ff.

## benches/div.sp: alterparam takes one parameter a command
- Symptom: the first bench run gave M = 10 in every run although the runs set M = 6, 8 and 10.
- Cause: `alterparam fsel=0 mb0=0 mb1=1 ...` on one line changed fsel only.
- Fix: one alterparam line per parameter. Also, the edge count from a vector mean (5 * (1 - 1e-16)) failed
  `eq 5`; it is compared within 0.5. tests/test_div_benches.py runs the bench's control block on synthetic
  dividers with a known ratio, first edge and delay.

## yl_div2: reset released close to a clk edge can stretch q's first pulse
- Symptom: scratch sweep at tt, 1 GHz, rst falling from 300 ps before to 40 ps after a clk rising edge: where rst
  fell 170 to 175 ps before the edge, q rose on that edge, sagged to 0.93 V and stayed high through the next edge;
  the first out edge came on clk edge 2 M instead of 2 M - 1. Nearer the edge, q waits for the next one cleanly.
- Cause: x is released asynchronously; if it falls while clk rises, y is partly discharged and z settles slowly
  (the usual TSPC hazard of an asynchronous input).
- Fix: none in the cell: the count after it stayed regular in every case swept, and the logic releases rst from a
  reference edge only at start-up, where the loop acquires phase anyway. Stated in blocks/yl_div.spice; the bench
  releases rst half-way between clk edges.

## yl_gro: a gated stage with its switches at the output ran at 93 ps a stage
- Symptom: the first gated ring (each stage an inverter whose pull-up and pull-down pass through switches placed
  next to the output node) ran at 106 ps a stage at tt with W = 1.5/3 um, and still at 77 to 92 ps with 3/6 um and
  lvt inputs (scratch runs, schematic, tt): the LSB must be 30 to 60 ps at tt and at most 80 ps at ss.
- Cause: a switch next to the output puts its junction and its gate-drain charge on the ring node, and its series
  resistance sits between the input device and the load; the self-loaded stacked stage has about twice an
  inverter's delay, and wider devices only add their own load.
- Fix: switches at the rails (2x the input devices, nfet lvt), input devices at the output: 46 ps at tt, 60 ps at
  ss and 35 ps at ff in the same scratch ring. A held node still sees only its own stage's stack joints (2 fF).

## yl_pfd: the st delay line took 8.7 ns, so st came every other cycle
- Symptom: st rose 8.7 ns after en fell at tt; the one-shot (set, delay, clear, delay back) outlasted the 20 ns
  reference period, so every other pulse was never latched (scratch run of yl_tdc, tt).
- Cause: the long-channel inverters (L = 1 um) into 32 fF of MIM gave 2.2 ns a stage, four times the estimate.
- Fix: three stages into 4.8 um2 of MIM: st 3.5 ns after en falls at tt, 1.9 ns long, the line back at rest 12 ns
  after the pulse.

## yl_pfd: a balanced XOR that could not swing
- Symptom: en = OAI22 (upb, dn, dnb, up), meant to give the pulse without the AOI22's 90 ps stretch, reached only
  0.62 V on a 200 ps interval; the ring never ran (scratch run, tt). An AOI22 fed by the flip-flops' early
  complement n (the NAND inside, one gate before q) cut every pulse by 75 ps instead.
- Cause: the OAI22's rising edge waits for upb (one inverter after up) and then charges en through three series
  pfets; the window before dn rises was 80 ps. The early complement leads q by the AOI21's slow rise, 75 ps.
- Fix: kept the AOI22 of up, dnb, upb, dn and its driver: the pulse is 90 ps longer than the interval, a fixed
  gating offset that the decode's PHOFF absorbs (benches/tdc.sp prints it as offset_states).

## yl_gro: a held n0 counted twice at ss (a torn reading)
- Symptom: the tdc bench at ss (schematic) read two sweep pulses as 20 states where 5 to 6 were due (torn = 1,
  mean16_err_ps = 16.4): at the reading before, the ring was held at s = 14 with the count already stepped; at the
  next both c and h had stepped once more than the ring had turned. tt read clean (torn = 0, 3.0 ps).
- Cause: the rail switches were nfet_01v8_lvt. At 125 C the stack of lvt devices leaks enough to move a node held
  mid-swing over the 20 ns hold; n0 held at the count edge drifted back across the Schmitt thresholds, so tap fell
  and rose again (a second count) and tapb rose (a second toggle of h).
- Fix: standard-Vt rail switches (the ring's LSB is unchanged in the scratch ring: 46 ps tt, 61 ps ss, 35 ps ff);
  the input devices stay lvt. Rerun of the tdc bench at ss: see the datasheet figures.

## benches/tdc.sp: the first schedule did not finish in signoff's 30 minutes
- Symptom: 173 reference cycles at a 100 ps maximum step timed out at tt after 30 minutes.
- Cause: about 600 MOSFETs and 450 time points a reference cycle, a third of them from the 1 nH supply ringing
  after each edge: 10 s a cycle on this machine under load.
- Fix: 141 cycles (two reset cases of 6 cycles, the 8-point sweep of 16 cycles; the sweep's held phase already
  crosses every turn boundary, so the separate walk went) and a 200 ps maximum step: 21 to 23 minutes a corner on
  this loaded machine, still over the brief's 10 minutes.

## yl_bias: a PTAT-like reference put the DCO window out of reach at hot corners
- Symptom: the first DCO (beta multiplier alone) missed three rows of benches/dco.sp at the nine points:
  f_min 654 MHz at ff, 125 C (row: <= 600), band overlap 0.67% at ss, 125 C, 2.1% at tt, 125 C and 2.7% at ff,
  125 C (row: >= 3%). Cold points were fine (ss, -40 C: f_max 1162 MHz, overlap 4.6%).
- Cause: the multiplier's current rose about 1.5x from -40 to 125 C (moderate inversion: nearly n UT ln K / R), and
  with the res-low corner at ff the ring ran 25% faster hot than cold. Hot, the higher current also drove the ring
  into the compressed part of its f(I), shrinking the fine span below the band step. Scratch runs had hidden the ff
  problem: the kit's ff and ss library sections keep nominal resistors and capacitors, while the project's corners
  move them with the process.
- Fix: yl_bias adds a VGS / R branch (an lvt nfet's VGS across 43 kohm of high-po, CTAT) and outputs I_p / 2 + I_c:
  20 uA within 2% from -40 to 125 C at each corner. Scratch runs now use the corners' own resistor and capacitor
  files.

## yl_ring: at ff, 125 C the ring stopped at range 0, band 0, fine 0
- Symptom: with the flat bias, the lowest-current, lowest-capacitance code at ff, 125 C started with a partial
  swing (0.2 to 1.6 V) that decayed over 12 ns to a static 0.87 V on every node; the bench read the decaying wave
  as 1.5-1.8 GHz.
- Cause: the 12 um starving pfets, at a |VGS| of about 1.1 V from their 3 um diode, ran in triode at the ring's
  mid-point: the pull-up was a resistor rather than a current source, and the stage gain at the static point fell
  below what a three-stage ring needs to start.
- Fix: starving pfets of 8 um and a vsp diode of 2 um (still 4:1): every code at the nine points swings rail to
  rail (scratch check of the last 2 ns of each run). Widening them instead (24 um) stopped the ring sooner.

## yl_ring: the band bank was not binary once its switch nodes were loaded
- Symptom: benches/dco.sp at tt put the smallest band overlap at the 7 -> 8 transition (4.2% at 27 C, 4.0% at
  -40 C) instead of band 0 -> 1; a scratch sweep of range 3 at tt, 27 C gave band steps of 3.3% (0 -> 1), 5.1%,
  3.1%, 7.1% (3 -> 4) and 8.6% (7 -> 8), over the 7% budget.
- Cause: an off bit's MIM stays in series with its switch node, 2 fF of estimated wire plus about 0.5 fF of
  junction per unit. That node is the same 2 fF for one unit as for eight, so the off state keeps 46% of b0's MIM
  but 22% of b3's: the effective weights were 1.4, 3.6, 8.1, 17.6 fF, not binary.
- Fix: b0..b2 use larger units (3.5, 2 x 3.1, 4 x 2.8 fF; b3 keeps 8 x 2.65 fF) so that on minus off is 2.1, 4.1,
  8.3, 16.5 fF. The same scratch sweep gives steps of 4.9, 5.1, 4.6, 5.1% and 4.6% at 7 -> 8.

## yl_gcnt: the first count bit toggled twice at ff
- Symptom: the tdc bench at ff (schematic) read c = 41 after c = 39 on a pulse that crossed the count edge once;
  from then on h had the wrong parity against c, and the decode took wrong turns near the count edge (torn = 128,
  parity_errors = 26). A scratch run of yl_gro and yl_gcnt alone at ff (40 pulses of 280 ps) counted right.
- Cause: in the toggle flip-flop ckb comes from ck through a gate, so both pass gates conduct for a gate's delay
  on each clock edge; the toggle loop (d = s through the master's pass gate, NAND and the slave's pass gate) is
  about as fast at ff, and now and then ran round twice.
- Fix: the toggle input is d = not q, two gates after s: the loop is about twice the overlap at ff. The run after
  the fix: see the report of the tdc bench at ff.

## The whole loop on transistors runs far over 30 minutes a corner
- Symptom: the first transistor loop deck (about 1,020 MOSFETs: TDC 597, divider 222, DCO and bias 116, kit edge
  cells 190) took 7.5 minutes for 240 ns at tt; 20 ns of it took 1,136 accepted time points, 3.6 Newton
  iterations a point and 8 ms an iteration (ngspice's rusage, KLU, on this 8-core machine with five other
  simulations running). A run to lock, 80 cycles and a step (about 3 us, 150,000 points at 50 points a DCO cycle)
  would take one to two hours.
- Cause: ngspice evaluates every MOSFET at every iteration, whatever its block is doing: the cost is points x
  iterations x MOSFETs x about 4 to 7 us, and the 1 GHz ring sets 50 points a nanosecond for the whole run. The
  plan's estimate (3 ms a point) assumed a few hundred devices.
- Fix: three measures. (1) The loop bench runs the specification's two runs in place of the whole run: a settling
  run with the oscillator and dividers behavioural, fitted at the corner (behav/yl_dcodiv_behav.spice; no 1 GHz
  node, so its step follows the TDC), and a run of every block on transistors started in lock from the settled
  codes, which shows the counts and the correction's sign and gives TIE, spur and power; the whole run stays as
  `make loop-full`, recorded. (2) Device budgets: the TDC and the divider were redesigned smaller (TSPC and C2MOS
  flip-flops where a static one did nothing more at these rates), and the logic's edge cells in the loop are
  kit inverters (inv_1) rather than buffers. (3) KLU, and the SPICE default trtol = 7 in place of the 1 that XSPICE
  sets; the 20 ps step bound stays.
- Also: d_cosim's Icarus shim serves one instance a process ("This VVP simulation has already run"), and a
  Verilator instance beside an Icarus one crashed ngspice: the behavioural stand-ins are XSPICE models, not Verilog.

## yl_ctrl: the bias was powered down until the MANUAL start
- Symptom: in the first transistor loop run the DCO drifted from 920 to 810 MHz over the first 100 ns, and the
  first divider edges came 6 ns late, saturating e for four readings.
- Cause: pd_o and ring_en_o were registered from the start pulse, so from reset to the start edge (11 ns) the bias
  was off and the DAC's filtered gate restarted from zero.
- Fix: pd_o = not en_i and ring_en_o = en_i: the bias and ring run while the IP is enabled (the enable register is a
  flip-flop clocked on clk rising); tb/yl_ctrl_tb.sv (now tb/yl_core_tb.sv) checks them after reset.

## benches/dco.sp: a crossing just after the measure's td read up to one time step early
- Symptom: tests/test_dco_measure.py (a behavioural DCO of known frequency) read 1511.6 MHz for 1525.5 MHz
  (-0.9%) when the time step was 1/31 of the period, and 1525.5 MHz when it was 1/500.
- Cause: ngspice's `meas ... when v(out)=x rise=1 td=T` returned 2.603 ns for a crossing at 2.622 ns when T
  (2.608 ns) fell in the step before the crossing: the interpolation started from the sample before td.
- Fix: the bench sets td half an expected cycle after the settling time and measures from the second rising
  crossing after it. The nine-point run of the final DCO (build/signoff/dco_final) was made before this fix; its
  frequencies may read up to one time step (1/50 of a cycle) per 3 cycles low, about 0.7%.
- Fix tried and withdrawn: d = not q (two gates after s) made it worse: the tdc bench at tt then lost the parity of
  h against c 35 times (mean16_err_ps = 32). yl_gcnt is back to d = s, which read clean at tt and ss; the ff
  double toggle is open. Next step: non-overlapping ck and ckb for each toggle flip-flop (ckb through an always-on
  pass gate beside ck's inverter, as yl_gro makes g and gb), checked at ff before the bench.

## The TDC redesigned within 280 MOSFETs (yl_pfd, yl_gro, yl_gcnt)
- Symptom: the first TDC (597 MOSFETs, static flip-flops throughout) made the loop deck too slow to run, counted
  a turn twice at ff (its flip-flop's clock phases overlapped for one gate delay), and gave st 2.35 ns after en
  at ff.
- Cause: static flip-flops with keepers where the latches hold for under 20 ns; an xor for en that swallowed
  short pulses at ss.
- Fix: TSPC count bits, pulse latches of a clocked inverter and an inverter, an RC one-shot for st, en = UP or DN;
  275 MOSFETs. The entries below are from that redesign; its scratch runs (ngspice directly, a copy of
  benches/tdc.sp with the corner's models) are summarised at the end.

## yl_gcnt: a TSPC count bit read 8 turns where about 3 had passed
- Symptom: scratch run of yl_tdc at tt (schematic): after a 1.17 ns pulse the latched count read 8 where about 3
  turns had passed; the count bits' z nodes sat at 0.3 to 0.8 V between pulses.
- Cause: the first count bit had its stage-1 pull-down ordered with the data device (gate z) next to x: when z rose,
  x shared its charge with the 2 fF stack joint below and fell to 1.2 V, and stage 2 then drifted up; stage 3 had
  the same order. With ripple clocks of about 80 ps edges, y's clear and x's pull-down also raced the clock's
  other stage.
- Fix: in every TSPC stage the clocked device sits next to the dynamic node (a joint can't share charge with it
  while it holds); x's pull-down and y's clear have long channels (L = 0.5 and 1 um; 0.3 and 0.5 um for bit 0 and
  h, whose clocks come from Schmitt stages), so they move only after the clock has crossed. Re-run: reset_errors
  = 0, torn = 0 at tt and ss.

## yl_gro: the ring ran 4 states when rst fell
- Symptom: scratch run at tt: after rst fell (en = 0) n0 fell 0.4 ns later, so the ring left the reset state s = 4
  for s = 8 just as the counter was released: the first reading's count and h disagreed.
- Cause: stage 4's pull-up cut (the reset device) let go at once, while the gating nor and its three inverters
  took about 0.3 ns to turn the ring's switches off: stage 4, pending in s = 4, ran.
- Fix: stage 4's reset devices take rst through 0.35 x 80 um of res_high_po into their 27 fF of gate (about 2 ns):
  the ring is gated off before stage 4's pull-up returns. No MOSFET added.

## yl_pfd: the st one-shot came 5.6 ns after en fell, not 3.3
- Symptom: scratch run at tt: st rose 5.6 ns after en fell and lasted 2.5 ns.
- Cause: the RC was estimated from 0.93 kohm/um of res_high_po_0p35 and the inverter's threshold at vddd / 2;
  the delay came out 1.7 times the estimate.
- Fix: resistors cut to 64 and 70 um: st 3.65 ns after en at tt, 4.3 at ss, 3.0 at ff, 1.4 to 1.6 ns long.

## yl_pfd: en = UP xor DN never reached the ring below a 110 ps interval at ss
- Symptom: scratch run at ss: intervals of 110 ps and less (en up to 157 ps at the PFD) left the ring where it was
  (g never rose); at ff the limit was 70 ps. A stronger gating nor (8 um on en) moved the limit to 150 ps at ss,
  because the AOI22 that made en could not drive it.
- Cause: the gating path (nor, two inverters, then 60 fF on g and 130 fF on gb) eats pulses shorter than about
  170 ps at ss; xor ends en at the later edge, so en is only the interval plus one gate.
- Fix: en = UP or DN (a nor and a 2/4 um driver, 6 devices where the xor took 8): en lasts until both flip-flops
  are reset, the interval plus about 400 ps at ss, 250 ps at ff. Every interval down to 0 ps (both signs) now
  turns the ring at ss and ff. The cost: a fixed gating offset of about 6 to 8 states (the bench's offset_states),
  so the loop's PHOFF must exceed it (about offset + 4) for the lock pulse to stay one-signed.

## yl_pfd: the sign read 1 for div first by 100 ps at ss
- Symptom: scratch run at ss: intervals of -100 and -70 ps gave sign = 1.
- Cause: hold time of the sign TSPC flip-flop: up rose 100 ps after its clock dn and pulled stage 1 down before
  stage 2 (minimum devices) had evaluated.
- Fix: stage 2 at 1 um, stage 1's data pull-down at L = 0.5 um: sign right down to -10 ps at ss and ff.

### Runs behind the figures of the TDC redesign (schematic, ngspice 45 directly, one thread; not yet under signoff)
- tdc bench: benches/tdc.sp copied with the lean leaves included and the corner's .lib, .temp and vdd
  (a scratch script), figures from benches/tdc_post.py run in that folder, unchanged. 141 cycles, about
  7.7 minutes a corner (464 s tt, 465 s ss, 498 s ff, two runs at once on the shared machine).
- resets: scratch decks (not committed), 36 cycles, 7 resets from earlier ring states plus power-up, tt, ss, ff.
- shortest pulse: scratch decks (not committed), intervals 200 down to 0 ps and -150 to -10 ps, tt, ss, ff.

## yl_divn: the static counter cost the loop's run time
- Symptom: yl_divn had 202 MOSFETs (flattened), a third of the roughly 600 that the transistor loop's 30 minutes a
  corner allow (the loop's wall time goes as the MOSFET count).
- Cause: static master-slave flip-flops of 20 to 22 devices each (six of them), a 4-bit down counter with a parallel
  load (an and-or-invert mux a bit) and clock inverters for two phases.
- Fix: a ripple up-counter of four TSPC toggles (12 devices each with the reset), cleared to u = 2 through a
  registered terminal flag D = (u has every 1 of m), which needs no load mux; a second TSPC flop times out with
  r_next = D + r cr. 98 MOSFETs; benches/div.sp passes at tt, ss and ff at both temperature ends, clk to out
  0.37 ns at tt (was 0.41), yl_div 0.14 mW at 1 GHz tt (was 0.31).

## yl_divn: a terminal flag from one AOI2222 rose too late at 1 GHz
- Symptom: scratch run of yl_div at tt, 2 GHz DCO: no out edge; the flag reached 1.27 V by the clk edge, and
  rose only about 0.3 ns after the ripple settled.
- Cause: nor(!u0 m0, !u1 m1, !u2 m2, !u3 m3) as one gate has a pull-up of four series pairs of parallel pfets,
  with the pairs' junctions on every inner node.
- Fix: two AOI22 (2-stacks) and the nand of their outputs in stage 1 of flop cr. With faster ripple stages
  the worst case (M = 8, a 4-bit ripple) counts right to 2.5 GHz at tt and 1.92 GHz at ss -40 C (scratch).

## yl_divn: charge sharing into a TSPC stage-1 node gave an early out edge
- Symptom: benches/div.sp at ff, 125 C: first_edge_ok = 0; in the 1 GHz runs with M = 6 and 10, out rose
  one DCO cycle early (first delay -0.71 ns): r crept up while clk was high.
- Cause: in flops cr and r the clock pfet of stage 1 sat at the supply, above the logic's pfets. When D rose
  while clk was high, the logic pfet joined the charged inner node to x, which rose to 0.74 V and partly
  discharged y through the evaluate nfet.
- Fix: the clock pfet sits next to x in both flops, as in the toggles and yl_div2.

## yl_divn: a TSPC output that stays 1 dips on every clk edge
- Symptom: scratch run at ff, 125 C, 500 MHz DCO, M = 10: the count went 9, 2 instead of 9, 10. crb (the
  counter's reset line, 1 while counting) dipped to 1.2 V on each clk edge; bit 3's floating stage-1 node rose
  through the reset pfets, and bit 3 flipped.
- Cause: y is precharged while clk is low, so on a clk edge that keeps z = 1 the clocked pull-down of z conducts
  until y has discharged. Smaller pull-down nfets only made the dip smaller (0.3 V).
- Fix: flop cr precharges y only when x = 0 or crb = 0. With x = 0 alone, y floated high while crb = 0 and leaked
  through the clock nfet, and crb crept to 0.9 V within 2.5 ns at a 400 MHz DCO (scratch); the crb term keeps y
  static there. Flop r keeps the plain stage with minimum pull-down nfets: its one dip a period (r to 1.3 V at
  ff 125 C) moves out by under 40 mV. The same runs count right down to a 286 MHz DCO at ff 125 C.

## The restart: the PFD read an early first divider edge as a late one
- Symptom: in the transistor run started from the settled codes (tt, schematic), the dividers' first edge came
  1.4 ns before the reference edge, e sat at +64 for 16 cycles, the fine code ran from 78 to 117 and back to 63:
  an acquisition, not a start in lock. The settling run's behavioural divider counted one edge too many at its
  release and did the same.
- Cause: while the dividers were held, the PFD's UP flip-flop stayed set from a reference edge; the first divider
  edge reset it, the next reference edge set it again, and from then on the PFD read every divider edge as 18.6 ns
  late (the tri-state PFD keeps the order it first saw). The restart puts the first divider edge within a DCO period
  of the next reference edge (2 M - 1 DCO edges after a release just after a reference edge), on either side.
- Fix: yl_pfd takes the TDC's rst (rp = up and dn, or rst), and yl_ctrl releases the dividers first (k0+2.5, a
  reference edge) and the TDC half a cycle later (k0+3): the PFD meets the first divider edge from its reset state and
  reads the pair in their true order. The behavioural divider now counts only from a flip-flop armed by rst's fall
  and taken on the oscillator's rising edge. tb/yl_ctrl_tb.sv (now tb/yl_core_tb.sv) checks the new order.

## The loop bench's DCO characterisation missed the slowest codes at ss
- Symptom: the CI run's loop bench at ss stopped in dco_char_ranges: "measure tb when(WHEN): out of interval".
- Cause: each code ran 40 ns and the frequency was read over edges 3 to 11; range 0, band 15 runs near 255 MHz at ss,
  125 C, whose 11th edge comes after 40 ns.
- Fix: 50 ns runs and edges 3 to 9 (down to about 200 MHz).

## The tdc bench read the ring in a cycle with no strobe
- Symptom: after the PFD took the TDC's rst, the CI run's tdc bench stopped at its power-up cycle: "ph = [0, 0, 0, 0,
  0, 0, 0] is not a state of the ring".
- Cause: the bench expected the latched reset state in each cycle under rst; with the PFD cleared by rst there is no
  pulse and no strobe in such a cycle, so the pulse latches keep what they held (nothing, at power-up).
- Fix: benches/tdc_post.py takes a cycle under rst as the reset state (s = 4, c = 0, h = 0) without decoding it, as
  the logic discards its reading, and judges the reset by the readings after it (reset_errors); st is required in
  every other cycle.

## Closed: the DCO ran 3% fast after the restart in the transistor run
- Found since (the review's R9 and this list's later entries): a change of range at the start kicked the DAC's filtered
  bias. See "The transistor run's DCO ran 3% fast after the restart (the review's R9)" and the yl_idac R9 entry below.

## Closed: the TDC tears and bubbles under mismatch
- Found since: see the yl_gro and yl_gcnt entries of the mismatch repair below (R10, R11).

## yl_decap: the supply network resonated inside the DCO band (R13)
- Symptom: benches/supply.sp (ac, 10 MHz to 2 GHz, the whole yl_analog at its operating point behind 1 nH + 1 ohm
  on vdda, vddd and the shared vss) with 10 pF of bare MIM on each supply, scratch run at tt, schematic: the
  supplies resonated at 884 MHz (Q 4.9, both supplies together against the vss pin) and 1.52 GHz (Q 7.4, one
  against the other); |Z| between vdda and vss 24 ohm at 1.0 GHz, 45 ohm at the peak; vddd's current reached the
  ring's vdda - vss at 32 ohm at 1.0 GHz through the shared vss pin. yl_analog gave vddd 10 pF, the benches 5 pF.
- Cause: 10 pF against 2 nH of loop inductance (supply pin + vss pin) resonates near 1.1 GHz, and only the
  package's 2 ohm damps it (Q = sqrt(L/C) / R = 7); vddd's decoupling on the same vss pin splits it into two modes.
  A resonance below 0.5 GHz needs more than 50 pF on each supply.
- Fix: yl_decap is 80 pF on each supply (yl_analog passes c_pf = 80 to both instances), a quarter bare and three
  quarters as 1.265 pF units each with its own 5.73 x 1.22 um res_high_po (142 ohm, 180 ps; 3 ohm for the 60 pF
  bank, near sqrt(2 nH / 80 pF) = 5 ohm). Area: 63 units of 25 x 25 um a supply, about 215 x 215 um of metal 3/4
  each, 0.09 mm2 for both, against the 150 x 100 um IP (over the logic or beside it). supply bench, schematic:
  resonance 336 MHz, Q 0.67 at tt; 331 MHz, Q 0.52 at ss; 349 MHz, Q 0.85 at ff; none in 0.5-1.2 GHz; |Z| at
  1.0 GHz 3.5 / 3.6 / 3.6 ohm, at 50 MHz 2.1 ohm (the package's resistance: more MIM does not move it); vddd to
  vdda 0.66 ohm at 1.0 GHz; on-chip capacitance 83 / 92 / 74 pF on vdda (the blocks add about 3 pF at tt). Rows
  own_supply_q, own_supply_c_vdda, own_supply_c_vddd. A second vss pin was not needed. The div, obuf, bias and supply
  benches use this network; the dco, idac and tdc benches still had 10 / 5 pF and no vss pin when this was
  written. |Z| between each supply and vss at tt, schematic (ohm):

  | f (MHz) | vdda, 10 pF bare | vdda, 80 pF damped | vddd, before | vddd, after | vddd current to vdda - vss, before | after |
  |---|---|---|---|---|---|---|
  | 50 | 2.1 | 2.1 | 2.1 | 2.1 | 1.1 | 1.1 |
  | 200 | 3.3 | 4.0 | 3.4 | 4.0 | 1.7 | 2.3 |
  | 335 | 5.3 | 5.7 | 5.3 | 5.7 | 2.8 | 4.2 |
  | 500 | 8.9 | 4.8 | 9.0 | 4.8 | 5.3 | 3.4 |
  | 700 | 19.1 | 4.6 | 19.3 | 4.6 | 13.8 | 1.8 |
  | 884 | 44.8 | 3.9 | 46.0 | 3.9 | 43.9 | 0.9 |
  | 1000 | 24.4 | 3.5 | 25.6 | 3.5 | 32.3 | 0.7 |
  | 1200 | 6.9 | 3.1 | 7.5 | 3.1 | 22.0 | 0.4 |
  | 1520 | 41.4 | 2.7 | 38.1 | 2.7 | 41.3 | 0.2 |
  | 2000 | 14.1 | 2.3 | 13.5 | 2.3 | 4.5 | 0.1 |

- Found on the way: the kit's fixed-width wrapper sky130_fd_pr__res_high_po_5p73 with m = 47 reads 3.0 ohm at the
  operating point but 142 ohm (m dropped) in ngspice-45's ac analysis; the base res_high_po with w = 5.73 and m
  reads 3.0 ohm in both. yl_decap uses the base device.

## benches/obuf.sp: the ring's output stage in the bench was not the ring's
- Symptom: the obuf bench drove yl_obuf from one inverter of 1 / 2 um (nfet_01v8), where yl_ring's out comes from
  two inverters (1.2 / 0.6 um, then 4 / 2 um, nfet_01v8_lvt); the div bench drove clk from an ideal source.
- Cause: the bench's copy was written before the ring's output stage was sized.
- Fix: both benches drive clk through a copy of yl_ring's two output inverters on vdda with their node loads, and
  load it with yl_div, yl_obuf and the level's 40 um of wire; the divider's output and the reference buffer load a
  yl_pfd (held in reset). obuf bench at tt, schematic: duty 52.5 / 52.0 / 51.3 % at -40 / 27 / 125 C (ring stage
  50.6-51.6 %); div bench at tt: every count and first-edge check met at 2.0 and 1.0 GHz, delay 0.377 ns.
- Open: the copy is fed a 50 % source where the ring's y2 is not 50 %. Scratch runs of yl_obuf driven by yl_dco
  itself (bias, DAC and ring, the loop's 1.0 GHz code, package and decoupling; 30 ns from the operating point with
  en rising at 0.5 ns; schematic): tt (range 2, band 5, fine 79; 982-1014 MHz) ring out 45.1 / 45.6 / 46.2 %,
  clk_out 46.1 / 46.5 / 46.9 % at -40 / 27 / 125 C; ff (range 1, band 7, fine 54; 1004-1014 MHz) clk_out 47.8 /
  48.2 / 48.6 %; ss not run (no 1.0 GHz code known). The source-driven bench reads 5.5 points high at tt; the row
  should be read from the ring itself. A run takes about 40 s at tt and 10 minutes at ff -40 C, where the
  operating point fails and ngspice falls back to a transient one.

## The transistor run's DCO ran 3% fast after the restart (the review's R9)
- Symptom: the loop bench's transistor run at tt (commit 6df5c94) measured the ring at 997.5 MHz over 20-40 ns and
  1027.9 MHz over 60-80 ns, relaxing over about 300 ns; the last 8 of 22 cycles counted 158 output edges, not 160.
- Cause (found by the review's two probed runs of the loop deck): the logic's reset codes (range 0, band 8) were
  in force at the operating point and the MANUAL presets came at the start edge near 11 ns. The change of range
  took yl_idac's range segments from triode (drain at vss when switched out) to saturation, and their channel
  charge and Cgd moved the filtered bias vbf from 631.9 to 637.3 mV, which relaxes with 100 kohm x 5 pF.
- Fix, logic: yl_ctrl takes manual_i; in MANUAL, while IDLE, the codes follow the preset ports, so the preset
  codes are in force from reset on (at the operating point), and the start loads the same values: no code changes
  when the loop starts (tb/yl_ctrl_tb.sv, part 3; now tb/yl_core_tb.sv). The transistor run now starts in lock from the settled codes
  with the dividers and TDC released in its first three reference cycles, and nothing restarts after that.
- Found on the way (scratch runs of the loop deck, tt and ff): d_cosim's outputs are 0 at the operating point, not
  the logic's reset values: an op of the deck reads every code net, ring_en and tdc_rst at 0 V. So even with the
  presets as the reset values, the transistor run from an operating point started at range 0 and switched to
  range 2 in its first picoseconds: the ring ran at 1025 MHz at fine 73 over cycles 1 to 6 and the frequency at a
  given code then fell by about 2% over the 1.2 us run (the integrator's code rose from 47 to 68 at a constant
  999 MHz); the run started 1.1 ns early, e sat at -64 for 9 cycles and the last 40 cycles read |e| up to 32 LSB
  and 798 output edges of 800 (locked = 0; transistor run at tt, schematic, first leaves). The transistor run now
  starts from stated initial conditions (next entry), the code nets at the preset's levels.
- Fix, circuit: see the yl_idac entry on the range segments (every RANGE or BAND step of the calibration would
  otherwise do the same).

## The loop's DCO characterisation read the ring before it settled (the review's R12)
- Symptom: at ss the transistor DCO ran at 1015 MHz at the fine code where the characterisation put 1000 MHz
  (44 fine LSB at ss's 0.34 MHz a LSB); at tt the short runs put fine 66 at 988.3 MHz where the loop-condition
  run measures 992.8 MHz (-0.45%; scratch run of benches/loop.py, tt, schematic).
- Cause: the characterisation read edges 3 to 9 of a 50 ns run from the operating point, on ideal supplies with the
  divider held: the ring's first cycles after the operating point and a DAC that settles for about 60 ns.
- Fix: the range and band still come from short runs (34 ns, edges 2 to 6: a choice, not a frequency the loop
  uses); the fine code and K_DCO come from two runs in loop conditions, 12 fine LSB either side of the estimate:
  the package (1 nH + 1 ohm a pin) and the product's decoupling, the code in force from the operating point, the
  divider running into a PFD-like load, read over 100 cycles from 60 ns on. The first and second halves of that
  window differ by 0.011% at tt (printed as char_drift_pct); the bench prints the short runs' error as
  char_short_error_pct.

## The whole transistor deck's operating point does not converge at ff, -40 C
- Symptom: the loop deck's transient at ff: dynamic and true gmin stepping and source stepping fail, then
  ngspice's transient operating point runs past the bench's time (the review's CI run, and again in this
  session's scratch runs with the preset codes in force from reset).
- What was tried (scratch runs at ff, one each): without KLU; rshunt = 1e12; itl1 = 1000 with 50 gmin and source
  steps; .nodeset of every node from the same deck's operating point at 27 C (which converges through true gmin
  stepping); .ic holding every bias, DAC and ring node at its value from a loop-condition run: all fail. Removing
  one block at a time left floating inputs and proved nothing. The cause is not found: it lies outside the bias,
  DAC and ring (holding those did not help), in the TDC, dividers, reference buffer or the logic's edge cells,
  whose dynamic nodes have almost no DC path at -40 C. The loop-condition characterisation deck (bias, DAC, ring,
  divider, output buffer, package and decoupling) showed the same at ff for one code of two (fine 43) while its
  divider ran, and converged at once with the divider held in reset: a free-running TSPC divider has no DC state.
  That deck now holds the divider through the operating point and releases it at 5 ns.
- Fix (a stated start, at every corner): the transistor run starts with uic from stated initial conditions: every
  node of the bias, DAC, ring and decoupling and the supplies as the loop-condition characterisation run at the same
  corner left them (that run's operating point converges), the code nets at the preset's levels; every other node
  starts at 0 V and settles under the logic's reset (dividers, PFD, gated ring and counter held) within the first
  nanoseconds, long before the dividers are released. The first picoseconds jump (vss swings by 1.5 V for about 100 ps) and
  vbf - vss then sits within 0.2 mV of the characterisation run's value; the ring ran at 1000.6 MHz over 5-30 ns
  where the characterisation predicts 1000.3 MHz (ff, scratch run, 30 ns).

## The transistor run started its logic on start-up glitches
- Symptom: the transistor run from its stated start (tt, scratch run, first leaves) read its first valid e at the
  reference edge near 61 ns, before the bench's reference shift at 87 ns, and the dividers ran from 2 ns on: e
  started at -28, the run read 160 ps p-p of TIE over its last 40 cycles, still on the integrator's tail.
- Cause: from uic every node moves in the first picoseconds (vss swings by 1.5 V for about 100 ps); the clk bridge
  saw edges there, which yl_cosim counted towards its start, and the divider's rst net started at 0 V.
- Fix: yl_cosim takes +release= (ps): the transistor run holds the logic in reset for 5 ns and counts clk edges only
  after it; the stated start also sets the logic's control nets (div_rst, tdc_rst, ring_en, pd, M) to their reset
  levels.

## yl_idac: a range change kicked the filtered bias (R9)
- Symptom: range 0 -> 2 lifted vbf by 5.2 mV for the whole run (scratch probe, tt, schematic).
- Cause: the switched segments left triode and dumped their channel charge into vbf; the steps of vpr and vpf also
  reached vbf through the always-on segments' drains (a dummy-diode fix tried first left -0.17 mV, 0.12 % in f).
- Fix: every segment conducts under a cascode (vcas about 0.83 V); make-before-break pairs steer it into vpr or vpf
  or into vdda; r0 and r1 are decoded on vdda. vbf now dips 0.4 mV and is back within 0.01 mV by 180 ns. idac bench
  (own rows own_idac_range_settle and own_idac_band_settle, 200 ns, the sequencer's wait): range 0 -> 2 and 2 -> 3
  within 0.1 % after 44.1 ns at tt and 48.2 ns at ss; at ff the 2 -> 3 step is still 0.11 % off at 120 ns (open).

## yl_idac: slow fine steps and compressed top bits (R14)
- Symptom: fine-step settling 3.9 / 5.7 / 2.6 ns at tt / ss / ff; at range 3 bit 6's drain sat at 1.63 V (its source
  in triode): the top bits compressed, and at ss the loop's code sat on a fine curve far from linear (fine 29:
  979 MHz, 60: 1005 MHz, 84: 1009 MHz, 127: 1036 MHz; loop bench's transistor run at ss, session run, first DAC).
- Cause: 0.42 um steering switches for up to 43 uA; dumping into vss put each bit's drain 0.2 to 0.3 V from its
  steered state, so every toggle moved it; the 1:4 diode gave vsn too little gm.
- Fix: switches sized at 13 uA/um; the dump goes into vsd, a copy of the vsn diode that also carries a copy of the
  base current; cross-coupled NOR drivers on vdda (one gate of each pair always under 0.08 V: make-before-break, f
  and fb from one supply); 1:2 diodes; 1/2 um fine units. Settling 1.37 / 2.36 / 1.12 ns (idac bench, session runs).
- Attempts on what stays open: own_idac_settle at ss: (1) sized switches, vsd dump, 1:2 diodes: 2.86 ns (scratch,
  ideal bias); (2) 1/2 um fine units: 2.31 ns; (3) the vsp branch at 1:1: no gain, not kept. The second cycle
  after the step is about 1.06 ps off against a 1.18 ps band; the ring's own drift takes half of it.
  own_dco_fine_span at ss, 125 C: (1) 11.08 % as first sized; (2) fine reference currents 6 / 11 / 27 / 75 units:
  12.36 %; (3) 6 / 11 / 29 / 75 units: 12.37 %; at range 3, fine 127 the bit-6 source has no headroom left.
  own_dco_fine_lsb: 0.16 to 0.22 %; 127 x 0.1 % = 12.7 % leaves 0.2 % for the span's spread and the curve's bend, and
  the steepest step is about 1.4 x the mean: out of reach as the budget is written.
- Headroom at range 3, fine 127 (operating point; V_SD / V_dsat in V): bit-6 source 0.318 / 0.317 at ss, 0.511 /
  0.261 at tt, 0.660 / 0.218 at ff, -40 C; base pfet 0.394 / 0.361, 0.610 / 0.307, 0.802 / 0.264; range segment
  V_DS / V_dsat 0.213 / 0.107, 0.164 / 0.083, 0.131 / 0.065; drop across bit 6's switch 71, 95, 137 mV.

## yl_ring: an off band bit's switch node floated and the ring's frequency crept
- Symptom: the idac bench gave no band_settle_ns at ss (band 8 -> 4 at range 2: f stayed 0.13 % low while the DAC's
  nodes matched the reference); a constant-code scratch run at tt (range 2, band 4, fine 64, schematic) rose
  +0.19 % in f over 0.9 us, the off node c03 from a mean of 230 to 353 mV (its minimum from -429 to -289 mV).
- Cause: an off bit's switch node had only junctions on it. It swings 1.4 V through its MIM, the switch's drain
  junction rectified the negative peaks, and only the off switch's leakage opposed it: the node reached its level
  over microseconds, and the ring's f followed.
- Fix: a tie on each switch node (lvt 0.42 / 0.5 um to vss, gate on vt from a 0.42 / 5 um pfet held on into four tie
  units, 2.3 uA at tt): it sinks about 0.5 uA above 0.1 V and clamps the node at -0.1 V from below. Scratch runs: f
  moves -0.001 % (tt) and -0.0004 % (ss, 125 C) from 0.1 to 0.92 us; band_settle_ns 12.8 ns at ss (idac bench);
  band steps 2.8 to 6.8 % at tt, -40 / 27 / 125 C (dco bench). The DAC's fine-step settling at ss went from 2.31 to
  2.40 ns (A/B scratch runs).

## yl_gro: a torn count under mismatch (R11)
- Symptom: fixed-seed sample 4 at tt tore 45 readings in a session probe (the CI run's sample 4: 112).
- Cause (probed): at reading 139 the ring stopped with n0 at 0.89 V; the plain inverter on it let tapb creep from 1.6
  to 0.75 V over 6 ns, and tap crossed yl_gcnt's Schmitt threshold 0.7 ns after st opened: the count was latched
  mid-ripple.
- Fix: a minimum Schmitt stage on n0 drives tap, and tapb = not tap (taps gated with the ring, tried first, were too
  slow to follow a half-turn at ss and missed every other turn). Torn readings 0 in all 16 samples of both seed
  sets.

## yl_gro: stage 4 differed from the others (R10)
- Cause (read in the review): stage 4's pull-up ran through two series 16 um pfets whose joints carried about 4 x a
  normal stage's junction, charged to vddd while n4 was low and dumped into the held n4 before st.
- Fix: all seven stages alike; rst turns the ring off and sets each node to its reset state through one minimum
  device; stage 4's pfets and its RC delay are gone. The bubble of samples 3 and 6 was not reproduced in the session's
  probes (they ran clean, 2.13 and 2.56 ps), so this fix follows the review's reading, not a probed run.

## yl_gcnt: count bits held by leakage and racing their clear (R11)
- Fix: bits 1 to 5 are static master-slave flip-flops with their own clock buffers and weak keepers (L = 1 um); the
  first try (d = s, L = 0.5 um keepers) counted nothing: a keeper fight, and the loop ran round during the clock
  overlap. The counter counts 0 to 8 right at tt, ss and ff in scratch unit runs; torn and reset_errors are 0 at ss
  and ff (own rows, now at both corners).

## benches/tdc.sp: over CI's budget
- Symptom: 8 minutes a run at ss (about 460 CPU-s; 236 points a reference cycle), 9 runs in CI.
- Cause: the 200 ps maximum step and the ringing of the 1 nH supply after every edge.
- Fix: the supply behind 1 ohm and the IP's decoupling (no 1 nH: the row is no supply test), a 500 ps maximum step:
  118 points a cycle, 4 min 52 s at ss with the new leaves (271 CPU-s), 2 x 16 trim readings added (R15). A 1 ns step
  was tried and rejected: st's timing scattered by 0.3 ns.

## benches/tdc_post.py: the row's figure was a local fit (R15)
- Symptom: offset and gain were fitted to the sweep's own 8 points, so 3.2 ps at ss was the residual of a local fit;
  the step fitted there (82.8 ps) differed from the long-pulse step (66 ps).
- Fix: mean16_err_ps (the row's figure) is now trimmed from two other intervals, 60 and 460 ps, 16 readings each;
  the local fit is printed as mean16_err_local_ps. At ss, session run with the new leaves: 10.30 ps (local fit
  6.86 ps), lsb_lock_ps 66.0; tt 4.67, ff 4.93 ps; the first leaves read 19.8 ps at ss by the new trim.

## The settling run's operating point failed with the damped decoupling
- Symptom: the CI run of commit 864c21d: the loop bench's settling run stopped at tt ("Transient op failed,
  timestep too small", trouble at a dac_bridge output) and at ff it sat in ngspice's transient operating point for
  over 20 minutes (stopped by the session); ss converged.
- What was run: the tt settling deck's operating point alone: with both decoupling cells it fails; without them it
  converges by true gmin stepping; with vddd's alone it converges (scratch runs, tt).
- Fix: the settling run has no decoupling: its vdda feeds nothing (the oscillator is behavioural) and its figure is
  lock and the settled codes, not a supply effect; the transistor run, which starts from stated initial conditions,
  keeps the product's network. Why the damped cells hurt the operating point is not found.

## The settling run's count read a locked loop as not locked
- Symptom: the CI run at ss: the settling run locked at cycle 43 and ran 16 cycles more, and the bench printed
  settle_locked = 0 with 54 divider edges counted.
- Cause: with the hold cut from 40 to 16 cycles, the 64-cycle count window (cut to the run's length, 57 cycles)
  reached back into the restart, whose dividers are held: the missing edges were those cycles'.
- Fix: the count covers the 32 cycles that the lock detector judged before it rose and the cycles after it, at most
  64 (tests/test_loop_figures.py, the restart case).

## The transistor run at ff started off its frequency, and the settling run cost a third of the bench
- Symptom: the loop bench at ff (session run of commit 4be34f6): the transistor run's first reading was +8 LSB
  (stated 5) and its last 40 cycles read |e| up to 8: the divider's place fell from 424 to 132 ps over 45 cycles
  at an almost constant fine code 87, not in lock (locked = 0). At tt and ss it locked, with TIE 94.6 and 214.7 ps.
- What was read (the run's raw file): the settling run had locked at fine 85.0 (the mean of 16 settled cycles),
  but the transistor run needed about 86.8 (its window's mean): a preset 1.8 fine LSB low. With Kp = 0.227 at ff a
  frequency error of 1.5 LSB holds e near 1.5 / 0.227 = 6.6 LSB until the integrator takes it up with Kp / Ki = 25
  cycles, which is the slow, nearly linear fall seen. The loop-condition runs put the code for 1.0 GHz at 86.23
  (tt 61.31, ss 71.77) where the transistor runs needed about 86.5 to 86.8 (tt 60.8, ss 71.4): the behavioural
  fit added an error of its own at ff. The settled place was also off by up to 2 LSB (ss: 285 ps settled, about
  225 ps in the transistor run's lock).
- Fix (benches/loop.py): the transistor run starts from the characterisation itself: the fine code for 1.0 GHz
  with its fraction (the integrator's preset) from the two loop-condition runs, and the locked interval from
  tdc_char, which now reads yl_tdc at two intervals near the locked one (about 0.2 and 1.2 ns at the TDC's inputs,
  4 pulses each, the intervals measured at the TDC's inputs where the reference shift reads them): the interval at
  which the mean reading D equals PHOFF, and the LSB there (R15: G near the locked pulse length). The stated error
  is 4 LSB and the run 56 cycles, 9 readings before the 40-cycle window; a first reading of |e| >= 3 must move the
  fine code's mean over four readings to its side of the preset. The settling run stays as `make loop-settle`
  (not in CI). Session runs (schematic; at tt and ff tdc_char still read 1.37 and 2.37 ns at the TDC's inputs,
  at ss 0.19 and 1.19 ns): ff locked, first reading +5, every reading in the window within 2 LSB, TIE 48.7 ps; tt
  locked, first reading +2, TIE 70.0 ps; ss locked, first reading +3, TIE 89.3 ps; each bench 26 to 34 minutes of
  wall time where it took 49 to 63. The locked intervals from tdc_char (tt 145, ss 224, ff 96 ps) agree with the
  transistor runs' places at e = 0 within about 1 LSB.
- Left: the preset still differs from what the transistor run needs by 0.4 to 0.5 fine LSB (tt low, ff high), which
  the integrator takes up over the window and which sets most of tt's TIE; the cause is not found.

## benches/div.sp, obuf.sp, idac.sp: over CI's budget
- Symptom: div took 7 CPU-minutes a corner in CI (scratch: 276 s at tt, 283 s at ff); idac 2 to 3, obuf about 1 (x 9).
- Cause, div (rusage by run, time steps from a raw file): after each clk edge vss, vddd and vdda rang together at
  about 45 GHz (up to 20 mV): the clk source (standing in for the ring node) and clk_out's 50 fF sat on ground, so
  their edge currents closed through the three pins' 1 nH, a mode the die does not have. It forced 3 ps steps and a
  quarter of them rejected (1 GHz, M = 6: 10,736 points; with both on vss 4,865, 13 rejected). Runs also lasted 5 to
  26 ns past the counting window.
- Fix, div: source and load on vss (the loop bench's load already was); each run stops two or more clk periods after
  its window (long enough that a divider by 2 M + 2 reads count_ok = 0; a window outside the run fails the count);
  20 ps maximum step in all five runs. CPU-s before / after (scratch, schematic): tt 276 / 110 (signoff sim 101), ff
  283 / 114, ss - / 104. Flags all 1 as before; f_fast_ghz within 0.01%; delay_ns 0.3767 / 0.3754 (tt), 0.2971 /
  0.2979 (ff), 0.3735 with a 10 ps step; delay_spread_ps 0.07 / 0.01 (tt), 0.95 / 0.02 (ff): the ringing's; power_mw
  within 0.15%.
- Fix, obuf: refbuf_power_uw averaged 25.5 to 43 ns (the run's end: ngspice cut the window silently), not its 20 ns
  cycle: 6.18 uW at tt 27 C for 5.32. Now 46 ns, a window outside the run voids the figure, 10 ps maximum step (was
  5): iterations 39.1k / 33.8k at tt 27 C; duty within 0.01 points, edges up to 1 ps slower, powers within 0.2% (tt
  27 C, ff -40 C). Its source and load stay on ground: on vss the transient operating point had not finished in 2 min.
- idac: every run is bound by its maximum step; nothing cut (shorter range runs would cover less of the sequencer's
  200 ns). Its header described an older reference run: corrected.
- Open then (fixed: next entry), idac at ff: range 2 -> 3 reads 0.11% off at 120 ns, so range_settle_ns and
  band_settle_ns print nothing.
  Probe (ff, -40 C, step and reference 200 ns at 32 ps): from 84 ns on the step's frequency sits 0.11% below the
  reference's, constant to 200 ns, with vbf, vsn, vsp, vcas, vpr, vpf, vbn and vdda equal within 0.1 mV and still.
  It is the integration: the step run's time steps locked to its cycle (20 points, period 578.52 ps every cycle),
  the reference's drifted through it (20 or 21 points, 576.7 to 579.2 ps, mean 577.89). 32 ps is 1/18 of the cycle
  at ff; the read needs a finer step there, or one that does not depend on the step pattern.

## benches/idac.sp: no range or band figure at ff (the time-step pattern); the product's supply network
- Symptom: at ff, -40 C range_settle_ns and band_settle_ns printed nothing (range 2 -> 3 read 0.11% low to 200 ns).
- Cause: with a fixed maximum step the period's integration error depends on where the steps fall in the cycle.
  Spread of single periods about their trend (ff, -40 C, range 3, trap, 45 ns scratch runs): 0.21% at 33 points a
  cycle, 0.11 to 0.13% at 36, 0.03 to 0.05% at 38 to 45, 0.016% at 50; 32 ps was 18 points there. At 50 (and 40)
  a run whose steps lock to its cycle and one whose steps drift through it agree within 0.002%.
- Fix: every range and band run steps at most 1/50 of its 'after' code's period (a reference from a 10 ns run of
  its code, a step at its reference's step). At tt, ss and ff each step now closes on its reference smoothly, to
  0.016% or less by the run's end, and the band step's windows stay within 0.003% once settled. With it, R13:
  vdda, vddd and vss each through 1 nH + 1 ohm, yl_decap 80 pF on vdda and on vddd (was 10 / 5 pF and no vss
  pin; the operating point holds at all three corners; out is still read against ground: vss sits within 3 mV of
  it at out's crossings).
- Figures (idac bench, schematic; before: CI, after: scratch runs, ff also signoff sim), tt / ss / ff: settle_ns
  1.37 / 2.36 / 1.12 -> 1.38 / 1.32 / 1.42; range_settle_ns 44.1 / 48.2 / none -> 44.0 / 48.2 / 49.0;
  band_settle_ns 9.1 / 12.7 / none -> 9.06 / 12.7 / 6.69. The fine steps' figures move with the network alone: at
  ss the second cycle after fine 0 -> 127 was 1.13 x the 1% band off and is 0.77 x now, so settle_full_ns drops by
  one cycle (2.36 -> 1.22 ns): a threshold, not a faster DAC. The network alone at 32 ps (ss) moved
  range23_settle_ns 40.1 -> 30.6 and band_settle_ns 12.7 -> 1.9; at 1/50 they read 40.0 and 12.7 again.
- Cost: 298 / 233 / 409 CPU-s at tt / ss / ff (was 199 at tt, 193 at ss): above the 4 min aim at tt and ff. At 40
  points a cycle the range runs would take about 20% less; 36 points is already on the spread's steep side.

## benches/tdc.sp: ten runs over CI's CPU budget
- Symptom: CI runs the tdc bench 10 times (ss, ff and 8 mismatch samples at tt), about 80 of its 200 CPU-minutes.
  Scratch (ngspice alone, the signoff header and leaves, schematic): 319 s at ss, 463 s at ff -40 C, 350 s at tt
  sample 20001.
- Where the time went (rusage; points from the raw file; iterations by place in the cycle from `stop when` and
  rusage over cycles 20 to 25): 120 points and 580 Newton iterations a cycle at ss, 137 and 890 at ff; load 71 %,
  factor 15 %. At ff: ref and div rising and the PFD 130 iterations, the ring and the count ripple 240, the st window
  150 (9 iterations a point, 11 rejected points a cycle: the latch clock lk rang under trap at 250 to 350 ps steps),
  the ref and div falls 125 (every PWL corner restarts the step at a tenth of the last one, 3 to 10 ps, then
  doubling), idle 45 at the 500 ps cap. Not the supply (an ideal source for 1 ohm and yl_decap: the same
  iterations), nor the sources' 50 ohm, nor itl4; gear took 1.4 times the points; a 2 ns cap saved 7 % of the
  iterations but widened st_delay's spread at ss from 0.14 to 0.6 ns (1 ns: 5 % saved, 0.3 ns wider at tt).
- Fix: (1) bypass=1: the same readings (ss, 173 cycles; st within 7 ps), 16 % less load time. (2) div falls with
  ref, one burst of small steps instead of two: 6 % of the iterations; with trtol = 1 at ss the readings are the
  same with and without it. (3) The sweep keeps every other point of the 8 (180 to 234 ps, 18 ps apart), so 109
  cycles, not 173: on the 8-point runs the rms over either half of the points read within 1.7 ps of all 8 (ss 11.74
  and 8.63 for 10.30, tt 5.73 and 6.78 for 6.28, ff 5.62 and 4.13 for 4.93); the trim intervals (16 readings each,
  R15) and the reset cases are unchanged. The torn count now covers 96 readings, not 160: every held state 2 (ss) to
  4 (ff) times or more, the count edge crossed 69 to 85 times (was 114 to 145).
- Runs, before / after (scratch, schematic; ss also through signoff sim: the same figures, 181 CPU-s with its
  overhead). Tolerance: a 16-reading mean moves by one reading (1/16 state: 4 ps at ss, 3 at tt, 2 at ff) under any
  change of the step pattern, so mean16_err_ps within 1.2 ps, lsb_lock_ps within 1.2 %, lsb_ps (a local slope over
  54 ps) within 7 %; counts equal; st within 0.03 ns, en_stretch within 1 ps, power within 0.3 %:

  | run | CPU s | mean16_err_ps | local | lsb_ps | lsb_lock_ps | torn, reset_errors | st_delay_min, max ns | en_stretch_ps | power_uw |
  |---|---|---|---|---|---|---|---|---|---|
  | ss | 319 / 151 | 10.30 / 11.07 | 6.86 / 6.11 | 82.3 / 77.9 | 66.0 / 65.3 | 0, 0 / 0, 0 | 4.84, 4.98 / 4.85, 4.99 | 361.6 / 362.5 | 160.1 / 160.0 |
  | tt, sample 20001 | 350 / 185 | 6.28 / 5.15 | 3.12 / 1.50 | 40.8 / 43.6 | 50.39 / 50.39 | 0, 0 / 0, 0 | 3.47, 3.68 / 3.47, 3.68 | 275.1 / 274.6 | 171.5 / 171.6 |
  | ff, -40 C | 463 / 241 | 4.93 / 4.30 | 2.63 / 2.26 | 34.4 / 36.0 | 38.1 / 37.6 | 0, 0 / 0, 0 | 2.32, 2.63 / 2.34, 2.62 | 217.5 / 218.0 | 189.2 / 189.6 |

  The 10 CI runs (tt: sample 20001's time for each): 3,582 CPU-s before, 1,872 after on this machine (1.9 times
  less; CI's 80 minutes scale to about 42, above the 35 aimed at). Not taken: a 1 ns cap (5 %, st spread), dropping
  the buf_1 loads (the logic's input cells).
- Found, open: the ss figure rests on the solver's step tolerance. With trtol = 1 (ngspice's default, used so far,
  is 7) the readings have converged (trtol = 0.3 reads the trim intervals' means the same to 4 digits), and
  mean16_err_ps at ss reads 19.66 (18.43 at trtol = 0.3) on the new schedule and 17.10 on the 173-cycle one, for
  11.07 and 10.30 at trtol = 7: over the row's 12 ps. At trtol = 7 en ends 9 ps late (en_stretch 362.5 for 353.8) and
  the ring advances 2 to 3 % fewer states, not alike at every interval: the trim intervals' means read 0.25 states low, the
  sweep's 0 to 0.19. At tt (sample 20001) the figure moves little (5.81 for 5.15). trtol = 1 costs 2.2 to 2.35
  times the CPU (ss 355 s, tt 408 s on the new schedule). Fix of the measurement: the bench runs at trtol = 1, the
  converged reading; tdc_mean16_error at ss is then over its 12 ps on the schematic and stands on the pending list
  with that figure, and the TDC's error at ss is a design item (the gated ring's layout comes next, and its row is
  judged extracted); the bench's CPU goes back up by about 2.2 times (signoff/pending: ci-cpu-budget).

## benches/dco.sp: over CI's budget
- Symptom: 169 transients a run, each from the operating point (1 ns and 5.7 expected periods at 1/50 of 1.1 x the
  expected period): 536 and 626 CPU-s at tt 27 C (two scratch runs on the shared machine), 583 CPU-s for mismatch
  sample 1; 17 runs in CI.
- Measured on the way (scratch runs, tt 27 C, schematic): (1) the step: range 0 band 0 fine 0 / 127 read 661.6 /
  756.4, 665.5 / 765.0, 668.7 / 770.3, 669.9 / 772.0 MHz at 1/25, 1/50, 1/100, 1/200 of the first job's period
  estimate (from 300 MHz, 2.2 x the period): the old sweep read that band at 1/22 and 1/20 of a period, about 0.8 %
  low and its fine span 0.3 to 0.5 points low, and band 0 of ranges 1 to 3 at 1/34 to 1/39. In one long run of that
  code the settled ring reads 662.5, 665.1, 666.4, 667.8 MHz at 1/25, 1/35, 1/45, 1/100 of a period (trap: about
  -4.8 (step / period)^2; at 1/25 the readings alternate by 0.5 % from period to period). (2) The start: after en
  the ring runs fast at range 0 (that code: +3.5, +1.4, +0.56, +0.28 % in periods 1 to 4, within 0.06 % after about
  8 ns), not at range 3; the old window (periods 2 to 4) read part of it. (3) In a running transient a band step
  settles to within 0.09 % from its second crossing on, a fine 0 <-> 127 step to 0.02 % after 1 ns and a period
  (range 0, tt and ss 125 C, the slowest). (4) The 14 kit buf_2 drivers of code and pd were 84 of the bench's 312
  MOSFETs and about 30 % of its CPU; ideal sources through 1 kohm read the same f within 1e-5 (two codes).
- Fix: the sweep steps the code inside a running transient: per range a probe of its fastest code, then one
  transient for each four bands (fine 127 on the four, then fine 0 back), each code read over 2 periods once
  settled, at 1/40 of the transient's fastest period; the curves and the 1 GHz code run as before, a transient each;
  code and pd from sources through 1 kohm; KLU; crossing times from the cubic through the samples either side. A
  mismatch run (judged on the overlap) runs the sweep alone, 1 period a code at 1/32.
- Result: tt 27 C 286 CPU-s (46,144 time points, 191,432 iterations; the old bench 60,932 and 261,614), mismatch
  sample 1 143 CPU-s (80,606 iterations). Against the old bench at tt 27 C: sweep codes -0.56 to +0.77 % (the old
  band 0 readings of range 0 low by its step), f_min_mhz 331.854 (331.945), f_max_mhz 1493.36 (1495.32),
  overlap_min_pct 8.71 at range 0 band 0 (8.92 at band 1; with the old step's low band 0 its band-0 overlap read
  0.96 points high), range_gap_pct 68.14 (66.98), fine_span_pct 15.06 at range 3 band 0 (14.77 at range 0 band 0,
  the band read at 1/22), the curve figures within their reading noise (kdco_lsb_pct 0.2150 for 0.2159, f_1g 2/4/62
  and 1000.32 MHz for 1000.36, kdco_1g_mhz 1.2792 for 1.2766, power_mw 1.9362 for 1.9363, kdco_m16_pct 24.7 for
  26.4, kdco_p16_pct 5.8 for 4.8).
- Mismatch samples are other draws now: signoff draws each device's mismatch in netlist order, and the 14 buf_2
  cells came before the DCO's devices. With the cells kept (scratch run, same draw), sample 1's overlap_min_pct read
  8.12 for the old bench's 8.26; without them sample 1 is another sample (overlap_min_pct 6.25).
- Also run once through signoff at the extremes, every figure printed: ss 125 C (246 s wall) f_min_mhz 251.47,
  f_max_mhz 1094.8, overlap_min_pct 6.48, fine_span_pct 12.42 (range 3 band 0), kdco_lsb_pct 0.159; ff -40 C (264 s
  wall) f_min_mhz 462.86, f_max_mhz 2128.9, overlap_min_pct 9.80, fine_span_pct 15.41, kdco_lsb_pct 0.250.
- Left: 17 runs take about 58 CPU-minutes on this machine (9 x about 260 s, 8 x about 143 s) against about 166, over
  the 50 planned. The curves, run as before, are 40 % of a nominal run. Measured, not taken (tt 27 C): 2 and 8
  periods for the curves' 3 and 12 save 7 % of a nominal run (kdco_m16_pct 28.9, kdco_p16_pct 9.8 for 24.7 and 5.8);
  1/36 for the sweep's 1/40 saves 6 % (f_min_mhz 331.65 for 331.85).

## The model: the plan's bandwidth assumed the integrator in the same cycle
- Found by the model's first cut (model/, tests/test_model.py): yl_pi adds a reading to the integral a cycle after
  the proportional term uses it (u[k] = Kp e[k] + Ki sum of e up to k-1), and with the half-cycle update alpha = 0.16,
  rho = alpha^2/4 give a closed-loop -3 dB bandwidth of 1.853 MHz and 1.48 dB of peaking in discrete time (the
  model: 1.85 to 1.89 MHz at tt, ss and ff), not the plan's 2.0 MHz; over +-20 % of loop gain 1.49 to 2.24 MHz, the
  low end under the row's 1.5 MHz (inside it over the budgeted +-8 % of G). alpha = 0.171 would centre 2.0 MHz.
- Not changed yet: the loop bench keeps alpha = 0.16 (its CI run and session runs are at it); the model and loop
  bench, which judges the bandwidth row, sets the final alpha.
- Also found: a Verilated yl_ctrl held in reset from time 0 never sees rst_ni fall, so its registers start at 0, not
  their reset values (a first reading of +64 and a cycle slip): the model pulses the reset; the logic bench must too.

## benches/dco.sp: no figure for the 1 GHz code's drift over temperature (the review's C2)
- Symptom: C2's tracking current has to span the fine code's drift in lock, and no bench printed it: each dco run is
  at one temperature and finds its own 1 GHz code there.
- Fix: each nominal run reads its 1 GHz code again at -40 C and at 125 C ('option temp' before the transient, the
  run's own temperature set back after each) as that code's own job (12 cycles, same step and window), and prints
  f_1g_m40_mhz, f_1g_125_mhz, drift_m40_pct, drift_125_pct, drift_m40_codes, drift_125_codes (in fine LSB at the
  run's kdco_1g). At the run's own temperature the drift is 0 by construction. No row judges them yet.
- Checked: at tt, code 2/4/62, one transient with '.temp 27' and 'option temp=-40' (125) and one with '.temp -40'
  (125) read the same to 11 digits (967.412, 1018.370 MHz, scratch); the kit's fets and high-po resistors take the
  temperature at each analysis, not at parse time.
- Result (signoff sim, schematic, 27 C, code range/band/fine): tt 2/4/62 1000.32 MHz: -40 C 967.60 (-3.27 %,
  -25.6 codes), 125 C 1018.7 (+1.84 %, +14.4 codes); ss 3/0/42 997.59: 962.09 (-3.56 %, -32.3 codes), 1028.7
  (+3.12 %, +28.3 codes); ff 2/15/54 1000.2: 983.21 (-1.70 %, -10.1 codes), 991.19 (-0.90 %, -5.4 codes). At ss a
  lock taken at 27 C that cools to -40 C wants code 10, below the 16 that C5 counts as saturated; -40 to 125 C
  spans 60 of the 127 codes at ss, 40 at tt. The two jobs cost about 10 CPU-s a run (scratch A/B of the 1 GHz job
  alone, 6.6 CPU-s, and with the two, 16.7). Also tt -40 C (code 2/3/48, 998.55 MHz): 125 C 1055.9 (+5.75 %,
  +36.8 codes), its -40 C drift 0; tt 125 C (2/4/45, 998.10): -40 C 942.64 (-5.56 %, -43.1 codes), its 125 C drift 0.
- Left: ss and ff at -40 and 125 C not run with this bench; the tracking current and the model's temperature ramp
  stay in signoff/pending.

## yl_pfd: en lasted 17 ps longer at a 60 ps interval, so the trimmed TDC error read 19.7 ps at ss
- Symptom: tdc bench at ss: mean16_err_ps 19.66 (row: at most 12), the local fit 1.92 ps. A probed scratch run at ss
  (one reset, then 6 cycles at each of 60, 90, 120, 180, 234, 340 and 460 ps, trtol = 1): en width minus the
  interval 372 ps at 60 ps, 365 at 90, 361 at 120, 353 to 355 from 180 to 460 ps. The trim line through the
  60 and 460 ps points carried the extra width into the sweep.
- Cause: at short intervals up's edge (10 to 90 % in 108 ps at ss) still runs when dn rises, and both series stacks
  remembered the interval. In the nor's pull-up up's pfet sat at the rail: from up's edge the joint xc hung on the
  falling enb until dn rose, which slowed enb and left on xc a charge set by the interval (enb's rise at the
  reset and dn's gate load followed it). In the reset nand up's nfet sat at the output: na charged from rpb for
  the interval. enb (1 um nfets) fell 107 ps after up, so a dn 60 ps later added its drive: en rose 29 ps early.
- Fix: each stack ordered so that its joint sits at its rail from up's edge on (ref comes first in lock): the nor's
  up pfet at the output, the nand's up nfet at the rail (3 um); nor nfets 2 um (enb 55 ps after up); flip-flop
  output inverter 3/1.5 um; en driver 3/3 um, whose low threshold takes back the 35 ps that the fast enb added to
  the stretch (the lock point stays). Scratch runs of four candidates; the one kept: stretch against 180 ps
  +5.6 ps at 60, +2.8 at 90, -1.3 at 460 (was +17.4, +9.8, -1.3).
- Also: XRA 64 -> 70 um, so that st comes at least 2.5 ns after en at ff, -40 C (2.37 ns before).
- Result, tdc bench through signoff, schematic, before (CI's run of the earlier leaves) -> after (session run): ss
  mean16_err_ps 19.66 -> 5.84, mean16_err_local_ps 1.92 -> 3.61 (one reading in 16 is 4.4 ps), torn 0, reset_errors 0, sign_errors 0, st_delay_min_ns 4.86 -> 5.26,
  en_stretch_ps 353.8 -> 350.4, offset_states 7.09 -> 6.79, power_uw 158.8 -> 160.1; ff, -40 C mean16_err_ps 5.05 ->
  2.74, torn 0, reset_errors 0, st_delay_min_ns 2.37 -> 2.56, en_stretch_ps 216.2 -> 212.6. tt not run.
- Left: at 60 ps en is still 5.6 ps long (ss): rp 3.8 ps late after dn (up not yet at its rail) and dn 1 ps slow
  (the sign flip-flop's first stage and the nor's Miller load). With div first the nor's joint follows the
  interval again (not met in lock).

## yl_seq: the FLL's first window after a large jump crossed the PFD's range
- Symptom: tb/yl_seq_tb.sv case E (from lock, the DCO 10 % fast at once): the FLL on the LOST path read a PFD
  interval of -11.5 ns in its first window (the divider edge before the previous clk sample); the C3 monitor failed.
  Case D (a DCO that cannot reach the target) did the same on the cold path: at band 0 of the top range, 14 % slow,
  the FLL's windows saw intervals to +16.7 ns and a reference edge twice with no divider edge between.
- Cause: an FLL window drifts from the dividers' release to its last reading: 2 ns a cycle at 10 %, over the 7
  cycles that the MANUAL start's restart (readings from the seventh edge) and a 2-cycle window take. The FLL only
  learns that the step was too large by saturating, after the window has crossed the range.
- Fix: LOST goes to a new state CHECK, one 64-cycle divider count at the loop's last codes: the FLL starts only
  within 3 counts of 64 (4.7 %), else RANGE (C4's fallback, taken before any window); BAND ends in FAIL at once when
  the chosen end band (0 or 15) is more than 3 counts from 64 (its neighbour already failed as a trial); FLL and
  GAIN windows read from the first strobe after the release (edge 5, not 7), so the first FLL pass spans about 5
  cycles of drift. Cases D, E, E2, E3 now keep every interval inside -9.5 .. +6.5 ns. Test: yl_seq_tb's C3 monitor
  in every case.

## yl_seq: the FLL stopped short with a weak DCO gain, and C5 judged the short code
- Symptom: tb/yl_seq_tb.sv case G (fine step 0.04 %, G = 0.2 against the FLL's nominal G0 = 0.5, the target 2.0 %
  below band 8's code 64): the FLL stopped at fine 19 where the loop then locked at 14, so the C5 check (fine below
  16 is saturated) passed on a code that was not the true one.
- Cause: with G / G0 = 0.4 each pass corrects 40 % of the error, and the FLL stopped when one pass moved fine by 2
  LSB or less, which leaves 2 / 0.4 = 5 LSB of error.
- Fix: the FLL stops when a pass moves fine by at most 1 LSB (or after 10 passes). Test: yl_seq_tb case G (now
  with the target half-way between two bands and a 3.8 % fine span: FAIL after the neighbour band was tried).

## Logic bench: its figures were not in the form that signoff reads
- Symptom: `signoff sim` of the `logic` bench (a scratch configuration over signoff/yerlock.toml) read no value for
  logic_bench, logic_cases and logic_reset_unknowns: "no line 'failures = number' was printed", though the bench
  printed `logic.failures = 0`.
- Cause: signoff names a command bench's figures BENCH.NAME itself; the bench must print `NAME = number`. The bench
  printed the prefixed name, which signoff does not read.
- Fix: tb/yl_logic_bench.cpp and tb/logic_bench.sh print `cases`, `failures`, `listed_misses`, `reset_unknowns`;
  sw/yl_bringup_bench.c does the same. Both rows met in `signoff sim` (logic: 51 cases, 0 failures; bringup: 10, 0).

## Logic bench: the reset test's figure could come from an earlier run
- Symptom: none seen; found on reading tb/logic_bench.sh.
- Cause: the reset test's make ran with `|| true` and the figure was read from build/rtl/yl_ctrl_reset_tb.log, so a
  run whose Icarus build failed would print the previous run's count.
- Fix: the log is removed before the make; a missing last line fails the bench, as it did.

## Logic and bring-up benches: two builds of the model in one folder
- Symptom: none seen; signoff may start the two command benches together, and both run `make -C model` in
  build/model (in a fault's copy the model is stale, so both would run Verilator in the same folder).
- Fix: each script takes `flock build/model/.build.lock` around its make; `make model` should also build both
  programs (make.snippet).

# Design notes from helper "noise" (for docs/design-notes.md; the lead places them)

## Integrated jitter misses 15 ps at ff: 35.4 ps (estimate)
Symptom: `yl_model jitter` with ring_pn.py's DCO noise reads 10.4 ps at tt, 8.6 at ss and 35.4 at ff (seeds 1-3
within 2 %). At ff the free-running DCO is at L(1 MHz) = -77.3 dBc/Hz, 12 to 14 dB above tt (-89.2) and ss (-91.0).
Cause: at ff the loop bench's 1.0 GHz code is range 1 (band 6, fine 86), the DAC's second-lowest current: the ring is
starved hardest there, its frequency moves 3.3 GHz per volt of vsn (0.54 at tt, range 3; 0.35 at ss, range 3) and the
DAC's current sources carry least current. By source at 1 MHz, ff: DAC -81.4 dBc/Hz thermal class and -80.8 flicker,
bias -88.8 / -89.1, starving devices -95.7 / -102.1. Largest devices: yl_idac's always-on range segment XNR -83.1, the
r0 segment XNA -86.1, the vcas bias XKS -86.2 and XKD -88.2, yl_bias's XMNO -88.4, the range diode XPR -89.4.
Fix (not made: the DAC and the band search are other helpers' blocks): about 9 dB at ff; the model gives 13.3 ps with a
white L(1 MHz) of -90 dBc/Hz at ff's corner. Candidates, none run yet: (1) the band search prefers the highest range whose
bands still reach 1.0 GHz (more current and more band capacitance: less sensitivity to vsn and less relative noise);
(2) the DAC's current sources with more area (flicker goes as 1/(W L)) or source degeneration on kit resistors; (3)
vcas decoupled (next note). No filter on vsn or vsp (a pole inside the loop's 2 MHz).

## The DCO's phase noise is set by the DAC, not the ring (estimate, tt and ss; ff: above)
Symptom: benches/ring_pn.py (ISF from 48 kicks x .noise at 24 bias points, schematic) puts the free-running DCO at
L(1 MHz) = -89.2 dBc/Hz at tt and -91.0 at ss (all sources), against the plan's -90 for the ring. By source at
1 MHz, tt: DAC -93.5 (thermal class) and -93.5 (flicker), bias -99.0 / -101.3, starving devices -101.9 / -107.5,
inverters -105.1 / -110.2. The largest single devices are in yl_idac's cascode bias: XKS (the 2-unit source of
vcas) -97.2 dBc/Hz and XKD (the vcas diode) -99.3, then yl_bias's XMNO -99.8, XNB -99.8, XDN -100.1, XNR -100.8.
Cause: the range segments' drains sit at vcas minus a cascode's VGS, 0.13 to 0.21 V at range 3 (the DAC's own
comment), near the edge of saturation: vcas's noise moves the segments' currents, and vcas is an unfiltered diode
node. The bias's noise reaches vsn through the 0.32 MHz RC filter, so it is still -99 dBc/Hz at 1 MHz.
Fix (not made: yl_idac belongs to its own helper): decouple vcas (it carries no signal: a MIM of a few pF against
the diode's 1/gm puts its pole near 1 MHz or below), or give the segments' drains more headroom; the model's jitter
budget holds at tt and ss without it (model.jitter_ps 10.4 ps at tt, 8.6 at ss, estimates; the stretch row's 12 ps
has 1.6 ps of margin at tt), not at ff (above).

## The model's jitter integral read NaN on the first run
Symptom: `yl_model sim` printed model.jitter_ps = -nan (tt, first cut of the noise).
Cause: the log-log trapezoid took S = c f^b between bins with c = s_a / f_a^b; beside the TDC's idle tones the slope
b between two bins reaches hundreds, and f^(b+1) overflowed to inf - inf.
Fix: the power law is integrated on the ratios f / f_a (near 1), and an integral that is not a positive finite
number fails the run (no figure).

## The jitter figure is its own command, not part of `sim`
Symptom: tests/test_model.py::test_sim_locks_and_follows_the_step asserts that `yl_model sim` prints no jitter
figure (the first cut's promise); printing model.jitter_ps from `sim` failed it at every corner.
Cause: the noise run was added to `sim`.
Fix: `sim` and `bw` stay noiseless; `yl_model jitter` runs a second start with the noise on and prints
model.jitter_ps (tests/test_model_noise.py checks that `sim`'s step response does not move with the noise keys).

## benches/tdc.sp: the 16-cycle mean error moves with the time-step tolerance
- Symptom: CI's CPU budget asked whether the tdc bench (ten runs in CI) could go back to ngspice's default trtol = 7.
  Session runs of the bench at ss on the committed schematic (yl_pfd after its stack fix), one thread each, CPU
  user + sys on a loaded machine:

  | method, trtol | mean16_err_ps | local fit | lsb_ps | lsb_lock_ps | CPU |
  |---|---|---|---|---|---|
  | trap, 7 | 4.70 | 2.45 | 64.0 | 64.0 | 3.7 min |
  | trap, 3 | 4.05 | 3.18 | 66.9 | 62.1 | 5.9 min |
  | trap, 1 (the bench) | 5.84 | 3.61 | 70.3 | 62.1 | 8.0 min |
  | trap, 0.3 | 8.74 | 2.25 | 72.0 | 61.0 | 12.1 min |
  | gear, 1 | 6.65 | 5.25 | 67.0 | 62.1 | 11.5 min |
  | trap, 0.1 | none: ngspice had not finished in signoff's 30 minutes (16.6 CPU-minutes) | | | | |

  (KLU at trtol 7, and trtol 3 on a yl_gro whose wire loads had just been taken out, read a mean D that falls with
  the interval: not a tolerance effect; those runs are not in the table.)
- Cause: the gain trimmed from the two outer intervals (lsb_ps) grows from 64 to 72 ps as the tolerance tightens: the
  ring's stage delay during the long 460 ps pulses is integrated too fast at loose tolerances. The row's figure does
  not converge monotonically: it depends on the held phase's walk, so a small change in the integration changes
  which quantisation pattern each point meets; at trtol 0.3 it reads 8.74 ps.
- What stands: the bench keeps trtol = 1 (no saving taken); the row is met at every tolerance run (limit 12 ps), and
  the README gives the 0.3 figure beside the bench's. The converged figure is not known (trtol 0.1 did not finish).

## benches/dco.sp: the fine curves' slopes were read from each code's first cycles (own_dco_kdco_below/above)
- Symptom: kdco_m16_pct / kdco_p16_pct read +24.7 / +5.8 % at tt 27 C and +15.6 / -38.8 % at ss 27 C (CI run of
  81a3fcf), and moved by about 4 points when the read cycles changed (design notes, dco bench over CI's budget).
- Probed (scratch, schematic, ss 27 C, range 3, ring held, operating points at fine 0 to 127): the DAC's output
  current is linear to 0.24 LSB (end-point line; 0.02 LSB at tt, range 2); bit 6's source keeps V_SD 0.42 to 0.47 V
  against V_dsat 0.25 V; no switch drops more than 0.29 V. A running transient stepping the fine code (10 ps
  steps, 12 cycles a code) gives a smooth curve, 8-code slopes 1.274, 1.187, 1.107, 1.035, 0.973 MHz a code from
  code 24 to 64 (range 3, band 0): no step at the mid-scale carry.
- Cause: each curve code was a transient of its own from the operating point, read over 3 cycles from 1 ns and
  half a cycle, while the ring's first cycles run up to 0.7 % fast and not alike to 0.1 % from code to code; an
  8-code segment is about 1 % of f, so a segment's slope read 10 to 25 % off. The -38.8 % at ss came from that.
- Fix (bench): each curve is one transient stepping up through its codes, the first read from 10 ns, each next
  from 1 ns after its step, 2 cycles a code (4 at 62 to 65), the crossings by the cubic as in the sweep.
- Result (scratch runs of the bench, schematic): tt 27 C +8.0 / -7.5 % (before +24.7 / +5.8 on the same
  circuit's curve), ss 27 C +15.6 / -12.5 %, matching the 10 ps stepped run's +15.1 / -12.2 %. Fewer cycles
  did not hold: 1 ns and 2 cycles read kdco_m16_pct 11.0, 2 ns and 2 cycles at 1/40 of a period 7.2 and -12.2,
  against 8.7 / -8.2 from a 12-cycle, 10 ps stepped run at tt 27 C. Installed: 2 ns after each step, 3 cycles (4
  at 62 to 65), 1/50; K_DCO at the 1 GHz code from its 8-code segment; the widest band's curve reads only its ends
  and 62 to 65. Installed bench and DAC at ss 125 C: +9.1 / -11.0 %. CPU (tt 27 C, same session, loaded machine):
  437 CPU-s against 385 for the bench before (not yet at today's level).

## yl_idac: at ss the 1 GHz code sits on the ring's knee; K_DCO changes 12 to 16 % over 16 codes (open)
- Symptom: kdco_m16_pct / kdco_p16_pct at ss: +15.6 / -12.5 (27 C), +12.9 / -11.1 (125 C), +12.0 / -11.2 (-40 C)
  with the curve read as above; tt and ff within 10 %.
- Cause (probed, ss 27 C, range 3, ring held): vsp sits at 0.15 to 0.18 V: the vsn -> vsp copy XCN is in triode
  (V_DS 0.157 V against V_dsat 0.327 V at fine 42; 128 uA against the 239 uA it copies), so the ring's starving
  pfets are fully on and the pull-up no longer follows the code; only the nfet side does, and the ring's f(I)
  bends toward its top: the 8-code slope falls by 6 to 7 % every 8 codes (above). The DAC's current is linear.
- Tried: vsp held at 0 V (scratch DAC, range 3, ss 27 C): the ring runs 12 % faster at every code, but the curve
  bends the same at a given code (8-code slopes 1.111, 0.945, 0.814 from code 24 to 64: +17.6 / -13.9 %): the
  bend is the ring's, not the DAC's, at any band (the bend in % does not depend on the band's capacitance).
- Not fixed: at a linear DAC, a 12.5 % fine span (own_dco_fine_span) on this bend and +-10 % of K_DCO over 16
  codes exclude each other at ss. Open ways: a ring whose top (pull-up, node capacitance) puts ss's 1 GHz below
  its knee (yl_ring, not this task's file), or a fine DAC whose step grows with the code (about 0.8 % a code).

## yl_idac: no tracking current (the review's C2)
- Symptom: the 1 GHz code's drift from -40 to 125 C spans 40 (tt, from 27 C) to 80 (ss, from 125 C, at its
  smaller LSB) fine codes, and nothing recentres the fine code in lock.
- Fix: a 3-bit tracking current t0 t1 t2 (start code 4). 2, 4 and 8 fine units of pfet on vpf are steered by the
  fine bits' make-before-break NOR pairs into an nfet diode (vtn, 7 units of the range segments' 2 / 1 um nfet) or
  its dump copy (vtd); vtn's 12-unit mirror sinks from vpr beside the range segments, so the base (3.5 x vpr's
  current, on vsn and vsd alike) grows by 3.5 x 12/7 x 2 = 12 fine units a step; nothing is added on vsn, vsd or
  vbf. At t = 4 the 48 units are part of the base: the range segments give them up (I_r = 14.5, 21.5, 29.5, 37
  units for 16, 24, 36, 54, with half units of the same L), and the DAC's current at fine 0, t = 4 is within 1.2 %
  of the former at every range (operating points, tt 27 and ss 125 C). Fine LSB a step (operating points): 11.45 to
  12.25 over ranges 0 and 3 at tt 27, ss 125 and ff -40 C; t 0 -> 7 spans 80.5 to 86.1 LSB.
- Failure on the way (first cut): 12, 24 and 48 fine units steered straight into vsn or vsd (48 on vsn at t = 4),
  whole segment units (base plus tracking 1.4 to 2.4 % over the former at ranges 0 to 2). The idac bench at ss
  read settle_full_ns 2.28 (1.22 before; own_idac_settle: 2 ns). Read from the periods (a short run of the 0 -> 127
  step alone): the step's second cycle was 1.57 ps off against a 1.52 ps band (1.17 against 1.57 before), because
  the ring ran 0.6 % faster at that code and its crossing fell 0.10 ns before the code edge instead of 0.01 ns,
  leaving more of the same transient in the second cycle. Not the arrays' load on vsn, as first read from an A/B
  with ideal sources: the mirror version (nothing on vsn) read 2.29 ns too until the half units put the range-2
  current back (1.21 ns). Also tried: 0.5 / 1 um tracking units (half the width) carried 1.4 to 2.3 fine LSB each
  over ranges and corners (the shorter L's threshold), not 1; a smaller base pfet (21 units) did not change it.
- Found: own_idac_settle reads the cycle after the code edge, so it moves by a whole period (about 1.1 ns) with the
  ring's phase at the edge; the fine step at ss sits within 0.4 ps of the band's edge whichever way. A reading at
  a fixed phase (or the worst of several edge times) would make the row robust; not changed in this task.
- Left: from the start code 4 the tracking reaches 3 steps up and 4 down. At ss a lock taken at 125 C that cools to
  -40 C needs about 80 codes up: fine's own quarter (from the lock code to 96) and 3 steps (about 35 codes) leave it
  short unless the logic moves t toward the side the drift will take. The 12:7 nfet mirror runs in weak inversion
  at range 0 (0.2 uA a unit): its ratio error sets the step's spread between samples (no mismatch run made).

## yl_idac: headroom at range 3, fine 127 (the R14 table, with the tracking current)
Operating points, schematic, ring held, each corner at its nominal temperature (ss 125 C, tt 27 C, ff -40 C);
t = 4 (start) / t = 7 (top of the tracking current). V_SD / V_dsat in V:

| | ss | tt | ff |
|---|---|---|---|
| bit-6 source, t = 4 | 0.365 / 0.302 | 0.514 / 0.261 | 0.626 / 0.232 |
| bit-6 source, t = 7 | 0.322 / 0.302 | 0.478 / 0.261 | 0.600 / 0.232 |
| base pfet, t = 4 | 0.441 / 0.343 | 0.615 / 0.305 | 0.761 / 0.279 |
| base pfet, t = 7 | 0.392 / 0.377 | 0.568 / 0.336 | 0.718 / 0.308 |
| range segment (always on), V_DS / V_dsat | 0.204 / 0.104 | 0.164 / 0.083 | 0.139 / 0.068 |
| drop across bit 6's on switch, t = 4 | 77 mV | 101 mV | 136 mV |
| vpr, t = 4 / 7 | 0.515 / 0.474 | 0.495 / 0.458 | 0.513 / 0.479 |

The earlier table (before the tracking current) read bit 6 at 0.318 / 0.317 at ss. At t = 7 and fine 127 (the
corner of both codes) the base pfet keeps 15 mV at ss, 125 C: the tracking current's top step and the fine code's
top do not meet in lock (fine is kept in its middle half), but the row's sweep never sets t = 7.

## layout/yl_gro.py: DRC and LVS failures met while drawing the gated ring

Each run is `signoff run` on a scratch configuration holding yl_gro alone (the same checks as signoff/gro.toml:
the kit's KLayout deck and Magic's full rules for drc, Magic and netgen for lvs).

- **via.5a (KLayout, 48) and via.5a-via.4a (Magic, 192).** Symptom: met1 enclosure of via1 under 0.085 um on two
  adjacent edges at every strap's end. Cause: the met1 straps stopped 0.15 um past the track's centre, 0.075 past
  the via's edge. Fix: straps run 0.2 um past their last via or contact.
- **m2.2 / met2.2 (2 and 20).** Symptom: met2 spacing 0.10 um at the left edge. Cause: the first column's tracks
  began at x = 0.05, against the vddd met2 strap that joins the rows' rails at x = -0.45 to -0.05. Fix: columns start
  at x = 1.0.
- **LVS: n0 and xs one net.** Symptom: 67 nets in the layout, 68 in the schematic; n0 merged with xs. Cause: in the
  Schmitt column the li1 stripe of the xs region ran right to a strap slot beyond the poly spine that joined the n0
  fingers, across the spine's li1 contact pad. Fix: strap slots stay left of a spine; later the spines went
  altogether (every finger of a gate is contacted on its lane, the lane's strap joins them).
- **poly.2 (27) and li.3 (27 KLayout, 54 Magic).** Symptom: poly 0.17 um and li1 0.09 um apart on the gate lanes.
  Cause: two gates of one net a contacted region apart (0.44 um pitch) each had their own poly and li1 pad on the
  lane. Fix: pads of one net closer than 0.6 um on a lane are drawn as one pad over both contacts.
- **diff/tap.9 (Magic, 28).** Symptom: ndiff 0.10 um from the nwell. Cause: with the n-to-p diffusion gap cut from
  1.2 to 0.7 um the nwell edge still sat 0.6 um below the lowest pdiff. Fix: the nwell edge 0.3 um below the pdiff
  (0.4 um from the ndiff, rule 0.34).

## yl_gro drawn: the first drawing's ring nodes carried 2 to 5 times the estimated wire

- Symptom: the first drawing that passed DRC and LVS (stages with W along x unfolded, 8 um wide, in the order S0 S6
  S1 S5 S2 S4 S3 with their resets beside them, latches in a separate row, all wiring in a channel of 11 met2 tracks
  between the pfets and nfets) put 13.4 to 27.2 fF of wire on the ring nodes in Magic's extraction (n6 13.4, n1
  18.1, n0 27.2), against the schematic's 5 fF estimate: by scaling (not run), an LSB near 100 ps at ss against
  the 80 ps budget.
- Cause: 14 um a stage (8 um devices and their contacts), so that a folded node ran 28 um of met2 beside its
  neighbours (0.3 um apart) plus a met3 jumper to the latch row across its 11-track channel; the straps crossed the
  whole channel.
- Fix (the drawing now in layout/yl_gro.py): every stage device as two fingers mirrored about the output
  (4 um wide strips, 7.0 um stage pitch); the latch and reset of node k in the row above stage k, reset first; the
  ring rows' tracks run over the strips, not in a separate channel, with the nodes between the in-gate contacts and
  1.5 tracks apart where they run side by side; the ring input takes the nearest gate lane. Magic's extraction
  now: n1 to n6 6.7 to 8.9 fF, n0 10.5 fF (it also carries the Schmitt tap's gates and its track in the control
  row); 232.6 fF of wiring in all.
- Runs (the tdc bench on the extraction at ss; signoff sim signoff/gro.toml tdc --corner ss, then signoff run):

  | drawing | ring-node wiring (Magic) | lsb_lock_ps | lsb_ps | mean16_err_ps | CPU s |
  |---|---|---|---|---|---|
  | folded stages, latches above, tracks in a channel between the strips | 10.9 to 11.9 fF, n0 15.3 | 82.1 | 80.0 | 1.52 | 528 |
  | tracks over the strips, resets beside the latches | 6.7 to 8.9 fF, n0 10.8 | 71.9 | 77.9 | 6.85 | 593 |
  | the drawing now (control row compacted) | 6.7 to 8.9 fF, n0 10.5 | 72.7 | 80.03 | 6.30 | about 570 |

  The schematic with its estimated wire loads, on the same tree and deck, read lsb_lock_ps 62.1, lsb_ps 70.3 and
  mean16_err_ps 5.84 at ss (316 CPU-s): the drawing costs the step 14 to 17 %. lsb_ps is the slope fitted over
  the 54 ps sweep (within 7 % from run to run, above) and lsb_lock_ps the step between the two trim intervals.

## signoff/gro.toml: the tdc bench on the extracted ring costs about 1.8 times the schematic's CPU

- Symptom: one tdc run at ss took 528 and 593 CPU-s on the extracted yl_gro (ff: 573) against 316 on the
  schematic with its estimated loads in the same session (151 in the design notes' run on a quieter machine), with
  fewer time points (23,585 against 25,287). The whole configuration (ss and 8 samples at tt, drc, lvs, pex, the
  fault) took 5,205 CPU-s (86.8 CPU-minutes; 53 minutes of wall time at -j 2).
- Cause: Magic's extraction adds 453 capacitors (147 of them under 0.01 fF, 190 under 0.05 fF: 1.8 fF together)
  among its 68 nets, which fill the circuit matrix; each time point costs about twice as much.
- Tried: KLU as the solver (.option klu on the same deck) took 448 CPU-s, within this machine's spread, and one
  reading came out undecodable (a latch output at 1.18 V at the sample, cycle 45), so it is not used.
- Not fixed: the rows and the netlist are signoff's (cthresh 0); the deck is the lead's benches/tdc.sp.

## blocks/yl_gro.spice without its wire loads: the tdc bench tears at ss (schematic only)

- Symptom: once the drawn block's schematic lost its estimated wire loads (LVS refuses ideal elements), the models
  configuration's tdc bench, which still simulates the schematic, fails at ss: "mean D does not rise with the
  interval"; from the 22nd reading on the count steps by one turn a cycle while the latched phase stays put
  (signoff sim signoff/yerlock.toml tdc --corner ss, 392 CPU-s). The extraction passes at ss, ff and in all 8 tt
  samples (no torn reading, no reset error).
- Cause (one probed run, 30 cycles at ss, 109 CPU-s): with no wire the stage delay falls to about 45 ps while the
  gating still stops the ring at the ss pace: g falls over about 90 ps but gb rises over about 200 ps, both
  starting some 170 ps after en falls. Two neighbours moving at once are cut off mid-swing (cycle 25: n0 held at 0.44 V, n1 at 0.47 V); n0 had
  passed high long enough for the tap to count a turn, then fell back below the Schmitt stage's low threshold, so
  the count and the latched phase disagree by a turn.
- Fix: the drawn block is simulated from its extraction (signoff/gro.toml; the models configuration's layout key,
  toml.snippet), where the stage is 73 ps at ss and 43 ps at ff and no reading tears. Not fixed: how fast a ring the
  gating can stop cleanly (g and gb cut-off skew against the stage delay) is for the ring's next step.

## rtl (yl_tdc_decode, yl_pi, yl_sdm, yl_seq): the paths from the TDC's reading miss the half cycle by about 30 ns
- Symptom: flow/run.sh (the kit's stock OpenROAD flow, sky130hd, 5 % derate), routed and extracted. On the committed
  RTL of 843a028 (TDC_PIPE = 0): worst setup slack -27.84 ns at the slow corner (ss_100C_1v60), -6.19 ns at the fast
  one (ff_n40C_1v95); the worst path runs from ph_i[1] (in at 16.0 ns: the reference edge is clk's fall at 10 ns,
  the reading settled 6.0 ns after it) through 170 cells to u_sdm.fine_o[0] (arrival 48.29 ns, required 20.45). On
  the RTL with the sequencer and registers (rtl/ at 03:20 of this session): -29.76 ns slow, -6.88 ns fast, 205
  endpoints failing at slow; ph_i[0] through 196 cells to u_core.u_sdm.fine_o[0] (arrival 50.79, required 21.03).
  The same reading feeds, in the same half cycle, the integrator (u_pi.integ_o, -29.2 ns), the sigma-delta
  accumulator (-28.6), the sequencer's state, band, range and fine registers (-28.0 to -27.4), its gain division
  (quo, rem, num, g: -17.2 to -16.9), the lock detector (-18.4) and the registered e (-14.5); even the decode's own
  stored reading (u_decode.s_adj_prev_q) misses by 2.95 ns. Hold, routing and the derate are clean (hold 0.63 ns
  slow, 0.16 ns fast; 0 violations; 5 %).
- Cause: the plan's half-cycle update leaves 4 ns at ss between the TDC's settled reading and clk; the logic needs
  about 32 ns at ss (about 8 at ff) for it. TDC_PIPE = 1 (the reading registered first) leaves one 20 ns cycle, and
  the register-to-register part is itself about 34 ns at ss before placement (synthesised netlist, no repair).
- Fix: open, in the logic (not a constraint): register the TDC's pins raw at the sampling edge, nothing before the
  register (s_adj_prev misses today); the products as shifts and adds of two powers of two (architecture.md, "Timing
  closure"); decode, PI sum and sigma-delta split over registers, and the sequencer and lock detector fed from a
  registered e; the latency carried into the model so that the bandwidth and peaking rows judge it.

## rtl/yl_core.sv: the codes reach the analog pins 0.2 ns after their 6 ns budget at the slow corner
- Symptom: the same routed run: f_o, t_o, r_o and b_o miss their output budget by 0.13 to 0.19 ns at slow; the path
  runs from u_seq.state_o[2] through the decode of the state and the output select (idle_manual, seq_loop) to
  f_o[2], 4.8 ns of logic after 1.34 ns of clock tree.
- Cause: the codes to the analog part are chosen after the registers, by combinational logic on the state.
- Fix: open, in the logic: each code to the analog part straight from a flip-flop (the select moved before it).

## rtl/yl_divcnt.sv: the Gray counter's increment misses the divider's 4 ns period at the slow corner
- Symptom: the flow's first look at the new top (synthesised netlist at the slow corner, before placement): the path
  g_q -> gray2bin -> +1 -> bin2gray -> g_q in the divclk domain (div_i constrained at 250 MHz, f_max / 12) arrives
  at 6.56 ns against 3.63 required (-2.93 ns); routed and extracted, -3.29 ns at slow (g_q[7] to g_q[6]), +1.73 ns
  at fast.
- Cause: the next Gray count is computed from the Gray count itself: an 8-bit xor chain (Gray to binary) in series
  with the 8-bit increment and the xor back, all inside one divider period.
- Fix: open, in the logic: keep the binary count in its own register beside the Gray register (b <= b + 1;
  g <= (b + 1) ^ ((b + 1) >> 1)), so that the path is one 8-bit increment and one xor; the synchroniser and the clk
  side stay as they are.

## flow: the stock report gives one worst slack for both corners together
- Symptom: with CORNERS = slow fast the flow's own report and metrics (6_finish.rpt, 6_report.json) hold the worst
  setup and hold slack over both corners at once; the rows judge each corner apart.
- Fix: flow/corners.tcl runs in the flow's final step (POST_FINAL_REPORT_TCL), after its extraction, and writes each
  corner's worst setup and hold slack and worst paths to 6_corners.rpt; measure/flow_report.py reads it and fails
  unless the worse of the two corners equals the flow's own figure within 1 ps (tests/test_flow_report.py).

# Design notes from helper isf (for docs/design-notes.md): the ring's noise inputs cut for CI

## benches/ring_isf.sp: 24 kicks on a fixed schedule left a third of the cycle unsampled at ff
- Symptom: the first 24-kick cut (one kick every 4.618 ns, the 48-kick deck's golden-ratio places) read ff's ISF
  with its pooled places u = x - o_k between 0.445 and 0.055 only: no sample over 0.39 cycle, Gamma_dc pooled
  +0.87e12 rad/C against -0.86e12 from the 48 kicks (sign flipped). At tt and ss the same schedule left 0.04-cycle
  steps that covered 0.83 to 1.0 cycle (ss: a 0.17-cycle gap on the ISF's steep rise).
- Cause: the kicks fall where the ring's own phase has come to. Spacing g steps the pooled place by
  frac(g / T) - 2/3 a kick (y1, y2 lag y0 by 2/3 and 1/3): 4.618 ns gives 0.04 a kick, so 24 kicks sweep about one
  cycle once, and every kick's own phase step (up to 0.03 cycle at ff, where g reaches 45e12 rad/C) and a period
  0.2 % off 1 ns shorten or lengthen the sweep. 48 kicks swept it twice; 24 have no second pass to fill the gap.
- Fix: 5.04 ns (pooled step 0.38 cycle, the golden ratio's), chosen by modelling the places on the 48-kick runs'
  ISFs (each kick's phase step included) over 4.25 to 5.3 ns and periods 0.2 % either side of each corner's: no
  gap wider than 0.13 cycle, where most spacings reach 0.2 to 0.7 within 0.01 ns. ring_pn.py now prints
  pn.kick_gap_cycle and fails above 0.15 cycle (tests/test_model_noise.py: test_isf_coverage_check_fails).
  Runs: build/scratch-isf/{tt,ss,ff} (see the report's table).

## benches/ring_isf.sp: the first kick at 12 ns read ss's ring still settling
- Symptom: the drift check (new: a quadratic through out's unkicked edges, its curvature's error on a kick's step
  against the kicks' rms step) read 2.6 % at tt and ff but 9.7 % at ss with the first kick at 12 ns.
- Cause: after the ring starts, the starving lines settle to its running average current with a time constant of
  about 3 ns (pair periods at ss 993.9, 996.7, 997.6, 998.0 ps at 3, 5, 7, 9 ns), slowest at 125 C.
- Fix: first kick at 18 ns, the unkicked window 10.5 to 17.8 ns (limit 5 %: 5 % on every kick would be 0.4 dB on L).

## benches/ring_isf.sp: the ring started from the solver's rounding, 5 to 6 ns into the run
- Symptom: the 48-kick deck's first edge came at 6.1 ns at tt; 30 ns of the 325 ns run were start-up.
- Cause: the operating point is the ring's metastable point; only rounding error starts it (y0 leaves 0.772 V at
  about 3 ns and grows with a 0.16 ns time constant).
- Fix: one 4 fC kick into y0 at 0.2 ns (Ist, a bench stimulus); the first edge comes at 0.8 to 1.0 ns at all
  corners. The divider is released at 0.5 ns, before the first edge, so its load on out is the running one.

## benches/ring_pn.py: the edge check asked for one edge more than the reading uses
- Symptom: the last kick failed "too few edges about it" on a run that held its edge 4 after.
- Cause: the check required index i + 4 (i the first edge after the kick) where the after line reads i + 1 to i + 3.
- Fix: i - 1 + max(KICK_EDGES_AFTER) < len(edges); the deck's stop time is the last kick's edge 4 after.

## benches/ring_isf.sp, ring_noise.sp: the decks stopped at yl_dco's new tracking pins
- Symptom: ring_noise.sp at ff failed "Too few parameters for subcircuit type yl_dco" mid-session.
- Cause: yl_dco and yl_idac gained the tracking current's code t0..t2 (the architecture's C2) while the runs went on;
  the decks still instantiated the old port list.
- Fix: t0..t2 from kit buf_2 cells at the code .param trk=4 (where the logic starts it and where the loop bench
  characterises). The ss and ff noise keys in model/params were finished on the leaves of 843a028 (yl_idac before
  the tracking current), as their ISF runs were; the tt run on the live leaves is in the report.

## benches/ring_pn.py: a relative --header or --netlist broke the decks
- Symptom: a scratch run with --header ../x.spice failed "Could not find include file".
- Cause: the decks run in the run folder; the paths were written into them as given.
- Fix: both resolved to absolute paths before they are written into the decks (signoff gives absolute ones).

## benches/dco.sp: a comparison inside a let wrote a file and voided the sweep
- Symptom: the dco bench with the DAC's tracking current failed at every ss temperature in a session run ("vector
  skip is not available or has zero length"), and its run folder held a file named `31)*(cc[n]`.
- Cause: `let skip = (cc[n] > 31)*(cc[n] < 57) + ...` in the .control block: ngspice's shell reads `>` and `<` in a
  let as redirections, so the line wrote and read files and skip was never made.
- Fix: the comparisons inside if statements only (nested ifs set skip); the dco bench ran at all 17 points in the CI
  run of eb0474c.

## benches/idac.sp: no settling figure at tt and ff with the tracking current (open)
- Symptom: in the CI run of eb0474c the idac bench printed "1 measurements failed or did not settle within the run"
  at tt and ff, and a bench run with a bad measurement prints no figure, so own_idac_settle (met in the CI run of
  81a3fcf), own_idac_track_settle and own_idac_track_vbf have none there; ss read 1.32 ns, 11.3 ns and -2.5 uV. The
  bench and the DAC had been run at ss only before CI.
- Found by reading the run's crossings (CI run folder, no new run): the fine steps settle as before (tt: 0 -> 127 from
  1001.9 to 850.3 ps within two periods; 63 -> 64 within three), but the tracking step 3 -> 4 does not: at tt the
  period moves from 920.4 ps to 908.0 ps over the eleven periods after the step and is still moving 0.4 ps a period
  at the run's end; at ff from 665.6 to 658.0 ps, still moving 1 ps a period. The tracking current reaches the base
  through its 12:7 mirror, whose gate node settles over several nanoseconds at tt and ff (at ss within 11.3 ns).
- Next: a faster tracking mirror (or its steps into the fine reference, as the fine bits are), then the idac bench at
  tt and ff; the three rows stay in signoff/pending until then.
