# ----------------------------------------------------------------------------
# model.mk      Phase-domain loop model, logic bench and their tests
# ----------------------------------------------------------------------------

MODEL_CXX      = g++
MODEL_CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
MODEL_BUILD    = $(BUILD)/model
MODEL_NAMES    = linalg params filter plant loop analysis scenarios
MODEL_OBJECTS  = $(MODEL_NAMES:%=$(MODEL_BUILD)/%.o)
MODEL_HEADERS  = $(wildcard model/*.hpp)

.PHONY: model test-model

model: $(BUILD)/bin/pll_model $(BUILD)/bin/logic_bench

# ----------------------------------------------------------------------------
# Verilated controller
# ----------------------------------------------------------------------------
# Without rtl/ the binaries are built with no controller, and every command
# that needs one fails at run time.
MODEL_RTL   = $(sort $(wildcard rtl/*.sv))
VL_BUILD    = $(BUILD)/verilator
VL_ROOT     = $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VL_ARCHIVES = $(VL_BUILD)/Vamidrift_ctrl__ALL.a $(VL_BUILD)/libverilated.a

ifneq ($(MODEL_RTL),)
MODEL_CONTROLLER_FLAGS = -DAMIDRIFT_VERILATED -I$(VL_BUILD) -isystem $(VL_ROOT)/include \
                         -isystem $(VL_ROOT)/include/vltstd
MODEL_CONTROLLER_LIBS  = $(VL_ARCHIVES) -pthread
MODEL_CONTROLLER_DEPS  = $(VL_ARCHIVES)

$(VL_BUILD)/Vamidrift_ctrl__ALL.a: $(MODEL_RTL)
	@mkdir -p $(VL_BUILD)
	verilator --cc --build -j 1 -O2 --top-module amidrift_ctrl --Mdir $(VL_BUILD) \
	  -CFLAGS "-O2 -std=c++17" $(MODEL_RTL) > $(VL_BUILD)/build.log 2>&1 \
	  || { tail -n 30 $(VL_BUILD)/build.log; exit 1; }

$(VL_BUILD)/libverilated.a: $(VL_BUILD)/Vamidrift_ctrl__ALL.a

$(MODEL_BUILD)/verilated_controller.o: model/verilated_controller.cpp $(MODEL_HEADERS) \
                                       $(VL_BUILD)/Vamidrift_ctrl__ALL.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_CONTROLLER_FLAGS) -Wno-unused-parameter -c $< -o $@
else
$(MODEL_BUILD)/verilated_controller.o: model/verilated_controller.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@
endif

# ----------------------------------------------------------------------------
# Model and bench binaries
# ----------------------------------------------------------------------------
$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(BUILD)/bin/pll_model: $(MODEL_OBJECTS) $(MODEL_BUILD)/verilated_controller.o \
                        $(MODEL_BUILD)/main.o $(MODEL_CONTROLLER_DEPS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(filter %.o,$^) $(MODEL_CONTROLLER_LIBS) -o $@

$(BUILD)/bin/logic_bench: $(MODEL_OBJECTS) $(MODEL_BUILD)/verilated_controller.o \
                          $(MODEL_BUILD)/logic_bench.o $(MODEL_CONTROLLER_DEPS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(filter %.o,$^) $(MODEL_CONTROLLER_LIBS) -o $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
$(BUILD)/bin/test_model: model/tests/test_model.cpp $(MODEL_OBJECTS) \
                         $(MODEL_BUILD)/verilated_controller.o $(MODEL_HEADERS) \
                         $(MODEL_CONTROLLER_DEPS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel model/tests/test_model.cpp $(MODEL_OBJECTS) \
	  $(MODEL_BUILD)/verilated_controller.o $(MODEL_CONTROLLER_LIBS) -o $@

test-model: $(BUILD)/bin/pll_model $(BUILD)/bin/test_model
	$(BUILD)/bin/test_model $(BUILD)/bin/pll_model $(BUILD)/test-model
