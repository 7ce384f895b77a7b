flexsteer headroom of the bit 9 and unit 0 stacks
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/spice/flexsteer_master_array.spice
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

* code 1023, units in index order
xarray U0 B5 B6 B6 B7 B7 B7 B7 B8 B8 B8 B8 B8 B8 B8 B8
+ B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9
+ VR1 VR2 VCAS VDDA VDDA 0 flexsteer_master_array
xslave D B0 B1 B1 B2 B2 B2 B2 B3 B3 B3 B3 B3 B3 B3 B3
+ B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4
+ U0 VSLV 0 flexsteer_slave_array

* switches, all steered to OUTP
vlow OUTP 0 {vdd-0.4}
vbit9 OUTP OUT9 0
xs5_0 B5 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs6_0 B6 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs6_1 B6 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs7_0 B7 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs7_1 B7 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs7_2 B7 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs7_3 B7 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_0 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_1 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_2 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_3 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_4 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_5 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_6 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs8_7 B8 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs9_0 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_1 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_2 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_3 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_4 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_5 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_6 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_7 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_8 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_9 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_10 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_11 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_12 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_13 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_14 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs9_15 B9 VDDD 0 OUT9 VDDA 0 flexsteer_switch
xs0_0 B0 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs1_0 B1 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs2_0 B2 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs3_0 B3 VDDD 0 OUTP VDDA 0 flexsteer_switch
xs4_0 B4 VDDD 0 OUTP VDDA 0 flexsteer_switch
xdump D VDDD 0 VDDA VDDA 0 flexsteer_switch

.control
set num_threads=1

* a failed operating point leaves the current at zero, so the check below stops the run
let iset_ua = 0
op
let iset_ua = i(vbit9)*1e6/16
echo "iset_ua = $&iset_ua"
if abs(iset_ua - 62.56) > 18.77
  echo "bias dead, unit current $&iset_ua uA"
  quit 1
end

* bias and stack nodes
let vr1_v = v(VR1)
let vcas_v = v(VCAS)
let vslv_v = v(VSLV)
let bit9_source_v = v(B9)
let unit0_drain_v = v(U0)
print vr1_v vcas_v vslv_v bit9_source_v unit0_drain_v

* bit 9 stack, unit 16
let m2_vds = @m.xarray.xu16.xm2a.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xarray.xu16.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_mv = 1000*(m2_vds - m2_vdsat)
print m2_vds m2_vdsat m2_margin_mv
let cas_vds = @m.xarray.xu16.xmcas.msky130_fd_pr__nfet_01v8[vds]
let cas_vdsat = @m.xarray.xu16.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let cas_margin_mv = 1000*(cas_vds - cas_vdsat)
print cas_vds cas_vdsat cas_margin_mv
let sw_vds = @m.xs9_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let sw_vdsat = @m.xs9_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sw_margin_mv = 1000*(sw_vds - sw_vdsat)
print sw_vds sw_vdsat sw_margin_mv

* unit 0 stack, bit 4 sub-unit and switch
let unit0_m2_vds = @m.xarray.xu0.xm2a.msky130_fd_pr__nfet_01v8[vds]
let unit0_m2_vdsat = @m.xarray.xu0.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let unit0_m2_margin_mv = 1000*(unit0_m2_vds - unit0_m2_vdsat)
print unit0_m2_vds unit0_m2_vdsat unit0_m2_margin_mv
let slave_vds = @m.xslave.xs16.xm1.msky130_fd_pr__nfet_01v8[vds]
let slave_vdsat = @m.xslave.xs16.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let slave_margin_mv = 1000*(slave_vds - slave_vdsat)
print slave_vds slave_vdsat slave_margin_mv
let slave_sw_vds = @m.xs4_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let slave_sw_vdsat = @m.xs4_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let slave_sw_margin_mv = 1000*(slave_sw_vds - slave_sw_vdsat)
print slave_sw_vds slave_sw_vdsat slave_sw_margin_mv

let headroom_mv = m2_margin_mv
if cas_margin_mv < headroom_mv
  let headroom_mv = cas_margin_mv
end
if sw_margin_mv < headroom_mv
  let headroom_mv = sw_margin_mv
end
if unit0_m2_margin_mv < headroom_mv
  let headroom_mv = unit0_m2_margin_mv
end
if slave_margin_mv < headroom_mv
  let headroom_mv = slave_margin_mv
end
if slave_sw_margin_mv < headroom_mv
  let headroom_mv = slave_sw_margin_mv
end
print headroom_mv
.endc
.end
