# Phase generator constraints

current_design phase_gen

# Clock at 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Budget the reset and t0 inputs
set controls [get_ports {rst_n t0_clocks[*]}]
set_input_delay -clock clk -max 5.0 $controls
set_input_delay -clock clk -min 1.0 $controls
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $controls

# Check every phase against the next clock edge of either sense. The switch
# drivers keep 8.5 ns of each half-clock step, so a phase must settle within
# 4 ns of the edge that launches it.
set phases [all_outputs]
set_output_delay -clock clk -max 8.5 $phases
set_output_delay -clock clk -min 0.0 $phases
set_output_delay -clock clk -clock_fall -max 8.5 -add_delay $phases
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $phases
set_load 0.02 $phases

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
