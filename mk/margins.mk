# Margins at one and two times the wire load: es_margins, its tests, and the report of the two sign-off runs

MARGINS_SOURCES := tools/margins.cpp tools/json.cpp
MARGINS_HEADERS := tools/margins.hpp tools/text.hpp tools/json.hpp tools/command.hpp

ALL_TARGETS  += $(BUILD)/bin/es_margins
TEST_TARGETS += margins-test

$(BUILD)/bin/es_margins: tools/es_margins.cpp $(MARGINS_SOURCES) $(MARGINS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_margins.cpp $(MARGINS_SOURCES)

$(BUILD)/bin/test_margins: tests/test_margins.cpp tests/check.hpp $(MARGINS_SOURCES) $(MARGINS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_margins.cpp $(MARGINS_SOURCES)

# known margins of a max and a min row, worst picks in both orders, a row missing in one run, garbled and missing
# reports, and a whole run's report as sign-off wrote it
.PHONY: margins-test margins
margins-test: $(BUILD)/bin/test_margins
	$(BUILD)/bin/test_margins tests/cases/margins tests/fixtures/margins

# the report of the runs at one and two times the wire load (signoff run signoff/euphony.toml -D wires=2); writes docs/margins.md
margins: $(BUILD)/bin/es_margins
	$(BUILD)/bin/es_margins write $(BUILD)/signoff/euphony-wires1 $(BUILD)/signoff/euphony-wires2 \
		--config signoff/euphony.toml --out docs/margins.md
