# ---------------------------------------------------------------------------------------------------------------
# Makefile   the logic's unit benches, lint, synthesis and co-simulation
# ---------------------------------------------------------------------------------------------------------------
# Run from the top Makefile as `make -C tb TARGET`; paths are relative to tb/.
ROOT   := ..
BUILD  := $(ROOT)/build/rtl
# one module a file; yl_ctrl the top
RTL    := $(addprefix $(ROOT)/rtl/,yl_tdc_decode.sv yl_pi.sv yl_sdm.sv yl_lockdet.sv yl_divcnt.sv yl_seq.sv \
          yl_core.sv yl_regs.sv yl_ctrl.sv)
IVL    := iverilog -g2012 -Wall -Wno-timescale
# a bench passes when its last line is "N passed, 0 failed" with N > 0
CHECK  = tail -n 1 $(BUILD)/$(1).log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$' || \
         { echo "$(1): FAILED"; tail -n 20 $(BUILD)/$(1).log; exit 1; }

BENCHES := yl_tdc_decode_tb yl_pi_sdm_tb yl_lockdet_tb yl_core_tb yl_seq_tb yl_regs_tb yl_ctrl_reset_tb

.PHONY: test reset-test lint synth cosim smoke $(BENCHES)

test: $(BENCHES)

$(BUILD):
	mkdir -p $(BUILD)

yl_tdc_decode_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s $@ $@.sv $(ROOT)/rtl/yl_tdc_decode.sv
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 1 $(BUILD)/$@.log

yl_pi_sdm_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s $@ $@.sv $(ROOT)/rtl/yl_pi.sv $(ROOT)/rtl/yl_sdm.sv
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 1 $(BUILD)/$@.log

yl_lockdet_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s $@ $@.sv $(ROOT)/rtl/yl_lockdet.sv
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 1 $(BUILD)/$@.log

# yl_core in MANUAL
yl_core_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s yl_core_tb yl_core_tb.sv $(RTL)
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 2 $(BUILD)/$@.log

# automatic sequence
yl_seq_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s yl_seq_tb yl_seq_tb.sv $(RTL)
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@grep -E '^[A-Z][0-9]? ' $(BUILD)/$@.log; tail -n 1 $(BUILD)/$@.log

# register map through yl_ctrl
yl_regs_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s yl_regs_tb yl_regs_tb.sv $(RTL)
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 1 $(BUILD)/$@.log

# reset test: fails on any unknown output
yl_ctrl_reset_tb: | $(BUILD)
	$(IVL) -o $(BUILD)/$@.vvp -s $@ $@.sv $(RTL)
	vvp -n $(BUILD)/$@.vvp > $(BUILD)/$@.log; $(call CHECK,$@)
	@tail -n 1 $(BUILD)/$@.log

reset-test: yl_ctrl_reset_tb

lint:
	verilator --lint-only -Wall --top-module yl_ctrl $(RTL)

# synthesis: generic cells, no latch
synth: | $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p "read_slang $(RTL) --top yl_ctrl; synth -top yl_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; check -assert; stat"
	@grep -A3 "Number of cells\|cells$$" $(BUILD)/yosys.log | head -n 4

# co-simulation top for d_cosim
cosim: | $(BUILD)
	$(IVL) -o $(BUILD)/yl_cosim.vvp -s yl_cosim yl_cosim.sv $(RTL)

# d_cosim smoke deck, no transistors; runs from the project root
smoke: cosim
	cd $(ROOT) && ngspice -b tb/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1; \
	  sed -n '/smoke figures/,$$p' build/rtl/cosim_smoke.log
