flexsteer bias generator, supplies swept up from zero
.include $ROOT/spice/flexsteer_bias.spice
.include $ROOT/spice/flexsteer_slave_array.spice

vdda VDDA 0 {vdd}
* VDDD follows VDDA through the sweep
vddd VDDD VDDA 0

vlow VDDA OUTP 0.4

* trim code 16
vtrimlow TLOW 0 0
vtrimhigh THIGH VDDD 0
xtrim0 TLOW 0 0 VDDD VDDD TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 TLOW 0 0 VDDD VDDD TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 TLOW 0 0 VDDD VDDD TRIM2 sky130_fd_sc_hd__buf_2
xtrim3 TLOW 0 0 VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_2
xtrim4 THIGH 0 0 VDDD VDDD TRIM4 sky130_fd_sc_hd__buf_2
.include $ROOT/benches/bit_paths.spice

.csparam top={vdd}
.control
set num_threads=1

* each point starts from the one below, so a state that sticks off shows
* in the HSPICE mode of the start-up file ngspice solves every .dc point from
* zero, which loses the state that the sweep must carry up, so the mode is
* dropped for the sweep. ngspice reads it again only when it reads a file.
echo "*ng_script" > mode.ngs
set behavior = $ngbehavior
set ngbehavior = a
source mode.ngs
dc vdda 0 $&top 0.01
set ngbehavior = $behavior
source mode.ngs
let last = length(i(vbit9)) - 1
let sweep_iset_ua = i(vbit9)[last] * 1e6 / 16
echo "sweep_iset_ua = $&sweep_iset_ua"
let sweep_ratio = sweep_iset_ua / 62.56
echo "sweep_ratio = $&sweep_ratio"
.endc
.end
