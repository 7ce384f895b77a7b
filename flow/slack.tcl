# worst setup and hold slack of the routed register at one corner, with the
# flow's own netlist, constraints and extracted parasitics
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design flexsteer_register
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
