# ==============================================================================
# bw_ctrl.sdc          controller constraints at the fastest clock
# ==============================================================================

current_design bw_ctrl

# CLK 4 MHz +10 %
set clk_period 227.27

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk $outputs
set_load 0.01 $outputs

# cmp is the comparator and rst_n is BIASOK, both asynchronous to CLK and
# taken through two flops, so they keep the setup bound of one period and
# no hold check.
set_false_path -hold -from [get_ports {cmp rst_n}]
