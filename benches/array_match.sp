flexsteer master array unit current matching, biased by the bias generator
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/build/netlist/flexsteer_bias_reference.spice
.include $ROOT/build/netlist/flexsteer_bias_trim.spice
.include $ROOT/build/netlist/flexsteer_bias_servo.spice
.include $ROOT/build/netlist/flexsteer_bias_cascode.spice
.include $ROOT/build/netlist/flexsteer_master_unit.spice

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

* every output held at VDDA - 0.2 V through its own probe, unit 0's cascode closed as in the core
xarray u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
+ VR1 VR2 VCAS VDDA VDDA 0 flexsteer_master_array
vhold HOLD 0 {vdd-0.2}
vp0 HOLD u0 0
vp1 HOLD u1 0
vp2 HOLD u2 0
vp3 HOLD u3 0
vp4 HOLD u4 0
vp5 HOLD u5 0
vp6 HOLD u6 0
vp7 HOLD u7 0
vp8 HOLD u8 0
vp9 HOLD u9 0
vp10 HOLD u10 0
vp11 HOLD u11 0
vp12 HOLD u12 0
vp13 HOLD u13 0
vp14 HOLD u14 0
vp15 HOLD u15 0
vp16 HOLD u16 0
vp17 HOLD u17 0
vp18 HOLD u18 0
vp19 HOLD u19 0
vp20 HOLD u20 0
vp21 HOLD u21 0
vp22 HOLD u22 0
vp23 HOLD u23 0
vp24 HOLD u24 0
vp25 HOLD u25 0
vp26 HOLD u26 0
vp27 HOLD u27 0
vp28 HOLD u28 0
vp29 HOLD u29 0
vp30 HOLD u30 0
vp31 HOLD u31 0

.control
set num_threads=1

* a failed operating point leaves the mean at zero, so the check below stops the run
let unit_mean_ua = 0
op
let total = 0
let total = total + i(vp1)
let total = total + i(vp2)
let total = total + i(vp3)
let total = total + i(vp4)
let total = total + i(vp5)
let total = total + i(vp6)
let total = total + i(vp7)
let total = total + i(vp8)
let total = total + i(vp9)
let total = total + i(vp10)
let total = total + i(vp11)
let total = total + i(vp12)
let total = total + i(vp13)
let total = total + i(vp14)
let total = total + i(vp15)
let total = total + i(vp16)
let total = total + i(vp17)
let total = total + i(vp18)
let total = total + i(vp19)
let total = total + i(vp20)
let total = total + i(vp21)
let total = total + i(vp22)
let total = total + i(vp23)
let total = total + i(vp24)
let total = total + i(vp25)
let total = total + i(vp26)
let total = total + i(vp27)
let total = total + i(vp28)
let total = total + i(vp29)
let total = total + i(vp30)
let total = total + i(vp31)
let unit_mean_ua = total / 31 * 1e6
echo "unit_mean_ua = $&unit_mean_ua"
if abs(unit_mean_ua - 62.56) > 18.77
  echo "bias dead, mean unit current $&unit_mean_ua uA"
  quit 1
end

let unit_ratio = i(vp16) * 1e6 / unit_mean_ua
echo "unit_ratio = $&unit_ratio"
.endc
.end
