# Loop model: library, program and tests

MODEL_CXXFLAGS := $(CXXFLAGS) -Imodel -Isw
MODEL_OBJ      := $(BUILD)/model/obj
MODEL_CORE     := params loop_filter vco charge_pump logic loop linear noise phase_file step_response spread calibration commands
MODEL_LOGIC    := es_ctrl_logic model bench review_cases bench_command bringup_cases trace
MODEL_HEADERS  := $(wildcard model/*.hpp) sw/es_regs.h sw/es_bringup.h

# Verilated es_ctrl from the logic's own target, with the Verilator runtime
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
ES_CTRL_MDIR   := $(BUILD)/verilated
ES_CTRL_LIBS   := $(ES_CTRL_MDIR)/libVes_ctrl.a $(ES_CTRL_MDIR)/libverilated.a

.PHONY: model model-test

ALL_TARGETS  += model
TEST_TARGETS += model-test

model: $(BUILD)/bin/es_model

# core objects need no logic; the rest include the Verilated header
$(MODEL_OBJ)/%.o: model/%.cpp $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(addprefix $(MODEL_OBJ)/,$(addsuffix .o,$(MODEL_LOGIC))): $(ES_CTRL_MDIR)/libVes_ctrl.a
$(addprefix $(MODEL_OBJ)/,$(addsuffix .o,$(MODEL_LOGIC))): MODEL_CXXFLAGS += -I$(ES_CTRL_MDIR) \
  -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

$(BUILD)/lib/libes_model.a: $(addprefix $(MODEL_OBJ)/,$(addsuffix .o,$(MODEL_CORE)))
	mkdir -p $(@D)
	$(AR) rcs $@ $^

$(BUILD)/bin/es_model: $(MODEL_OBJ)/es_model.o $(addprefix $(MODEL_OBJ)/,$(addsuffix .o,$(MODEL_LOGIC))) \
                       $(BUILD)/lib/libes_model.a $(BUILD)/lib/libes_bringup.a $(ES_CTRL_MDIR)/libVes_ctrl.a
	mkdir -p $(@D)
	$(CXX) -o $@ $(filter %.o,$^) $(BUILD)/lib/libes_model.a $(ES_CTRL_LIBS) $(BUILD)/lib/libes_bringup.a \
	  -pthread -lm

# unit tests on the core, with the test parameters
$(BUILD)/bin/test_model: tests/model/test_model.cpp tests/check.hpp $(BUILD)/lib/libes_model.a $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Itests -o $@ $< $(BUILD)/lib/libes_model.a

# noise view tests, on the test parameters and the hand-written records
$(BUILD)/bin/test_noise_view: tests/model/test_noise_view.cpp tests/check.hpp $(BUILD)/lib/libes_model.a $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Itests -o $@ $< $(BUILD)/lib/libes_model.a

# trace tests, through the Verilated logic and the bring-up code
$(BUILD)/bin/test_trace: tests/model/test_trace.cpp tests/check.hpp $(addprefix $(MODEL_OBJ)/,$(addsuffix .o,$(MODEL_LOGIC))) \
                         $(BUILD)/lib/libes_model.a $(BUILD)/lib/libes_bringup.a $(ES_CTRL_MDIR)/libVes_ctrl.a \
                         $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Itests -o $@ $< $(filter %.o,$^) $(BUILD)/lib/libes_model.a $(ES_CTRL_LIBS) \
	  $(BUILD)/lib/libes_bringup.a -pthread -lm

model-test: $(BUILD)/bin/test_model $(BUILD)/bin/test_noise_view $(BUILD)/bin/test_trace $(BUILD)/bin/es_model
	$(BUILD)/bin/test_model tests/cases/model
	$(BUILD)/bin/test_noise_view tests/cases/model tests/cases/noise
	$(BUILD)/bin/test_trace tests/cases/model
