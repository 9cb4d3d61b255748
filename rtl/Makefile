# Codelock loop logic: unit tests, lint, synthesis check and the d_cosim build

BUILD ?= ../build
COSIM := $(BUILD)/cosim
UNIT  := $(BUILD)/rtl

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys
NGSPICE   ?= ngspice

# loop settings for the d_cosim build
PRESET_BAND ?= 64
PRESET_CODE ?= 128
K           ?= 12
KP          ?= 336
KI          ?= 17
FRAC        ?= 8
BAND_STEP   ?= 108

PARAMETERS := PRESET_BAND PRESET_CODE K KP KI FRAC BAND_STEP

SOURCES := codelock_tdc_norm.sv codelock_loop_filter.sv codelock_cosim.sv
TESTS   := $(sort $(wildcard ../tests/rtl/*_tb.sv))

cosim_flags = $(foreach p,$(PARAMETERS),-Pcodelock_cosim.$(p)=$($(p)))

.PHONY: all test lint synth cosim smoke decode-table clean FORCE

all: cosim test

# Rebuilt on every call so that the make variables always take effect.
cosim: FORCE
	@mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -s codelock_cosim $(cosim_flags) -o $(COSIM)/codelock_cosim.vvp $(SOURCES)
	@echo "$(foreach p,$(PARAMETERS),$(p)=$($(p)))" > $(COSIM)/codelock_cosim.params

decode-table: $(UNIT)/decode_table.vvp

$(UNIT)/decode_table.vvp: ../benches/decode_table.sv codelock_tdc_norm.sv
	@mkdir -p $(UNIT)
	$(IVERILOG) -g2012 -s decode_table -o $@ $^

$(UNIT)/decode_sweep.vvp: ../tests/rtl/decode_sweep.sv
	@mkdir -p $(UNIT)
	$(IVERILOG) -g2012 -s decode_sweep -o $@ $^

lint:
	$(VERILATOR) --lint-only -Wall --top-module codelock_cosim $(SOURCES)

synth:
	@mkdir -p $(UNIT)
	TMPDIR=/tmp $(YOSYS) -q -l $(UNIT)/synth.log \
	  -p 'read_slang $(SOURCES); synth -top codelock_cosim; check -assert'

# The deck runs from the project root and loads build/cosim/codelock_cosim.vvp,
# so build that with the default settings first.
smoke: cosim
	cd .. && $(NGSPICE) -b tests/rtl/cosim_smoke.sp

# Unit testbenches print "TESTS passed failed". Lint, synthesis, each decode
# table run and the ngspice smoke deck count as one test each; the smoke deck
# gets its own copy of the design so that the main cosim build is left alone.
# The model tables take the runs of the divider-edge bench through its own checks.
test: $(UNIT)/decode_table.vvp $(UNIT)/decode_sweep.vvp
	@mkdir -p $(UNIT)/smoke/build/cosim
	@passed=0; failed=0; \
	for bench in $(TESTS); do \
	  name=$$(basename $$bench .sv); \
	  if $(IVERILOG) -g2012 -s $$name -o $(UNIT)/$$name.vvp $$bench $(SOURCES) \
	       > $(UNIT)/$$name.log 2>&1 && \
	     $(VVP) -n $(UNIT)/$$name.vvp >> $(UNIT)/$$name.log 2>&1; then :; fi; \
	  grep '^FAIL' $(UNIT)/$$name.log; \
	  result=$$(sed -n 's/^TESTS \([0-9]*\) \([0-9]*\)$$/\1 \2/p' $(UNIT)/$$name.log); \
	  if [ -n "$$result" ]; then \
	    set -- $$result; passed=$$((passed + $$1)); failed=$$((failed + $$2)); \
	    echo "$$name: $$1 passed, $$2 failed"; \
	  else \
	    failed=$$((failed + 1)); echo "$$name: did not finish, see $(UNIT)/$$name.log"; \
	  fi; \
	done; \
	check() { \
	  if "$$@" > $(UNIT)/$$label.log 2>&1; then passed=$$((passed + 1)); echo "$$label: passed"; \
	  else failed=$$((failed + 1)); echo "$$label: failed, see $(UNIT)/$$label.log"; fi; \
	}; \
	refuse() { \
	  if "$$@" > $(UNIT)/$$label.log 2>&1; then failed=$$((failed + 1)); echo "$$label: accepted a bad table"; \
	  else passed=$$((passed + 1)); echo "$$label: passed"; fi; \
	}; \
	label=lint; check $(MAKE) --no-print-directory lint; \
	label=synth; check $(MAKE) --no-print-directory synth; \
	printf '%s\n' 'run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done' \
	  'a -20.5 1 1 0 0 0 0 1 1 12 0 0 1' \
	  'a -10 1 1 0 0 0 0 1 1 12 0 0 1' \
	  'a 95 1 1 0 0 0 0 1 1 0000000000000000000000000000111111111111 0 0 1' \
	  'a 100 1 1 0 0 0 0 1 1 12 0 0 0' \
	  'b 3 1 1 0 0 0 0 1 1 12 0 0 1' > $(UNIT)/table_in.txt; \
	printf '%s\n' 'run offset_ps err_steps valid' 'a -20.5 0 0' 'a -10 12 1' 'a 95 12 1' 'a 100 0 0' \
	  'b 3 0 0' > $(UNIT)/table_expected.txt; \
	label=decode_table; check sh -c '$(VVP) -n $(UNIT)/decode_table.vvp +table=$(UNIT)/table_in.txt +k=12 \
	  +out=$(UNIT)/table_out.txt && diff $(UNIT)/table_expected.txt $(UNIT)/table_out.txt'; \
	label=decode_table_missing; refuse $(VVP) -n $(UNIT)/decode_table.vvp +table=$(UNIT)/no_such_table.txt \
	  +k=12 +out=$(UNIT)/table_out.txt; \
	head -1 $(UNIT)/table_in.txt > $(UNIT)/table_garbled.txt; \
	echo 'a 3 1 1 0 0 0 0 1 1 six 0 0 1' >> $(UNIT)/table_garbled.txt; \
	label=decode_table_garbled; refuse $(VVP) -n $(UNIT)/decode_table.vvp +table=$(UNIT)/table_garbled.txt \
	  +k=12 +out=$(UNIT)/table_out.txt; \
	for run in 8_4 10_4 12_4 13_4 17_4 10_6 13_6; do \
	  k=$${run%_*}; delay=$${run#*_}; \
	  label=decode_bench_model_k$${k}_delay$$delay; \
	  check sh -c "$(VVP) -n $(UNIT)/decode_sweep.vvp +k=$$k +delay_eighths=$$delay +out=$(UNIT)/sweep_$$run.txt && \
	    cd .. && MEAS=$(abspath $(BUILD))/bin/meas bash benches/decode.sh table $(abspath $(UNIT))/sweep_$$run.txt $$k \
	      $(abspath $(UNIT))/sweep_$$run > $(abspath $(UNIT))/sweep_$$run.figures && \
	    awk -v k=$$k -f tests/rtl/sweep_check.awk $(abspath $(UNIT))/sweep_$$run.figures"; \
	done; \
	label=cosim_smoke; check sh -c '$(IVERILOG) -g2012 -s codelock_cosim -o $(UNIT)/smoke/build/cosim/codelock_cosim.vvp \
	  $(SOURCES) && cd $(UNIT)/smoke && $(NGSPICE) -b $(CURDIR)/../tests/rtl/cosim_smoke.sp'; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

FORCE:

clean:
	rm -rf $(COSIM) $(UNIT)
