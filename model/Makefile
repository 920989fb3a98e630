# yerlock model: the event-driven C++ model around the Verilated logic. Build output goes to build/model/ only.
# Called from the top Makefile (make model, make sim) or as make -C model. C++17, -O2, two parallel jobs.
ROOT  := $(abspath ..)
OUT   := $(ROOT)/build/model
RTL   := $(addprefix $(ROOT)/rtl/,yl_tdc_decode.sv yl_pi.sv yl_sdm.sv yl_lockdet.sv yl_ctrl.sv)
SRC   := $(abspath src)
COMMON := $(SRC)/params.cpp $(SRC)/blocks.cpp
HDRS  := $(wildcard $(SRC)/*.h)
VERILATOR ?= verilator
VFLAGS := --cc --exe --build --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style \
          -CFLAGS "-std=c++17 -O2 -I$(SRC)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

.PHONY: all clean
all: $(OUT)/yl_model $(OUT)/yl_tdc_check

# the loop model: yl_ctrl as it is in rtl/ (TDC_PIPE = 0, the plan's half-cycle latency)
$(OUT)/yl_model: $(RTL) $(COMMON) $(SRC)/loop.cpp $(SRC)/main.cpp $(HDRS) Makefile
	@mkdir -p $(OUT)/ctrl
	$(VERILATOR) $(VFLAGS) --top-module yl_ctrl --Mdir $(OUT)/ctrl -o $@ $(RTL) \
	  $(COMMON) $(SRC)/loop.cpp $(SRC)/main.cpp > $(OUT)/ctrl.log 2>&1 || { tail -n 30 $(OUT)/ctrl.log; exit 1; }

# the TDC check: the model's PFD and gated ring read through yl_tdc_decode alone
$(OUT)/yl_tdc_check: $(ROOT)/rtl/yl_tdc_decode.sv $(COMMON) $(SRC)/tdc_check.cpp $(HDRS) Makefile
	@mkdir -p $(OUT)/dec
	$(VERILATOR) $(VFLAGS) --top-module yl_tdc_decode --Mdir $(OUT)/dec -o $@ $(ROOT)/rtl/yl_tdc_decode.sv \
	  $(COMMON) $(SRC)/tdc_check.cpp > $(OUT)/dec.log 2>&1 || { tail -n 30 $(OUT)/dec.log; exit 1; }

clean:
	rm -rf $(OUT)
