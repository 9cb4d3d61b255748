# Codelock build, tests and sign-off

BUILD   := build
CONFIGS := $(wildcard signoff/codelock*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all meas rtl model model-test model-bench model-sim test sim settle blocks check signoff crossings plots tdc-sweep decode-sweep clean

all: meas rtl model

meas:
	$(MAKE) -C meas BUILD=../$(BUILD)

rtl:
	$(MAKE) -C rtl cosim BUILD=../$(BUILD)

model:
	$(MAKE) -C model BUILD=../$(BUILD)

test: all model-test
	$(MAKE) -C meas BUILD=../$(BUILD) test
	$(MAKE) -C rtl BUILD=../$(BUILD) test
	bash tests/loop/run_tests.sh

# loop model around the Verilated controller: unit tests, run time of a 40 us lock, and the
# lock from enable cycle by cycle at the typical corner (hand-made development parameters)
model-test:
	$(MAKE) -C model BUILD=../$(BUILD) test

model-bench:
	$(MAKE) -C model BUILD=../$(BUILD) bench

model-sim:
	$(MAKE) -C model BUILD=../$(BUILD) sim

# the logic bench's case runner, linked with the loop model
.PHONY: logic
logic: model
	$(MAKE) -C tests/logic BUILD=../../$(BUILD)

# transistor loop at the typical corner
sim: all
	signoff sim signoff/codelock.toml loop --corner tt

# the loop bench with the settling run of ring and divider stand-ins beside the transistor run,
# for comparison; the lock rows come from the transistor run
settle: all
	LOOP_SETTLE=1 signoff sim signoff/codelock.toml loop --corner $(CORNER) --out $(BUILD)/settle/$(CORNER)

# block benches at the typical corner
blocks: all
	signoff sim signoff/codelock.toml blocks --corner tt

# the TDC sweep in 2 ps steps across the stop edge and a spacing beyond both ends of the vernier,
# about 700 words and some four hours of CPU a corner, too long for CI; the figures go into
# doc/tdc_sweep.md with the run
CORNER ?= tt
tdc-sweep: all
	TDC_SWEEP=full signoff sim signoff/codelock.toml tdcsweep --corner $(CORNER) --out $(BUILD)/tdc_sweep/$(CORNER)

# the divider-edge bench with the reference in 25 ps steps from 500 ps late to 475 ps early, then
# 50 ps steps on to 1.5 periods either side, 115 words in three decks against the CI bench's 17,
# on the loop bench's calibration with the transistor run left out (LOOP_TR=0); the figures go
# into doc/decode_sweep.md with the run
decode-sweep: all
	LOOP_TR=0 DECODE_DECKS="mid:500..-475/-25 late:525..2325/50 early:-500..-2350/-50" \
	  signoff sim signoff/codelock.toml loop --corner $(CORNER) --out $(BUILD)/decode_sweep/$(CORNER)

# Sixteen bench runs at once, so a short bench does not wait behind the loop runs for one of
# signoff's job places; the ngspice slots of benches/codelock.sh bound the memory.
run_signoff = for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j 16 $$config || exit 1; \
	done

signoff: all
	@$(run_signoff)

# The unit tests run beside the sign-off, whose benches start at once, and their log is printed
# when they end. Both are built first, the logic bench's case runner too, so that neither
# rebuilds what the other runs.
check: all logic
	@rm -f $(BUILD)/test.rc
	@{ $(MAKE) --no-print-directory test > $(BUILD)/test.log 2>&1; echo $$? > $(BUILD)/test.rc; \
	   echo "== make test"; cat $(BUILD)/test.log; } & \
	 ( $(run_signoff) ); signed=$$?; wait; \
	 tested=$$(cat $(BUILD)/test.rc 2> /dev/null || echo none); \
	 [ "$$tested" = 0 ] || echo "make test failed (exit $$tested), its log is above"; \
	 [ "$$tested" = 0 ] && [ $$signed = 0 ]

# each block's short bench at the corner crossings, one run at a time
crossings: all
	bash benches/crossings/run.sh

# datasheet plots from the tables of a signoff run: the DCO bench's bands and the transistor loop
# run at tt (needs matplotlib, installed here from PyPI)
RUN ?= $(BUILD)/signoff/codelock
plots:
	python3 -m venv $(BUILD)/plotenv
	$(BUILD)/plotenv/bin/pip install -q matplotlib
	$(BUILD)/plotenv/bin/python doc/plots/make_plots.py --bands $(RUN)/spec/blocks/tt/dco/bands.txt \
	  --lock $(RUN)/spec/loop/tt/loop/tr.txt --lock-title "Transistor loop run, typical corner" --out doc/plots

clean:
	rm -rf $(BUILD)
