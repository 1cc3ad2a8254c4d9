current_design tfc_ctrl

# CLOCKS
create_clock -name clk -period 20 [get_ports clk]

# OSC-PTAT reaches about 1.6 MHz at ff and 85 C, so both oscillator clocks are
# timed at 2 MHz. The falling-edge counters of clk_ptat are timed fall to fall,
# and no path joins the two edges of clk_ptat.
create_clock -name clk_ptat -period 500 [get_ports clk_ptat]
create_clock -name clk_con -period 500 [get_ports clk_con]

# The three clocks are unrelated. window and finished cross through two-stage
# synchronisers, pd resets the oscillator domains while the macro holds their
# clocks low, and the edge counts are read only after both counters have stopped.
set_clock_groups -asynchronous -group clk -group clk_ptat -group clk_con

set_clock_uncertainty 0.25 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set chip_inputs [get_ports {rst_n start}]
set_input_delay -clock clk -max 4 $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# timeout_cycles is a static setting of the chip, written before start.
set_false_path -from [get_ports {timeout_cycles[*]}]
