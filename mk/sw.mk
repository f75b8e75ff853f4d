# Bring-up code and its tests

SW_CFLAGS := -std=c99 -O2 -Wall -Wextra -Werror

.PHONY: sw sw-test

ALL_TARGETS  += sw
TEST_TARGETS += sw-test

# bring-up library
sw: $(BUILD)/lib/libes_bringup.a
$(BUILD)/sw/es_bringup.o: sw/es_bringup.c sw/es_bringup.h sw/es_regs.h
	mkdir -p $(@D)
	$(CC) $(SW_CFLAGS) -Isw -c -o $@ $<

$(BUILD)/lib/libes_bringup.a: $(BUILD)/sw/es_bringup.o
	mkdir -p $(@D)
	$(AR) rcs $@ $^

# unit tests on a register file
$(BUILD)/bin/test_bringup: tests/sw/test_bringup.c $(BUILD)/lib/libes_bringup.a
	mkdir -p $(@D)
	$(CC) $(SW_CFLAGS) -Isw -o $@ $< $(BUILD)/lib/libes_bringup.a -lm

sw-test: $(BUILD)/bin/test_bringup
	$(BUILD)/bin/test_bringup

# logic bench: es_ctrl's loops closed around the model
.PHONY: logic-bench
ALL_TARGETS += logic-bench
LOGIC_BENCH_OBJ := $(addprefix $(MODEL_OBJ)/,es_ctrl_logic.o model.o bringup_cases.o)

logic-bench: $(BUILD)/bin/es_logic_bench
$(BUILD)/bin/es_logic_bench: benches/logic/logic_bench.cpp benches/logic/logic_checks.cpp \
                             benches/logic/logic_checks.hpp $(LOGIC_BENCH_OBJ) $(BUILD)/lib/libes_model.a \
                             $(BUILD)/lib/libes_bringup.a $(ES_CTRL_MDIR)/libVes_ctrl.a $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -Isw -o $@ benches/logic/logic_bench.cpp benches/logic/logic_checks.cpp \
	  $(LOGIC_BENCH_OBJ) $(BUILD)/lib/libes_model.a $(ES_CTRL_LIBS) $(BUILD)/lib/libes_bringup.a -pthread -lm

# the bench's own figures on records with known answers, and its --case option on the bench itself
.PHONY: logic-bench-test
TEST_TARGETS += logic-bench-test
$(BUILD)/bin/test_logic_checks: tests/logic_bench/test_logic_checks.cpp benches/logic/logic_checks.cpp \
                                benches/logic/logic_checks.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Ibenches/logic -o $@ tests/logic_bench/test_logic_checks.cpp benches/logic/logic_checks.cpp

logic-bench-test: $(BUILD)/bin/test_logic_checks $(BUILD)/bin/es_logic_bench
	$(BUILD)/bin/test_logic_checks $(BUILD)/bin/es_logic_bench tests/cases/model/tt.params
