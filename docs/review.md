# yerlock review table

The design review of the plan found eight faults (R1 to R8); a second review of the plan added five cases (C1 to
C5). Each needs a test or run in the project that would fail if it came back. This table names it, or says "not
yet" with the part that will carry it. "Runs in CI" means that `.ci/run` runs it on every landing.

| # | finding | guarded by | state |
|---|---|---|---|
| R1 | PI gains set the crossover, not the −3 dB bandwidth | rtl/yl_pi.sv takes α ≈ 0.16, ρ = α²/4 (benches/loop.py sets Kp = α/G, Ki = ρ/G); the discrete-time −3 dB test and the `model` bench's bandwidth row need the model | not yet: the model (next issue) carries the known-answer test and `loop_bandwidth` |
| R2 | a binary 4-bit bank with a 7-bit DAC can't span the range with 3% overlap | the `dco` bench: `dco_band_overlap` at nine process × temperature points and `dco_band_overlap_mismatch`; own figure `range_gap_pct` | runs in CI |
| R3 | the DCO window sized on the wrong corners | the `dco` rows at −40, 27 and 125 °C at every corner | runs in CI |
| R4 | the band search keeps the bracketing band, not the nearest | logic-bench cases with the target in the lower and upper quarter of a band step | not yet: the band search and the logic bench (next issue) |
| R5 | counter and latches disagree at a turn boundary; strobe before the counter settles | the `tdc` bench's `torn` figure (own row, zero) sweeping the held phase across every turn boundary at ss; tb/yl_tdc_decode_tb.sv and tests/test_tdc.py test the decode at every boundary with torn counts | runs in CI |
| R6 | TIE and spur read while the loop still settles | tests/test_measure_settling.py (a settled and a settling signal); benches/loop.py reads TIE and spur on the last 40 cycles before the step and sets `locked` only when lock came at least 80 cycles before it | runs in CI |
| R7 | the transistor loop overran CI's 30 minutes a corner | the `loop` bench starts in MANUAL from measured codes; its wall time a corner is printed (`loop_minutes`) and recorded in the README | runs in CI |
| R8 | a legal DIVN write or a relock could leave the IP stuck or falsely FAILed | logic-bench cases (DIVN write while enabled, forced loss of lock with a 10% jump, no lol during acquisition) and the bring-up cases; tb/yl_lockdet_tb.sv shows lol armed only in lock | partly: the lock detector's arming is tested; the registers, sequencer and bring-up cases are not built yet |
| C1 | the turn bit h has the wrong parity after about half of power-ups | yl_gro has a reset that forces state s = 4, held while yl_gcnt is reset; the `tdc` bench's `reset_errors` figure (own row, zero) after resets from several earlier ring states | runs in CI |
| C2 | the fine DAC can't follow temperature in lock | a slow tracking current that recentres fine during lock, and a model case that ramps temperature in lock | not yet: needs a DAC change and the model; listed in signoff/pending |
| C3 | gain trim at an uncontrolled phase can give a wrong or negative G | the dividers restart from a reference edge (div_rst registered on the reference's rising edge, rtl/yl_ctrl.sv); the PFD reset before each FLL and GAIN window and the starting-phase sweep in the logic bench | partly: the divider restart is built and used by the loop bench; GAIN is not built yet |
| C4 | relock never repeats the range search | a saturated FLL after LOST falls back to RANGE; a logic-bench case with the DCO table changed 1.9× between lock and relock | not yet: the sequencer (next issue); listed in signoff/pending |
| C5 | gain trim steps past the end of the fine DAC | after FLL, fine below 16 or above 111 counts as saturated; a relock case that lands there | not yet: the sequencer (next issue); listed in signoff/pending |
