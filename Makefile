# ----------------------------------------------------------------------------
# Makefile      Build and test targets of the PLL project
# ----------------------------------------------------------------------------

CXX      = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD    = build

.PHONY: all meas loop test-meas check signoff loop-full plots clean

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: meas model loop

# ----------------------------------------------------------------------------
# Measurement tool
# ----------------------------------------------------------------------------
MEAS_SOURCES = meas/wave.cpp meas/measure.cpp
MEAS_HEADERS = meas/wave.hpp meas/measure.hpp
MEAS_OBJECTS = $(MEAS_SOURCES:meas/%.cpp=$(BUILD)/meas/%.o)

meas: $(BUILD)/bin/meas

$(BUILD)/meas/%.o: meas/%.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/bin/meas: $(MEAS_OBJECTS) $(BUILD)/meas/main.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/test_meas: meas/tests/test_meas.cpp $(MEAS_OBJECTS) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas meas/tests/test_meas.cpp $(MEAS_OBJECTS) -o $@

test-meas: $(BUILD)/bin/meas $(BUILD)/bin/test_meas
	$(BUILD)/bin/test_meas $(BUILD)/bin/meas $(BUILD)/test-meas

# ----------------------------------------------------------------------------
# Closed loop at the typical corner
# ----------------------------------------------------------------------------
loop: meas
	signoff sim signoff/amidrift.toml loop --corner tt

loop-full: meas model
	signoff sim signoff/amidrift.toml loop_full --corner tt

plots: meas model
	@mkdir -p $(BUILD)/plots
	$(BUILD)/bin/pll_model noise tests/cases/model_tt.params --out $(BUILD)/plots/noise_tt.txt > $(BUILD)/plots/noise_tt.out
	python3 doc/plots/plots.py $(PLOTS_RUNS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The spur known-answer case runs beside sign-off, not before it.
check: test-meas test-model rtl-check rtl-reset
	@$(MAKE) --no-print-directory -j 2 test-spur-case signoff

signoff: meas model
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

include bench/spur.mk
include rtl/rtl.mk model/model.mk bench/model.mk bench/osc.mk bench/loop.mk bench/crossings.mk

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------
clean:
	rm -rf $(BUILD)/bin $(BUILD)/meas $(BUILD)/test-meas
