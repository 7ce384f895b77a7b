set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build supply_drops]
file mkdir $folder
cd $folder

gds read [file join $root build gds flexsteer_master_array.gds]
load flexsteer_master_array
flatten flexsteer_master_array_flat
load flexsteer_master_array_flat
select top cell

# flattening drops the port flags, and extresist measures each net from its
# ports, so without them a net is fed from its lower left corner
port makeall

# capacitance everywhere, resistance on the two nets that set the unit currents
extract do local
extract no resistance
extract all
extresist include VSS
extresist include VR1
extresist tolerance 1
extresist all

ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o flexsteer_master_array_rc.spice
quit -noprompt
