Design review: findings and their guards
========================================

yerlock was reviewed four times. The design review of the plan found R1 to R8, and a second review of the plan
raised the cases C1 to C5, before any circuit existed. The review of the first loop (commit 6df5c94) found R9 to
R16, and the review of the third landing (commit f908047) found R17 to R23. No limit was eased after any of them.
Each finding needs a test or run in the project that would fail if the fault came back, and the table below names
it with its state.

Severity is on three levels: **high** means that the fault loses lock, reads a wrong phase or misses a binding row
in silicon; **medium** means that it misses one of the project's own budgets or misleads a figure; **low** means a
fault of a bench, of CI's cost or of a document.

In the state column, "runs in CI" means that ``.ci/run`` runs the guard on every landing, "make test" that the
guard is one of the tests that ``make test`` runs (which CI also runs), and a make target that the guard is run by
hand and its result recorded. Figures quoted there come from the CI run of 948c7da, 6254e68 or eb0474c, as each names.

.. list-table:: Findings R1 to R23 and cases C1 to C5
   :header-rows: 1
   :widths: 4 14 22 6 24 30

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - guard and its state
   * - R1
     - The PI gains set the crossover, not the −3 dB bandwidth.
     - α = 0.25 and ρ = α²/4 give 2.5 MHz in continuous time and 3.4 MHz with the half-cycle update, so
       ``loop_bandwidth`` (at most 2.5 MHz) fails at every corner even with a perfect trim.
     - high
     - α = 0.16 and ρ = α²/4, worked in discrete time with the real update instant (rtl/yl_pi.sv; Kp = α/G and
       Ki = ρ/G in benches/loop.py).
     - tests/test_model.py compares the model's closed-loop −3 dB and peaking with the discrete-time transfer
       function for α = 0.16 and 0.32, within 3 % and 0.25 dB, each more than 30 % from the other's answer
       (make test). The ``loop_bandwidth`` and ``loop_peaking`` rows run in CI's
       model bench and are met (1.76 to 1.87 MHz, 1.46 to 1.55 dB).
   * - R2
     - A binary 4-bit MIM bank with a 7-bit fine DAC cannot span the range with 3 % band overlap.
     - The bank spans at most 1 + 15 × 0.094 and the DCO at most 2.7×, short of the 3.1× needed, so a range row or
       ``dco_band_overlap`` fails.
     - high
     - Band steps of at most 7 % with the switch's off-capacitance, and a 2-bit coarse current range in yl_idac
       (×1, ×1.5, ×2.25, ×3.4).
     - The dco bench's ``dco_band_overlap`` at nine process and temperature points, ``dco_band_overlap_mismatch``,
       and the own row ``own_dco_range_gap`` (the coarse ranges overlap). Runs in CI, met (6.63 % at worst).
   * - R3
     - The DCO window was sized on the wrong corners.
     - The bias current goes as 1/(μR²) and res_high_po rises with temperature, so the ring is fastest at ff,
       125 °C, where f_min rises to 650 to 800 MHz and ``dco_range_low`` fails.
     - high
     - The window budgeted over the nine points (fastest ff, 125 °C, slowest ss, −40 °C), and the bias flattened
       over temperature (yl_bias). The dividers are sized for the highest frequency any code reaches.
     - The dco rows at −40, 27 and 125 °C at every corner, and ``own_div_fmax`` (the divider at 1.2 × the DCO's
       highest frequency, 2.6 GHz at ff). Runs in CI, met.
   * - R4
     - The band search keeps the bracketing band, not the nearest.
     - With counts 68 and 63 around 64, the search keeps the 68 band, which needs −70 fine LSB where −64 exist: the
       FLL pins and the sequencer reports FAIL.
     - high
     - rtl/yl_seq.sv counts both bracketing bands and keeps the nearer one.
     - tb/yl_seq_tb.sv case B (make test), and the logic-bench cases band_low and band_high at tt, ss and ff
       (tests/cases/logic_tt.txt, logic_ss.txt, logic_ff.txt). Runs in make test and in CI's logic bench.
   * - R5
     - The counter and the phase latches disagree at a turn boundary, and the strobe comes before the counter
       settles.
     - A tap held mid-swing is judged differently by counter and latches (D off by ±14 LSB), and a torn 7 → 8 carry
       is 112 LSB: either breaks lock, the TIE and the TDC row.
     - high
     - The tap regenerated before the counter, the turn taken from the half-turn bit h near the count edge
       (docs/blocks.md, section 4), and st at least 2.5 ns after en falls.
     - The tdc bench's own rows ``own_tdc_torn`` (zero torn readings while the held phase crosses every turn
       boundary) and ``own_tdc_st_delay``, in CI. tb/yl_tdc_decode_tb.sv and tests/test_tdc.py test the decode at
       every boundary with torn counts (make test).
   * - R6
     - TIE and spur were read while the loop still settled, and the TIE budget left out the TDC's kick.
     - The lock flag allows 430 ps of error at ss and the 40 cycles after it still hold the integral's tail, so
       ``deterministic_jitter`` fails on a transient.
     - medium
     - TIE and spur are read only over cycles in lock, and the budget adds α times the TDC LSB.
     - tests/test_measure_settling.py (a settled and a settling signal, make test). The loop bench's transistor run
       reads its 40-cycle window only in lock (R16). Runs in CI.
   * - R7
     - The transistor loop as planned overran CI's 30 minutes a corner.
     - 125 to 165 cycles from a 2 ns start at 200 points a DCO cycle take 25 to 65 minutes a corner, and the
       fallback's 10-cycle run cannot carry the step comparison.
     - low
     - The whole loop on transistors takes one to two hours a corner here, so the loop bench makes a
       characterisation and a transistor run started in lock in its place (docs/verification.md, section 2). The
       whole run stays as ``make loop-full``.
     - The loop bench prints each run's wall time (``tr_minutes``, ``bench_minutes``), recorded in
       docs/verification.md, section 3. ``lock_typical`` and ``lock_corners`` run in CI and are met.
   * - R8
     - A legal DIVN write, or a relock without a band search, could leave the IP stuck or falsely failed.
     - Writing N = 18 while locked at 20 moves the target by 10 %; the FLL in the old band pins and the IP sits
       unlocked. An unarmed lol trips during GAIN.
     - high
     - DIVN written while enabled answers pslverr and is not changed; LOST goes to FLL and falls back to BAND or
       RANGE; lol is armed only in LOCKED and is write-1-to-clear.
     - tb/yl_regs_tb.sv, tb/yl_seq_tb.sv cases E, E2, E3 and H with a monitor that lol rises only in LOCKED,
       tb/yl_lockdet_tb.sv (make test); logic-bench cases divn_enabled and relock_10pct at tt, ss and ff; bring-up
       cases lol_10pct, lol_1p9x, lol_no_band and n20_then_16. Runs in make test and in CI.
   * - C1
     - The turn bit h can start with the wrong parity.
     - The ring had no reset, so after about half of power-ups the decode takes the wrong turn near each count edge
       and lock never holds for 32 cycles.
     - high
     - yl_gro has a reset that forces state s = 4 while yl_gcnt is cleared by the same net.
     - The tdc bench's own row ``own_tdc_reset_errors`` (zero) after resets from several earlier ring states. Runs
       in CI, met at ss and ff.
   * - C2
     - The fine DAC cannot follow temperature in lock.
     - In lock only the fine code moves, and the 1 GHz code drifts by 40 (tt) to 80 (ss) fine codes from −40 to
       125 °C, more than the fine span allows over a warm-up.
     - high
     - yl_idac's 3-bit tracking current, stepped in LOCKED when fine passes 32 or 95, with TRKSTEP given back to
       the integrator at the same edge (rtl/yl_seq.sv, rtl/yl_pi.sv).
     - The dco bench's ``own_dco_track_cover`` and ``own_dco_track_step``, the idac bench's
       ``own_idac_track_settle`` and ``own_idac_track_vbf`` (CI); tb/yl_seq_tb.sv case F and tb/yl_pi_sdm_tb.sv
       (make test). Not met: the reach falls 2.5 codes short at ss, 125 °C, and the idac rows have no figure at tt
       and ff (signoff/pending). The model case that ramps temperature in lock is not built.
   * - C3
     - The gain trim runs at an uncontrolled phase.
     - After the FLL the phase is anywhere in the PFD's range, so the open-loop gain measurement can cross the PFD's
       edge and read a wrong or negative gain.
     - high
     - Every FLL and GAIN window restarts PFD, ring and dividers from a reference edge (rtl/yl_seq.sv).
     - tb/yl_seq_tb.sv monitors every PFD interval in FLL and GAIN (inside −9.5 to +6.5 ns) in every case, and
       case P sweeps the DCO's phase at each release by quarter cycles (G within 8 %); logic-bench cases phase_1 to
       phase_3 at tt, ss and ff. Runs in make test and in CI's logic bench.
   * - C4
     - A relock never repeats the range search.
     - After a large temperature change no band of the old range may reach the target, and a relock that only falls
       back to the band search reports a failure although another range would lock.
     - high
     - LOST goes to CHECK (one count), then to FLL, or to RANGE when the target is out of the fine code's reach; a
       saturated FLL after LOST goes to RANGE (rtl/yl_seq.sv).
     - tb/yl_seq_tb.sv cases E and E3 (make test), the logic-bench case relock_1p9x at tt, ss and ff, and the
       bring-up case lol_1p9x. Runs in make test and in CI.
   * - C5
     - The gain trim steps past the end of the fine DAC.
     - A fine code within 16 codes of either end makes GAIN's ±16 steps clamp, which reads the gain too low and
       sets the bandwidth too high.
     - high
     - After the FLL a fine code below 16 or above 111 counts as saturated: the sequencer moves one band and repeats
       the FLL (rtl/yl_seq.sv).
     - tb/yl_seq_tb.sv monitors that fine is within 16 to 111 at every GAIN start, and case G (both bands
       saturated: FAIL only after the neighbour band). Runs in make test.
   * - R9
     - A range change kicks the DAC's filtered bias.
     - In the loop deck at tt a range change lifted vbf from 631.9 to 637.3 mV and the DCO ran 3 % fast for about
       0.5 µs; every RANGE or BAND step of the calibration does the same.
     - high
     - yl_idac's segments always conduct under a cascode and are steered into the diode or vdda; the sequencer
       waits SETTLE (10 cycles, 200 ns) after every range or band step; the MANUAL codes are in force from reset,
       so the transistor run starts with its codes settled.
     - The idac bench's ``own_idac_range_settle`` and ``own_idac_band_settle`` (within 0.1 % by 200 ns), met at tt,
       ss and ff in CI; tb/yl_core_tb.sv part 3 and tb/yl_seq_tb.sv's settle monitor (make test); the transistor
       run's count and correction at every corner (CI).
   * - R10
     - Stage 4 of the gated ring differs from the others.
     - The mismatch bubble ph = 1011110 in samples 3 and 6 sits on the n3/n4 pair, where stage 4's pull-up ran
       through two series pfets whose joints dumped charge into the held n4.
     - high
     - Every stage alike, in the schematic and in the drawing (layout/yl_gro.py draws the seven stages from one
       column description at a 7 µm pitch).
     - The tdc bench's ``tdc_mean16_error_mismatch`` and ``own_tdc_torn_mismatch`` on 8 fixed seeds of the
       extracted ring, and signoff/gro.toml's ``tdc_mean16_error_extracted``. Runs in CI. A second set of 8 seeds
       is ``make tdc-seeds2`` (docs/verification.md, section 4).
   * - R11
     - Count bits race their clear against a ripple clock and hold dynamic nodes with no keeper.
     - Mismatch sample 4 tore 112 readings, and bit 5's node floated for about 0.45 µs; the TDC's own rows ran only
       at ss.
     - high
     - Static count bits 1 to 5 (yl_gcnt) and a Schmitt stage on the tap (yl_gro).
     - ``own_tdc_torn`` and ``own_tdc_reset_errors`` at ss and ff, and ``own_tdc_torn_mismatch``. Runs in CI, met
       (zero).
   * - R12
     - The loop's DCO characterisation is not in loop conditions.
     - The characterisation held the dividers in reset on ideal supplies and read 50 ns from the operating point; at
       ss the transistor DCO then ran at 1015 MHz where 1000 MHz was predicted, and the run miscounted.
     - medium
     - The fine code and K_DCO come from two runs with the package, the product's decoupling and the divider
       running, read after the code has settled (benches/loop.py).
     - The loop bench prints ``char_drift_pct`` and ``char_short_error_pct``, and the transistor run's first reading
       ``tr_e_first`` shows the start against the stated 4 LSB. Runs in CI.
   * - R13
     - The supply network resonates inside the DCO band.
     - 10 pF of MIM with 1 nH on vdda and on the shared vss resonated at 1.13 GHz with Q ≈ 7, about 52 Ω at
       1.0 GHz.
     - high
     - yl_decap 80 pF on each supply, three quarters damped by kit resistors.
     - benches/supply.sp with ``own_supply_q`` (Q at most 2 in 0.5 to 1.2 GHz), ``own_supply_c_vdda`` and
       ``own_supply_c_vddd`` at every corner. Runs in CI, met (Q 0.52 to 0.85). The dco and tdc benches still differ
       from the product's network (signoff/pending: bench-network).
   * - R14
     - The fine DAC's steering switches are sized for range 0 only.
     - Bit 6 carries 3.3 to 43 µA over the ranges through 0.42/0.15 µm switches, so the top bits compress in the top
       ranges, and f and fb come from different supplies.
     - medium
     - Switches sized for each bit's current, a matched dump diode, make-before-break NOR drivers on vdda (yl_idac).
     - ``own_idac_settle``, ``own_dco_fine_lsb`` and ``own_dco_fine_span`` run in CI, and the headroom at range 3,
       fine 127 is in docs/design-notes.md. ``own_dco_fine_span`` is met (12.58 %). ``own_dco_fine_lsb`` is out of
       reach as budgeted (0.252 % at worst, three attempts recorded), and ``own_idac_settle`` has no figure at tt and
       ff (signoff/pending).
   * - R15
     - The TDC's error is trimmed on its own sweep, and the loop's gain on long pulses.
     - Slope and offset fitted to the same 8 points made 3.2 ps at ss a local-fit residual; the local step (82.8 ps)
       differed from the long-pulse step (66 ps).
     - medium
     - The row's figure is trimmed from two intervals outside the sweep and the local fit is printed beside it; the
       loop's G comes from two intervals near the locked one.
     - benches/tdc_post.py (``mean16_err_ps``, ``mean16_err_local_ps``, ``lsb_lock_ps``) in CI; tests/test_tdc.py
       and tests/test_loop_figures.py (make test).
   * - R16
     - TIE, spur and power came from 8 cycles just after a restart.
     - A line fitted over 160 ns removes wander below about 6 MHz, where the sigma-delta and TDC tones lie, so the
       figures were not assured pessimistic.
     - medium
     - The transistor run starts in lock with a stated 4 LSB error and reads its last 40 of 56 cycles, every
       reading within the lock detector's 4 LSB (``tr_in_lock``).
     - The loop rows at tt, ss and ff, and tests/test_loop_figures.py. Runs in CI.
   * - R17
     - The transistor run's preset comes from a straight line across ±12 fine codes of a curved law.
     - The line lies about 0.45 LSB below the curve at its middle, so the preset sits high and the divider drifts
       early: at tt the preset is 63.20 where 1.0 GHz lies at 62.65, giving −66 ps at the 16th cycle and a
       ``step_error_pct`` of 49.1 %.
     - medium
     - The preset from the two codes that the sigma-delta toggles between, measured in loop conditions (or a
       parabola through three runs), and the start and window chosen with the model so that the window holds lock.
     - The transistor run's drift per cycle over its window and the model's tail over a window in lock, printed,
       and ``deterministic_jitter`` and ``model_agreement`` at every corner. The run now starts in lock, reads its
       window of 40 cycles there and then takes a stated 4 LSB step that the model takes too. Runs in CI (CI run of
       948c7da): drift +0.80 / −0.19 / −0.15 ps a cycle, model tail 20.2 / 15.7 / 14.0 ps; ``deterministic_jitter``
       29.6 / 25.0 / 92.4 ps and ``model_agreement`` 11.5 / 3.6 / 25.5 %, met at tt and ss and not at ff, where
       the stated start runs the ring off frequency (signoff/pending).
   * - R18
     - TRKSTEP resets to 32 fine LSB while a tracking step moves the DCO by 10 to 12.
     - At each tracking step the DAC adds about 11 LSB and the integrator gives back 32: in the model, a 6 % drift
       reads a largest error of 39 to 64 LSB and lol fires 5 to 7 cycles after the first step.
     - high
     - TRKSTEP's reset value and the bring-up default from the measured step, or the step measured by the
       sequencer in TRACK, so that the give-back cannot exceed what a step moves.
     - Logic-bench drift cases whose plant step differs from the register's default by ±20 %, with no lol, and a
       bring-up case with the register defaults. Runs in CI: logic-bench cases drift_hi_slow, drift_hi_fast,
       drift_lo_slow, drift_lo_fast at each plant; bring-up cases defaults_tt, _ss, _ff (11 of the 12 drift cases
       and two of the three bring-up cases fail on the old reset value, checked on a copy).
   * - R19
     - The phase error jumps by twice the PFD's stretch when the divider leads.
     - yl_tdc_decode keeps the stretch in D for a divider-first reading, so e jumps by about −12 LSB through zero;
       a +6 fine-LSB frequency step in lock sets lol at tt.
     - high
     - The stretch removed for both signs, so that e is continuous and monotonic through zero.
     - A decode unit test with a known answer across the sign change, and logic-bench cases of ±6 fine-LSB
       frequency steps in lock at each plant, with no lol. Runs in make test (tb/yl_tdc_decode_tb.sv, the case across
       the sign change) and in CI (logic-bench cases fstep_p6, fstep_m6 at each plant; both fail on the old decode).
   * - R20
     - The gain trim measures G on long pulses, while the model's TDC has one LSB for every length.
     - GAIN's windows see intervals of −4.2 to +3.1 ns, where the TDC's step differs from the locked pulse's; with
       the LSB 0.8× beyond 1.2 ns the trim sets G 18 % high and the bandwidth falls to 1.505 to 1.62 MHz.
     - medium
     - The TDC's reading measured against the interval over 0.2 to 4.5 ns at the corner and given to the model as a
       table; GAIN's pulses kept short or corrected; the bandwidth centred on 2.0 MHz.
     - The model bench's bandwidth on the measured TDC table, and a logic-bench case whose TDC step changes by 20 %
       beyond 1.2 ns. The logic-bench cases tdc_hi and tdc_lo at N = 20 and 12 at each plant run in CI (G within 1.6 %,
       bandwidth 1.77 to 2.06 MHz; 10 of the 12 fail on the old GAIN); the model bench does not write the measured
       TDC table yet (signoff/pending: model).
   * - R21
     - The model's cold start runs on a nominal plant.
     - The coarse ranges are nominal ratios and every band follows the locked band, so the band search and the
       gain trim never meet the measured DCO; at ff the bandwidth is read in band 6 with gains trimmed in band 5.
     - medium
     - The model bench writes the measured table (every range at bands 0 and 15, the chosen range's bands, the
       fine curve about the 1 GHz code), the model interpolates it, and the bandwidth is read in the band that the
       calibration chose.
     - A model test that reads a table back at its points, and the model bench's cold start at N = 12 and 20 on
       the measured table. tests/test_model_tables.py reads tables back at their points and between them (make test);
       the model bench's cold start at N = 12 and 20 on the measured table is not built yet (signoff/pending: model).
   * - R22
     - CI costs 1.4 to 2.4 times its budget.
     - 283 CPU-minutes on a clean clone of f908047, and 489.1 CPU-minutes in the CI run of eb0474c, against 200;
       either runs past 120 minutes on 2 cores before the flow and two more faults are added.
     - low
     - The locked gro limits hold one row (the extracted TDC error at ss), each bench is cut to what its rows read,
       and the faults are aimed at short benches.
     - The CPU time that ``.ci/run`` prints, under 200 minutes with the flow and all four faults in. Not met: the CI
       run of 948c7da printed 364.1 CPU-minutes with the flow and three faults (437.9 in the CI run of 6254e68;
       signoff/pending: ci-cpu-budget, with each cut and each attempt not kept).
   * - R23
     - The TDC row's sweep was halved to save CPU.
     - On the 8-point runs at ss (schematic) the two 4-point halves read 11.74 and 8.63 ps where all 8 read
       10.30 ps, so the row's figure moves by a quarter of its limit with the choice of points.
     - medium
     - 8 points across one step at the corner's own LSB, with the CPU found elsewhere.
     - The tdc bench's rows on 8 points at the corner's own step. Runs in CI (tests/test_tdc.py checks the schedule;
       the CI run of 948c7da reads 7.85 ps at ss at the bench's step tolerance of 0.3, where 5.81 ps at 1 in
       the CI run of 6254e68).

Other items read in the reviews
-------------------------------

The reviews also read a few smaller faults, and the project added guards of its own while it repaired the
findings. The table below lists them with the same columns.

.. list-table:: Smaller items and the project's own guards
   :header-rows: 1
   :widths: 14 28 6 26 26

   * - item
     - failing case
     - severity
     - fix, or the reason for none
     - guard and its state
   * - A reused measure name (first-loop review)
     - A failed ngspice measure keeps its old value, and the loop's TDC characterisation reused one name for five
       readings.
     - low
     - The loop's tdc_char reads one name a reading.
     - Done; no separate test.
   * - Unloaded code nets (first-loop review)
     - The fine and range nets carried no wire load in the product's levels.
     - low
     - yl_dco, yl_div and yl_analog carry the code and control nets' wire loads.
     - Done; no separate test.
   * - Ideal clock sources in benches (first-loop review)
     - Several benches drove ref, div and clk from ideal sources instead of the stages that drive them in the loop.
     - low
     - The div and obuf benches drive clk through the ring's own output stage and load a yl_pfd; the loop's
       tdc_char drives ref through yl_refbuf.
     - Runs in CI with those benches.
   * - The obuf bench's copy of the ring's output stage (first-loop review)
     - The copy differed from the ring's and is fed from a 50 % source; driven by yl_dco itself clk_out reads 46.1
       to 46.9 % at tt, 1.1 points from the limit.
     - low
     - The copy now matches the ring's stage. The row read from the ring itself is not built.
     - ``own_obuf_duty`` runs in CI (met). The read from the ring stands in signoff/pending (obuf-from-ring).
   * - An off band bit's switch node floated (found while repairing R9)
     - The node reached its level over microseconds and the ring's frequency crept by 0.19 % over 0.9 µs.
     - medium
     - A current-limited tie on each switch node (yl_ring).
     - The idac bench's ``own_idac_band_settle`` at ss. Runs in CI, met.
   * - The DCO's noise from the bias and the DAC
     - Bias and DAC noise on the starving gates may cost the ring's phase-noise budget.
     - medium
     - None yet: at ff the DAC's noise sets the integrated jitter (37.7 ps, an estimate), and the candidate fixes
       in docs/design-notes.md are not run.
     - benches/ring_pn.py and the model bench's ``integrated_jitter`` at every corner, in CI; not met at ff
       (signoff/pending).
   * - The model's noise
     - The model's jitter and noise need a known answer.
     - medium
     - tests/test_model_noise.py: a white-FM DCO reads its analytic jitter within 10 % and L(1 MHz) within 0.5 dB, a
       flicker corner within 10 %, and a garbled, missing or implausible noise key fails.
     - Runs in make test.
   * - The model against the transistors
     - The specification asks for agreement within 20 % on a phase step.
     - high
     - The loop bench's transistor run's stated start is the phase step; the model, built from the same
       characterisation, takes the same step (``step_error_pct`` over 16 cycles).
     - ``model_agreement`` in CI's loop bench and tests/test_loop_figures.py; not met at tt and ff (49.1 and
       27.8 %, R17).
   * - The layout fault
     - A missing contact in the ring's stage S3 pull-up output.
     - low
     - tests/faults/gro_missing_contact.patch, a ``[[fault]]`` of signoff/gro.toml that must fail LVS.
     - Caught in CI: LVS finds 69 nets for 68.
   * - The logic through the stock flow
     - The specification asks for no negative slack at slow and fast corners with a 5 % derate.
     - high
     - The timing fix (the reading, e and the code registered, 2.5 cycles; gains as shifted copies); flow/run.sh
       on one thread with padded placement.
     - The ``flow`` bench runs in CI: setup +0.064 / +3.001 ns, hold +0.271 / +0.088 ns, no route violation (CI run
       of 6254e68); measure/flow_report.py's tests in make test.
   * - A second TRACK timeout (third review)
     - In yl_seq retry_q is cleared only by a start, so a second TRACK timeout goes straight to FAIL.
     - medium
     - retry_q clears on lock.
     - Logic-bench case retry at each plant (fails on the old yl_seq), in CI.
   * - LOST → RANGE keeps the tracking code (third review)
     - A relock through RANGE keeps the tracking code instead of returning it to 4.
     - medium
     - t returns to 4 on both LOST → RANGE paths.
     - Logic-bench case relock_trk at each plant (fails on the old yl_seq), in CI.
   * - The transistor deck's operating point at ff, −40 °C (third review)
     - At the operating point d_cosim's outputs are 0, which leaves the dividers free on a stopped clock and the
       gated ring's joints cut from both rails; likely a bench cause.
     - low
     - Probed: with div_rst, tdc_rst and ring_en held at their reset levels by .ic for the operating point alone,
       it converges (docs/design-notes.md); the bench still starts from stated initial conditions.
     - No guard yet.
   * - The loop's tdc_char tolerance and the model's strobe delay (third review)
     - tdc_char runs at trtol 7, where the ring reads 2 to 3 % fewer states; the model's strobe delay is 2.75 ns
       where the tdc bench measures 5.24 ns at ss.
     - medium
     - The model's st_delay_ns is the tdc bench's 5.24 ns at ss and 2.55 ns at ff, and a reading strobed after clk
       is read a cycle late; tdc_char's tolerance is unchanged.
     - tests/test_model_tables.py (a late strobe moves the loop's reading a cycle), in make test.
   * - Cold start from power-down (runs after 948c7da)
     - The cold-start figure holds only with the DCO settled at the start write.
     - high
     - Documents say it: RANGE counts on an unsettled DAC, and starts from power-down fail.
     - None yet (signoff/pending: dac-start).
   * - div_i without a source
     - yl_analog kept the divided clock internal; a cold start ends in FAIL (model, tt).
     - high
     - Port divo from an inverter of its own in yl_divn.
     - Ports bench (own_ports_unfed) and the loop bench's tr_div_i_ok (own_loop_div_i), in CI.
   * - Count bits stuck cold (yl_gcnt)
     - Bits 1 to 5 (keeper-written) never toggled at tt −40 °C 1.71 V or ss −40 °C.
     - high
     - Static toggles, clocked feedback, reset in both loops.
     - gcnt bench rows at 18 crossings; runs in CI, met in bench runs of 427d626.
   * - A short tap phase (yl_gcnt)
     - Bit 0's TSPC toggle dropped a count after a restart just before the count edge (ss, mismatch).
     - high
     - Bit 0 and h as the static toggles.
     - ``own_gcnt_clock_need``, ``own_restart_clock_min`` (200 ps); runs in CI, met in runs of 427d626.
