current_design chcfg

# 20 MHz serial clock
set period 50.0
create_clock -name sclk -period $period [get_ports SCLK]
set_clock_uncertainty 0.2 [get_clocks sclk]

# the tester changes SDI and LOAD on the falling edge, and a previous channel soon after the rising one
set_input_delay -clock sclk -max [expr {0.5 * $period}] [get_ports {SDI LOAD}]
set_input_delay -clock sclk -min 0.0 [get_ports {SDI LOAD}]

# SDO feeds the next channel on the same edge
set_output_delay -clock sclk -max [expr {0.2 * $period}] [get_ports SDO]
set_output_delay -clock sclk -min 0.0 [get_ports SDO]

# codes held between loads
set_output_delay -clock sclk -max [expr {0.2 * $period}] [get_ports {TRIM[*] TAU[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {TRIM[*] TAU[*]}]

# RST_N is asserted and released with SCLK stopped, and CAL is a strobe with no relation to
# SCLK that reaches CAL_INJ through one gate, so neither is timed against the clock
set_false_path -from [get_ports {RST_N CAL}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
