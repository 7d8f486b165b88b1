# Drytwin build and test targets

NGSPICE      ?= ngspice
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys
NGSPICE_SRC  ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

RTL_SV       := rtl/drytwin_ctrl.sv rtl/drytwin_sar.sv rtl/drytwin_lfsr.sv
COSIM_TOP    := rtl/drytwin_ctrl_cosim.v
COSIM_DIR    := build/cosim
COSIM_LIB    := $(COSIM_DIR)/drytwin_ctrl_cosim.so
RTL_TEST_DIR := build/rtl-test

.PHONY: cosim cosim-test rtl-test rtl-synth

cosim: $(COSIM_LIB)

# The stock verilator_shim.cpp tests output bits with (1 << i), an int shift,
# so bits 31 and up of our 58-bit output vector read the wrong bits. vlnggen
# looks for the shim in ./src before its own, so we give it a copy with 64-bit
# shifts there.
$(COSIM_LIB): $(COSIM_TOP) $(RTL_SV)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp $(COSIM_DIR)/src/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_DIR)/src/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_DIR)/src/verilator_shim.cpp
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen $(abspath $(COSIM_TOP) $(RTL_SV)) </dev/null > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

cosim-test: $(COSIM_LIB)
	$(NGSPICE) -b tests/cosim/drytwin_ctrl_cosim.sp > $(COSIM_DIR)/drytwin_ctrl_cosim.log 2>&1
	grep -E '^(frames|codes|code_errors|first_code_ns) =' $(COSIM_DIR)/drytwin_ctrl_cosim.log
	grep -q '^code_errors = 0$$' $(COSIM_DIR)/drytwin_ctrl_cosim.log
	! grep -q '^codes = 0$$' $(COSIM_DIR)/drytwin_ctrl_cosim.log

rtl-test:
	mkdir -p $(RTL_TEST_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/drytwin_ctrl_tb.vvp tests/rtl/drytwin_ctrl_tb.sv $(RTL_SV)
	$(VVP) -N $(RTL_TEST_DIR)/drytwin_ctrl_tb.vvp > $(RTL_TEST_DIR)/drytwin_ctrl_tb.log; \
	    status=$$?; cat $(RTL_TEST_DIR)/drytwin_ctrl_tb.log; exit $$status
	tail -n 1 $(RTL_TEST_DIR)/drytwin_ctrl_tb.log | grep -q '^[0-9]* passed, 0 failed$$'

rtl-synth:
	$(YOSYS) -q -p "read_slang $(RTL_SV); hierarchy -check -top drytwin_ctrl; synth; check -assert"
