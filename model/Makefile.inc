# Loop model: Verilator build and runner

MODEL_SOURCES := model/sv/model_params.sv $(filter-out model/sv/model_params.sv,$(wildcard model/sv/*.sv))
MODEL_C       := model/sv/loop_driver.c model/sv/apb_master.c sw/trisco_driver.c
MODEL_BIN     := build/model/obj/Vloop_harness
MODEL_JOBS    ?= 2
PARAMS        ?= tests/cases/model_params_typ.txt
OUT           ?= build/model/run-$(CORNER)

.PHONY: model model-run
model: $(MODEL_BIN)

# The package must come first, and the core's sources follow the models
$(MODEL_BIN): $(MODEL_SOURCES) $(RTL_SOURCES) $(MODEL_C) $(wildcard sw/*.h model/sv/*.h) model/Makefile.inc
	@mkdir -p build/model
	verilator --binary -j $(MODEL_JOBS) --timing --timescale-override 1ns/1fs -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --top-module loop_harness \
	  -CFLAGS -I$(abspath sw) -CFLAGS -I$(abspath model/sv) -Mdir build/model/obj -o Vloop_harness $(MODEL_SOURCES) $(RTL_SOURCES) \
	  $(abspath $(MODEL_C)) >build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

model-run: $(MODEL_BIN)
	$(PYTHON) -m trisco.model_run --params $(PARAMS) --dir $(OUT)
