current_design rf_sleep_sequencer

# clock
create_clock -name clk -period 10 [get_ports clk]

# the macro's CLK may run at 45 to 55 % duty, so the falling edge is moved
# half a nanosecond either way for the half-cycle paths
set_clock_latency -source -fall -early -0.5 [get_clocks clk]
set_clock_latency -source -fall -late 0.5 [get_clocks clk]

# drivers and loads inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {sleep rst_n}]
set_load 0.010 [all_outputs]

# port delays count from clk at this block's pin, not from the mean arrival at
# its registers, because the macro's latches and clock gates are clocked ahead
# of this block's own tree

# sleep
set_input_delay -clock clk -min 1.1 [get_ports sleep]
set_input_delay -clock clk -max 2.9 [get_ports sleep]

# reset
# rst_n is released only while the sequencer sleeps with sleep high, when the
# macro's clock gate holds clk stopped, so its release has no edge to race.
# recovery is replaced by a bound on the reset net and removal is not timed.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs
# ready, active and rdata_en change at the falling edge and must settle before
# the next rise, where the macro's input latches and clock gates close. 2 ns
# covers the always-on buffer, the gate after it and the latch setup at
# ss, -40 C. the rising-edge outputs are given the same delay.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
