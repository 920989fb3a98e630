# yerlock verification

## 1. What is run

yerlock is verified by block benches in ngspice, by the loop bench on transistors, by the event-driven model, by the
logic's benches, by the C bring-up code against the model, and by a check of the port lists (benches/ports.py, the
ports bench): every input of the logic but the SoC's bus and reset must have a port of yl_analog to come from. CI
(`.ci/run`) builds everything from source, runs `make test` (the measurement code's tests, the logic's unit benches
in Icarus, Verilator lint and Yosys synthesis), prints signoff/pending, runs `signoff run` whole on each
configuration in signoff/, and prints its own CPU time. The configuration signoff/yerlock.toml judges every row of
the specification and the project's own rows at tt, ss and ff, and signoff/gro.toml judges the drawn gated ring
alone. The gated ring yl_gro is drawn, so every figure that involves it (the TDC rows, the loop bench and the model
bench) reads Magic's extraction of its layout, with capacitance only. The rest of the IP is simulated from its
schematic with junction areas and estimated wire loads.

Runs named in this file are "the CI run of 948c7da" (and of earlier commits), which is `.ci/run` on a clean clone of
that commit with an empty HOME on 2026-12-21, or a bench run named by its bench, commit, corner and source. Each
design review finding and the test or run that guards it is listed in doc/design_review.rst.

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
and the TDC from reset. Once the dividers' first edge has come, the bench shifts the reference once, while it is
high, so that the divider meets the TDC's locked interval: the loop starts in lock.

The window is the 40 reference cycles from the first edge after that alignment (cycles 5 to 44). The run reads its
counts, TIE, spur and power there, and all 40 must be in lock, with every reading within the lock detector's 4 LSB
and the detector high and holding (R16). The divided clock at the logic's div_i pin, which comes from yl_analog's
divo through the logic's input cell, must rise once in each of them (own_loop_div_i). At cycle 45 the bench shifts
the reference once more, by the stated 4 TDC LSB, and the run goes on 16 cycles: one of the first 3 readings after
the step must show it (|e| at least 3) and move the fine code with its sign. The model, built from the same
characterisation with the same gains and no noise, takes the same step from its own lock, and `step_error_pct`
compares the divider-edge errors of the two over the 16 cycles, each read from its own locked place
(model_agreement). The run is 61 cycles, 1.206 µs.

`make loop-settle`, which is not in CI, puts a settling run before the transistor run, with the oscillator and
dividers behavioural (behav/yl_dcodiv_behav.spice), from a 2 LSB fine error to lock. The whole run stays as
`make loop-full`, which is not in CI and has not been run to the end. The transistor run gives no random jitter or
phase noise, because ngspice's devices are silent in a transient. The model bench's estimate comes from the ring's
impulse sensitivity and .noise (benches/ring_pn.py).

The loop bench's figures in the CI run of 948c7da are in the table below, with the gated ring extracted and the
rest schematic: the preset fine code (the fraction between the two codes the sigma-delta toggles between, measured
in loop conditions), K_DCO, the TDC LSB, the loop gain G, the TDC's locked interval, the window's figures and the
step's agreement.

| corner | preset fine, locked interval | K_DCO | TDC LSB | G | window of 40 cycles in lock | step error | transistor run |
|---|---|---|---|---|---|---|---|
| tt | 55.99, 228.0 ps | 1.204 MHz | 59.1 ps | 0.408 | 40 / 800 edges; \|e\| within 1; detector high; TIE 29.6 ps; spur −52.5 dBc (largest below 25 MHz −32.9 dBc at 3.75 MHz); 4.15 mW; drift +0.80 ps a cycle | 11.5 % | 24.1 minutes |
| ss | 65.82, 327.8 ps | 0.867 MHz | 76.3 ps | 0.227 | 40 / 800 edges; \|e\| within 1; detector high; TIE 25.0 ps; spur −54.7 dBc (−40.1 dBc at 5 MHz); 3.60 mW; drift −0.19 ps a cycle | 3.6 % | 23.1 minutes |
| ff | 57.78, 162.8 ps | 1.333 MHz | 47.1 ps | 0.566 | 40 / 800 edges; \|e\| within 2; detector high; TIE 92.4 ps; spur −65.7 dBc (−21.4 dBc at 1.25 MHz); 3.68 mW; drift −0.15 ps a cycle | 25.5 % | 26.0 minutes |

At ff the TIE and the step's agreement miss. Before the loop acts, the ring runs at 995.8, 998.8 and 999.8 MHz over
5 to 20, 20 to 40 and 40 to 59 ns from the stated start, the window's divider error grows from 17 to 103 ps over
cycles 5 to 14, and the fine code averages 58.19 in the window against the preset 57.78 (loop bench runs of 8bf7952
with the start in lock). The design notes give the probes ("Loop bench at ff: the stated start runs the ring off
frequency"); the row stays on signoff/pending.

## 3. Run times

README.md, section 2, gives each bench's runs and run-minutes in the CI run of 948c7da beside the CI run of 6254e68.
The CI run of eb0474c took 489.1 CPU-minutes on a loaded machine, the CI run of 6254e68 437.9 with nothing else
running, and the CI run of 948c7da 364.1 (signoff/pending: ci-cpu-budget, and R22).

## 4. The TDC's second seed set

The TDC's mismatch row runs in CI on 8 fixed seeds. `make tdc-seeds2` runs the tdc bench on a second set of 8 fixed
seeds, 20001 to 20008 at tt, and is not in CI. Its recorded run is the tdc bench of commit 050134e at tt, on the
schematic leaves before the ring was drawn. It read the row's figure at 3.78 to 6.96 ps and the local fit at 1.39 to
3.12 ps, with no torn reading, no reset error and no miss in any sample. It has not been run on the extracted ring.

## 5. The TDC figure's step tolerance

The tdc bench's figure depends on ngspice's time-step tolerance trtol. On the tdc bench at ss, on the schematic
ring of 843a028, trtol 7, 3, 1 and 0.3 read 4.70, 4.05, 5.84 and 8.74 ps. On the extracted ring with KLU, vntol
0.1 mV and the sources at the pins, trtol 1 and 0.3 read 6.19 and 7.85 ps at ss, and 2.92, 3.27 and 3.98 ps at ff at
trtol 1, 0.3 and 0.1 (tdc bench runs of 8bf7952 with those settings). At trtol 1 the ff run read one torn count,
because the ring stopped with a node inside the Schmitt band and a count bit toggled while st was open; at 0.3 and
0.1 it did not. The bench therefore runs at trtol 0.3, and the CI run of 948c7da reads 7.85 ps at ss. The figure is
not shown converged below 0.3; the row is met at every tolerance run (limit 12 ps). docs/design-notes.md has both
studies.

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

None of these plots comes from a CI run. The lock transients in particular predate the drawn ring and the
tracking current, so their codes and errors differ from section 2's table.

## 7. The specification's crossings

`make crossings` runs the block benches once at the crossings of the specification's ranges, outside CI: slow
process cold (ss, −40 °C) and fast process hot (ff, 125 °C), both at 1.71 V; the skewed processes sf and fs at 1.8 V
and both temperature ends; and the passives against the transistors (res and cap high with ff at −40 °C and 1.89 V,
low with ss at 125 °C and 1.71 V). The corners are in benches/crossings.toml, appended to a scratch copy of
signoff/yerlock.toml, and each runs at its own temperature. Its recorded run is `make crossings` on the blocks and
benches of commit dbe5f36 (schematic), with the bias, div, obuf, supply and idac benches. The dco and tdc benches
have not been run at the crossings yet (signoff/pending: crossings).

| bench | rows | result over the 8 crossings |
|---|---|---|
| bias | own_bias_start (≤ 1 µs) | met, 0 to 0.65 µs (ss −40 °C the slowest) |
| div | own_div_fmax, own_div_count, own_div_first_edge | met at all 8 |
| obuf | own_obuf_duty (45 to 55 %) | met, 50.2 to 53.6 % (sf −40 °C the widest) |
| supply | own_supply_q (≤ 2), own_supply_c_vdda, own_supply_c_vddd | met: Q 0.53 to 0.82, 76.0 to 95.8 pF and 71.2 to 91.0 pF |
| idac | own_idac_settle (≤ 2 ns) and the range, band and tracking settling rows | met at the 4 hot corners (settle 1.26 to 1.91 ns); at ss −40 °C, 1.71 V no figure: the range step's run ends before its 50th ring edge, because the bench sizes its runs for the nominal corners' temperatures and the ring is slower there; the other 3 cold corners met |

The idac bench's miss at ss −40 °C is a bench fault, not a circuit one, and stays on signoff/pending (crossings)
until the bench sizes its runs from the ring's measured period.
