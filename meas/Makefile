BUILD ?= ../build
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror

OBJDIR := $(BUILD)/meas
BIN := $(BUILD)/bin/meas
RUNNER := $(OBJDIR)/run_tests
SOURCES := main.cpp measure.cpp table.cpp
OBJECTS := $(SOURCES:%.cpp=$(OBJDIR)/%.o)

.PHONY: all test clean

all: $(BIN)

$(BIN): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJECTS)

$(OBJDIR)/%.o: %.cpp $(wildcard *.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(RUNNER): tests/run_tests.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: $(BIN) $(RUNNER)
	$(RUNNER) $(abspath $(BIN)) $(abspath ../tests/cases/meas)

clean:
	rm -rf $(OBJDIR) $(BIN)
