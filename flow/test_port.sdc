current_design test_port

set period 100.0
set half [expr {$period / 2}]
set skew 5.0

create_clock -name sclk -period $period [get_ports sclk]

# sen rises and falls on falling edges of sclk, half a period away from a rising one. Its own
# edges then time it both as the enables' clock and as the shift enable, which it also is.
create_clock -name sen -period [expr {2 * $period}] -waveform [list $half [expr {$period + $half}]] [get_ports sen]
set_clock_uncertainty -from [get_clocks sclk] -to [get_clocks sen] $skew

# tester edges: sdi and sen change on falling edges of sclk, rst_n a quarter period after a rising one
set_input_delay -clock sclk -clock_fall -max $skew [get_ports {sdi sen}]
set_input_delay -clock sclk -clock_fall -min [expr {-$skew}] [get_ports {sdi sen}]
set_input_delay -clock sclk -max [expr {$half / 2 + $skew}] [get_ports rst_n]
set_input_delay -clock sclk -min [expr {$half / 2 - $skew}] [get_ports rst_n]

# the tester reads sdo at the next rising edge of sclk
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# The enables only need to settle within a period of sen, since they drive the test switches and
# nothing samples them, so they get no hold check.
set_output_delay -clock sen -max 0.0 [get_ports {det_en tone_en}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports sdo]
set_load 0.01 [get_ports {det_en tone_en}]
