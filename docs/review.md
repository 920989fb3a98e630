# yerlock review table

The design review of the plan found eight faults (R1 to R8); a second review of the plan added five cases (C1 to
C5, restated in doc/design_review.rst); the review of the first loop (commit 6df5c94) added R9 to R16. Each needs a
test or run in the project that would fail if it came back. This table names it, or says "not
yet" with the part that will carry it. "Runs in CI" means that `.ci/run` runs it on every landing.

| # | finding | guarded by | state |
|---|---|---|---|
| R1 | PI gains set the crossover, not the −3 dB bandwidth | rtl/yl_pi.sv takes α ≈ 0.16, ρ = α²/4 (benches/loop.py sets Kp = α/G, Ki = ρ/G); tests/test_model.py: the model's closed-loop −3 dB and peaking against the discrete-time transfer function for α = 0.16 and 0.32 (within 3 % and 0.25 dB, each more than 30 % from the other's answer) | the known-answer test runs in make test; the `loop_bandwidth` row waits for the model and loop bench (pending) |
| R2 | a binary 4-bit bank with a 7-bit DAC can't span the range with 3% overlap | the `dco` bench: `dco_band_overlap` at nine process × temperature points and `dco_band_overlap_mismatch`; own row `own_dco_range_gap` (coarse ranges overlap) | runs in CI |
| R3 | the DCO window sized on the wrong corners | the `dco` rows at −40, 27 and 125 °C at every corner; own row `own_div_fmax` (the divider at 1.2 × the DCO's highest frequency at each corner: 2.6 GHz at ff) | runs in CI |
| R4 | the band search keeps the bracketing band, not the nearest | rtl/yl_seq.sv keeps the nearer of the two bracketing bands, both counted; tb/yl_seq_tb.sv case B (target a quarter and three quarters of a band step above band 8); logic-bench cases band_low and band_high at tt, ss and ff (tests/cases/logic_{tt,ss,ff}.txt) | runs in make test (yl_seq_tb) and in CI's logic bench |
| R5 | counter and latches disagree at a turn boundary; strobe before the counter settles | the `tdc` bench at ss: own rows `own_tdc_torn` (zero torn readings while the held phase crosses every turn boundary) and `own_tdc_st_delay` (st at least 2.5 ns after en); tb/yl_tdc_decode_tb.sv and tests/test_tdc.py test the decode at every boundary with torn counts | runs in CI |
| R6 | TIE and spur read while the loop still settles | tests/test_measure_settling.py (a settled and a settling signal); benches/loop.py --full (make loop-full) reads TIE and spur on the last 40 cycles before the step, 80 cycles after lock. In CI the loop bench runs the specification's two runs (the whole run is far over 30 minutes here): TIE and spur come from the transistor run's last 8 cycles, which may still hold the end of its restart's correction, so they are pessimistic | runs in CI (two runs); the whole run is a make target |
| R7 | the transistor loop overran CI's 30 minutes a corner | measured: the whole loop on transistors takes one to two hours a corner here (docs/design-notes.md), so the `loop` bench runs the specification's two runs (settling run with the behavioural oscillator and dividers, then every block on transistors from the settled codes); each run's wall time is printed (`settle_minutes`, `tr_minutes`, `bench_minutes`) and recorded in the README | runs in CI |
| R8 | a legal DIVN write or a relock could leave the IP stuck or falsely FAILed | tb/yl_regs_tb.sv: DIVN written while enabled -> pslverr, unchanged; tb/yl_seq_tb.sv cases E, E2, E3, H and a monitor that lol rises only in LOCKED; tb/yl_lockdet_tb.sv; logic-bench cases divn_enabled, relock_10pct and no lol during any cold start, at tt, ss and ff; bring-up cases lol_10pct, lol_1p9x, lol_no_band, n20_then_16 | runs in make test and in CI's logic and bring-up benches |
| C1 | the turn bit h has the wrong parity after about half of power-ups | yl_gro has a reset that forces state s = 4, held while yl_gcnt is reset; the `tdc` bench's own row `own_tdc_reset_errors` (zero) after resets from several earlier ring states | runs in CI |
| C2 | the fine DAC can't follow temperature in lock | yl_idac's tracking current (t0 t1 t2: 12, 24, 48 fine units on the fine reference, steered as the fine bits; 48 units at the start code 4 are part of the base); the dco bench prints tstep_codes, track_span_codes, drift_span_codes, track_cover_codes (rows own_dco_track_cover, own_dco_track_step at -40, 27 and 125 C); the idac bench a tracking step's settling and what it leaves on vbf (own_idac_track_settle, own_idac_track_vbf); rtl/yl_seq.sv steps t in LOCKED when fine passes 32 or 95 and gives back TRKSTEP at the same edge (rtl/yl_pi.sv; tb/yl_seq_tb.sv case F, tb/yl_pi_sdm_tb.sv) | runs in CI and make test; the reach is short at ss 125 C and TRKSTEP's reset value is not the measured step (signoff/pending); the model case that ramps temperature in lock is not built |
| C3 | gain trim at an uncontrolled phase can give a wrong or negative G | every FLL and GAIN window restarts PFD, ring and dividers from a reference edge (rtl/yl_seq.sv); tb/yl_seq_tb.sv: a monitor of every PFD interval in FLL and GAIN (inside -9.5 .. +6.5 ns) in every case, and case P (the DCO's phase at each release swept by quarter cycles: G within 8 %); logic-bench cases phase_1..3 at tt, ss and ff | runs in make test and in CI's logic bench |
| C4 | relock never repeats the range search | LOST -> CHECK (one count) -> FLL, or RANGE when out of the fine code's reach; a saturated FLL after LOST -> RANGE (rtl/yl_seq.sv); tb/yl_seq_tb.sv cases E and E3; logic-bench case relock_1p9x at tt, ss and ff (the relock ends in another range); bring-up case lol_1p9x | runs in make test and in CI's logic and bring-up benches |
| C5 | gain trim steps past the end of the fine DAC | after FLL, fine below 16 or above 111 is saturated: move one band, repeat FLL (rtl/yl_seq.sv); tb/yl_seq_tb.sv: a monitor that fine is in 16..111 at every GAIN start, and case G (both bands saturated: FAIL only after the neighbour band) | runs in make test |
| R9 | a range change kicks the DAC's filtered bias | yl_idac: cascoded segments that always conduct, steered into the diode or vdda (docs/design-notes.md); idac bench own rows `own_idac_range_settle` and `own_idac_band_settle` (within 0.1 % of the final frequency by the sequencer's 200 ns wait); yl_ctrl's MANUAL codes in force from reset (tb/yl_core_tb.sv, part 3); the loop's transistor run starts with the settled codes in force; rtl/yl_seq.sv waits SETTLE (a register, 10 cycles = 200 ns) + 2 after every range or band step, checked by tb/yl_seq_tb.sv's monitor | runs in CI; the range row gives no figure at ff (pending) |
| R10 | stage 4 of the gated ring differs from the others | every stage alike (yl_gro); the tdc bench's mismatch rows `tdc_mean16_error_mismatch` and `own_tdc_torn_mismatch` on 8 fixed seeds, and a second set of 8 seeds by `make tdc-seeds2` (README) | runs in CI (the second set is a make target) |
| R11 | count bits race their clear and hold dynamic nodes by leakage | static count bits 1 to 5 (yl_gcnt), a Schmitt stage on the tap (yl_gro); own rows `own_tdc_torn` and `own_tdc_reset_errors` at ss and ff, `own_tdc_torn_mismatch` | runs in CI |
| R12 | the loop's DCO characterisation is not in loop conditions | benches/loop.py: the fine code and K_DCO from two runs with the package, the product's decoupling and the divider running, read after the code has settled (`char_drift_pct`, `char_short_error_pct`); the transistor run starts from that code with its fraction and from the TDC's locked interval (tdc_char), and its first reading (`tr_e_first`) shows the start against the stated 4 LSB | runs in CI |
| R13 | the supply network resonates inside the DCO band | yl_decap 80 pF a supply, three quarters damped; benches/supply.sp with own rows `own_supply_q` (Q at most 2 in 0.5-1.2 GHz), `own_supply_c_vdda`, `own_supply_c_vddd` at every corner; the loop, div, obuf, bias, supply and dco benches use the product's decoupling | runs in CI; the idac and tdc benches differ as signoff/pending says (bench-network) |
| R14 | the fine DAC's steering switches are sized for range 0 | switches sized for their bit's current, a matched dump diode, make-before-break NOR drivers on vdda (yl_idac); `own_idac_settle`, `own_dco_fine_lsb`, `own_dco_fine_span`; the headroom table at range 3, fine 127 in docs/design-notes.md | runs in CI; the three rows stay pending with their attempts |
| R15 | the TDC's error is trimmed on its own sweep | benches/tdc_post.py: the row's `mean16_err_ps` trimmed from two other intervals, the local fit printed beside it (`mean16_err_local_ps`), the step near the lock pulse (`lsb_lock_ps`); tests/test_tdc.py (outer-trim cases); the loop's G from tdc_char at two intervals near the locked one (benches/loop.py, `tdc_char_a_ps`, `tdc_char_b_ps`; tests/test_loop_figures.py, the lock-point cases) | runs in CI |
| R16 | TIE, spur and power from 8 cycles just after a restart | the transistor run reads them over its last 40 cycles, required in lock (`tr_in_lock`: every reading within the lock detector's 4 LSB) after a stated 4 LSB start error, 9 readings before the window; tests/test_loop_figures.py | runs in CI |
| ring drift | an off band bit's switch node floated and the ring's frequency crept (found while repairing R9) | a current-limited tie on each switch node (yl_ring); the idac bench's `own_idac_band_settle` at ss | runs in CI |
| also read | a measure name reused in a deck; no wire load on the range and fine nets; benches driving ref, div and clk from ideal sources; the obuf bench's copy of the ring's output stage | the loop's tdc_char reads one name a reading; yl_dco, yl_div and yl_analog carry the code and control nets' wire loads; the div and obuf benches drive clk through the ring's own output stage and load a yl_pfd, the loop's tdc_char drives ref through yl_refbuf; the obuf row read from the ring itself is open (signoff/pending: obuf-from-ring) | done, except as listed |
| DCO noise | the bias's and DAC's noise on the starving gates (estimate) | benches/ring_pn.py: at 1 MHz the DAC gives -93.5 dBc/Hz thermal and -93.5 flicker, the bias -99.0 / -101.3, the ring's starving devices -101.9 / -107.5 at tt; the largest devices are yl_idac's cascode bias XKS, XKD; model.jitter_ps from the model bench | runs in CI (the model bench, every corner); ff misses the jitter row (signoff/pending) |
| model noise | known answers of the model's noise and jitter | tests/test_model_noise.py: a white-FM DCO of -90 / -100 dBc/Hz reads its analytic free-running jitter within 10 % and L(1 MHz) within 0.5 dB; a 20 kHz flicker corner within 10 %; a garbled, missing or implausible noise key fails; ring_pn's ISF read back from synthetic waveforms with a known G(u) | runs in make test |
| model agreement | the model against the transistors on a phase step | benches/loop.py: the transistor run's stated start (4 TDC LSB) as a phase step from lock, the model from the same characterisation on the same step, `step_error_pct` over 16 cycles; tests/test_loop_figures.py (known answer, both orders, garbled input) | runs in CI (the loop bench) |
| R10 (drawn) | stage 4 of the gated ring differs from the others | in the drawing too: the seven stages are one column description (layout/yl_gro.py, stage()), drawn alike at a 7 um pitch in folded order, each node's reset and latch in the row above its stage; signoff/gro.toml's rows on the extraction: `tdc_mean16_error_extracted` (ss) and `tdc_mean16_error_extracted_mismatch` (8 samples) | runs in CI once .ci/run builds the GDS (make gro-gds); node wiring 6.7 to 8.9 fF, n0 10.5 fF (it also carries the Schmitt tap) |
| layout fault | a missing contact in the ring | tests/faults/gro_missing_contact.patch (stage S3's pull-up output mcon left out), a [[fault]] of signoff/gro.toml that must fail lvs | caught: lvs finds 69 nets for 68 (signoff run signoff/gro.toml) |
| flow | the logic through the kit's stock flow: routed with no violation, no negative slack at slow and fast corners with a 5 % derate | flow/run.sh (flow/config.mk, flow/constraint.sdc, flow/corners.tcl), `make flow`; its figures from the flow's own reports by measure/flow_report.py, which fails on a missing report or a line it cannot read and checks each corner's slack against the flow's own worst (tests/test_flow_report.py, in make test) | not in CI yet (its cost on today's RTL: signoff/pending); setup not met at either corner (-29.76 / -6.88 ns, session run); hold, routing and derate met there |
