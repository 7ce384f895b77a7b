flexsteer headroom of the bit 9 and unit 0 stacks
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/spice/flexsteer_slave_array.spice

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

vlow OUTP 0 {vdd-0.4}
.include $ROOT/benches/bit_paths.spice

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
* the array may be an extraction, whose devices are renumbered, so its nodes
* are read by net name and each Vdsat is taken from the bias generator's
* replica unit, which is the same schematic cell at the same current
let m2_vds = v(xarray.xu16.d2)
let m2_vdsat = @m.xbias.xloops.xreplica.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_mv = 1000*(m2_vds - m2_vdsat)
print m2_vds m2_vdsat m2_margin_mv
let cas_vds = v(B9) - v(xarray.xu16.d2)
let cas_vdsat = @m.xbias.xloops.xreplica.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let cas_margin_mv = 1000*(cas_vds - cas_vdsat)
print cas_vds cas_vdsat cas_margin_mv
let sw_vds = @m.xs9_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let sw_vdsat = @m.xs9_0.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sw_margin_mv = 1000*(sw_vds - sw_vdsat)
print sw_vds sw_vdsat sw_margin_mv

* unit 0 stack, bit 4 sub-unit and switch
let unit0_m2_vds = v(xarray.xu0.d2)
let unit0_m2_vdsat = m2_vdsat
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
