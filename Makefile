# Codelock build, tests and sign-off

BUILD   := build
CONFIGS := $(wildcard signoff/codelock*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all meas rtl test sim blocks check signoff clean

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

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf $(BUILD)
