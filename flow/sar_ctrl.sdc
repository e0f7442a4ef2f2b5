# sar_ctrl constraints

# Clock of 700 kHz, both edges used
set period 1428.6
set half [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers, loads and fanout
# Each output drives the buf_1 input of an analog switch driver (2.1 fF) and its wire, taken as
# 8 fF, so 10 fF in all. The comparator decision arrives through a buf_1, the tester pins are
# taken alike, and the chip's clock is taken to arrive through a clkbuf_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
set_max_fanout 10 [current_design]

# Comparator decision
# The latch settles at most 350 ns after the rising edge, the comparator's decision budget, and
# holds its decision through the low half, in which the falling edge samples it.
set_input_delay -clock clk -max 350 [get_ports {comp_p comp_n}]
set_input_delay -clock clk -min 0 [get_ports {comp_p comp_n}]

# Tester pins
# The tester changes test_mode and test_in between 100 and 400 ns after the rising edge. test_mode
# is sampled at the next rising edge and test_in at the falling edge, so the window stays clear of
# the clock tree's latency at either capture.
set_input_delay -clock clk -max 400 [get_ports {test_mode test_in}]
set_input_delay -clock clk -min 100 [get_ports {test_mode test_in}]

# Reset
# Assertion is asynchronous and release passes the two-stage synchroniser, so no path from rst_n
# is timed.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
# Drivers and codes change at the falling edge, and so does cmp_clk's fall. Each must arrive within
# 50 ns of that edge, so that the analog drivers keep 664 ns of the low half to settle before the
# comparator's next strobe. The outputs of the rising edge (pre, valid, dout, cal_done and the
# rise of cmp_clk) then have a whole period less 664 ns. cmp_clk is timed as data to its port and
# carries no clock of its own.
set_output_delay -clock clk -max [expr {$half - 50}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
