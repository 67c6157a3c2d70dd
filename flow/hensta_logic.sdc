# Timing of hensta_logic: 50 MHz register clock, slow and fast corners
current_design hensta_logic

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Cell and wire delays 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# CODE, RANGE and RST_N come from the microcontroller's registers on the same
# clock. The minimum of 0 ns leaves their launch clock no credit against our tree.
set inputs [list [get_ports code*] [get_ports range] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 6 $inputs
set_input_delay -clock clk -min 0 $inputs

# Outputs
# Each line drives one DAC switch gate (about 12 fF) and its wire. Nothing
# captures them, so we ask only that they settle in half a period.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
