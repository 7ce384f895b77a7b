set period 10.0
set input_delay 2.0
set input_hold_delay 0.0
set output_delay 2.0

# drivers' input stage (about 2 fF) and the 3 fF wire estimate on every flop output
set output_load 0.005

create_clock -name clock -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_input_delay -max $input_delay -clock clock [get_ports {D[*] RST_N}]
set_input_delay -min $input_hold_delay -clock clock [get_ports {D[*] RST_N}]
set_output_delay $output_delay -clock clock [get_ports {Q[*] QN[*]}]
set_load $output_load [get_ports {Q[*] QN[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {D[*] RST_N CLK}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
