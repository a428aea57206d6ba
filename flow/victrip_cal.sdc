# ------------------------------------------------------------------------------------------
# victrip_cal.sdc    Calibration logic constraints at 100 MHz
# ------------------------------------------------------------------------------------------
current_design victrip_cal

# ---------------------------------------------------------------- clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]   ;# ctrl's drivers, clk too
set_load 0.010 [all_outputs]                                  ;# ctrl's inputs and wiring

# REP_OUT settles by CLK's fall in an eval cycle; it may move right after the edge that ends
# the cycle, as the replica precharges again.
set_input_delay  -clock clk -max [expr {$period / 2}] [get_ports rep_out]
set_input_delay  -clock clk -min 0.0                  [get_ports rep_out]
# ctrl latches pre_r in a latch that closes at CLK's fall (the replica's precharge gate) and
# in one that closes at the next rising edge; the other outputs reach gates of the same cycle.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2 + 0.5}] [get_ports pre_r]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asynchronous: it clears the two synchroniser flops at once, and its release
# reaches them at any time, which they resolve. Its path keeps a bound of one period; no
# hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- derate
# 5 % on cells and nets, early and late, as flow/check.tcl judges the routed block.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
