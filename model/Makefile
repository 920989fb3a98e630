# ------------------------------------------------------------------------------------------------------------------
# Makefile   the event-driven model's programs
# ------------------------------------------------------------------------------------------------------------------
# yerlock model: the event-driven C++ model around the Verilated logic. Build output goes to build/model/ only.
# Called from the top Makefile (make model, make sim) or as make -C model. C++17, -O2, two parallel jobs.
ROOT  := $(abspath ..)
OUT   := $(ROOT)/build/model
RTL   := $(addprefix $(ROOT)/rtl/,yl_tdc_decode.sv yl_pi.sv yl_sdm.sv yl_lockdet.sv yl_divcnt.sv yl_seq.sv \
           yl_core.sv yl_regs.sv yl_ctrl.sv)
SRC   := $(abspath src)
COMMON := $(SRC)/params.cpp $(SRC)/blocks.cpp
HDRS  := $(wildcard $(SRC)/*.h)
VERILATOR ?= verilator
VFLAGS := --cc --exe --build --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style \
          -CFLAGS "-std=c++17 -O2 -I$(SRC)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

.PHONY: all clean logic bringup
all: $(OUT)/yl_model $(OUT)/yl_tdc_check

# the loop model: yl_ctrl, the product's top, as it is in rtl/ (a reading's code acts 2.5 reference cycles after its edge)
$(OUT)/yl_model: $(RTL) $(COMMON) $(SRC)/loop.cpp $(SRC)/bw.cpp $(SRC)/main.cpp $(HDRS) Makefile
	@mkdir -p $(OUT)/ctrl
	$(VERILATOR) $(VFLAGS) --top-module yl_ctrl --Mdir $(OUT)/ctrl -o $@ $(RTL) \
	  $(COMMON) $(SRC)/loop.cpp $(SRC)/bw.cpp $(SRC)/main.cpp > $(OUT)/ctrl.log 2>&1 || { tail -n 30 $(OUT)/ctrl.log; exit 1; }

# the logic's bench around the model (tb/yl_logic_bench.cpp; tb/logic_bench.sh runs it): linked from yl_model's
# Verilated objects, its own source compiled with the flags the Verilated build gives user code (make -f
# Vyl_ctrl.mk debug-make), so the logic is verilated and compiled once for both (about 4 s of CPU more)
VROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LCPP  := -I$(OUT)/ctrl -I$(VROOT)/include -I$(VROOT)/include/vltstd -DVERILATOR=1 -DVM_COVERAGE=0 -DVM_SC=0 \
         -DVM_TIMING=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0 -faligned-new -std=c++17 -O2 \
         -I$(SRC)
LOBJ  := $(addprefix $(OUT)/ctrl/,loop.o bw.o blocks.o params.o Vyl_ctrl__ALL.a verilated.o verilated_threads.o)
logic: $(OUT)/yl_logic
$(OUT)/yl_logic: $(OUT)/yl_model $(ROOT)/tb/yl_logic_bench.cpp $(HDRS) Makefile
	$(CXX) $(LCPP) -c -o $(OUT)/ctrl/yl_logic_bench.o $(ROOT)/tb/yl_logic_bench.cpp
	$(CXX) -o $@ $(OUT)/ctrl/yl_logic_bench.o $(LOBJ) -pthread -lpthread -latomic

# the bring-up code (sw/, C99) against the model: sw/yl_bringup.c and its bench sw/yl_bringup_bench.c compiled as C99
# with every warning an error, linked through the C ABI shim src/apb_c.cpp (sw/yl_hal.h's bus on the Verilated
# yl_ctrl) to yl_model's objects, as the logic bench is (sw/bringup.sh runs it)
SW    := $(ROOT)/sw
CSTD  := -std=c99 -O2 -Wall -Wextra -pedantic -Werror
bringup: $(OUT)/yl_bringup
$(OUT)/yl_bringup: $(OUT)/yl_model $(SRC)/apb_c.cpp $(wildcard $(SW)/*.c $(SW)/*.h) $(HDRS) Makefile
	@mkdir -p $(OUT)/sw
	$(CXX) $(LCPP) -I$(SW) -c -o $(OUT)/ctrl/apb_c.o $(SRC)/apb_c.cpp
	$(CC) $(CSTD) -I$(SW) -c -o $(OUT)/sw/yl_bringup.o $(SW)/yl_bringup.c
	$(CC) $(CSTD) -I$(SW) -I$(SRC) -c -o $(OUT)/sw/yl_bringup_bench.o $(SW)/yl_bringup_bench.c
	$(CXX) -o $@ $(OUT)/sw/yl_bringup_bench.o $(OUT)/sw/yl_bringup.o $(OUT)/ctrl/apb_c.o $(LOBJ) -pthread -lpthread \
	  -latomic -lm

# the TDC check: the model's PFD and gated ring read through yl_tdc_decode alone
$(OUT)/yl_tdc_check: $(ROOT)/rtl/yl_tdc_decode.sv $(COMMON) $(SRC)/tdc_check.cpp $(HDRS) Makefile
	@mkdir -p $(OUT)/dec
	$(VERILATOR) $(VFLAGS) --top-module yl_tdc_decode --Mdir $(OUT)/dec -o $@ $(ROOT)/rtl/yl_tdc_decode.sv \
	  $(COMMON) $(SRC)/tdc_check.cpp > $(OUT)/dec.log 2>&1 || { tail -n 30 $(OUT)/dec.log; exit 1; }

clean:
	rm -rf $(OUT)
