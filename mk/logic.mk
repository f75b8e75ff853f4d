# Logic: register map, es_ctrl testbenches, Verilator build, MASH d_cosim image and power estimate

.PHONY: regs regs-check cosim cosim-smoke rtl-test rtl-test-netlist rtl-lint rtl-reset rtl-smoke \
        verilate logic-power

ALL_TARGETS  += cosim
TEST_TARGETS += rtl-test cosim-smoke regs-check rtl-lint rtl-reset rtl-smoke

# es_ctrl and its blocks; the generated package comes first
LOGIC_RTL := rtl/es_regs_pkg.sv rtl/es_sync2.sv rtl/es_reset_sync.sv rtl/es_apply.sv rtl/es_gray.sv \
             rtl/es_monitor.sv rtl/es_triangle.sv rtl/es_edge_sample.sv rtl/es_missing_edge.sv \
             rtl/es_lockdet.sv rtl/es_seq.sv rtl/es_regs.sv rtl/es_mash.sv rtl/es_ctrl.sv
VERILATOR_FLAGS := --no-timing -Wall --top-module es_ctrl --prefix Ves_ctrl

# Register map generator
$(BUILD)/bin/es_regmap: tools/es_regmap.cpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

# Rewrite the generated header and package from the map (both are committed)
regs: $(BUILD)/bin/es_regmap rtl/es_regs.map
	$(BUILD)/bin/es_regmap rtl/es_regs.map --header sw/es_regs.h --package rtl/es_regs_pkg.sv

# The committed files match the map, and a broken map is refused
regs-check: $(BUILD)/bin/es_regmap
	tests/rtl/run_regmap.sh $(BUILD)/bin/es_regmap $(BUILD)/regs

# Icarus image of the MASH that d_cosim loads (simulation="ivlng")
cosim: $(BUILD)/cosim/es_mash_cosim.vvp
$(BUILD)/cosim/es_mash_cosim.vvp: rtl/es_mash_cosim.sv rtl/es_mash.sv
	mkdir -p $(@D)
	iverilog -g2012 -s es_mash_cosim -o $@ rtl/es_mash_cosim.sv rtl/es_mash.sv

# The image inside ngspice: mean modulus at N = 20 and 19.5
cosim-smoke: $(BUILD)/cosim/es_mash_cosim.vvp $(BUILD)/spice/.spiceinit
	tests/rtl/run_cosim_smoke.sh $(BUILD)/cosim

rtl-test:
	tests/rtl/run_mash.sh $(BUILD)/rtl

# The reset test on the synthesised es_ctrl netlist
rtl-test-netlist: logic-power
	tests/rtl/run_ctrl.sh tb_es_ctrl_reset $(BUILD)/rtl_netlist $(BUILD)/logic_power/es_ctrl_sim.v

# es_ctrl: lint, reset test (no unknown output), directed smoke bench
rtl-lint:
	verilator --lint-only $(VERILATOR_FLAGS) $(LOGIC_RTL)

rtl-reset:
	tests/rtl/run_ctrl.sh tb_es_ctrl_reset $(BUILD)/rtl_ctrl

rtl-smoke:
	tests/rtl/run_ctrl.sh tb_es_ctrl_smoke $(BUILD)/rtl_ctrl

# C++ model of es_ctrl for the loop model: build/verilated/libVes_ctrl.a, libverilated.a, Ves_ctrl.h
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
verilate: $(BUILD)/verilated/libVes_ctrl.a
$(BUILD)/verilated/libVes_ctrl.a: $(LOGIC_RTL)
	mkdir -p $(@D)
	verilator --cc $(VERILATOR_FLAGS) -Mdir $(@D) -CFLAGS "-O2 -fPIC" --build -j 2 $(LOGIC_RTL)
	@echo "verilate: link with -I$(@D) -I$(VERILATOR_ROOT_DIR)/include -L$(@D) -lVes_ctrl -lverilated"

# Locked at N = 20 with spread off: fdiv at 250 MHz
logic-power:
	flow/logic_power.sh 250e6 0 $(BUILD)/logic_power 0 20
