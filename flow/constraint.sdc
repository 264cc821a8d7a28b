current_design vref_cal

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

set async_inputs [get_ports {rst_n ok good}]
set outputs [all_outputs]

# drivers, and 10 fF at each output for a level shifter and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# derate of 5 %, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, ok and good are asynchronous and pass a two-flop synchroniser, rst_n and good also the
# reset synchroniser. They keep a bound of half a period and have no hold check.
set_input_delay 0 -clock clk $async_inputs
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# cmp answers the logic's own strobe: the strobe's output delay, then the level shifter up, the
# latch and the level shifter down (about 3, 1 and 3 ns), and it is read on the next edge
set_input_delay -max [expr {0.5 * $clk_period + 20}] -clock clk [get_ports cmp]
set_input_delay -min 5 -clock clk [get_ports cmp]

# outputs reach the level shifters within half a period
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
