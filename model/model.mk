MODEL_BUILD ?= build/model
MODEL_RTL ?= $(shell cat rtl/rx_logic.f)
MODEL_SOURCES := $(addprefix model/,lane_params.sv tx.sv channel.sv term.sv ctle.sv summer.sv slicer.sv \
  deser4.sv clkbuf.sv bias.sv bench_clocks.sv lane_model.sv model_bench.sv)
MODEL_RUNNER := $(MODEL_BUILD)/obj/model_bench
MODEL_PARAMS ?= tests/cases/model_tt_analytic.txt
VERILATOR ?= verilator

.PHONY: model model-train logic-bench

model: $(MODEL_RUNNER)

# one runner for each build folder: make model MODEL_BUILD=run/folder
$(MODEL_RUNNER): $(MODEL_SOURCES) $(MODEL_RTL) model/model.mk
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing -j 2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
	  --top-module model_bench -Mdir $(MODEL_BUILD)/obj -o model_bench $(MODEL_RTL) $(MODEL_SOURCES) \
	  > $(MODEL_BUILD)/verilator.log 2>&1 || { cat $(MODEL_BUILD)/verilator.log; exit 1; }

# training, long run and idle exit on one parameter file
model-train:
	$(PYTHON) -m tekpeak.model $(MODEL_PARAMS) --folder build/model_run

logic-bench:
	$(PYTHON) -m tekpeak.logic_bench
