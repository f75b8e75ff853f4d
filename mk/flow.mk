# Logic layout: es_flow_figures and its tests, the flow run and the synth bench

FLOW_SOURCES := tools/flow_figures.cpp
FLOW_HEADERS := tools/flow_figures.hpp tools/text.hpp

ALL_TARGETS  += $(BUILD)/bin/es_flow_figures
TEST_TARGETS += flow-test

$(BUILD)/bin/es_flow_figures: tools/es_flow_figures.cpp $(FLOW_SOURCES) $(FLOW_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_flow_figures.cpp $(FLOW_SOURCES)

$(BUILD)/bin/test_flow_figures: tests/test_flow_figures.cpp tests/check.hpp $(FLOW_SOURCES) $(FLOW_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_flow_figures.cpp $(FLOW_SOURCES)

# known read-outs, both corner orders, garbled and missing reports; power reports and clock rates
.PHONY: flow-test flow synth
flow-test: $(BUILD)/bin/test_flow_figures
	$(BUILD)/bin/test_flow_figures tests/cases/flow

# es_ctrl from RTL to the routed layout at the slow and fast corners, then its power at the typical corner
# (some 17 minutes on 2 cores)
flow: $(BUILD)/bin/es_flow_figures
	bash flow/flow.sh

# es_ctrl synthesised and timed before layout at the slow and fast corners, in build/synth (some 25 CPU-s)
synth: $(BUILD)/bin/es_flow_figures $(BUILD)/bin/es_steps
	bash flow/synth.sh
