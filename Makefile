# Codelock build, tests and sign-off

BUILD   := build
CONFIGS := $(wildcard signoff/codelock*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all meas rtl test sim blocks check signoff plots tdc-sweep clean

all: meas rtl

meas:
	$(MAKE) -C meas BUILD=../$(BUILD)

rtl:
	$(MAKE) -C rtl cosim BUILD=../$(BUILD)

test: all
	$(MAKE) -C meas BUILD=../$(BUILD) test
	$(MAKE) -C rtl BUILD=../$(BUILD) test

# transistor loop at the typical corner
sim: all
	signoff sim signoff/codelock.toml loop --corner tt

# block benches at the typical corner
blocks: all
	signoff sim signoff/codelock.toml blocks --corner tt

# the TDC over two spacings in 2 ps steps at 560 and 720 MHz, too long for CI; the figures go
# into doc/tdc_sweep.md with the run
CORNER ?= tt
tdc-sweep: all
	TDC_SWEEP=full signoff sim signoff/codelock.toml tdcsweep --corner $(CORNER) --out $(BUILD)/tdc_sweep/$(CORNER)

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# datasheet plots from the tables of a signoff run (needs matplotlib, installed here from PyPI)
RUN ?= $(BUILD)/signoff/codelock
plots:
	python3 -m venv $(BUILD)/plotenv
	$(BUILD)/plotenv/bin/pip install -q matplotlib
	$(BUILD)/plotenv/bin/python doc/plots/make_plots.py --bands $(RUN)/spec/blocks/tt/dco/bands.txt \
	  --settle $(RUN)/spec/loop/tt/loop/settle.txt --out doc/plots

clean:
	rm -rf $(BUILD)
