# latest arrival of each register output after the CLK pin's rising edge at
# the kit's ss_n40C_1v60 Liberty, with the drivers' input load of the
# constraints; the routed netlist brings its parasitics
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_verilog $::env(TIMING_NETLIST)
link_design flexsteer_register
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# with and without the flow's 5% late derate
foreach derate {1.00 1.05} {
  set_timing_derate -late $derate
  foreach edge {rise fall} {
    foreach port [get_ports {Q[*] QN[*]}] {
      puts "path $derate $edge [get_full_name $port]"
      report_checks -path_delay max -${edge}_to $port -digits 4
    }
  }
}
