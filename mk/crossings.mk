# Crossings of the specification's ranges: es_crossings, its tests, and the runs outside CI

CROSS_SOURCES := tools/crossings.cpp
CROSS_HEADERS := tools/crossings.hpp tools/text.hpp

ALL_TARGETS  += $(BUILD)/bin/es_crossings
TEST_TARGETS += crossings-test

$(BUILD)/bin/es_crossings: tools/es_crossings.cpp $(CROSS_SOURCES) $(CROSS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_crossings.cpp $(CROSS_SOURCES)

$(BUILD)/bin/test_crossings: tests/test_crossings.cpp tests/check.hpp $(CROSS_SOURCES) $(CROSS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_crossings.cpp $(CROSS_SOURCES)

# known records, a failed run, a stretch miss, garbled tables and headers
.PHONY: crossings-test crossings
crossings-test: $(BUILD)/bin/test_crossings
	$(BUILD)/bin/test_crossings tests/cases/crossings

# each block's shortest bench at the four crossings, outside CI (some 3 CPU-hours); writes docs/crossings.md
crossings: all
	bash benches/crossings/run.sh $(BUILD)/crossings
