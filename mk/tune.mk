# Tuning stage noise: es_tune_noise and its tests

TUNE_SOURCES := tools/tune_noise.cpp tools/measure.cpp
TUNE_HEADERS := tools/tune_noise.hpp tools/measure.hpp tools/command.hpp

ALL_TARGETS  += $(BUILD)/bin/es_tune_noise
TEST_TARGETS += tune-test

$(BUILD)/bin/es_tune_noise: tools/es_tune_noise.cpp $(TUNE_SOURCES) $(TUNE_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_tune_noise.cpp $(TUNE_SOURCES)

$(BUILD)/bin/test_tune_noise: tests/test_tune_noise.cpp tests/check.hpp $(TUNE_SOURCES) $(TUNE_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_tune_noise.cpp $(TUNE_SOURCES)

# known answers, a factor of 2 and a swapped part, failures on bad input
.PHONY: tune-test
tune-test: $(BUILD)/bin/test_tune_noise
	$(BUILD)/bin/test_tune_noise tests/cases/tune
