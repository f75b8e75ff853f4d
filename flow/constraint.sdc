# es_ctrl constraints
# Times in ps and loads in fF, the kit Liberty's units.

current_design es_ctrl

# clocks
# fdiv at its fastest: the oscillator's top 5.5 GHz over modulus 8, which the sequencer sets in GAIN.
set osc_period 181.818
set ref_period 4000.0
set fdiv_period [expr {8 * $osc_period}]
set pclk_period 10000.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# fdiv is high for one oscillator period a division cycle
create_clock -name fdiv -period $fdiv_period -waveform [list 0 $osc_period] [get_ports fdiv]
# fdiv_half rises near the middle of the division cycle
create_clock -name fdiv_half -period $fdiv_period -waveform [list [expr {$fdiv_period / 2}] $fdiv_period] \
    [get_ports fdiv_half]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# The four clocks share no edge; every crossing goes through a synchroniser, a Gray count or a held bus.
set_clock_groups -asynchronous -group ref_clk -group fdiv -group fdiv_half -group pclk

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# Every input comes from a kit buffer; each analog control drives one, BUFx2 at 0.52 fF, and some wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {band[*] trim[*] pre s[*] en pfd_rst gate_en p[*] lock}]
set_load 5.0 $apb_outputs
set_load 2.0 $analog_outputs

# APB ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max [expr {0.3 * $pclk_period}] -clock pclk $apb_inputs
set_input_delay -min 100 -clock pclk $apb_inputs
set_output_delay -max [expr {0.3 * $pclk_period}] -clock pclk $apb_outputs
set_output_delay -min 0 -clock pclk $apb_outputs

# analog controls from the reference domain
# They settle within three quarters of a reference period, before the next reference edge reaches the PFD.
set ref_outputs [get_ports {band[*] trim[*] pre s[*] en pfd_rst gate_en lock}]
set_output_delay -max [expr {0.25 * $ref_period}] -clock ref_clk $ref_outputs
set_output_delay -min 0 -clock ref_clk $ref_outputs

# The detector's holds reach en, pfd_rst, gate_en and lock from the fdiv and fdiv_half registers.
set hold_outputs [get_ports {en pfd_rst gate_en lock}]
set_output_delay -max [expr {0.25 * $fdiv_period}] -clock fdiv -add_delay $hold_outputs
set_output_delay -min 0 -clock fdiv -add_delay $hold_outputs
set_output_delay -max [expr {0.25 * $fdiv_period}] -clock fdiv_half -add_delay $hold_outputs
set_output_delay -min 0 -clock fdiv_half -add_delay $hold_outputs

# divider modulus
# p must settle within 7 oscillator periods of the fdiv rise for moduli 14 to 31, which leaves one period of
# the 8 in GAIN. The divider took p0 before its buffered fdiv reaches this port, so p may change at once.
set_output_delay -max $osc_period -clock fdiv [get_ports {p[*]}]
set_output_delay -min 0 -clock fdiv [get_ports {p[*]}]

# reset
# presetn comes with the bus and asserts every domain's reset at once; each reset synchroniser times its release.
set_input_delay 0 -clock pclk [get_ports presetn]
set_false_path -from [get_ports presetn]
