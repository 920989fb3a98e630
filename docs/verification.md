# yerlock verification

## 1. What is run

yerlock is verified by block benches in ngspice, by the loop bench on transistors, by the event-driven model, by the
logic's benches and by the C bring-up code against the model. CI (`.ci/run`) builds everything from source, runs
`make test` (the measurement code's tests, the logic's unit benches in Icarus, Verilator lint and Yosys synthesis),
prints signoff/pending, runs `signoff run` whole on each configuration in signoff/, and prints its own CPU time. The
configuration signoff/yerlock.toml judges every row of the specification and the project's own rows at tt, ss and
ff, and signoff/gro.toml judges the drawn gated ring alone. The gated ring yl_gro is drawn, so every figure that
involves it (the TDC rows, the loop bench and the model bench) reads Magic's extraction of its layout, with
capacitance only. The rest of the IP is simulated from its schematic with junction areas and estimated wire loads.

Runs named in this file are "the CI run of eb0474c", which is `.ci/run` on a clean clone of commit eb0474c with an
empty HOME on 2026-12-21, or a bench run named by its bench, commit, corner and source. Each design review finding
and the test or run that guards it is listed in doc/design_review.rst.

## 2. The loop bench's method

The whole loop on transistors, run until lock, then 80 cycles and a step, takes one to two hours a corner on this
machine (about 700 MOSFETs at 50 time points a DCO cycle), as docs/design-notes.md records. The specification allows
two runs in its place where that run would take over 30 minutes a corner. The loop bench (benches/loop.py) therefore
makes a characterisation and a transistor run started in lock, and each figure names its run.

The characterisation measures the blocks in loop conditions. The DCO's code for 1.0 GHz, with its fraction, and its
gain come from two runs with the package, the product's decoupling and the divider running, read after the code has
settled (R12). The TDC's LSB and the interval at which its mean reading equals PHOFF, where the loop locks, come from
yl_tdc at two intervals near the locked one (R15).

The transistor run (`tr_*`) then starts every analog block in lock. The code from the characterisation is the
logic's MANUAL preset, in force from the start (R9). The run starts from stated initial conditions, because the
whole deck's operating point does not converge at ff, −40 °C (docs/design-notes.md). The logic releases the dividers
and the TDC from reset. Once the dividers' first edge has come, the bench shifts the reference once, while it is high
and before any reading acts, so that the divider starts 4 TDC LSB late of the locked interval. That shift is the
stated phase error.

The transistor run lasts 56 reference cycles. It reads its counts, TIE, spur and power over the last 40, and all 40
must be in lock, with every reading within the lock detector's 4 LSB and the detector high and holding (R16).

The stated start is also a phase step from lock. The model, built from the same characterisation with the same gains
and no noise, takes the run's own first error as its step, and `step_error_pct` compares the divider-edge errors of
the two over 16 cycles (model_agreement).

`make loop-settle`, which is not in CI, puts a settling run before the transistor run, with the oscillator and
dividers behavioural (behav/yl_dcodiv_behav.spice), from a 2 LSB fine error to lock. The whole run stays as
`make loop-full`, which is not in CI and has not been run to the end. The transistor run gives no random jitter or
phase noise, because ngspice's devices are silent in a transient. The model bench's estimate comes from the ring's
impulse sensitivity and .noise (benches/ring_pn.py).

The loop bench's figures in the CI run of eb0474c are in the table below, with the gated ring extracted and the
rest schematic. The columns give the code for 1.0 GHz, K_DCO, the TDC LSB and the loop gain G, the preset fine code
and the TDC's locked interval, the transistor run's reference shift after the dividers' first edge, its figures over
the last 40 of 56 cycles, the model's agreement on the run's start as a phase step, and the wall minutes of the
transistor run and of the whole bench.

| corner | code | K_DCO | TDC LSB | G | preset fine, locked interval | shift | transistor run, last 40 of 56 cycles | step error | minutes (run, bench) |
|---|---|---|---|---|---|---|---|---|---|
| tt | range 3, band 8 | 1.143 MHz | 59.1 ps | 0.387 | 63.20, 228.0 ps | −0.90 ns | e first +3, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 56.7 ps; spur −50.5 dBc (largest below 25 MHz at 1.25 MHz, −26.0 dBc); 3.12 mW | 49.1 % | 33.1, 38.7 |
| ss | range 3, band 1 | 0.875 MHz | 76.3 ps | 0.229 | 72.89, 327.8 ps | −0.96 ns | e first +4, then within 2 LSB; 40 / 800 edges; lock detector high; TIE 87.2 ps; spur −50.2 dBc (largest below 25 MHz at 1.25 MHz, −22.4 dBc); 2.70 mW | 16.8 % | 28.3, 33.9 |
| ff | range 1, band 6 | 1.256 MHz | 47.1 ps | 0.533 | 88.05, 162.8 ps | −0.58 ns | e first +4, then within 1 LSB; 40 / 800 edges; lock detector high; TIE 55.7 ps; spur −52.4 dBc (largest below 25 MHz at 1.25 MHz, −27.5 dBc); 2.45 mW | 27.8 % | 36.3, 43.5 |

The TIE misses its row at every corner, and the model's agreement misses at tt and ff. Over the compared cycles the
transistor run's divider drifts by about −4 ps a cycle from its seventh cycle on, to −66 ps at the sixteenth at tt.
The integrator is taking up the preset's error of about 0.4 fine LSB against the code that the loop-condition runs
put at 1.0 GHz, and the model, started in lock, does not carry that drift (signoff/pending: deterministic_jitter,
model_agreement). R17 traces the preset's error to a straight line across a curved fine law. The drawn ring's larger
LSB (59 ps at tt and 76 ps at ss, against 49 and 65 ps on the schematic with its estimated loads) makes the stated
4 LSB start larger. The TIE at ss grew from 70.6 ps, in the loop bench run at ss made for commit eb0474c on the
schematic ring, to 87.2 ps in the CI run of eb0474c.

## 3. Run times in the CI run of eb0474c

The CI run of eb0474c ran from 05:59 to 07:21 UTC on 8 cores, 82 minutes of wall time, and took 489.1 minutes of CPU
time (user and sys, as `.ci/run` prints it). `signoff run signoff/gro.toml` ended in SIGNOFF PASS.
`signoff run signoff/yerlock.toml` ended in SIGNOFF FAIL on three idac rows missing from signoff/pending
(own_idac_settle, own_idac_track_settle and own_idac_track_vbf, with no figure at tt and ff), and every other failure
was on the list, which now holds those three as well.

The table gives each bench's wall time a run, read from its files. Every run is single-threaded, and the two
configurations ran side by side on 8 cores, so a run reads up to twice its CPU time.

| bench | minutes a run | runs | run-minutes |
|---|---|---|---|
| dco | 3.4 to 17.9 | 17 | 188 |
| tdc in signoff/gro.toml | 11.3 to 21.6 | 9 | 180 |
| loop | 33.9 to 43.5 (the transistor runs 28 to 37) | 3 | 116 |
| tdc | 8.6 to 10.2 | 10 | 97 |
| model | 14.6 to 17.8 | 3 | 48 |
| idac | 5.5 to 10.4 | 3 | 25 |
| div | 1.7 to 1.9 | 3 | 5.3 |
| obuf | 0.3 to 0.4 | 9 | 3.5 |
| supply | 0.5 to 1.7 | 3 | 3.0 |
| bias | 0.2 | 9 | 2.0 |
| logic, bring-up | under 1 | 1 each | under 1 each |

The 489.1 CPU-minutes are far over the 200 that keep a 2-core machine within 120 minutes (signoff/pending:
ci-cpu-budget, and R22).

## 4. The TDC's second seed set

The TDC's mismatch row runs in CI on 8 fixed seeds. `make tdc-seeds2` runs the tdc bench on a second set of 8 fixed
seeds, 20001 to 20008 at tt, and is not in CI. Its recorded run is the tdc bench of commit 050134e at tt, on the
schematic leaves before the ring was drawn. It read the row's figure at 3.78 to 6.96 ps and the local fit at 1.39 to
3.12 ps, with no torn reading, no reset error and no miss in any sample. It has not been run on the extracted ring.

## 5. The TDC figure's step tolerance

The tdc bench's figure depends on ngspice's time-step tolerance trtol. On the tdc bench at ss, on the schematic
ring of 843a028, trtol 7, 3, 1 and 0.3 read 4.70, 4.05, 5.84 and 8.74 ps. The bench uses trtol 1. The figure does
not converge monotonically, and trtol 0.1 did not finish within 30 minutes, so the converged figure is not known.
The study and its cause are in docs/design-notes.md, in the entry "benches/tdc.sp: the 16-cycle mean error moves
with the time-step tolerance". The row is met at every tolerance run (limit 12 ps).

## 6. Where the plots come from

The lock transients on transistors, docs/plots/lock_transistor_tt.png, _ss.png and _ff.png, were made by
`make plots` from the loop bench runs of commit 04b353d at tt, ss and ff, on the schematic before the ring was
drawn. Each shows the fine code, the phase error e, the decoded pulse length D and the gated ring's held state s a
reference cycle. The held phase walks through every state, which is the first-order shaping. The settling runs'
plots, docs/plots/lock_settle_tt.png, _ss.png and _ff.png, were made by `make plots-settle` from the loop bench's
earlier settling runs and committed with 6b15e2b (schematic).

The phase noise of the free-running DCO by source, docs/plots/phase_noise_tt.png, _ss.png and _ff.png, comes from
the runs of benches/ring_pn.py made for commit eb0474c, and is an estimate from the ring's impulse sensitivity and
.noise. The drawn ring, docs/plots/yl_gro_layout.png, is drawn by `make gro-plot` from the GDS that layout/yl_gro.py
writes.

None of these plots comes from the CI run of eb0474c. The lock transients in particular predate the drawn ring and the
tracking current, so their codes and errors differ from section 2's table.
