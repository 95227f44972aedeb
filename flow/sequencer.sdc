current_design sequencer

# CLOCK
# FAST at 100 MHz is the macro's fastest cycle.
set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Gate charge of each output's blocks at tt, 1.2 V, with its wire at the extracted array's
# 0.24 fF/um. A heavy control line gets its own control_driver beside the sequencer, so the
# port sees only that driver's input. PRE crosses the array, the row lines run 10 um.
# Every output first takes the heaviest load, so a port that a pattern below misses is not
# timed unloaded.
set_load 0.0168 [all_outputs]
set_load 0.0072 [get_ports {WEN_N* D_N* ASSIST* COL COL_N SAE SLEEP_N}]
set_load 0.0168 [get_ports PRE*]
set_load 0.0080 [get_ports ROW*]
set_load 0.0060 [get_ports WLEN]
set_load 0.0043 [get_ports RPRE_N]
set_load 0.0046 [get_ports MODE_Q]
set_input_delay [expr 0.2 * $period] -clock clk $inputs
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
