# Block characterisation: es_char and its tests

CHAR_SOURCES := tools/char.cpp tools/char_command.cpp tools/pump.cpp tools/measure.cpp
CHAR_HEADERS := tools/char.hpp tools/pump.hpp tools/measure.hpp tools/command.hpp

ALL_TARGETS  += $(BUILD)/bin/es_char
TEST_TARGETS += char-test

$(BUILD)/bin/es_char: tools/es_char.cpp $(CHAR_SOURCES) $(CHAR_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_char.cpp $(CHAR_SOURCES)

$(BUILD)/bin/test_char: tests/test_char.cpp tests/check.hpp $(CHAR_SOURCES) $(CHAR_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_char.cpp $(CHAR_SOURCES)

.PHONY: char-test
char-test: $(BUILD)/bin/test_char
	$(BUILD)/bin/test_char tests/cases/char

# pump bench measurements
$(BUILD)/bin/test_pump: tests/test_pump.cpp tests/check.hpp $(CHAR_SOURCES) $(CHAR_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_pump.cpp $(CHAR_SOURCES)

TEST_TARGETS += pump-test

.PHONY: pump-test
pump-test: $(BUILD)/bin/test_pump
	$(BUILD)/bin/test_pump
