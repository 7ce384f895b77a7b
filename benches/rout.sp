flexsteer master unit output resistance with its switch
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/spice/flexsteer_slave_array.spice

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* trim code 16
vtrimlow TLOW 0 0
vtrimhigh THIGH 0 {vddd}
xtrim0 TLOW 0 0 VDDD VDDD TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 TLOW 0 0 VDDD VDDD TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 TLOW 0 0 VDDD VDDD TRIM2 sky130_fd_sc_hd__buf_2
xtrim3 TLOW 0 0 VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_2
xtrim4 THIGH 0 0 VDDD VDDD TRIM4 sky130_fd_sc_hd__buf_2

xbias TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VR1 VR2 VCAS VSLV VDDA VDDD 0 flexsteer_bias

* unit 1 is measured, units 2 to 31 sink into REST
xarray U0 U1 REST REST REST REST REST REST REST REST REST REST REST REST REST REST REST REST
+ REST REST REST REST REST REST REST REST REST REST REST REST REST REST
+ VR1 VR2 VCAS VDDA VDDA 0 flexsteer_master_array
vrest REST 0 {vdd-0.4}

* unit 0 with its slave array
xslave VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ U0 VSLV 0 flexsteer_slave_array

* bit 5 switch, on
vgate GATE 0 {vdd}
xswitch U1 GATE 0 OUTP VDDA 0 flexsteer_switch
voutp OUTP 0 {vdd-0.4} ac 1

.control
set num_threads=1

* a failed operating point leaves the current at zero, so the check below stops the run
let iset_ua = 0
op
let iset_ua = -i(voutp)*1e6
echo "iset_ua = $&iset_ua"
if abs(iset_ua - 62.56) > 18.77
  echo "bias dead, unit current $&iset_ua uA"
  quit 1
end

* a 1 Hz point so that no capacitance loads the output
ac lin 1 1 1
let rout_mohm = 1e-6/abs(i(voutp))
echo "rout_mohm = $&rout_mohm"
.endc
.end
