# Logic bench: the case runner, linked with the loop model

BUILD ?= ../../build
CXX ?= g++
CXXFLAGS := -std=c++20 -O2 -Wall -Wextra -Werror

MODEL   := $(BUILD)/model
OBJECTS := $(addprefix $(MODEL)/,params.o reference.o ring.o loop.o controller.o figures.o)
VLIB    := $(MODEL)/verilated/Vcodelock_ctrl__ALL.a $(MODEL)/verilated/libverilated.a
RUNNER  := $(BUILD)/bin/codelock_cases

.PHONY: all

all: $(RUNNER)

# The model's objects come from `make model`, which runs first.
$(RUNNER): cases.cpp $(OBJECTS) $(VLIB) $(wildcard ../../model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I../../model -o $@ cases.cpp $(OBJECTS) $(VLIB) -pthread -latomic
