RTL_SOURCES := $(shell cat rtl/rx_logic.f)
LOGIC_TOP := rx_logic
LOGIC_BUILD := build/logic
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

.PHONY: logic-lint logic-synth logic-reset logic-check

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module $(LOGIC_TOP) $(RTL_SOURCES)

# a latch anywhere fails the run
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log \
	  -p 'read_slang $(RTL_SOURCES) --top $(LOGIC_TOP); synth -top $(LOGIC_TOP); check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH* t:$$_SR_*; stat' > /dev/null
	@echo 'no latch in $(LOGIC_TOP)'

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp -s reset_tb $(RTL_SOURCES) benches/logic/reset_tb.sv
	$(VVP) -n $(LOGIC_BUILD)/reset_tb.vvp | tee $(LOGIC_BUILD)/reset.log
	@grep -qx 'reset_unknowns = 0' $(LOGIC_BUILD)/reset.log

logic-check: logic-lint logic-synth logic-reset
