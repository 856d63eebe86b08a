current_design honbit_seq

# the pattern benches' period above 1 V, which the Liberty corners cover
set period 8.0
create_clock -name clk -period $period [get_ports clk]

# request pins change after the falling edge, as the access-list tester drives them
set requests [get_ports {en we addr[*] din[*]}]
set_input_delay -clock clk -max [expr {0.5 * $period + 1.0}] $requests
set_input_delay -clock clk -min [expr {0.5 * $period}] $requests

# rst_n is released through the synchroniser, and done from the timer clears
# the access register at any time, so neither is timed against clk
set_false_path -from [get_ports {rst_n done}]

# the latch enable is a NOR of clk, en and start rather than a clock gate: en
# may change while clk is low, and the latches need only be closed by the
# rising edge, which the latch checks time
set_disable_inferred_clock_gating [get_cells *]

set_output_delay -clock clk 1.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
