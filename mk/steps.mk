# Numeric steps of the benches and their tests

.PHONY: steps steps-test

ALL_TARGETS  += steps
TEST_TARGETS += steps-test

STEPS_SOURCES := tools/steps.cpp tools/measure.cpp
STEPS_HEADERS := tools/steps.hpp tools/measure.hpp tools/command.hpp

# loop bench steps: band, preset, fit, trim, timing, start state
steps: $(BUILD)/bin/es_steps
$(BUILD)/bin/es_steps: tools/es_steps.cpp $(STEPS_SOURCES) $(STEPS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_steps.cpp $(STEPS_SOURCES)

$(BUILD)/bin/test_steps: tests/test_steps.cpp tests/check.hpp $(STEPS_SOURCES) $(STEPS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_steps.cpp $(STEPS_SOURCES)

# known answers, worst picks in both orders, failures on bad input
steps-test: $(BUILD)/bin/test_steps
	$(BUILD)/bin/test_steps
