current_design sequencer

# CLOCKS
set period 50.0
create_clock -name clk -period $period [get_ports clk]
# dclk is a second clock with its waveform shifted 3 ns after clk, the clock generator's delay
create_clock -name dclk -period $period -waveform [list 3.0 [expr {3.0 + $period / 2}]] [get_ports dclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]  ;# one buf_2 input and its wire

# CODE INPUT
# din changes 0.5 ns after the clk edge that closes the input latch, and the latch's hold check covers that race
set_input_delay 0.5 -clock clk [get_ports {din[*]}]

# OUTPUTS
# Everything on cal, d and ready must settle within 4 ns of dclk, so element_ctl keeps the rest of phase 1.
set output_budget 4.0
set_output_delay -max [expr {$period - $output_budget}] -clock dclk [all_outputs]
set_output_delay -min 0.0 -clock dclk [all_outputs]

# RESET
# rst_n comes from outside with no synchroniser, so recovery and removal are not timed and the reset net
# keeps only a bound on its delay. A release near a dclk edge can hold some registers in reset for one cycle
# more than the others, which disturbs one cycle at the start of the first slot, long before ready rises.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
