# Block characterisation: es_char and its tests

CHAR_SOURCES := tools/char.cpp tools/char_command.cpp tools/measure.cpp
CHAR_HEADERS := tools/char.hpp tools/measure.hpp

ALL_TARGETS  += $(BUILD)/bin/es_char
TEST_TARGETS += char-test

$(BUILD)/bin/es_char: tools/es_char.cpp $(CHAR_SOURCES) $(CHAR_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_char.cpp $(CHAR_SOURCES)

$(BUILD)/bin/test_char: tests/test_char.cpp $(CHAR_SOURCES) $(CHAR_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -o $@ tests/test_char.cpp $(CHAR_SOURCES)

.PHONY: char-test
char-test: $(BUILD)/bin/test_char
	$(BUILD)/bin/test_char tests/cases/char
