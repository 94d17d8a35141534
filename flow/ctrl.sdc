# CLOCK
# Every flop is clocked by ph1 (480 ns high in a 1 us period). ph2 clocks no flop
# and only reaches the phase outputs through gates, so it enters as an input that
# rises 500 ns after ph1.
create_clock -name ph1 -period 1000 -waveform {20 500} [get_ports ph1]
set_input_delay 500 -clock ph1 [get_ports ph2]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# the phases come through kit inverters and every output drives a phase line
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.2 [all_outputs]
set_max_transition 1.0 [current_design]

# ENABLE
# en is asynchronous. Its falling edge clears every flop and its rising edge is
# synchronised, so only the clear tree is bounded, to one 20 ns gap, and removal
# is not checked.
set_input_delay 0 -clock ph1 [get_ports en]
set_max_delay 20 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
# The phase latch reads p1 and p2 back, a loop through the output drivers. The
# timer cuts it at a pin of its own choice (report_disabled_edges in the flow's
# log). No flop sits on the loop, and the edge order it makes is measured on the
# transistor netlist.
set_output_delay 0 -clock ph1 [all_outputs]
