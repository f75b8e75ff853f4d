# Euphony-Spread build, tests and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
PDK_ROOT ?= /opt/pdk
BUILD    := build

.PHONY: all tools test check signoff loop spiceinit kit clean

# Each fragment adds its products to ALL_TARGETS and its unit tests to TEST_TARGETS
ALL_TARGETS  := tools spiceinit kit
TEST_TARGETS :=

include mk/logic.mk
include mk/model.mk
include mk/sw.mk
include mk/steps.mk
include mk/char.mk
include mk/frontend.mk
include mk/tune.mk
include mk/noise.mk
include mk/crossings.mk
include mk/margins.mk
include mk/flow.mk

all: $(ALL_TARGETS)

# ngspice start-up for benches run outside signoff
spiceinit: $(BUILD)/spice/.spiceinit
$(BUILD)/spice/.spiceinit:
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$(PDK_ROOT)" > $@

# kit cells with OSDI device names, for benches run outside signoff
kit: $(BUILD)/kit/asap7_L.sp
$(BUILD)/kit/asap7_L.sp: $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp
	mkdir -p $(@D)
	sed -e 's/^M\([^ ]*\)/NM\1/' -e 's/ W=[^ ]*//' $< > $@

# measurement programs
tools: $(BUILD)/bin/es_measure
$(BUILD)/bin/es_measure: tools/es_measure.cpp tools/measure.cpp tools/measure.hpp tools/command.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/es_measure.cpp tools/measure.cpp

$(BUILD)/bin/test_measure: tests/test_measure.cpp tests/check.hpp tools/measure.cpp tools/measure.hpp tools/command.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -Itests -o $@ tests/test_measure.cpp tools/measure.cpp

# unit tests: measurement programs, modulator, modulator inside ngspice
test: $(BUILD)/bin/test_measure all
	$(BUILD)/bin/test_measure tests/cases/measure
	$(MAKE) --no-print-directory $(TEST_TARGETS)

# the whole sign-off at the estimated wire loads; only SIGNOFF PASS is signed off
signoff: all
	signoff run signoff/euphony.toml

# every row and fault again at twice the estimated wire loads, after the single run, then the margins of every row at
# both (docs/margins.md). Not part of make check: with its rows after the single run, CI overran its 120 minutes
# (open item wires2).
.PHONY: wires2
wires2: all
	signoff run signoff/euphony.toml -D wires=2
	$(MAKE) --no-print-directory margins

check: test signoff

# main job: the closed loop at the typical corner
loop: all
	signoff sim signoff/euphony.toml loop --corner tt

clean:
	rm -rf $(BUILD)
