# Codelock loop model: the controller Verilated from rtl/ and the event-driven loop around it

BUILD ?= ../build
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

OBJDIR := $(BUILD)/model
VDIR := $(OBJDIR)/verilated
BIN := $(BUILD)/bin/codelock_model
RUNNER := $(OBJDIR)/run_tests

# The package goes first, because Verilator wants it declared before its imports.
RTL := ../rtl/codelock_pkg.sv \
       $(filter-out ../rtl/codelock_cosim.sv ../rtl/codelock_pkg.sv,$(wildcard ../rtl/codelock_*.sv))
VLIB := $(VDIR)/Vcodelock_ctrl__ALL.a $(VDIR)/libverilated.a

LIBRARY := params.cpp reference.cpp ring.cpp loop.cpp controller.cpp figures.cpp
LIBRARY_OBJECTS := $(LIBRARY:%.cpp=$(OBJDIR)/%.o)
SYSTEM_INCLUDES := -isystem $(VDIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
INCLUDES := -I. $(SYSTEM_INCLUDES)
PLANTED := $(wildcard ../tests/cases/model/*.patch)
LDLIBS := -pthread -latomic

.PHONY: all test bench sim clean

all: $(BIN)

# the controller, Verilated and compiled with the same optimisation as the model
$(VDIR)/Vcodelock_ctrl.mk: $(RTL)
	@mkdir -p $(VDIR)
	$(VERILATOR) --cc --top-module codelock_ctrl -Wno-fatal --Mdir $(VDIR) $(RTL)

$(VLIB): $(VDIR)/Vcodelock_ctrl.mk
	$(MAKE) -C $(VDIR) -f Vcodelock_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CXX=$(CXX) \
	  Vcodelock_ctrl__ALL.a libverilated.a

$(OBJDIR)/%.o: %.cpp $(wildcard *.hpp) $(VLIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c -o $@ $<

$(BIN): $(LIBRARY_OBJECTS) $(OBJDIR)/main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(VLIB) $(LDLIBS)

$(RUNNER): tests/run_tests.cpp $(LIBRARY_OBJECTS) $(wildcard *.hpp)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -o $@ tests/run_tests.cpp $(LIBRARY_OBJECTS) $(VLIB) $(LDLIBS)

# Each planted bug is applied to a copy of the sources, and the tests built from that copy
# must fail.
test: $(BIN) $(RUNNER)
	$(RUNNER) $(abspath $(BIN)) $(abspath ../tests/cases/model) $(abspath $(OBJDIR)/scratch)
	@for bug in $(PLANTED); do \
	  name=$$(basename $$bug .patch); copy=$(OBJDIR)/planted/$$name; \
	  rm -rf $$copy && mkdir -p $$copy/tests && cp *.cpp *.hpp $$copy/ && cp tests/run_tests.cpp $$copy/tests/ && \
	  patch -s -d $$copy -p1 < $$bug || exit 1; \
	  $(CXX) $(CXXFLAGS) -I$$copy $(SYSTEM_INCLUDES) -o $$copy/run_tests $$copy/tests/run_tests.cpp \
	    $(addprefix $$copy/,$(LIBRARY)) $(VLIB) $(LDLIBS) || exit 1; \
	  if $$copy/run_tests $(abspath $(BIN)) $(abspath ../tests/cases/model) $$copy/scratch > $$copy/log 2>&1; then \
	    echo "planted $$name: not caught"; exit 1; \
	  else echo "planted $$name: caught ($$(grep -c '^FAIL' $$copy/log) tests failed)"; fi; \
	done

# run time of a 40 us lock against simulated time
bench: $(BIN)
	$(BIN) bench ../tests/cases/model/params_tt.txt

# the loop locking from enable at the typical corner, code and error per cycle
sim: $(BIN)
	$(BIN) lock ../tests/cases/model/params_tt.txt --ratio 16

clean:
	rm -rf $(OBJDIR) $(BIN)
