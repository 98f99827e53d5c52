# laisense decimator constraints

current_design laisense_decimator

# Clock at 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers from the clocking block, and pin loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk bitstream}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports pd]
set_load 0.01 [all_outputs]

# Bitstream from the retiming flip-flop
# BIT follows the rising edge of CLK through the clock gate, the retiming delay cells, the
# flip-flop and its buffer, which all slow with the logic. It comes latest at the slow corner,
# so the maximum is set well past it.
set_input_delay -clock clk -max 10.0 [get_ports bitstream]
set_input_delay -clock clk -min 2.5 [get_ports bitstream]

# Word and ready to the PA control
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous power-down
# pd is released while the clock is gated, and on the first edge after it every register
# but the first synchroniser stage keeps its reset value. Only its spread is bounded.
set_input_delay 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
