* a register as OpenROAD's write_cdl writes it, cut to two bits of ten

*.BUSDELIMITER [

.SUBCKT flexsteer_register CLK D[0] D[1] D[2] D[3] D[4] D[5]
+ D[6] D[7] D[8] D[9] QN[0] QN[1] QN[2] QN[3] QN[4] QN[5] QN[6]
+ QN[7] QN[8] QN[9] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7]
+ Q[8] Q[9] RST_N VSS VDD
Xdata\[0\].flop clknet_0_CLK net1 RST_N VSS VSS VDD
+ VDD Q[0] QN[0] sky130_fd_sc_hd__dfrbp_1
Xdata\[9\].flop clknet_0_CLK D[9] RST_N VSS VSS VDD
+ VDD Q[9] QN[9] sky130_fd_sc_hd__dfrbp_1
Xinput1 D[0] VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xclkbuf_0_CLK CLK VSS VSS VDD VDD clknet_0_CLK sky130_fd_sc_hd__clkbuf_8
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS flexsteer_register
