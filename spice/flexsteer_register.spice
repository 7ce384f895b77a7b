.subckt flexsteer_register CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 VDDD VSS

* clock buffer
xclock CLK VSS VSS VDDD VDDD clock sky130_fd_sc_hd__clkbuf_4

* data flops
xbit0 clock D0 RST_N VSS VSS VDDD VDDD Q0 QN0 sky130_fd_sc_hd__dfrbp_1
xbit1 clock D1 RST_N VSS VSS VDDD VDDD Q1 QN1 sky130_fd_sc_hd__dfrbp_1
xbit2 clock D2 RST_N VSS VSS VDDD VDDD Q2 QN2 sky130_fd_sc_hd__dfrbp_1
xbit3 clock D3 RST_N VSS VSS VDDD VDDD Q3 QN3 sky130_fd_sc_hd__dfrbp_1
xbit4 clock D4 RST_N VSS VSS VDDD VDDD Q4 QN4 sky130_fd_sc_hd__dfrbp_1
xbit5 clock D5 RST_N VSS VSS VDDD VDDD Q5 QN5 sky130_fd_sc_hd__dfrbp_1
xbit6 clock D6 RST_N VSS VSS VDDD VDDD Q6 QN6 sky130_fd_sc_hd__dfrbp_1
xbit7 clock D7 RST_N VSS VSS VDDD VDDD Q7 QN7 sky130_fd_sc_hd__dfrbp_1
xbit8 clock D8 RST_N VSS VSS VDDD VDDD Q8 QN8 sky130_fd_sc_hd__dfrbp_1
xbit9 clock D9 RST_N VSS VSS VDDD VDDD Q9 QN9 sky130_fd_sc_hd__dfrbp_1
.ends
