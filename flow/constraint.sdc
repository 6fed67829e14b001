current_design ganmatch_ctrl

set clk_period 100.0

# CLOCK
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sclk sdi load rstn}]

# The tester moves SDI and LOAD a quarter period after SCLK falls, 25 ns ahead of the rising edge.
set_input_delay -max 75.0 -clock sclk [get_ports {sdi load}]
set_input_delay -min 75.0 -clock sclk [get_ports {sdi load}]

# RSTN is released on the same tester timing, so recovery and removal are timed against SCLK.
set_input_delay -max 75.0 -clock sclk [get_ports rstn]
set_input_delay -min 75.0 -clock sclk [get_ports rstn]

# OUTPUTS
# SDO drives an output pad (37 fF) and is strobed by the tester 25 ns ahead of the rising edge.
set_load 0.04 [get_ports sdo]
set_output_delay -max 25.0 -clock sclk [get_ports sdo]
set_output_delay -min 0.0 -clock sclk [get_ports sdo]

# The trim and switch enables drive level shifters (about 12 fF of gate and the route), which
# must flip within the half period left to them.
set level_shifted [get_ports {trim[*] path_en dump_n}]
set_load 0.02 $level_shifted
set_output_delay -max 50.0 -clock sclk $level_shifted
set_output_delay -min 0.0 -clock sclk $level_shifted
