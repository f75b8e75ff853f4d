# Ring noise: es_noise, its tests and the diffusion check

NOISE_SOURCES := tools/noise.cpp tools/measure.cpp
NOISE_HEADERS := tools/noise.hpp tools/measure.hpp tools/command.hpp

.PHONY: noise noise-test noise-check

ALL_TARGETS  += noise
TEST_TARGETS += noise-test

# ISF, bias points, noise fits and the combination for benches/noise/ring.sh
noise: $(BUILD)/bin/es_noise
$(BUILD)/bin/es_noise: tools/es_noise.cpp $(NOISE_SOURCES) $(NOISE_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_noise.cpp $(NOISE_SOURCES)

$(BUILD)/bin/test_noise: tests/test_noise.cpp tests/check.hpp $(NOISE_SOURCES) $(NOISE_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_noise.cpp $(NOISE_SOURCES)

# known ISF and coefficients, conventions, failures on bad input
noise-test: $(BUILD)/bin/test_noise
	$(BUILD)/bin/test_noise tests/cases/noise

# Outside CI: seeded noise into the ring against the ISF's prediction, at tt (about 50 CPU-minutes, two ngspice)
noise-check: all
	bash benches/noise/check.sh $(BUILD)/noise-check
