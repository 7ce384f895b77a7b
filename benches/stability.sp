flexsteer bias generator loop stability
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/spice/flexsteer_slave_array.spice
.option num_threads=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vout outs 0 {vdd-0.5}

* trim code 16
vtrimlow tlow 0 0
vtrimhigh thigh 0 {vddd}
xtrim0 tlow 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2
xtrim1 tlow 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xtrim2 tlow 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xtrim3 tlow 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xtrim4 thigh 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2

xbias trim0 trim1 trim2 trim3 trim4 vr1 vr2 vcas vslv vdda vddd 0
+ vga vg repout repin vfa vfg flexsteer_bias_loops
vfg vfg vfa dc 0

* reference loop opened between the amplifier output and the mirror gates
vref vg vga dc 0 ac 0
iref 0 vg dc 0 ac 0

* servo loop opened at the amplifier input, which is a gate
vservo repin repout dc 0 ac 0

* array load, unit 0 into the slave array
xarray u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 vr1 vr2 vcas vdda vdda 0 flexsteer_master_array
xslave outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs u0 vslv 0 flexsteer_slave_array
xsw1 outs vdda u1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw2 outs vdda u2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw3 outs vdda u3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw4 outs vdda u4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw5 outs vdda u5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw6 outs vdda u6 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw7 outs vdda u7 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw8 outs vdda u8 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw9 outs vdda u9 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw10 outs vdda u10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw11 outs vdda u11 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw12 outs vdda u12 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw13 outs vdda u13 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw14 outs vdda u14 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw15 outs vdda u15 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw16 outs vdda u16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw17 outs vdda u17 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw18 outs vdda u18 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw19 outs vdda u19 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw20 outs vdda u20 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw21 outs vdda u21 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw22 outs vdda u22 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw23 outs vdda u23 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw24 outs vdda u24 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw25 outs vdda u25 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw26 outs vdda u26 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw27 outs vdda u27 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw28 outs vdda u28 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw29 outs vdda u29 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw30 outs vdda u30 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsw31 outs vdda u31 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

.control
set num_threads=1

* a failed operating point leaves the current at zero, so the check below stops the run
let unit_ua = 0
op
print v(vr1) v(vr2) v(vcas) v(vslv)
let unit_ua = -i(vout) * 1e6 / 32
echo "unit_ua = $&unit_ua"
if abs(unit_ua - 62.56) > 18.77
  echo "bias dead, unit current $&unit_ua uA"
  quit 1
end

* one injection a run, so neither loop's ratio picks up the other's source
alter @vref[acmag] = 1
ac dec 40 10 1g
let tref = -v(vga) / v(vg)
alter @vref[acmag] = 0
alter @iref[acmag] = 1
ac dec 40 10 1g
let iy = i(vref)
alter @iref[acmag] = 0
alter @vservo[acmag] = 1
ac dec 40 10 1g
let tservo = -v(repout) / v(repin)

* the mirror gates are not a pure gate load, so the reference loop takes both injections
let ti = ac2.iy / (1 - ac2.iy)
let tv = ac1.tref
let tloop = (tv * ti - 1) / (tv + ti + 2)
let gref = db(tloop)
let pref = 180 + 180 / pi * cph(tloop)
let gservo = db(tservo)
let pservo = 180 + 180 / pi * cph(tservo)
meas ac fu_ref when gref = 0 fall = 1
meas ac pm_ref find pref when gref = 0 fall = 1
meas ac fu_servo when gservo = 0 fall = 1
meas ac pm_servo find pservo when gservo = 0 fall = 1
let pm = pm_ref
if pm_servo < pm_ref
  let pm = pm_servo
end
echo "pm_deg = $&pm"
.endc
.end
