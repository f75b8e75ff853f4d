# Front-end noise records: es_frontend and its tests

FRONTEND_SOURCES := tools/frontend.cpp tools/measure.cpp
FRONTEND_HEADERS := tools/frontend.hpp tools/measure.hpp tools/command.hpp

ALL_TARGETS  += $(BUILD)/bin/es_frontend
TEST_TARGETS += frontend-test

$(BUILD)/bin/es_frontend: tools/es_frontend.cpp $(FRONTEND_SOURCES) $(FRONTEND_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_frontend.cpp $(FRONTEND_SOURCES)

$(BUILD)/bin/test_frontend: tests/test_frontend.cpp tests/check.hpp $(FRONTEND_SOURCES) $(FRONTEND_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_frontend.cpp $(FRONTEND_SOURCES)

.PHONY: frontend-test
frontend-test: $(BUILD)/bin/test_frontend $(BUILD)/bin/es_frontend
	$(BUILD)/bin/test_frontend tests/cases/frontend
