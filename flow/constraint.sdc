current_design amrix_seq

set clk_period 35.714
create_clock -name clk -period $clk_period [get_ports clk]

# pd, in1 and in2 are asynchronous. They are timed as if launched by clk, a fifth of a
# period late, so the reset and load paths get recovery and removal checks.
set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports {pd in1 in2}]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {en lset}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {pd in1 in2}]
set_load 0.005 [get_ports {en lset}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
