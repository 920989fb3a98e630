# ------------------------------------------------------------------------------------------------------------------
# Makefile   yerlock's builds, tests and bench runs
# ------------------------------------------------------------------------------------------------------------------
# Benches run through `signoff sim` at one corner, which supplies the corner's models and the leaves.
CORNER ?= tt
CONFIG := signoff/yerlock.toml
SIM := signoff sim $(CONFIG)
BUILD := build
.DEFAULT_GOAL := all

# ---- python: one venv under build/ with the packages the project imports (numpy, pytest, gdstk) -------------------
VENV    := $(BUILD)/venv
PYTHON  := $(abspath $(VENV))/bin/python3
PY_BASE ?= $(firstword $(wildcard /usr/bin/python3) python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
PY_DEPS := $(VENV)/.installed
GRO_GDS := $(BUILD)/layout/yl_gro.gds

venv: $(PY_DEPS)

$(PY_DEPS):
	$(PY_BASE) -m venv $(VENV) || { echo "make: no venv (install Debian's python3-venv)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk
	touch $@

.PHONY: crossings venv all loop loop-full loop-settle model-bench gro-gds gro-layout gro-plot flow plots-settle dco-bench tdc-bench tdc-seeds2 gcnt-bench restart-bench div-bench obuf-bench bias-bench idac-bench supply-bench tables test \
        test-py test-rtl test-model lint synth signoff plots clean model sim logic bringup

all: test

# the loop bench at 1.0 GHz (N = 20), logic in d_cosim: the characterisation's code for 1.0 GHz and the TDC's locked
# interval, then the whole loop on transistors started in lock from them (benches/loop.py)
loop: $(PY_DEPS) $(GRO_GDS)
	$(SIM) loop --corner $(CORNER)

# the same, with a settling run (behavioural oscillator and dividers, from a fine-code error to lock) before the
# transistor run, which then starts from the settled codes (not in CI)
loop-settle: $(PY_DEPS) $(GRO_GDS)
	$(SIM) loop_settle --corner $(CORNER)

# the whole loop on transistors to lock, 80 cycles and a step (hours a corner; recorded in the README, not in CI)
loop-full: $(PY_DEPS) $(GRO_GDS)
	$(SIM) loop_full --corner $(CORNER)

# the model bench: the blocks characterised at the corner, the ring's noise inputs, the model's parameters written in
# the run folder and the model run on them (bw, peaking, cold lock, jitter; benches/loop.py --model)
model-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) model --corner $(CORNER)

dco-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) dco --corner $(CORNER)

tdc-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) tdc --corner $(CORNER)

# the TDC's second set of 8 fixed-seed mismatch samples at tt, drawn apart from CI's (--seed 2), 3 runs at a time;
# recorded in the README, not in CI
tdc-seeds2: $(PY_DEPS) $(GRO_GDS)
	$(SIM) tdc --corner tt --samples 8 --seed 2 -j 3 --out $(BUILD)/signoff/tdc-seeds2

# yl_gcnt alone at the ring's fastest turn (CORNER, and TEMP and VDD if given), and the ring and counter restarted
# from all over the turn (docs/blocks.md, sections 10.7 and 10.8)
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))
gcnt-bench: $(PY_DEPS)
	$(SIM) gcnt --corner $(CORNER) --samples 0 $(AT)

restart-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) restart --corner $(CORNER) --samples 0

div-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) div --corner $(CORNER)

obuf-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) obuf --corner $(CORNER)

bias-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) bias --corner $(CORNER)

idac-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) idac --corner $(CORNER)

# the impedance of the supplies with the package and the product's decoupling, 10 MHz to 2 GHz (R13)
supply-bench: $(PY_DEPS) $(GRO_GDS)
	$(SIM) supply --corner $(CORNER)

# the block benches once at the crossings of the supply, temperature and process ranges (benches/crossings.toml);
# not in CI, results recorded in docs/verification.md
crossings: $(PY_DEPS) $(GRO_GDS)
	sh benches/crossings.sh

# sizing tables: gm/ID of the devices and gate delays, swept by ngspice at tt
tables: $(PY_DEPS) $(GRO_GDS)
	$(SIM) gmid --corner tt
	$(SIM) delay --corner tt
	mkdir -p $(BUILD)/tables
	cp build/signoff/yerlock.sim.gmid/spec/gmid/tt/gmid_*.txt build/signoff/yerlock.sim.delay/spec/delay/tt/*.csv $(BUILD)/tables/

# the gated ring drawn (layout/yl_gro.py, gdstk from PyPI) into build/ (never committed), and judged on its own:
# signoff/gro.toml (drc, lvs, pex, the TDC rows on the extraction at ss and over 8 mismatch samples)
gro-gds: $(PY_DEPS)
	$(PYTHON) layout/yl_gro.py $(GRO_GDS)

$(GRO_GDS): layout/yl_gro.py $(PY_DEPS)
	$(PYTHON) layout/yl_gro.py $(GRO_GDS)

gro-layout: gro-gds
	signoff run signoff/gro.toml

# the layout plot (docs/plots/yl_gro_layout.png) needs the klayout module, which $PYTHON_EXE has
gro-plot: gro-gds
	$$PYTHON_EXE layout/plot_gro.py $(GRO_GDS) docs/plots/yl_gro_layout.png

# the logic (rtl/, top yl_ctrl) through the kit's stock OpenROAD flow on sky130hd (flow/run.sh): routed, extracted,
# timed at the slow and fast corners with the 5 % derate; prints the flow rows' figures and each step's CPU time.
# Works in build/flow/. The same script is the `flow` bench in CI (signoff/yerlock.toml), on one thread: threads
# shorten the wall time but add CPU time (flow/run.sh)
NUM_CORES ?= 1
flow: $(PY_DEPS)
	NUM_CORES=$(NUM_CORES) bash flow/run.sh

# the event-driven model of the loop (model/: C++ around the Verilated logic), built into build/model/
model:
	$(MAKE) -C model all logic bringup

# the model in MANUAL from the corner's preset codes (model/params/$(CORNER).txt): to lock, a reference phase step,
# the step response, and the closed-loop bandwidth and peaking from a swept phase modulation of the reference
N ?= 20
PHASE_STEP ?= 300p
sim: model
	$(BUILD)/model/yl_model sim --params model/params/$(CORNER).txt --n $(N) --phase-step $(PHASE_STEP)

# the logic's bench around the model (plant sets in tests/cases/logic_*.txt) and the reset test in Icarus: the rows
# logic_bench, logic_cases and logic_reset_unknowns
logic:
	sh tb/logic_bench.sh

# the C bring-up code (sw/) against the model: the cases of tests/cases/bringup_cases.txt
bringup:
	sh sw/bringup.sh

# the project's own tests: measurement code (pytest) and the logic's unit benches (Icarus), lint and synthesis
test: test-py test-rtl lint synth

# (tests/test_model.py builds and runs the model: its known-answer tests are part of test-py)
test-py: $(PY_DEPS)
	$(PYTHON) -m pytest -q tests

test-model: $(PY_DEPS)
	$(PYTHON) -m pytest -q tests/test_model.py

test-rtl:
	$(MAKE) -C tb test

lint:
	$(MAKE) -C tb lint

synth:
	$(MAKE) -C tb synth

signoff: $(PY_DEPS) $(GRO_GDS)
	signoff run $(CONFIG)

# lock-transient plots from a loop run folder (RUN=...); needs matplotlib, which this target installs
RUN ?= build/signoff/yerlock.sim.loop/spec/loop/$(CORNER)
plots: $(PY_DEPS)
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) benches/plot_loop.py $(RUN)/loop.raw docs/plots/lock_transistor_$(CORNER).png \
	  "transistor run, $(CORNER): every analog block on transistors, started in lock with a stated 4 LSB phase error"

# the settling run's plot, from a loop-settle run folder
plots-settle: $(PY_DEPS)
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) benches/plot_loop.py $(RUN)/settle.raw docs/plots/lock_settle_$(CORNER).png \
	  "settling run, $(CORNER): behavioural oscillator and dividers; PFD, gated ring and counter on transistors"

# the DCO's tuning curves (docs/plots/dco_tuning.png) from dco bench run folders at tt, ss and ff (DCO_TT=..., DCO_SS=...,
# DCO_FF=...; make dco-bench writes one a corner); needs matplotlib, which this target installs
.PHONY: plots-dco
DCO_TT ?= build/signoff/yerlock.sim.dco/spec/dco/tt_temp_27.0
DCO_SS ?= build/signoff/yerlock.sim.dco/spec/dco/ss_temp_125.0
DCO_FF ?= build/signoff/yerlock.sim.dco/spec/dco/ff_temp_-40.0
plots-dco: $(PY_DEPS)
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) benches/plot_dco.py docs/plots/dco_tuning.png "tt 27 C=$(DCO_TT)" "ss 125 C=$(DCO_SS)" "ff -40 C=$(DCO_FF)"

clean:
	rm -rf $(BUILD)
