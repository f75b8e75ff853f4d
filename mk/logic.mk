# Logic: MASH testbench, d_cosim image and power estimate

.PHONY: cosim cosim-smoke rtl-test rtl-test-netlist logic-power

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

# The same testbench on the synthesised netlist
rtl-test-netlist: logic-power
	tests/rtl/run_mash.sh $(BUILD)/rtl_netlist $(BUILD)/logic_power/es_mash_sim.v

# Locked at N = 20 with spread off: fdiv at 250 MHz, inputs constant
logic-power:
	flow/logic_power.sh 250e6 0 $(BUILD)/logic_power 0 20
