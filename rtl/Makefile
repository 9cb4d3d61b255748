# Codelock loop logic: unit tests, lint, synthesis check and the d_cosim build

BUILD ?= ../build
COSIM := $(BUILD)/cosim
UNIT  := $(BUILD)/rtl

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys
NGSPICE   ?= ngspice

# loop settings for the d_cosim build, D_CAL and K_CAL in eighths of a step
PRESET_BAND ?= 64
PRESET_CODE ?= 128
D_CAL       ?= 160
K_CAL       ?= 136
ZERO_OCTANT ?= 0
KP          ?= 336
KI          ?= 17
FRAC        ?= 8
BAND_STEP   ?= 108

PARAMETERS := PRESET_BAND PRESET_CODE D_CAL K_CAL ZERO_OCTANT KP KI FRAC BAND_STEP

# the whole controller's d_cosim build adds these preset registers, DCO_GAIN in NORM units
RATIO          ?= 16
DCO_GAIN       ?= 66
BAND_STEP_UP   ?= 108
BAND_STEP_DOWN ?= 108

CTRL_PARAMETERS := RATIO PRESET_BAND PRESET_CODE D_CAL K_CAL ZERO_OCTANT DCO_GAIN BAND_STEP_UP \
                   BAND_STEP_DOWN

DECODER    := codelock_pkg.sv codelock_tdc_norm.sv codelock_tdc_cal.sv
CONTROLLER := $(DECODER) codelock_loop_filter.sv codelock_regs.sv codelock_lock_detect.sv \
              codelock_sync.sv codelock_gray_count.sv codelock_lor.sv codelock_gain_scale.sv \
              codelock_band_search.sv codelock_seq.sv codelock_ctrl.sv
SOURCES    := $(CONTROLLER) codelock_cosim.sv codelock_cosim_ctrl.sv
TESTS   := $(sort $(wildcard ../tests/rtl/*_tb.sv)) ../tests/rtl/decode_sweep.sv
HARNESS := $(wildcard ../tests/rtl/*.svh)

cosim_flags = $(foreach p,$(PARAMETERS),-Pcodelock_cosim.$(p)=$($(p)))
ctrl_flags  = $(foreach p,$(CTRL_PARAMETERS),-Pcodelock_cosim_ctrl.$(p)=$($(p)))

.PHONY: all test lint synth cosim cosim-ctrl smoke decode-table clean FORCE

all: cosim test

# Rebuilt on every call so that the make variables always take effect.
cosim: FORCE
	@mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -s codelock_cosim $(cosim_flags) -o $(COSIM)/codelock_cosim.vvp $(SOURCES)
	@echo "$(foreach p,$(PARAMETERS),$(p)=$($(p)))" > $(COSIM)/codelock_cosim.params

# the whole controller, for the loop bench's LOOP_CTRL=1 run
cosim-ctrl: FORCE
	@mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -s codelock_cosim_ctrl $(ctrl_flags) -o $(COSIM)/codelock_cosim_ctrl.vvp \
	  $(CONTROLLER) codelock_cosim_ctrl.sv
	@echo "$(foreach p,$(CTRL_PARAMETERS),$(p)=$($(p)))" > $(COSIM)/codelock_cosim_ctrl.params

decode-table: $(UNIT)/decode_table.vvp

$(UNIT)/decode_table.vvp: ../benches/decode_table.sv $(DECODER) $(HARNESS)
	@mkdir -p $(UNIT)
	$(IVERILOG) -g2012 -I../tests/rtl -s decode_table -o $@ $(filter %.sv,$^)

lint:
	$(VERILATOR) --lint-only -Wall --top-module codelock_cosim $(DECODER) codelock_loop_filter.sv \
	  codelock_cosim.sv
	$(VERILATOR) --lint-only -Wall --top-module codelock_ctrl $(CONTROLLER)
	$(VERILATOR) --lint-only -Wall --top-module codelock_cosim_ctrl $(CONTROLLER) codelock_cosim_ctrl.sv

# The cosim wrapper leaves the calibration unused, so the decoder is also
# synthesized on its own.
synth:
	@mkdir -p $(UNIT)
	TMPDIR=/tmp $(YOSYS) -q -l $(UNIT)/synth.log \
	  -p 'read_slang $(DECODER) codelock_loop_filter.sv codelock_cosim.sv; synth -top codelock_cosim; check -assert'
	TMPDIR=/tmp $(YOSYS) -q -l $(UNIT)/synth_ctrl.log \
	  -p 'read_slang $(CONTROLLER); synth -top codelock_ctrl; check -assert'
	TMPDIR=/tmp $(YOSYS) -q -l $(UNIT)/synth_norm.log \
	  -p 'read_slang $(DECODER); synth -top codelock_tdc_norm; check -assert'

# The deck runs from the project root and loads build/cosim/codelock_cosim.vvp,
# so build that with the default settings first.
smoke: cosim
	cd .. && $(NGSPICE) -b tests/rtl/cosim_smoke.sp

# cal_ss_720.txt and cal_octants_apart.txt are word tables written by the TDC calibration
# bench (benches/tdc.sh cal) at ss, 720 MHz and N = 18, schematic, 2026-12-22: the first after
# the deck let div fall with the reference, the second before, with the D words' octants two
# spacings apart.
# Unit testbenches and the decoder sweep print "TESTS passed failed". Lint,
# synthesis, each decode_table run and the ngspice smoke deck count as one test
# each. The smoke deck gets its own copy of the design so that the main cosim
# build is left alone.
TABLES := ../tests/rtl/tables

test: $(UNIT)/decode_table.vvp
	@mkdir -p $(UNIT)/smoke/build/cosim
	@passed=0; failed=0; \
	for bench in $(TESTS); do \
	  name=$$(basename $$bench .sv); \
	  if $(IVERILOG) -g2012 -I../tests/rtl -s $$name -o $(UNIT)/$$name.vvp $$bench $(SOURCES) \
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
	  if "$$@" > $(UNIT)/$$label.log 2>&1; then failed=$$((failed + 1)); echo "$$label: accepted a bad input"; \
	  else passed=$$((passed + 1)); echo "$$label: passed"; fi; \
	}; \
	table="$(VVP) -n $(UNIT)/decode_table.vvp"; \
	label=lint; check $(MAKE) --no-print-directory lint; \
	label=synth; check $(MAKE) --no-print-directory synth; \
	label=decode_table; check sh -c "$$table +table=$(TABLES)/decode_in.txt +out=$(UNIT)/table_out.txt \
	  +d=163 +k=136 +zero=0 && diff $(TABLES)/decode_expected.txt $(UNIT)/table_out.txt"; \
	label=decode_table_missing; refuse $$table +table=$(UNIT)/no_such_table.txt +out=$(UNIT)/table_out.txt \
	  +d=160 +k=136 +zero=0; \
	head -1 $(TABLES)/decode_in.txt > $(UNIT)/table_garbled.txt; \
	echo 'a 3 1 1 0 0 0 0 1 1 six 0 0 1' >> $(UNIT)/table_garbled.txt; \
	label=decode_table_garbled; refuse $$table +table=$(UNIT)/table_garbled.txt +out=$(UNIT)/table_out.txt \
	  +d=160 +k=136 +zero=0; \
	label=decode_table_no_k; refuse $$table +table=$(TABLES)/decode_in.txt +out=$(UNIT)/table_out.txt \
	  +d=160 +zero=0; \
	printf '%s\n' 'd_cal = 164' 'k_cal = 134' 'zero_octant = 1' > $(UNIT)/cal_expected.txt; \
	label=calibration_table; check sh -c "$$table +cal +table=$(TABLES)/cal_good.txt > $(UNIT)/cal_out.txt && \
	  grep -E '^(d_cal|k_cal|zero_octant) = ' $(UNIT)/cal_out.txt | diff $(UNIT)/cal_expected.txt -"; \
	printf '%s\n' 'd_cal = 144' 'k_cal = 64' 'zero_octant = 5' > $(UNIT)/cal_ss_720_expected.txt; \
	label=calibration_table_ss_720; check sh -c "$$table +cal +table=$(TABLES)/cal_ss_720.txt > $(UNIT)/cal_ss_720_out.txt && \
	  grep -E '^(d_cal|k_cal|zero_octant) = ' $(UNIT)/cal_ss_720_out.txt | diff $(UNIT)/cal_ss_720_expected.txt -"; \
	for bad in factor_two swapped short octants_apart; do \
	  label=calibration_table_$$bad; refuse $$table +cal +table=$(TABLES)/cal_$$bad.txt; \
	done; \
	label=calibration_table_missing; refuse $$table +cal +table=$(UNIT)/no_such_table.txt; \
	label=calibration_table_garbled; refuse $$table +cal +table=$(UNIT)/table_garbled.txt; \
	label=cosim_smoke; check sh -c '$(IVERILOG) -g2012 -s codelock_cosim -o $(UNIT)/smoke/build/cosim/codelock_cosim.vvp \
	  $(SOURCES) && cd $(UNIT)/smoke && $(NGSPICE) -b $(CURDIR)/../tests/rtl/cosim_smoke.sp'; \
	label=cosim_ctrl_smoke; check sh -c '$(IVERILOG) -g2012 -s codelock_cosim_ctrl \
	  -o $(UNIT)/smoke/build/cosim/codelock_cosim_ctrl.vvp $(SOURCES) && cd $(UNIT)/smoke && \
	  $(NGSPICE) -b $(CURDIR)/../tests/rtl/cosim_ctrl_smoke.sp > ctrl_smoke.log; status=$$?; cat ctrl_smoke.log; \
	  [ $$status = 0 ] && grep -q "^cosim_writes = 6$$" ctrl_smoke.log && grep -q "^cosim_state = 7$$" ctrl_smoke.log'; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

FORCE:

clean:
	rm -rf $(COSIM) $(UNIT)
