# Sequencer timing constraints

# Chop phase from the clock generator
# It is the 200 kHz pin clock divided by two. 50 ns of setup uncertainty
# allows 1% jitter on the pin clock's 5 us period. Launch and capture share
# one edge in a hold check, so the hold uncertainty is only a small margin.
create_clock -name phi -period 10000 [get_ports clk]
set_clock_uncertainty -setup 50 [get_clocks phi]
set_clock_uncertainty -hold 0.1 [get_clocks phi]
set_clock_transition 0.2 [get_clocks phi]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd hold_cycles*}]
set_load 0.05 [all_outputs]

# Budget a fifth of the period outside for hold_cycles, hold and ready
set_input_delay -clock phi -max 2000 [get_ports hold_cycles*]
set_input_delay -clock phi -min 0 [get_ports hold_cycles*]
set_output_delay -clock phi -max 2000 [all_outputs]
set_output_delay -clock phi -min 0 [all_outputs]

# Bound the asynchronous power-down
# pd reaches only the flops' asynchronous resets and is released through the
# two-flop synchroniser, so it has no clock to be timed against. The count
# and hold flops keep their reset values for two edges after the release.
# The reset must still reach every flop within 1 us, and needs no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
