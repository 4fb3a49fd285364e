# Loop logic cosimulation library and logic testbench

COSIM_SOURCES := cosim/trisco_cosim.sv $(wildcard rtl/*.sv)
RTL_SOURCES   := $(wildcard rtl/*.sv)
RTL_HEADERS   := rtl/trisco_defaults.svh
COSIM_LINT    := -Wall --top-module trisco_cosim


.PHONY: cosim logic-test logic-lint
cosim: build/cosim/trisco_cosim.so

# vlnggen names its output after the first source ending in .v, so the
# wrapper is linked under that name. It exits 0 on a failed build, hence
# the test on the library. The library is replaced by a rename, so that runs
# which have it loaded keep their copy. The sources include the shipped
# settings by their path from the repository's root, which -I gives.
define cosim_build
	rm -rf $(1) && mkdir -p $(1)
	ln -s $(abspath cosim/trisco_cosim.sv) $(1)/trisco_cosim.v
	cd $(1) && ngspice vlnggen -- -sv $(COSIM_LINT) -I$(CURDIR) trisco_cosim.v \
	  $(abspath $(RTL_SOURCES)) >vlnggen.log 2>&1 || true
	@test -s $(1)/trisco_cosim.so || { cat $(1)/vlnggen.log; echo "cosim build in $(1) failed"; exit 1; }
	cp $(1)/trisco_cosim.so $@.tmp && mv $@.tmp $@
endef

build/cosim/trisco_cosim.so: $(COSIM_SOURCES) $(RTL_HEADERS) cosim/Makefile.inc
	$(call cosim_build,build/cosim/default)

# No latch and no combinational loop in the logic. read_slang turns an
# incomplete always_comb into a loop rather than a latch cell, so check looks
# for both.
logic-lint: $(RTL_SOURCES) $(RTL_HEADERS)
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p 'read_slang -I . $(RTL_SOURCES) --top trisco_logic; proc; opt_clean; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr; check -assert'

logic-test: logic-lint $(RTL_SOURCES) $(RTL_HEADERS) tests/logic/trisco_core_tb.sv tests/logic/div_sampler_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/div_sampler_tb.vvp tests/logic/div_sampler_tb.sv rtl/div_sampler.sv
	set -o pipefail; vvp -n build/logic/div_sampler_tb.vvp | tee build/logic/div_sampler_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/div_sampler_tb.log || { echo "divided clock sampler testbench failed"; exit 1; }
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/trisco_core_tb.vvp tests/logic/trisco_core_tb.sv $(RTL_SOURCES)
	set -o pipefail; vvp -n build/logic/trisco_core_tb.vvp | tee build/logic/trisco_core_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/trisco_core_tb.log || { echo "logic testbench failed"; exit 1; }
