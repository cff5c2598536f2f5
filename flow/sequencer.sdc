# Sequencer constraints at 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs
# rst_n is released by the array's reset synchronizer on clk, so it is timed like
# row_start and gain4 and its release gets recovery and removal checks.
set inputs [get_ports {rst_n row_start gain4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# phases into the column phase drivers
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
